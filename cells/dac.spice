* Feedback DAC
.subckt dac D DB OUTP OUTN VREFP VREFN VDDA VSS

* reference inverters, D high puts the OUTP side at VREFN
* n-wells on VDDA, to keep VDDD switching noise out of the DAC levels
* on-resistance near 2 kOhm, 2% of Rdac, and rise and fall balanced at the 0.9 V midpoint
XIPP drvp D VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIPN drvp D VREFN VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XINP drvn DB VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINN drvn DB VREFN VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* Rdac, 100 kOhm each side as 5 x 20 kOhm
* w = 1.41 matches Rin so that the DAC gain tracks the input
XRP1 drvp rp1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.6
XRP2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.6
XRP3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.6
XRP4 rp3 rp4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.6
XRP5 rp4 OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=85.6
XRN1 drvn rn1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.6
XRN2 rn1 rn2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.6
XRN3 rn2 rn3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.6
XRN4 rn3 rn4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.6
XRN5 rn4 OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=85.6

* wiring to the first integrator, estimate
CWP OUTP VSS 5f
CWN OUTN VSS 5f
.ends dac
