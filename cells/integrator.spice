* Loop filter integrators

* 100 kOhm string
.subckt r100k A B VSS
XR1 A n1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm at tt, 27 C
XR2 n1 n2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm
XR3 n2 n3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm
XR4 n3 n4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm
XR5 n4 B VSS sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kOhm
.ends r100k

* bias, amplifier, network and summer wire estimates
.include wires.spice

* First integrator, x1
.subckt integrator1 INP INN VGP VGN XRP XRN OUTP OUTN TRIM0 TRIM1 TRIM2 VCM IBN VDDA VSS
XNET INP INN VGP VGN XRP XRN OUTP OUTN TRIM0 TRIM1 TRIM2 VDDA VSS network1
XWNET VGP VGN VSS network_wires
XOTA VGP VGN OUTP OUTN OUTP OUTN VCM IBN VDDA VSS ota
XWIRES IBN VCM OUTP OUTN OUTP OUTN VSS amplifier_wires $ route to the summer and integrator2
.ends integrator1

* Second integrator, x2
.subckt integrator2 INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 VCM IBN VDDA VSS
XNET INP INN vgp vgn OUTP OUTN TRIM0 TRIM1 TRIM2 VDDA VSS network2
XWNET vgp vgn VSS network_wires
XOTA vgp vgn OUTP OUTN OUTP OUTN VCM IBN VDDA VSS ota
XWIRES IBN VCM OUTP OUTN OUTP OUTN VSS amplifier_wires $ route to the summer and resonator
.ends integrator2
