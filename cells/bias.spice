* Bias current mirrors
.subckt bias IBIAS IB1 IB2 VDDA VSS

* reference, 10 uA into IBIAS
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching, 1.25 uA/um
XMN1 pref IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMN0, 10 uA

* current outputs, 20 uA each
XMP0 pref pref VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA/um keeps Vsd of XMN1 above 0.4 V at ss_cold
XMP1 IB1 pref VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ twice XMP0
XMP2 IB2 pref VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ twice XMP0
.ends bias
