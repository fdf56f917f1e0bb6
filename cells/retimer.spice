* Falling-edge retimer
.subckt retimer D DB CLK Q QB DOUT VDDD VSS

* local clock chain
* first stage, nfet_01v8 against pfet_01v8_lvt as in the comparator's clock buffer
* Its gates are longer than the buffer's to add delay ahead of the delay stage,
* and it is not balanced like the buffer: P/N W/L is 0.67 against 0.5, and its
* threshold sits at 0.85 V at tt against the buffer's 0.90 V (DC sweep of each
* stage alone). Doubling the CLK edge time to 400 ps moves the earliest DAC edge
* at ff_cold by 19 ps, from 15.635 to 15.654 ns after the sampling instant
* (dac_timing at ff_cold, commit bb9ff64).
XC1N c1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
XC1P c1 CLK VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.52 ad=0.203 as=0.203 pd=1.98 ps=1.98
* delay stage: the long XC2N and the heavy XC3 gate centre the DAC edges on
* the sampling instant, 15.64 ns at ff_cold and 16.55 ns at ss_hot
XC2N c2 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2P c2 c1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.21 ad=0.244 as=0.244 pd=2.26 ps=2.26
* restores a sharp edge, since a slow ck1 skews Q against QB
XC3N ck1 c2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.25 ad=0.232 as=0.232 pd=2.18 ps=2.18
XC3P ck1 c2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78
* true phase, so that both slave halves open within one gate delay
XC4N ck2 ck1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4P ck2 ck1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* master from D, transparent while CLK is high
* minimum sizes: D settles 13 ns before the falling edge
XM1PD pm1 D VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM1PC m1 ck1 pm1 VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM1NC m1 ck2 nm1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM1ND nm1 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* master from DB
XM2PD pm2 DB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM2PC m2 ck1 pm2 VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM2NC m2 ck2 nm2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2ND nm2 DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* slave for QB, transparent while CLK is low
* pull-up and pull-down sized so that rise (ck2 falling) and fall (ck1 rising) land together
XS1PD ps1 m1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS1PC s1 ck2 ps1 VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS1NC s1 ck1 ns1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1ND ns1 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* slave for Q
XS2PD ps2 m2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS2PC s2 ck2 ps2 VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS2NC s2 ck1 ns2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2ND ns2 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DAC drivers, one per side so that Q and QB see the same path
* sized for the gates of both DACs and the wire, about 25 fF
XQN Q s2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP Q s2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBN QB s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBP QB s1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DOUT driver from QB, so the decimator and its wire load nothing on the DAC drive
XON DOUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP DOUT QB VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matching gate load on Q, output unused
XDN doutn Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP doutn Q VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends retimer
