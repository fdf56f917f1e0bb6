* First integrator noise, estimate from .noise
.include cells/integrator.spice

* KLU stops .noise with an error, so the sparse solver is chosen here in case
* it is ever made the default.
.options sparse

* Everything around the first integrator's network: the input source, the
* feedback and direct-path DAC arms idle at the mean of VREFP and VREFN, the
* first amplifier with its CMFB, integrator 2 and the summer as loads, and the
* bias cell. The inductors are a DC loop-break for each capacitive integrator.
* At 100 kHz they are open, so the 1 MOhm resistors in series add no noise.
.subckt surround D INP INN VG1P VG1N X1P X1N X2P X2N T0 T1 T2 VDDA
VCMIN cmin 0 0.9
EINP sinp cmin D 0 0.5
EINN sinn cmin D 0 -0.5
RSP sinp INP 100
RSN sinn INN 100

VDAC sdac 0 0.9
RDAC sdac dac 50
XRDP dac VG1P 0 r100k
XRDN dac VG1N 0 r100k
RS0P sump dac 175k
RS0N sumn dac 175k
CCMP sump 0 40f
CCMN sumn 0 40f

VCM vcms 0 0.9
RCM vcms vcm 1k
IBIAS VDDA ibias 10u
XBIAS ibias ib1 ib2 VDDA 0 bias

XA1 VG1P VG1N X1P X1N X1P X1N vcm ib1 VDDA 0 ota
CW1P X1P 0 10f
CW1N X1N 0 10f

XN2 X1P X1N vg2p vg2n X2P X2N T0 T1 T2 0 network2
XA2 vg2p vg2n X2P X2N X2P X2N vcm ib2 VDDA 0 ota
CW2P X2P 0 10f
CW2N X2N 0 10f
XSUM X1P X1N X2P X2N sump sumn 0 summer

LDC1P X1N l1p 1e12
LDC1N X1P l1n 1e12
LDC2P X2N l2p 1e12
LDC2N X2P l2n 1e12
RDC1P l1p VG1P 1meg
RDC1N l1n VG1N 1meg
RDC2P l2p vg2p 1meg
RDC2N l2n vg2n 1meg
.ends surround

* supply and trim code 3
VDDA vdda 0 {vdd}
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0

* modulator's first integrator, resonator T-network included
VDIFF d 0 dc 0 ac 1
XN1 inp inn vg1p vg1n x2p x2n x1p x1n t0 t1 t2 0 network1
XS d inp inn vg1p vg1n x1p x1n x2p x2n t0 t1 t2 vdda surround

* Bench-only copy without the T-network. It repeats network1 with its
* resonator left out and must follow that subcircuit.
VDIFFB db 0 dc 0 ac 1
XRINPB inpb vg1pb 0 r100k
XRINNB innb vg1nb 0 r100k
XC1PB x1nb vg1pb t0 t1 t2 0 trim1
XC1NB x1pb vg1nb t0 t1 t2 0 trim1
CWPB vg1pb 0 5f
CWNB vg1nb 0 5f
XSB db inpb innb vg1pb vg1nb x1pb x1nb x2pb x2nb t0 t1 t2 vdda surround

* Bench-only copy with the T-network's far end on a quiet 0.9 V node. At x1
* the second integrator's own noise comes back through the T-network as if it
* entered at the input, which the closed modulator loop does not do (it enters
* there at the second integrator, referred to the input by s tau1), so this
* copy gives the T-network's own share.
VDIFFQ dq 0 dc 0 ac 1
VQUIET quiet 0 0.9
RQUIET quiet far 50
XN1Q inpq innq vg1pq vg1nq far far x1pq x1nq t0 t1 t2 0 network1
XSQ dq inpq innq vg1pq vg1nq x1pq x1nq x2pq x2nq t0 t1 t2 vdda surround

* one poly resistor against 4kTR, 20 kOhm as in the integrator strings
VR rs 0 dc 0 ac 1
XR rs r 0 sky130_fd_pr__res_high_po w=1.41 l=85.64
IRDC 0 rdc 1u
XRDC rdc 0 0 sky130_fd_pr__res_high_po w=1.41 l=85.64
BTEMP temp 0 v=temper

.control
set pass = 1

* operating point of the three copies
op
let cm1 = (v(x1p) + v(x1n)) / 2
let cm2 = (v(x2p) + v(x2n)) / 2
let cm1b = (v(x1pb) + v(x1nb)) / 2
let cm1q = (v(x1pq) + v(x1nq)) / 2
let dm1 = v(x1p) - v(x1n)
let dm1b = v(x1pb) - v(x1nb)
let dm1q = v(x1pq) - v(x1nq)
let kelvin = v(temp) + 273.15
let rpoly = v(rdc) / 1u
echo "operating point: x1 common mode $&cm1 V, x2 common mode $&cm2 V, x1 without the T-network $&cm1b V"
echo "operating point: x1 differential $&dm1 V, without the T-network $&dm1b V"
if abs(cm1 - 0.9) gt 0.05
  set pass = 0
end
if abs(cm2 - 0.9) gt 0.05
  set pass = 0
end
if abs(cm1b - 0.9) gt 0.05
  set pass = 0
end
if abs(cm1q - 0.9) gt 0.05
  set pass = 0
end
if abs(dm1) gt 0.05
  set pass = 0
end
if abs(dm1b) gt 0.05
  set pass = 0
end
if abs(dm1q) gt 0.05
  set pass = 0
end
set kelvin = "$&kelvin"
set rpoly = "$&rpoly"

* input-referred density with the T-network, white part at 100 kHz
noise v(x1p, x1n) vdiff dec 10 1k 1meg
setplot previous
let f = real(frequency)
let k = 20
if abs(f[k] - 100k) gt 1
  set pass = 0
end
let density = inoise_spectrum[k] * 1e9
let density10k = inoise_spectrum[10] * 1e9
set density = "$&density"
set density10k = "$&density10k"

* the same without the T-network
noise v(x1pb, x1nb) vdiffb dec 10 1k 1meg
setplot previous
let density = inoise_spectrum[20] * 1e9
set plain = "$&density"

* the same with the T-network on a quiet node
noise v(x1pq, x1nq) vdiffq dec 10 1k 1meg
setplot previous
let density = inoise_spectrum[20] * 1e9
let density10k = inoise_spectrum[10] * 1e9
set quiet = "$&density"
set quiet10k = "$&density10k"

* one res_high_po against 4kTR at the corner's temperature
noise v(r) vr dec 10 1k 1meg
setplot previous
let expected = sqrt(4 * 1.380649e-23 * $kelvin * $rpoly)
let ratio = onoise_spectrum[20] / expected
let thermal = onoise_spectrum[20] * 1e9
echo "res_high_po w=1.41 l=85.64: $rpoly Ohm at $kelvin K, $&thermal nV/rtHz against 4kTR, ratio $&ratio"
if abs(ratio - 1) gt 0.02
  set pass = 0
end

* thermal SNR of a -6 dBFS sine from the white density, 0.354 V rms, over the 500 kHz band
let snr = 20 * log10(0.5 / sqrt(2) / ($density * 1e-9 * sqrt(500k)))

if $pass eq 1
  echo "estimate from .noise, input-referred differential density at 100 kHz"
  echo "density_nv = $density"
  echo "density_no_resonator_nv = $plain"
  echo "density_quiet_x2_nv = $quiet"
  echo "density_10k_nv = $density10k"
  echo "density_quiet_x2_10k_nv = $quiet10k"
  echo "poly_noise_ratio = $&ratio"
  echo "thermal_snr_db = $&snr"
else
  echo "check failed, no figures"
  quit 1
end
.endc
.end
