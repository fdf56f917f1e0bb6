* Feedback DAC
.subckt dac D DB OUTP OUTN VREFP VREFN VDDA VSS

* reference inverters, D high puts the OUTP side at VREFN
* n-wells on VDDA, to keep VDDD switching noise out of the DAC levels
* each switch is 2.0 kOhm at tt (1.6 to 3.2 kOhm over the corners), and with
* equal pull-up and pull-down the two edges cross 0.9 V together
XIPP drvp D VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIPN drvp D VREFN VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XINP drvn DB VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XINN drvn DB VREFN VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* Rdac, 98 kOhm each side as 5 x 19.6 kOhm
* With the 2 kOhm switch the DAC arm is 100 kOhm, equal to Rin, so full scale is VREFP - VREFN.
* w = 1.41 matches Rin so that the DAC gain tracks the input
XRP1 drvp rp1 VSS sky130_fd_pr__res_high_po w=1.41 l=83.9
XRP2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=1.41 l=83.9
XRP3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=1.41 l=83.9
XRP4 rp3 rp4 VSS sky130_fd_pr__res_high_po w=1.41 l=83.9
XRP5 rp4 OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=83.9
XRN1 drvn rn1 VSS sky130_fd_pr__res_high_po w=1.41 l=83.9
XRN2 rn1 rn2 VSS sky130_fd_pr__res_high_po w=1.41 l=83.9
XRN3 rn2 rn3 VSS sky130_fd_pr__res_high_po w=1.41 l=83.9
XRN4 rn3 rn4 VSS sky130_fd_pr__res_high_po w=1.41 l=83.9
XRN5 rn4 OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=83.9
.ends dac
