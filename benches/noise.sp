* First integrator noise, estimate from .noise
.include cells/integrator.spice

* KLU stops .noise with an error, so the sparse solver is chosen here in case
* it is ever made the default.
.options sparse

* the first integrator's surroundings, subcircuit surround
.include benches/noise_surround.spice

* supply and trim code 3
VDDA vdda 0 {vdd}
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0

* modulator's first integrator, resonator T-network included
VDIFF d 0 dc 0 ac 1
XN1 inp inn vg1p vg1n x2p x2n x1p x1n t0 t1 t2 vdda 0 network1
XWN1 vg1p vg1n 0 network_wires
XS d inp inn vg1p vg1n x1p x1n x2p x2n t0 t1 t2 vdda surround

* one poly resistor against 4kTR, 20 kOhm as in the integrator strings
VR rs 0 dc 0 ac 1
XR rs r 0 sky130_fd_pr__res_high_po w=1.41 l=85.64
IRDC 0 rdc 1u
XRDC rdc 0 0 sky130_fd_pr__res_high_po w=1.41 l=85.64
BTEMP temp 0 v=temper

* the drawn network alone, its other ports held, against 4kT G at its VGP port
VPORT port 0 dc 0.9 ac 0
VHELD held 0 0.9
XNQ held held port held held held held held t0 t1 t2 vdda 0 network1
HSENSE sense 0 VPORT 1

.control
set pass = 1

* operating point
op
let cm1 = (v(x1p) + v(x1n)) / 2
let cm2 = (v(x2p) + v(x2n)) / 2
let dm1 = v(x1p) - v(x1n)
let kelvin = v(temp) + 273.15
let rpoly = v(rdc) / 1u
echo "operating point: x1 common mode $&cm1 V, x2 common mode $&cm2 V"
echo "operating point: x1 differential $&dm1 V"
if abs(cm1 - 0.9) gt 0.05
  set pass = 0
end
if abs(cm2 - 0.9) gt 0.05
  set pass = 0
end
if abs(dm1) gt 0.05
  set pass = 0
end
set kelvin = "$&kelvin"
set rpoly = "$&rpoly"
let port_current = i(vport)
set port_current = "$&port_current"
alter vport dc = 0.901
op
let conductance = abs(i(vport) - $port_current) / 1m
set conductance = "$&conductance"
alter vport dc = 0.9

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
set poly_ratio = "$&ratio"

* the drawn network's current noise at 100 kHz against 4kT G
noise v(sense) vport dec 10 1k 1meg
setplot previous
let expected = sqrt(4 * 1.380649e-23 * $kelvin * $conductance)
let network_ratio = onoise_spectrum[20] / expected
let resistance = 1 / $conductance
echo "drawn network1 at VGP: $&resistance Ohm to its held ports, ratio $&network_ratio against 4kT G"
if abs(network_ratio - 1) gt 0.02
  set pass = 0
end

* thermal SNR of a -6 dBFS sine from the white density, 0.354 V rms, over the 500 kHz band
let snr = 20 * log10(0.5 / sqrt(2) / ($density * 1e-9 * sqrt(500k)))

if $pass eq 1
  echo "estimate from .noise, input-referred differential density at 100 kHz"
  echo "density_nv = $density"
  echo "density_10k_nv = $density10k"
  echo "poly_noise_ratio = $poly_ratio"
  echo "network_noise_ratio = $&network_ratio"
  echo "thermal_snr_db = $&snr"
else
  echo "check failed, no figures"
  quit 1
end
.endc
.end
