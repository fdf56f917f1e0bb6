* Second integrator network

.subckt network2 INP INN VGP VGN OUTP OUTN TRIM0 TRIM1 TRIM2 VDDA VSS

* R2, 100 kOhm a side
XR2P1 VGP r2p1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm at tt, 27 C, five make R2
XR2P2 r2p1 r2p2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XR2P3 r2p2 r2p3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XR2P4 r2p3 r2p4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XR2P5 r2p4 INP VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XR2N1 VGN r2n1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ matched to XR2P1
XR2N2 r2n1 r2n2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XR2N3 r2n2 r2n3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XR2N4 r2n3 r2n4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XR2N5 r2n4 INN VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string

* C2 bank, C0 = 1.082 pF, C0 (0.755 + 0.07 code) a side
* The fixed part is two square pieces a side, sized with the kit's MIM model
* to hold 0.755 / 0.07 units between them at typical, and layout/draw.py
* derives them from the unit side. Bottom plates sit on the amplifier outputs.

* C2 bank side P, top plates on VGP and the unit nodes, bottom plates on OUTN
XCFP1 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=14.13 l=14.13 $ top VGP, bottom OUTN, half the fixed 0.755 C0
XCFP2 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=14.13 l=14.13 $ top VGP, bottom OUTN, half the fixed 0.755 C0
XCUP0 u0p OUTN sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ top u0p, bottom OUTN, one 0.07 C0 unit of bit 0
XCUP1 u1p OUTN sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ top u1p, bottom OUTN, one 0.07 C0 unit of bit 1
XCUP2 u1p OUTN sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ top u1p, bottom OUTN, one 0.07 C0 unit of bit 1
XCUP3 u2p OUTN sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ top u2p, bottom OUTN, one 0.07 C0 unit of bit 2
XCUP4 u2p OUTN sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ top u2p, bottom OUTN, one 0.07 C0 unit of bit 2
XCUP5 u2p OUTN sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ top u2p, bottom OUTN, one 0.07 C0 unit of bit 2
XCUP6 u2p OUTN sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ top u2p, bottom OUTN, one 0.07 C0 unit of bit 2
XSP0 u0p TRIM0 VGP VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit, Ron Cunit under 0.5 ns at ss_cold
XSP1 u1p TRIM1 VGP VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ two units at twice the width, Ron Cunit under 0.5 ns at ss_cold
XSP2 u2p TRIM2 VGP VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ four units at four times the width, Ron Cunit under 0.5 ns at ss_cold
* Tie-offs pull a switched-out bit's node to VSS
XTP0 u0p trim0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a node that carries no current
XTP1 u1p trim1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a node that carries no current
XTP2 u2p trim2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a node that carries no current

* C2 bank side N, top plates on VGN and the unit nodes, bottom plates on OUTP
XCFN1 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=14.13 l=14.13 $ top VGN, bottom OUTP, half the fixed 0.755 C0
XCFN2 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=14.13 l=14.13 $ top VGN, bottom OUTP, half the fixed 0.755 C0
XCUN0 u0n OUTP sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ top u0n, bottom OUTP, one 0.07 C0 unit of bit 0
XCUN1 u1n OUTP sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ top u1n, bottom OUTP, one 0.07 C0 unit of bit 1
XCUN2 u1n OUTP sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ top u1n, bottom OUTP, one 0.07 C0 unit of bit 1
XCUN3 u2n OUTP sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ top u2n, bottom OUTP, one 0.07 C0 unit of bit 2
XCUN4 u2n OUTP sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ top u2n, bottom OUTP, one 0.07 C0 unit of bit 2
XCUN5 u2n OUTP sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ top u2n, bottom OUTP, one 0.07 C0 unit of bit 2
XCUN6 u2n OUTP sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ top u2n, bottom OUTP, one 0.07 C0 unit of bit 2
XSN0 u0n TRIM0 VGN VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit, Ron Cunit under 0.5 ns at ss_cold
XSN1 u1n TRIM1 VGN VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ two units at twice the width, Ron Cunit under 0.5 ns at ss_cold
XSN2 u2n TRIM2 VGN VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ four units at four times the width, Ron Cunit under 0.5 ns at ss_cold
* Tie-offs pull a switched-out bit's node to VSS
XTN0 u0n trim0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a node that carries no current
XTN1 u1n trim1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a node that carries no current
XTN2 u2n trim2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a node that carries no current

* Inverse trim bits for the tie-offs, supplied from VDDA like the trim pins
XIN0 trim0b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a static gate that only switches the tie-off gates
XIP0 trim0b TRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, a static gate that only switches the tie-off gates
XIN1 trim1b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a static gate that only switches the tie-off gates
XIP1 trim1b TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, a static gate that only switches the tie-off gates
XIN2 trim2b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a static gate that only switches the tie-off gates
XIP2 trim2b TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, a static gate that only switches the tie-off gates
.ends network2
