* Passive summer
.subckt summer X1P X1N X2P X2N SUMP SUMN VSS

* Rs1, 31.5 kOhm each side as 5 x 6.3 kOhm, for the weight of 2 on x1 with c1 = 0.36
* w = 1.41 matches the integrator resistors so that the weights track
* five segments a side interleave with dummy ends in one common-centroid array
XR1P1 X1P r1p1 VSS sky130_fd_pr__res_high_po w=1.41 l=26.1
XR1P2 r1p1 r1p2 VSS sky130_fd_pr__res_high_po w=1.41 l=26.1
XR1P3 r1p2 r1p3 VSS sky130_fd_pr__res_high_po w=1.41 l=26.1
XR1P4 r1p3 r1p4 VSS sky130_fd_pr__res_high_po w=1.41 l=26.1
XR1P5 r1p4 SUMP VSS sky130_fd_pr__res_high_po w=1.41 l=26.1
XR1N1 X1N r1n1 VSS sky130_fd_pr__res_high_po w=1.41 l=26.1
XR1N2 r1n1 r1n2 VSS sky130_fd_pr__res_high_po w=1.41 l=26.1
XR1N3 r1n2 r1n3 VSS sky130_fd_pr__res_high_po w=1.41 l=26.1
XR1N4 r1n3 r1n4 VSS sky130_fd_pr__res_high_po w=1.41 l=26.1
XR1N5 r1n4 SUMN VSS sky130_fd_pr__res_high_po w=1.41 l=26.1

* Rs2, 18.9 kOhm each side as 5 x 3.78 kOhm, 0.6 of Rs1 for the weight of 1 on x2 with c2 = 0.3
* same width and segment count as Rs1, so that the ratio tracks
XR2P1 X2P r2p1 VSS sky130_fd_pr__res_high_po w=1.41 l=15.18
XR2P2 r2p1 r2p2 VSS sky130_fd_pr__res_high_po w=1.41 l=15.18
XR2P3 r2p2 r2p3 VSS sky130_fd_pr__res_high_po w=1.41 l=15.18
XR2P4 r2p3 r2p4 VSS sky130_fd_pr__res_high_po w=1.41 l=15.18
XR2P5 r2p4 SUMP VSS sky130_fd_pr__res_high_po w=1.41 l=15.18
XR2N1 X2N r2n1 VSS sky130_fd_pr__res_high_po w=1.41 l=15.18
XR2N2 r2n1 r2n2 VSS sky130_fd_pr__res_high_po w=1.41 l=15.18
XR2N3 r2n2 r2n3 VSS sky130_fd_pr__res_high_po w=1.41 l=15.18
XR2N4 r2n3 r2n4 VSS sky130_fd_pr__res_high_po w=1.41 l=15.18
XR2N5 r2n4 SUMN VSS sky130_fd_pr__res_high_po w=1.41 l=15.18
.ends summer
