* First integrator network

.subckt network1 INP INN VGP VGN XRP XRN OUTP OUTN TRIM0 TRIM1 TRIM2 VDDA VSS

* Rin, 100 kOhm a side
XRINP1 VGP rinp1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm at tt, 27 C, five make Rin
XRINP2 rinp1 rinp2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRINP3 rinp2 rinp3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRINP4 rinp3 rinp4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRINP5 rinp4 INP VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRINN1 VGN rinn1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ matched to XRINP1
XRINN2 rinn1 rinn2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRINN3 rinn2 rinn3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRINN4 rinn3 rinn4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRINN5 rinn4 INN VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string

* Resonator T-network, 3.33 MOhm equivalent
* Each side is 100 kOhm + 100 kOhm, and the mid nodes are joined by Rc, so
* R = 200k + (100k)^2 / (Rc / 2) for a differential signal.
XRAP1 XRN rap1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ arm A of side P, five make 100 kOhm
XRAP2 rap1 rap2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRAP3 rap2 rap3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRAP4 rap3 rap4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRAP5 rap4 mp VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRAN1 XRP ran1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ matched to XRAP1
XRAN2 ran1 ran2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRAN3 ran2 ran3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRAN4 ran3 ran4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRAN5 ran4 mn VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRBP1 VGP rbp1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ arm B of side P, matched to arm A
XRBP2 rbp1 rbp2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRBP3 rbp2 rbp3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRBP4 rbp3 rbp4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRBP5 rbp4 mp VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRBN1 VGN rbn1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ matched to XRBP1
XRBN2 rbn1 rbn2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRBN3 rbn2 rbn3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRBN4 rbn3 rbn4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRBN5 rbn4 mn VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm, a fifth of the string
XRC mp mn VSS sky130_fd_pr__res_high_po w=1.41 l=26.5 $ 6.39 kOhm sets gamma c2 = 0.0032 with c1 = 0.36

* C1 bank, C0 = 0.874 pF, C0 (0.755 + 0.07 code) a side
* The fixed part is two square pieces a side, sized with the kit's MIM model
* to hold 0.755 / 0.07 units between them at typical, and layout/draw.py
* derives them from the unit side. Bottom plates sit on the amplifier outputs.

* C1 bank side P, top plates on VGP and the unit nodes, bottom plates on OUTN
XCFP1 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=12.69 l=12.69 $ top VGP, bottom OUTN, half the fixed 0.755 C0
XCFP2 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=12.69 l=12.69 $ top VGP, bottom OUTN, half the fixed 0.755 C0
XCUP0 u0p OUTN sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ top u0p, bottom OUTN, one 0.07 C0 unit of bit 0
XCUP1 u1p OUTN sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ top u1p, bottom OUTN, one 0.07 C0 unit of bit 1
XCUP2 u1p OUTN sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ top u1p, bottom OUTN, one 0.07 C0 unit of bit 1
XCUP3 u2p OUTN sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ top u2p, bottom OUTN, one 0.07 C0 unit of bit 2
XCUP4 u2p OUTN sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ top u2p, bottom OUTN, one 0.07 C0 unit of bit 2
XCUP5 u2p OUTN sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ top u2p, bottom OUTN, one 0.07 C0 unit of bit 2
XCUP6 u2p OUTN sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ top u2p, bottom OUTN, one 0.07 C0 unit of bit 2
XSP0 u0p TRIM0 VGP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit, Ron Cunit under 0.5 ns at ss_cold
XSP1 u1p TRIM1 VGP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two units at twice the width, Ron Cunit under 0.5 ns at ss_cold
XSP2 u2p TRIM2 VGP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four units at four times the width, Ron Cunit under 0.5 ns at ss_cold
* Tie-offs pull a switched-out bit's node to VSS
XTP0 u0p trim0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a node that carries no current
XTP1 u1p trim1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a node that carries no current
XTP2 u2p trim2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a node that carries no current

* C1 bank side N, top plates on VGN and the unit nodes, bottom plates on OUTP
XCFN1 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=12.69 l=12.69 $ top VGN, bottom OUTP, half the fixed 0.755 C0
XCFN2 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=12.69 l=12.69 $ top VGN, bottom OUTP, half the fixed 0.755 C0
XCUN0 u0n OUTP sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ top u0n, bottom OUTP, one 0.07 C0 unit of bit 0
XCUN1 u1n OUTP sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ top u1n, bottom OUTP, one 0.07 C0 unit of bit 1
XCUN2 u1n OUTP sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ top u1n, bottom OUTP, one 0.07 C0 unit of bit 1
XCUN3 u2n OUTP sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ top u2n, bottom OUTP, one 0.07 C0 unit of bit 2
XCUN4 u2n OUTP sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ top u2n, bottom OUTP, one 0.07 C0 unit of bit 2
XCUN5 u2n OUTP sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ top u2n, bottom OUTP, one 0.07 C0 unit of bit 2
XCUN6 u2n OUTP sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ top u2n, bottom OUTP, one 0.07 C0 unit of bit 2
XSN0 u0n TRIM0 VGN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit, Ron Cunit under 0.5 ns at ss_cold
XSN1 u1n TRIM1 VGN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two units at twice the width, Ron Cunit under 0.5 ns at ss_cold
XSN2 u2n TRIM2 VGN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four units at four times the width, Ron Cunit under 0.5 ns at ss_cold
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
.ends network1
