* OTA1 loop gain and open-loop gain
.include cells/integrator.spice

* supplies and references, ramped for the transient check
VDDA vdda 0 dc {vdd} pwl(0 0 1u {vdd})
VCM vcms 0 dc 0.9 pwl(0 0 1u 0.9)
RCM vcms vcm 1k
IBIAS vdda ibias dc 10u pwl(0 0 1u 10u)
XBIAS ibias ib1 ib2 vdda 0 bias
XWB ibias ib1 ib2 0 bias_wires

* trim pins, code 3 until the control section changes them
VT0 st0 0 dc {vdd} pwl(0 0 1u {vdd})
VT1 st1 0 dc {vdd} pwl(0 0 1u {vdd})
VT2 st2 0 dc 0 pwl(0 0 1u 0)
RT0 st0 t0 1k
RT1 st1 t1 1k
RT2 st2 t2 1k

* modulator input at its common mode
VINP sinp 0 dc 0.9 pwl(0 0 1u 0.9)
VINN sinn 0 dc 0.9 pwl(0 0 1u 0.9)
RSP sinp inp 100
RSN sinn inn 100

* feedback and direct-path DAC resistors, idle at the mean of VREFP and VREFN
VDAC sdac 0 dc 0.9 pwl(0 0 1u 0.9)
RDAC sdac dac 50
XRDP dac vg1p 0 r100k
XRDN dac vg1n 0 r100k
* direct-path string, 148.8 kOhm as drawn in dac_k0
RS0P sump dac 148.8k
RS0N sumn dac 148.8k
CCMP sump 0 40f
CCMN sumn 0 40f

* integrator 1, opened at the OTA outputs
XN1 inp inn vg1p vg1n x2p x2n x1p x1n t0 t1 t2 vdda 0 network1
XWN1 vg1p vg1n 0 network_wires
XA1 vg1p vg1n a1p a1n x1p x1n vcm ib1 vdda 0 ota
XWA1 ib1 vcm a1p a1n x1p x1n 0 amplifier_wires
VPP a1p x1p dc 0 ac 0
VPN a1n x1n dc 0 ac 0
IPP 0 x1p dc 0 ac 0
IPN 0 x1n dc 0 ac 0

* integrator 2 and the summer as loads
XN2 x1p x1n vg2p vg2n x2p x2n t0 t1 t2 vdda 0 network2
XWN2 vg2p vg2n 0 network_wires
XA2 vg2p vg2n x2p x2n x2p x2n vcm ib2 vdda 0 ota
XWA2 ib2 vcm x2p x2n x2p x2n 0 amplifier_wires
XSUM x1p x1n x2p x2n sump sumn 0 summer
XWSUM sump sumn 0 summer_wires

* DC loop-break: the inductors hold the differential operating point. For the
* gain run the capacitors are raised to 1 F, to carry the 10 Hz input to the
* first amplifier and to ground the second one's input, so that R2 ends in a
* virtual ground as in the modulator. The 1 MOhm resistors leave the input
* common mode to the 100 kOhm networks, because a short from output to input
* common mode latches both amplifiers at ground.
LDC1P x1n l1p 1e12
LDC1N x1p l1n 1e12
LDC2P x2n l2p 1e12
LDC2N x2p l2n 1e12
RDC1P l1p vg1p 1meg
RDC1N l1n vg1n 1meg
RDC2P l2p vg2p 1meg
RDC2N l2n vg2n 1meg
CIN1P vg1p g1p 1e-18
CIN1N vg1n g1n 1e-18
CIN2P vg2p g2 1e-18
CIN2N vg2n g2 1e-18
VG1P g1p 0 dc 0.9 ac 0
VG1N g1n 0 dc 0.9 ac 0
VG2 g2 0 dc 0.9

.control
set pass = 1

* start-up from the supply ramp, at code 3
tran 2n 3u
let cm1 = (v(x1p)[length(v(x1p)) - 1] + v(x1n)[length(v(x1n)) - 1]) / 2
let cm2 = (v(x2p)[length(v(x2p)) - 1] + v(x2n)[length(v(x2n)) - 1]) / 2
echo "after the supply ramp: x1 common mode $&cm1 V, x2 common mode $&cm2 V"
if abs(cm1 - 0.9) gt 0.05
  set pass = 0
end
if abs(cm2 - 0.9) gt 0.05
  set pass = 0
end

* check the operating point
op
let cm1 = (v(x1p) + v(x1n)) / 2
let cm2 = (v(x2p) + v(x2n)) / 2
let vsupply = v(vdda)
let isupply = -i(vdda)
set vhigh = "$&vsupply"
echo "operating point: x1 common mode $&cm1 V, x2 common mode $&cm2 V, supply current $&isupply A"
if abs(cm1 - 0.9) gt 0.05
  set pass = 0
end
if abs(cm2 - 0.9) gt 0.05
  set pass = 0
end

* run code 3, then both ends of the trim
foreach code 3 0 7
  let b2 = floor($code / 4)
  let b1 = floor(($code - 4 * b2) / 2)
  let b0 = $code - 4 * b2 - 2 * b1
  let s0 = b0 * $vhigh
  let s1 = b1 * $vhigh
  let s2 = b2 * $vhigh
  set s0 = "$&s0"
  set s1 = "$&s1"
  set s2 = "$&s2"
  alter vt0 dc = $s0
  alter vt1 dc = $s1
  alter vt2 dc = $s2

  * open-loop gain at 10 Hz
  alter cin1p = 1
  alter cin1n = 1
  alter cin2p = 1
  alter cin2n = 1
  alter @vg1p[acmag] = 0.5
  alter @vg1n[acmag] = -0.5
  ac lin 1 10 10
  let gain = db((v(x1p) - v(x1n)) / (v(vg1p) - v(vg1n)))
  set gain = "$&gain"
  alter @vg1p[acmag] = 0
  alter @vg1n[acmag] = 0
  alter cin1p = 1e-18
  alter cin1n = 1e-18
  alter cin2p = 1e-18
  alter cin2n = 1e-18

  * loop probe: the N side moves against P for the differential loop and with it for the common-mode loop
  foreach side -1 1
    alter @vpp[acmag] = 0.5
    alter @vpn[acmag] = $side * 0.5
    ac dec 20 1k 10g
    set injected = $curplot
    let tv = -(v(a1p) + $side * v(a1n)) / (v(x1p) + $side * v(x1n))
    alter @vpp[acmag] = 0
    alter @vpn[acmag] = 0
    alter @ipp[acmag] = 0.5
    alter @ipn[acmag] = $side * 0.5
    ac dec 20 1k 10g
    alter @ipp[acmag] = 0
    alter @ipn[acmag] = 0
    let ia = i(vpp) + $side * i(vpn)
    let ti = -ia / (ia + 1)
    let loop = ({$injected}.tv * ti - 1) / ({$injected}.tv + ti + 2)

    * last downward unity crossing, interpolated in log frequency
    let magnitude = mag(loop)
    let phase = 180 / pi * cph(loop)
    let fr = real(frequency)
    let k = length(magnitude) - 1
    let crossing = -1
    let lag = 0
    while k gt 0
      if magnitude[k-1] ge 1
        if magnitude[k] lt 1
          let a = log10(magnitude[k-1]) / (log10(magnitude[k-1]) - log10(magnitude[k]))
          let crossing = 10^(log10(fr[k-1]) + a * (log10(fr[k]) - log10(fr[k-1])))
          let lag = phase[k-1] + a * (phase[k] - phase[k-1])
          let k = 0
        end
      end
      let k = k - 1
    end
    if crossing lt 0
      set pass = 0
    end

    * phase margin from the phase wrapped into (-180, 180]
    let j = 0
    while lag gt 180
      let lag = lag - 360
      let j = j + 1
      if j gt 8
        break
      end
    end
    let j = 0
    while lag le -180
      let lag = lag + 360
      let j = j + 1
      if j gt 8
        break
      end
    end
    let margin = lag + 180
    if lag gt 0
      let margin = lag - 180
    end
    if $side lt 0
      set dmpm = "$&margin"
      let crossing = crossing / 1e6
      set xover = "$&crossing"
    else
      set cmpm = "$&margin"
      let crossing = crossing / 1e6
      set cmxover = "$&crossing"
    end
  end

  echo "trim code $code, common-mode crossover $cmxover MHz"
  if $pass eq 1
    echo "gain_db = $gain"
    echo "dm_pm_deg = $dmpm"
    echo "cm_pm_deg = $cmpm"
    echo "crossover_mhz = $xover"
  else
    echo "check failed, no figures"
  end
end

.endc
