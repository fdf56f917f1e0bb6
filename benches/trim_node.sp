* Switched-out trim units, loop filter at its -6 dBFS swing
.include cells/integrator.spice

.param amp = 0.5

* Supplies, references and bias are steady, so that each transient starts
* from the operating point.
VDDA vdda 0 {vdd}
VCM vcms 0 0.9
RCM vcms vcm 1k
VHELD held 0 0.9
IBIAS vdda ibias 10u
XBIAS ibias ib1 ib2 vdda 0 bias
XWB ibias ib1 ib2 0 bias_wires

* trim code 0, every unit switched out
VT1 t1 0 0
VT2 t2 0 0

* 2.5 MHz input, where x2 / x1 is near the 0.64 / 0.82 of the -6 dBFS peaks,
* rising over 2 us from 1 us so that neither integrator starts off centre
BINP inp 0 V = 0.9 + {amp / 2} * min(1, max(0, (time - 1u) / 2u)) * cos(2 * pi * 2.5meg * time)
BINN inn 0 V = 0.9 - {amp / 2} * min(1, max(0, (time - 1u) / 2u)) * cos(2 * pi * 2.5meg * time)

* loop filter as the modulator connects it, DAC arms idle and summing node held
XRDP held vg1p 0 r100k
XRDN held vg1n 0 r100k
XINT1 inp inn vg1p vg1n x2p x2n x1p x1n t1 t1 t1 vcm ib1 vdda 0 integrator1
XN2 x1p x1n vg2p vg2n x2p x2n t2 t2 t2 vdda 0 network2
XWN2 vg2p vg2n 0 network_wires
XA2 vg2p vg2n x2p x2n x2p x2n vcm ib2 vdda 0 ota
XWA2 ib2 vcm x2p x2n x2p x2n 0 amplifier_wires
XSUM x1p x1n x2p x2n held held 0 summer

* The loop's DC feedback is the DAC's, which is idle here, so each
* integrator leaks through 2 MOhm to hold its output's mean. That costs
* 3% of the swing at 2.5 MHz.
RLK1P x1n vg1p 2meg
RLK1N x1p vg1n 2meg
RLK2P x2n vg2p 2meg
RLK2N x2p vg2n 2meg

.control
set pass = 1
set nodes = ( xint1.xnet.u0p xint1.xnet.u1p xint1.xnet.u2p xint1.xnet.u0n xint1.xnet.u1n xint1.xnet.u2n xn2.u0p xn2.u1p xn2.u2p xn2.u0n xn2.u1n xn2.u2n )

* operating point
op
let cm1 = (v(x1p) + v(x1n)) / 2
let cm2 = (v(x2p) + v(x2n)) / 2
echo "operating point: x1 common mode $&cm1 V, x2 common mode $&cm2 V"
if abs(cm1 - 0.9) gt 0.05
  set pass = 0
end
if abs(cm2 - 0.9) gt 0.05
  set pass = 0
end

* first pass for the swing at the input's nominal amplitude
tran 1n 6u
let x1d = v(x1p) - v(x1n)
let x2d = v(x2p) - v(x2n)
meas tran x1max max x1d from=5u to=6u > /dev/null
meas tran x1min min x1d from=5u to=6u > /dev/null
meas tran x2max max x2d from=5u to=6u > /dev/null
meas tran x2min min x2d from=5u to=6u > /dev/null
let scale = max(0.82 / ((x1max - x1min) / 2), 0.64 / ((x2max - x2min) / 2))
let amp = 0.5 * scale
echo "first pass: x1 $&x1max $&x1min V, x2 $&x2max $&x2min V, input scaled by $&scale"
set amp = "$&amp"

* second pass with x1 and x2 at least at their -6 dBFS peaks
alterparam amp = $amp
reset
tran 1n 6u
let x1d = v(x1p) - v(x1n)
let x2d = v(x2p) - v(x2n)
meas tran x1max max x1d from=5u to=6u > /dev/null
meas tran x1min min x1d from=5u to=6u > /dev/null
meas tran x2max max x2d from=5u to=6u > /dev/null
meas tran x2min min x2d from=5u to=6u > /dev/null
let x1swing = (x1max - x1min) / 2
let x2swing = (x2max - x2min) / 2
echo "second pass: x1 swings $&x1swing V, x2 $&x2swing V, differential peak"
if x1swing lt 0.81
  set pass = 0
end
if x2swing lt 0.63
  set pass = 0
end

* every switch node from the start of the input on
set lowest = 10
set highest = -10
foreach node $nodes
  meas tran low min v($node) from=1u to=6u > /dev/null
  meas tran high max v($node) from=1u to=6u > /dev/null
  if low lt $lowest
    set lowest = "$&low"
  end
  if high gt $highest
    set highest = "$&high"
  end
end
echo "switch nodes: lowest $lowest V, highest $highest V"

if $pass eq 1
  echo "x1_swing_v = $&x1swing"
  echo "x2_swing_v = $&x2swing"
  echo "node_low_v = $lowest"
  echo "node_high_v = $highest"
else
  echo "check failed, no figures"
  quit 1
end
.endc
.end
