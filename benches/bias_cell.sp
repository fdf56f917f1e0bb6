* bias cell: each output current against the 10 uA reference

* supply and reference, ramped from zero
Vdda vdda 0 PWL(0 0 1u {vdd})
Ibias vdda ibias PWL(0 0 1u 10u)
Cwr ibias 0 10f

* Each output is held at the voltage of an OTA's IBN diode, copied from a
* replica of that diode (XMB of the amplifier) at its own 20 uA, so that the
* mirror sees its working drain voltage at every corner.
Iref vdda dref PWL(0 0 1u 20u)
Xdiode dref dref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ehold1 hold1 0 dref 0 1
Ehold2 hold2 0 dref 0 1
Vout1 ib1 hold1 0
Vout2 ib2 hold2 0

Xdut ibias ib1 ib2 vdda 0 bias

.control
save v(dref) v(ibias) i(vout1) i(vout2)
tran 10n 3u
meas tran held find v(dref) at=3u > /dev/null
meas tran out1 find i(vout1) at=3u > /dev/null
meas tran out2 find i(vout2) at=3u > /dev/null
let ratio1 = out1/10u
let ratio2 = out2/10u
echo "ib_held_v = $&held"
echo "ratio = $&ratio1"
echo "ratio = $&ratio2"
.endc
.end
