Design review
=============

The plan was reviewed against the specification before any circuit was designed, and a second review of the plan followed. Each finding below was shown with numbers, and each row names the test or run that covers it. A row whose test is not built yet says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The specified loop reaches only 55.1 dB ideal SQNR at -6 dBFS, 100 kHz, OSR 32, below the 56 dB row before any circuit noise.
     - high
     - A resonator from x2 into the first integrator puts the NTF zeros at the band edge over root 3. k0, k1 and k2 are unchanged.
     - loop_tone at tt (run, 62.07 dB). model_tone at every corner is not built yet and stands in signoff/pending.
   * - k0 = 0.875 assumes ideal integrators. The amplifier lag and the summing node put the first pulse-response sample 8 to 11% below half the third, so rows 1 and 4 fail.
     - high
     - The direct path is fitted on the schematic at tt with the closed-loop fit of the design-centering reference (Rs0 = 165 kOhm), then centred over the corners and the midway trim cases at Rs0 = 160 kOhm (k0 = 1.094). Every OTA loop crossover stays between 100 and 300 MHz.
     - pulse_response at every corner, printing l1, l2, l3, trim codes and the DAC edge (run). The centring run is recorded in doc/centring.md. ota1_loop and ota2_loop print crossover_mhz (run). model_tone is not built yet.
   * - The RC product spreads +32% at ss and 85 C and -27% at ff and -40 C, wider than the trim's span, and the first corner set never ran those two cases.
     - medium
     - CI corners are ss and ff at both temperature ends. Integrator resistors are 1.41 um wide. Each trim switch is an nfet_01v8_lvt sized alone.
     - The trim search inside pulse_response, pulse_midway, loop_dc and loop_tone prints codes and residuals at every corner (run). Integrator1's residual is +4.6% at ss_hot and -5.7% at ff_cold, and up to 7.9% in the midway cases, over the 5% budget, and stands in signoff/pending.
   * - The DAC edge is the CLK high time plus the retimer path less the comparator's clock buffer, so duty error and an unbalanced clock threshold move it out of the 15.6 to 16.6 ns window.
     - medium
     - CLK duty and edge time are stated in the ports. The first clock stages have a threshold near VDDD / 2. The net path stays between 0.25 and 0.65 ns.
     - dac_timing at every corner, at 49.2, 50 and 50.8% duty (run). Outside CI, dac_timing with the CLK edge doubled at all five corners (run, 15.71 to 16.51 ns at both duty ends).
   * - A plain alternating pulse-response pattern drives x1 and x2 past the checked swing before the third sample.
     - medium
     - The pattern has zero first and second integrals (+1, -1, -1, +1), the bench settles 32 cycles and prints both runs' peak states, and it fails beyond 0.82 V (x1) or 0.64 V (x2).
     - pulse_response at every corner (run). Outside CI, the plain alternating pattern tripped the peak check at tt (x1 0.91 V, x2 0.92 V). The bench prints polarity_gap_pct, the difference of the two polarities' errors.
   * - Row 3 is an extracted-layout row, but the feedback DAC's inverters were in an undrawn cell.
     - medium
     - dac is drawn as well as dac_k0.
     - Not built yet. The layout stands in signoff/pending.
   * - The integrator's feedback is capacitive, so its loop gain has no DC value and gain_db cannot come from the loop probe.
     - medium
     - gain_db comes from an open-loop AC run at 10 Hz with a bench-only DC loop-break and every real load attached. The phase margins come from the loop probe.
     - ota1_loop and ota2_loop (run). Outside CI, removing the summer from OTA1's load raised gain_db from 62.7 to 65.0 dB at tt.
   * - A 100 kHz tone in a 1024-sample record leaks across the 16 in-band bins, so the loop_tone row can fail a healthy loop.
     - medium
     - A coherent tone of 3 cycles per record (93.75 kHz), fixed phase, Hann window, signal bins 1 to 5 and noise bins 6 to 16 scaled to the band.
     - The estimator's unit tests (run). loop_tone at tt (run). The model's figure for the same stimulus is not built yet.
   * - A matched pair written with m= shares one mismatch draw, so the offset sigma can read half its true value.
     - low
     - Matched devices are one instance with total width and nf, or repeated instances.
     - comparator_offset with 30 samples (run). Outside CI at tt with 30 samples each, the input pair as one instance with nf = 4 gave 4.23 mV and as four repeated instances 4.88 mV, which agree within the 13% sampling error of a 30-sample sigma.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A single kit resistor puts its capacitance at its two ends, so the distributed delay of the 100 kOhm strings is missing from the schematic and from the centring.
     - medium
     - Rin, Rdac, R2, Rs0, Rs1, Rs2 and the resonator arms are written as five series kit resistors each, and Rs0 was centred on that circuit.
     - pulse_response at every corner (run).
   * - The extracted-layout rows sit in a configuration of kind models, which judges schematics.
     - medium
     - A configuration of kind analog for comparator, retimer, dac and dac_k0 with DRC, LVS and the two timing benches on the extracted netlists.
     - Not built yet, with the layout. It stands in signoff/pending.
   * - The DAC edge is checked only at 50% duty, so the allowed clock can break row 3 after extraction.
     - medium
     - dac_timing runs at both ends of the duty tolerance at every corner and prints every edge as edge_ns.
     - dac_timing at every corner on the schematic (run). The extracted run comes with the layout.
   * - Benches trimmed again at each temperature, although the trim pins are static.
     - medium
     - The trim search runs at 27 C for the corner's process and passives, and the code is kept at -40 and 85 C.
     - The trim search in every loop bench prints the residual at the corner's temperature (run). The passive case midway between codes is the pulse_midway bench, held to row 4's limit at every corner as the project's row pulse_response_midway (run, -6.9% to +6.6%).
   * - The model has no amplifier distortion, so model_tone cannot see a third harmonic from OTA compression.
     - medium
     - The model takes each OTA's gain against output voltage and its first-stage current against input voltage at each corner.
     - Not built yet. The rule is in the model's row of signoff/pending.
