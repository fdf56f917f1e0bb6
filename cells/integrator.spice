* Loop filter integrators

* 100 kOhm string
.subckt r100k A B VSS
XR1 A n1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm at tt, 27 C
XR2 n1 n2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm
XR3 n2 n3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm
XR4 n3 n4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm
XR5 n4 B VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm
.ends r100k

* C1 bank, C0 = 0.874 pF
* The measured RC includes the amplifier's bandwidth error at the virtual
* ground, 1 to 2% on C2 and more on C1, whose node the DAC and resonator load.
* C0 is set from the trim search so that typical lands on code 3 and the
* residuals at ss_hot and ff_cold are balanced.
.subckt trim1 OUT VG TRIM0 TRIM1 TRIM2 VSS
XCF OUT VG sky130_fd_pr__cap_mim_m3_1 w=18.01 l=18.01 $ 0.755 C0
XCA OUT a sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ 0.07 C0, one unit
XCB1 OUT b sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ two units
XCB2 OUT b sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ unit
XCC1 OUT c sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ four units
XCC2 OUT c sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ unit
XCC3 OUT c sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ unit
XCC4 OUT c sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38 $ unit
XSA a TRIM0 VG VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 3.2 kOhm at ss_cold, 0.2 ns with one unit
XSB b TRIM1 VG VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.2 ns with two units
XSC c TRIM2 VG VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 0.2 ns with four units
.ends trim1

* C2 bank, C0 = 1.082 pF
.subckt trim2 OUT VG TRIM0 TRIM1 TRIM2 VSS
XCF OUT VG sky130_fd_pr__cap_mim_m3_1 w=20.06 l=20.06 $ 0.755 C0
XCA OUT a sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ 0.07 C0, one unit
XCB1 OUT b sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ two units
XCB2 OUT b sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ unit
XCC1 OUT c sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ four units
XCC2 OUT c sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ unit
XCC3 OUT c sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ unit
XCC4 OUT c sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 $ unit
XSA a TRIM0 VG VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2.3 kOhm at ss_cold, 0.2 ns with one unit
XSB b TRIM1 VG VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 0.2 ns with two units
XSC c TRIM2 VG VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ 0.2 ns with four units
.ends trim2

* Resonator T-network, 3.33 MOhm equivalent
* Each side is 100 kOhm + 100 kOhm, and the mid nodes are joined by Rc, so
* R = 200k + (100k)^2 / (Rc / 2) for a differential signal. The long arms keep
* the network from loading the first virtual ground and x2.
.subckt resonator XRP XRN VGP VGN VSS
XAP XRN mp VSS r100k
XBP mp VGP VSS r100k
XAN XRP mn VSS r100k
XBN mn VGN VSS r100k
XRC mp mn VSS sky130_fd_pr__res_high_po w=1.41 l=26.5 $ 6.39 kOhm sets gamma c2 = 0.0032 with c1 = 0.36
.ends resonator

* First integrator passives and trim
.subckt network1 INP INN VGP VGN XRP XRN OUTP OUTN TRIM0 TRIM1 TRIM2 VSS
XRINP INP VGP VSS r100k
XRINN INN VGN VSS r100k
XC1P OUTN VGP TRIM0 TRIM1 TRIM2 VSS trim1
XC1N OUTP VGN TRIM0 TRIM1 TRIM2 VSS trim1
XRG XRP XRN VGP VGN VSS resonator
CWP VGP VSS 5f $ summing wire estimate
CWN VGN VSS 5f $ summing wire estimate
.ends network1

* Second integrator passives and trim
.subckt network2 INP INN VGP VGN OUTP OUTN TRIM0 TRIM1 TRIM2 VSS
XR2P INP VGP VSS r100k
XR2N INN VGN VSS r100k
XC2P OUTN VGP TRIM0 TRIM1 TRIM2 VSS trim2
XC2N OUTP VGN TRIM0 TRIM1 TRIM2 VSS trim2
CWP VGP VSS 5f $ summing wire estimate
CWN VGN VSS 5f $ summing wire estimate
.ends network2

* amplifier and bias wire estimates
.include wires.spice

* First integrator, x1
.subckt integrator1 INP INN VGP VGN XRP XRN OUTP OUTN TRIM0 TRIM1 TRIM2 VCM IBN VDDA VSS
XNET INP INN VGP VGN XRP XRN OUTP OUTN TRIM0 TRIM1 TRIM2 VSS network1
XOTA VGP VGN OUTP OUTN OUTP OUTN VCM IBN VDDA VSS ota
XWIRES IBN VCM OUTP OUTN OUTP OUTN VSS amplifier_wires $ route to the summer and integrator2
.ends integrator1

* Second integrator, x2
.subckt integrator2 INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 VCM IBN VDDA VSS
XNET INP INN vgp vgn OUTP OUTN TRIM0 TRIM1 TRIM2 VSS network2
XOTA vgp vgn OUTP OUTN OUTP OUTN VCM IBN VDDA VSS ota
XWIRES IBN VCM OUTP OUTN OUTP OUTN VSS amplifier_wires $ route to the summer and resonator
.ends integrator2
