* Quantizer under its modulator loads
.include cells/quantizer.spice
.include cells/wires.spice
.param duty=0.5
.param clk_edge=200p

* supplies and references, ramped from zero
Vdd vdd_cr 0 PWL(0 0 2n {vddd})
Vdda vdda 0 PWL(0 0 2n {vdd})
Vrefp vrefp 0 PWL(0 0 2n 1.4)
Vrefn vrefn 0 PWL(0 0 2n 0.4)

* 32 MHz clock, clk_edge 10-90% from a linear ramp, first rising edge at 5 ns, through 50 Ohm as in the loop benches
Vclk clk_src 0 PULSE(0 {vddd} 5n {clk_edge/0.8} {clk_edge/0.8} {duty*31.25n-clk_edge/0.8} 31.25n)
Rclk clk_src clk 50

* integrator outputs: x1 at common mode, x2 toggling between the sampling edges
* bench-only sources, so that the decision alternates from the first edge on
Vx1p x1p 0 0.9
Vx1n x1n 0 0.9
Vx2p x2p 0 PULSE(0.95 0.85 28n 200p 200p 31.05n 62.5n)
Vx2n x2n 0 PULSE(0.85 0.95 28n 200p 200p 31.05n 62.5n)

* first integrator's virtual grounds, bench-only
Vvgp vgp 0 0.9
Vvgn vgn 0 0.9

* quantizer as the modulator places it, DOUT loaded by the decimator's input
Xsum x1p x1n x2p x2n sump sumn 0 summer
Xwsum sump sumn 0 summer_wires
Xq sump sumn clk d db d db dout vgp vgn vrefp vrefn vdda vdd_cr 0 quantizer
Cdout dout 0 10f
