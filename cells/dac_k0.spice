* Direct-path DAC
.subckt dac_k0 D DB SUMP SUMN VREFP VREFN VDDA VSS

* reference inverters, D high puts the SUMP side at VREFN
* n-wells on VDDA, to keep VDDD switching noise out of the DAC levels
* 3.0 kOhm (PMOS) and 1.2 kOhm (NMOS) at tt, taken into the centring of k0
XIPP drvp D VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIPN drvp D VREFN VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XINP drvn DB VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINN drvn DB VREFN VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Rs0, 148.8 kOhm each side as 5 x 29.8 kOhm, k0 = 1.176 after centring
* The pulse response of the extracted core over the corners, the midway trim
* cases and both CLK duty ends sets this value.
XRP1 drvp rp1 VSS sky130_fd_pr__res_high_po w=1.41 l=127.82
XRP2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=1.41 l=127.82
XRP3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=1.41 l=127.82
XRP4 rp3 rp4 VSS sky130_fd_pr__res_high_po w=1.41 l=127.82
XRP5 rp4 SUMP VSS sky130_fd_pr__res_high_po w=1.41 l=127.82
XRN1 drvn rn1 VSS sky130_fd_pr__res_high_po w=1.41 l=127.82
XRN2 rn1 rn2 VSS sky130_fd_pr__res_high_po w=1.41 l=127.82
XRN3 rn2 rn3 VSS sky130_fd_pr__res_high_po w=1.41 l=127.82
XRN4 rn3 rn4 VSS sky130_fd_pr__res_high_po w=1.41 l=127.82
XRN5 rn4 SUMN VSS sky130_fd_pr__res_high_po w=1.41 l=127.82
.ends dac_k0
