* First integrator noise by part, estimate from .noise
.include cells/integrator.spice

* KLU stops .noise with an error, so the sparse solver is chosen.
.options sparse

* the first integrator's surroundings, subcircuit surround
.include benches/noise_surround.spice

* supply and trim code 3
VDDA vdda 0 {vdd}
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0

* Bench-only copy with the T-network's far end on a quiet 0.9 V node. At x1
* the second integrator's own noise comes back through the T-network as if it
* entered at the input, which the closed modulator loop does not do (it enters
* there at the second integrator, referred to the input by s tau1), so this
* copy gives the T-network's own share.
VDIFFQ dq 0 dc 0 ac 1
VQUIET quiet 0 0.9
RQUIET quiet far 50
XN1Q inpq innq vg1pq vg1nq far far x1pq x1nq t0 t1 t2 vdda 0 network1
XWN1Q vg1pq vg1nq 0 network_wires
XSQ dq inpq innq vg1pq vg1nq x1pq x1nq x2pq x2nq t0 t1 t2 vdda surround

.control
set pass = 1

* operating point
op
let cm1q = (v(x1pq) + v(x1nq)) / 2
let dm1q = v(x1pq) - v(x1nq)
echo "operating point: x1 common mode $&cm1q V with the T-network on a quiet node"
if abs(cm1q - 0.9) gt 0.05
  set pass = 0
end
if abs(dm1q) gt 0.05
  set pass = 0
end

* input-referred density with the T-network on a quiet node, white part at 100 kHz
noise v(x1pq, x1nq) vdiffq dec 10 1k 1meg
setplot previous
let f = real(frequency)
if abs(f[20] - 100k) gt 1
  set pass = 0
end
let density = inoise_spectrum[20] * 1e9
let density10k = inoise_spectrum[10] * 1e9
set quiet = "$&density"
set quiet10k = "$&density10k"

if $pass eq 1
  echo "estimate from .noise, input-referred differential density at 100 kHz"
  echo "density_quiet_x2_nv = $quiet"
  echo "density_quiet_x2_10k_nv = $quiet10k"
else
  echo "check failed, no figures"
  quit 1
end
.endc
.end
