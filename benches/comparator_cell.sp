* comparator cell: decision delay for 1 mV, from the internal clock edge to the SR latch output

* supply ramp, then CLK from 5 ns, 200 ps 10-90% edges (250 ps end to end) through 1 kOhm
Vdd vddd 0 PWL(0 0 2n {vddd})
Vclk clk_src 0 PULSE(0 {vddd} 5n 250p 250p 15.375n 31.25n)
Rclk clk_src clk 1k

* differential input about 0.9 V through the summing node's 12 kOhm, changed while CLK is low:
* -20 mV at the first edge sets OUTN, +1 mV at the second must set OUTP, -1 mV at the third OUTN
Vinp inp_src 0 PWL(0 0.89 25n 0.89 25.25n 0.9005 56n 0.9005 56.25n 0.8995)
Vinn inn_src 0 PWL(0 0.91 25n 0.91 25.25n 0.8995 56n 0.8995 56.25n 0.9005)
Rinp inp_src inp 12k
Rinn inn_src inn 12k

* outputs loaded as the quantizer level does: the retimer's master gates, about 4 fF, and the 2 fF wire
Cretp outp 0 4f
Cretn outn 0 4f
Cwp outp 0 2f
Cwn outn 0 2f

Xdut inp inn clk outp outn vddd 0 comparator

* An unpowered copy with every pin grounded reads the coupling capacitance
* from clki to setp and to setn. clki is driven and every other net of the
* copy is held by an ideal source, because a floating net (clkb above all)
* would pass on part of the drive through device capacitance, which the
* working circuit, where each net is driven, does not.
Xcap 0 0 0 0 0 0 0 comparator
Vclki xcap.clki 0 dc 0 ac 1
Vsetp xcap.setp 0 0
Vsetn xcap.setn 0 0
Vclkb xcap.clkb 0 0
Vtail xcap.tail 0 0
Vxa xcap.xa 0 0
Vxb xcap.xb 0 0
Vln xcap.ln 0 0
Vlp xcap.lp 0 0
Vlnb xcap.lnb 0 0
Vlpb xcap.lpb 0 0
Vsp xcap.sp 0 0
Vsn xcap.sn 0 0

.control
save v(xdut.clki) v(outp) v(outn) v(vddd) i(vsetp) i(vsetn)
tran 5p 80n
meas tran supply find v(vddd) at=4n > /dev/null
let half = supply/2
meas tran tc2 when v(xdut.clki)=half rise=2 > /dev/null
meas tran tp when v(outp)=half rise=1 td=30n > /dev/null
meas tran tc3 when v(xdut.clki)=half rise=3 > /dev/null
meas tran tn when v(outn)=half rise=1 td=60n > /dev/null
let dp = (tp - tc2)*1e9
let dn = (tn - tc3)*1e9
echo "delay_ns = $&dp"
echo "delay_ns = $&dn"

* coupling capacitance at 100 MHz
ac lin 1 100meg 100meg
let csetp = imag(i(vsetp))/(2*pi*100e6)*1e15
let csetn = imag(i(vsetn))/(2*pi*100e6)*1e15
let cratio = csetn/csetp
echo "clki_setp_ff = $&csetp"
echo "clki_setn_ff = $&csetn"
echo "clki_setn_setp_ratio = $&cratio"
.endc
.end
