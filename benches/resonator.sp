* Resonator coefficient from the first integrator's network

.include cells/integrator.spice

* trim pins at code 3, virtual grounds held at the common mode
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0
VGP vgp 0 0.9
VGN vgn 0 0.9

* input and x2 driven as differential pairs about the common mode
VINP inp 0 0.9
VINN inn 0 0.9
VX2P x2p 0 0.9
VX2N x2n 0 0.9
VX1P x1p 0 0.9
VX1N x1n 0 0.9

XN1 inp inn vgp vgn x2p x2n x1p x1n t0 t1 t2 0 network1

* The resonator closes x1' = -gamma x2 through C1, and x2' = c2 x1, so that
* gamma c2 = (g_res / g_in) c1 c2 with the trimmed coefficients c1 = 0.36
* and c2 = 0.3. The plan places the zeros at wB / sqrt(3), where
* gamma c2 = (pi / (32 sqrt 3))^2. A gamma 30% off costs under 1 dB.
.control
op
let base = i(vgp) - i(vgn)
alter vinp = 0.95
alter vinn = 0.85
op
let g_in = (i(vgp) - i(vgn) - op1.base) / 0.1
alter vinp = 0.9
alter vinn = 0.9
alter vx2p = 0.95
alter vx2n = 0.85
op
let g_res = (i(vgp) - i(vgn) - op1.base) / 0.1
let plan = (3.14159265358979 / (32 * sqrt(3)))^2
let ratio = -(g_res / op2.g_in) * 0.36 * 0.3 / plan
let g_in_us = op2.g_in * 1e6
let g_res_us = g_res * 1e6
echo "g_in_us = $&g_in_us"
echo "g_res_us = $&g_res_us"
echo "gamma_ratio = $&ratio"
.endc
.end
