* ota cell: open-loop differential gain at 10 Hz under the integrator's resistive load

* supply, reference and bias current as the bias cell delivers it
VDDA vdda 0 dc {vdd}
VCM vcm 0 dc 0.9
IBIAS vdda ibn dc 20u

* input resistors from a source at the common mode
VIN sin 0 dc 0.9
RINP sin inp 100k
RINN sin inn 100k

* Load: the next integrator's 100 kOhm input resistor and the summer's 31.5 kOhm
* arm on each output, both ended at the common mode. The amplifier's own CMFB
* sense takes its outputs as in the integrator.
VLOAD sload 0 dc 0.9
RNEXTP outp sload 100k
RNEXTN outn sload 100k
RSUMP outp sload 31.5k
RSUMN outn sload 31.5k

XDUT inp inn outp outn outp outn vcm ibn vdda 0 ota

* DC loop-break: each output back to the opposite input through an inductor,
* which holds the differential operating point and is open at 10 Hz. The 1 F
* capacitors carry the test signal to the inputs.
LDCP outn lp 1e12
LDCN outp ln 1e12
RDCP lp inp 1meg
RDCN ln inn 1meg
CACP inp gp 1
CACN inn gn 1
VACP gp 0 dc 0.9 ac 0.5
VACN gn 0 dc 0.9 ac -0.5

.control
set pass = 1

* check the operating point
op
let cm = (v(outp) + v(outn)) / 2
let offset = v(outp) - v(outn)
echo "operating point: output common mode $&cm V, output offset $&offset V"
if abs(cm - 0.9) gt 0.05
  set pass = 0
end
if abs(offset) gt 0.1
  set pass = 0
end

* open-loop gain at 10 Hz
ac lin 1 10 10
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
if $pass eq 1
  echo "gain_db = $&gain"
else
  echo "operating point check failed, no figure"
end
.endc
.end
