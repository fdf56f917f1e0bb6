Design review
=============

The plan was reviewed against the specification before any circuit was designed, a second review of the plan followed, the landed loop was reviewed in turn, and so were the real-number model and the decimator. Each finding below was shown with numbers, and each row names the test or run that covers it. A finding that is still open says so, with the run that shows it.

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
     - model_tone at every corner, after RC trim and in the midway passive case, on a 262144-sample record (CI). loop_tone at tt (CI), and the 4096-sample record of make long-tone (run, recorded in the datasheet).
   * - k0 = 0.875 assumes ideal integrators. The amplifier lag and the summing node put the first pulse-response sample 8 to 11% below half the third, so rows 1 and 4 fail.
     - high
     - The direct path is fitted at tt with the closed-loop fit of the design-centering reference (Rs0 = 165 kOhm), then centred over the corners, the midway trim cases and both CLK duty ends on the extracted core at Rs0 = 151.2 kOhm (k0 = 1.157). Every OTA loop crossover stays between 100 and 300 MHz.
     - pulse_response at every corner, printing l1, l2, l3, trim codes and the DAC edge (run). The centring run is recorded in doc/centring.md. ota1_loop and ota2_loop print crossover_mhz (run). model_tone at every corner (CI).
   * - The RC product spreads +32% at ss and 85 C and -27% at ff and -40 C, wider than the trim's span, and the first corner set never ran those two cases.
     - medium
     - CI corners are ss and ff at both temperature ends. Integrator resistors are 1.41 um wide. Each trim switch is an nfet_01v8_lvt sized alone.
     - The trim search inside pulse_response, pulse_midway, loop_dc and loop_tone prints codes and residuals at every corner (run). Integrator1's residual is +4.6% at ss_hot and -5.7% at ff_cold, and up to 7.9% in the midway cases, within the 8% that the specification's trim leaves with the code kept over temperature. pulse_midway holds row 4 with it (run).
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
     - dac_timing on the extracted retimer, dac and dac_k0 at every corner and both duty ends (run). signoff/dac.toml signs the drawn dac off (run).
   * - The integrator's feedback is capacitive, so its loop gain has no DC value and gain_db cannot come from the loop probe.
     - medium
     - gain_db comes from an open-loop AC run at 10 Hz with a bench-only DC loop-break and every real load attached. The phase margins come from the loop probe.
     - ota1_loop and ota2_loop (run). Outside CI, removing the summer from OTA1's load raised gain_db from 62.7 to 65.0 dB at tt.
   * - A 100 kHz tone in a 1024-sample record leaks across the 16 in-band bins, so the loop_tone row can fail a healthy loop.
     - medium
     - A coherent tone of 3 cycles per record (93.75 kHz), fixed phase, Hann window, signal bins 1 to 5 and noise bins 6 to 16 scaled to the band.
     - The estimator's unit tests (run). loop_tone at tt (run). model_tone prints short_sndr_db, the model's figure for loop_tone's own 1024-sample stimulus, at every corner (CI).
   * - A matched pair written with m= shares one mismatch draw, so the offset sigma can read half its true value.
     - low
     - Matched devices are one instance with total width and nf, or repeated instances.
     - comparator_offset with 30 samples (run). Outside CI at tt with 30 samples each, the input pair as one instance with nf = 4 gave 4.23 mV and as four repeated instances 4.88 mV, which agree within the 13% sampling error of a 30-sample sigma. No m= or mult= appears anywhere in cells/ (searched on commit 7aa780a).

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
     - Each drawn cell has a configuration of kind analog of its own with DRC, LVS, extraction and one bench, and its layout key in signoff/maydel.toml, so every bench there simulates the extracted netlists.
     - signoff/comparator.toml, retimer.toml, dac.toml and dac_k0.toml (run). comparator_delay and dac_timing on the extracted cells at every corner (run).
   * - The DAC edge is checked only at 50% duty, so the allowed clock can break row 3 after extraction.
     - medium
     - dac_timing runs at both ends of the duty tolerance at every corner and prints every edge as edge_ns.
     - dac_timing at every corner on the extracted cells (run).
   * - Benches trimmed again at each temperature, although the trim pins are static.
     - medium
     - The trim search runs at 27 C for the corner's process and passives, and the code is kept at -40 and 85 C.
     - The trim search in every loop bench prints the residual at the corner's temperature (run). The passive case midway between codes is the pulse_midway bench, held to row 4's limit at every corner as the project's row pulse_response_midway (run, -6.9% to +6.6%).
   * - The model has no amplifier distortion, so model_tone cannot see a third harmonic from OTA compression.
     - medium
     - The model takes each OTA's gain against output voltage and its first-stage current against input voltage at each corner.
     - model_tone at every corner takes both tables from the block benches at the corner (CI). Outside CI, on the ss_hot parameters of the tree of commit d3ad6ac, both tables made linear moved the SNDR from 58.78 to 58.75 dB, with the second and third harmonics at -89.3 and -85.2 dBc.

Cases of the review of the landed loop
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - dac_timing loaded Q and QB with the DAC gates and 5 fF, but the modulator added 10 fF of wire on DOUT and doutb and the decimator's 10 fF on DOUT, the net that drove both DACs. With those loads the DAC edges reached 16.65 ns at ss_hot with 50.8% duty.
     - high
     - DOUT has a driver of its own on QB, and Q carries a matching dummy gate. The wire estimates sit in the quantizer level (cells/quantizer.spice), which maydel.spice, dac_timing and the pulse benches all place, with the decimator's 10 fF on DOUT. The retimer's long clock stage went from l = 0.8 to 0.7 to re-centre the net path.
     - dac_timing at every corner, at 49.2, 50 and 50.8% duty, on the extracted comparator, retimer, dac and dac_k0, printing edge_margin_ns and q_skew_ps. dac_edge_mismatch with 8 mismatch samples at tt.
   * - pulse_response and pulse_midway ran at 50% duty only, without the real loads, and sampled about 0.2 ns before the comparator's own clock. The midway cases then read -8.0% and +7.1% at the duty ends.
     - high
     - Both benches run at 49.2% and 50.8% duty through the quantizer level, and sample at the comparator's internal clock edge, each value extrapolated from a line fitted over the nanosecond before the CLK edge, ahead of the kickback. Rs0 was centred again over all corners, midway cases and both duty ends on the extracted core, to 151.2 kOhm (doc/centring.md). The 1% margin designed for is not reached: the error moves by about 1% per 1% of RC error, and the specification's trim leaves up to 7.9% in the midway cases, so 0.24% (ff_hot) and 0.29% (ss_cold) remain in the midway cases on the extracted core (CI run on commit 7aa780a).
     - pulse_response and pulse_midway at every corner and both duty ends, on the extracted quantizer cells, printing error_margin_pct (CI). The centring runs in doc/centring.md. The measurement's unit tests include a kick at every sample time that the fitted line must not read.
   * - The four cells to be drawn held ideal wire capacitors, which fail LVS, and rows 2 and 3 were timed from inner nets.
     - medium
     - The wire estimates moved to the quantizer level. The layout labels clki in the comparator and drvp and drvn in both DACs in each cell's top level.
     - LVS of each drawn cell in its own configuration of kind analog (signoff/comparator.toml, retimer.toml, dac.toml, dac_k0.toml). comparator_delay and dac_timing on the extracted netlists (CI).
   * - README and the datasheet quoted 62.1 dB SNDR and 67.0 dB SFDR from one 1024-sample transistor record, whose estimate spreads by about 3 dB between records, and the SFDR was the largest noise bin.
     - medium
     - The transistor SNDR is quoted only with the spread of a longer record, which the make target long-tone runs (4096 samples, with the SNDR of each 1024-sample quarter). The headline stays with the model.
     - make long-tone, recorded in the datasheet's section on the long record with its run and the spread of its four quarters.
   * - The DAC switches were about 6.3 kOhm (PMOS) and 2.4 kOhm (NMOS) against the 2 kOhm of their comments, so full scale was 4% below 1.0 V.
     - medium
     - The switches are 3 / 0.35 um and 0.7 / 0.15 um, 2.0 kOhm each at tt, and Rdac is 98 kOhm, so each DAC arm is 100 kOhm like Rin.
     - dac_timing prints dac_high_v, dac_low_v and dac_swing_v at every corner. loop_dc's mean against the 0.3 input at every corner and with 8 mismatch samples (loop_dc_mean_mismatch).

Cases of the review of the model and the decimator
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The model's DAC applied a side's rising delay to the whole differential drive when it rose and the falling delay when it fell, so the 130 ps between a side's pull-up and pull-down at ss_hot became an edge asymmetry that the circuit does not have, and the model read 54.9 dB with the second harmonic at -57.7 dBc.
     - high
     - The block bench times each side's own rising and falling edges, and the DAC module moves each side on its own, so each differential edge is one side rising while the other falls.
     - model_tone at every corner (CI). The unit test of the quantizer timing gives the two sides different delays and reads each back.
   * - A 65536-sample record of the model spread by 0.95 dB over 14 records with other noise seeds and start phases at tt, which is not well under 1 dB.
     - medium
     - model_tone takes a 262144-sample record, whose SNDR spread 0.25 dB over 7 records at tt.
     - model_sweep_spread over eight records at every corner in make model-sweep on the tree of commit d3ad6ac (run, 0.23 to 0.40 dB over the corners, recorded in the datasheet).
   * - The noise deck's three copies of the first integrator found no joint operating point on mismatch sample 4 at tt, though each copy alone did, so loop_dc's model extraction stopped there.
     - medium
     - The model's deck holds the modulator's copy alone, and the two bench-only copies run in noise_parts.
     - loop_dc_mean_mismatch with 8 samples, each of which builds and runs the model (CI).
   * - The amplifier benches and the noise deck loaded the summing node with 175 kOhm for Rs0, not the 151.2 kOhm that is drawn.
     - low
     - All three load it with 151.2 kOhm.
     - ota1_loop, ota2_loop at every corner (CI); noise at every corner is outside CI (the noise bench has no row).
   * - Near idle the model and the transistors settle into different patterns. With a 1 mV (-60 dBFS) 187.5 kHz tone, 512 cycles after 288, the transistors at tt toggle on 62% of the cycles in a period-4 pattern, and the model alternates on every cycle, so the direct path holds it there and its SNDR at -60 dBFS reads -24 dB.
     - medium
     - None yet. Outside CI, the model stayed locked with its direct-path edges up to 6 ns later and with twice the summing-node capacitance, and left the lock only with eight times that capacitance, so the missing part is not a plain delay of the direct path. The model's SNDR below -50 dBFS is not a prediction of the transistors.
     - Mended with the next table's near-idle case, which small_input covers at tt (CI). loop_idle, which printed both alternations (0.6164 against 1 on the tree of commit 95a304b), was replaced by small_input.
   * - ngspice draws mismatch by instance order, so a block bench at a mismatch sample gets other draws than the modulator deck with the same seed, and the model of a sample is not that sample's circuit.
     - low
     - None. gap_fs is judged at the five corners, where no mismatch is drawn, and the mismatch samples of loop_dc judge the transistors alone.
     - Open. model_agreement at every corner (CI).
   * - The model's summing node is one capacitance per side, and the single-capacitance fit leaves about 20% of the node current unexplained in its first nanoseconds.
     - low
     - None. The node's time constant, C_SUM over the three conductances, is 0.62 ns at tt (model_params), against the 15.6 ns between a DAC edge and the next sample.
     - Mended with the next table's near-idle case: the model now takes the summing node's measured step response as a table. model_agreement at every corner (CI).
   * - The noise estimate runs at trim code 3, while the trim keeps code 0 at ss and code 7 at ff.
     - low
     - None. The input and DAC resistors set the density, and the capacitors enter only through the integrator's gain at 100 kHz.
     - Outside CI at tt on commit a9d33bc, the noise deck at codes 0 and 7 read 107.96 and 104.75 nV/rtHz against 106.01 at code 3, so the thermal SNR moves by 0.16 dB at most. The other corners were not run at their kept codes.
   * - The planted fault resonator_straight, the T-network's arms run straight, closes a positive DC loop through the loop-breaks of the noise deck and ota2_loop, so the model's block benches give no value at four corners and the sndr row errs instead of failing.
     - medium
     - The row resonator_gamma reads the model's resonator coefficient from its DC block bench, where no amplifier loop closes, and holds it within 30% of the plan's. Both resonator faults are aimed at it.
     - The faults check (CI): resonator_straight reads -1.01 and resonator_decimal 6.39, against 1.007 to 1.011 without them. Under resonator_decimal model_tone at tt read 43.89 and 43.95 dB (run on a copy of 57e69a3).
   * - The sinc3 integrators overflow in normal operation, and only exact two's-complement wrap-around of every 17-bit register lets the combs recover the word.
     - medium
     - Every register is 17 bits and wraps. The bench's all-ones, all-zeros and alternating stimuli must end on +32768, -32768 and 0.
     - decimator_bench (CI). The planted fault integrator_one_bit_narrow makes the registers 16 bits wide, and the bench catches it with 14 failures (CI).
   * - After reset, an unknown bitstream or a reset released mid-cycle could leave data or valid unknown.
     - medium
     - Every register resets asynchronously to zero, and the phase counter starts at the release.
     - The reset test in Icarus counts every X or Z bit of data and valid after each clock edge from the first edge in reset (CI, decimator_unknowns).


Cases of the review of the sampling instant, the model near idle and the DAC layout
-----------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Every loop timing ran from the comparator's internal clock crossing, but the comparator decides later. A 2 mV step moved across the clock edge of the extracted comparator flips the decision 124 to 154 ps after that crossing at ff_cold and 239 to 279 ps at ss_cold. Read at that instant, the midway pulse case at ff_hot gave +8.25% against 8%, and the DAC edges at ff_cold moved to about 15.54 ns, under row 3's 15.6 ns.
     - high
     - The sampling instant is found on the extracted comparator under its quantizer loads by bisection of a 2 mV step's arrival, 12 runs in each step direction around the comparator's own trip point, and taken as the mean of the two directions. dac_timing, pulse_response, pulse_midway and the model run from it, and dac_timing also prints every edge from the CLK pin. The retimer's clock chain was lengthened to centre the DAC edges on it (doc/failures.md). The midway extremes then stand at -7.51% (ss_cold) and +7.61% (ff_hot), symmetric within 0.1%, so Rs0 stays at 151.2 kOhm.
     - sampling_instant, dac_timing, pulse_response and pulse_midway at every corner (CI). The search is unit-tested on an ideal comparator with a known aperture.
   * - The model did not describe the loop near idle. At DC 1 mV the transistors kept a mean of 0.000977 with 71% of cycles toggling, and the model lost the input and toggled on every cycle, as an ideal loop does with too strong a direct path.
     - medium
     - The model's direct path stood about 7% too strong against its integrator paths: the poly strings delay the current into each virtual ground (ramp lags of 1.44 ns for the feedback DAC and 1.11 ns for the input and R2 strings at tt), and the summing node has a slow tail that one time constant missed. The model now takes the measured step responses of the summing node and of the strings as tables, corrects each integrating capacitance for the charge lost through the virtual-ground error, samples at the comparator's sampling instant, and starts as the transistors do, at rest with balanced DACs and the transistors' first decision. Its pulse response at tt reads 1.911, 2.745, 3.704, against 1.894 to 1.932, 2.758 to 2.773 and 3.726 to 3.741 from the transistors.
     - These rows could not fail, and case 19 of the next table replaces them. SNDR against amplitude from -90 dBFS in the datasheet.
   * - The resonator gives the loop a finite DC gain, so the smallest DC inputs are lost, and the model's dead zone had not been stated.
     - low
     - model_tone searches the model's dead zone at every corner (DC 0.25 to 6 mV of either sign, noiseless, from rest) beside the ideal loop of the plan from the same start, and prints both and the excess.
     - The yardstick was the wrong loop, and case 20 of the next table replaces it with a row.
   * - The P and N resistor strings of each DAC were interleaved but not common-centroid, their centroids one column (2 um) apart, and clki coupled 0.268 fF to setn against 0.079 fF to setp.
     - low
     - Each DAC's array holds the columns D P N P N N D P N P P N D, so both strings have their centroid at column 6. The comparator's tail device moved out by 0.4 um, so that its clki gate mirrors the clock buffer's clki drain, and a local-interconnect piece beside its gate contact screens setn.
     - comparator_cell prints clki_setp_ff and clki_setn_ff (0.0788 and 0.0826 fF) at three corners, and dac_cell and dac_k0_cell print both strings' resistances (CI, the cells' own configurations). The kit models no gradient across the die, so these figures show that the strings are equal, not what the common-centroid order buys.
   * - The decimator's reset was asserted and released asynchronously with no synchronizer, while its constraints timed rst_n as a register on the same clock, so a release near a clock edge could leave registers leaving reset on different edges.
     - low
     - rst_n asserts reset at once and is released through two flip-flops on the clock, so every register leaves reset on one edge. The constraints take rst_n out of timing, and the internal reset is timed as a register.
     - The reset test in Icarus releases rst_n at 32 phases of the clock, edges included, and counts every unknown output bit (CI, decimator_unknowns). The self-checking bench follows the two-edge release. The stock flow closes with 8.99 ns (slow) and 12.47 ns (fast) of setup slack and 0.63 and 0.16 ns of hold slack (decimator_flow, CI).


Cases of the review of the small-input rows, the crossings and the CI time
---------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The small-input rows could not fail. A step of a 2048-cycle mean is 2/2048 of full scale (0.98 mV), so at 1 mV a kept input read one step and a lost one zero, and the mean row (at most one step) passed both. The toggle row held the model's mean toggle rate against the range of three transistor runs that differed in level and start state together.
     - high
     - Each run is judged kept or lost by x2's mean over 222 cycles after 64, as a share of the x2 that holds a lost input (g_in1 / -g_res times the input, 33.4 mV at tt), so a kept input reads near 0 and a lost one 1. The transistors and the model run 1 mV from three start states (rest, and rest with +-50 mV for 8 cycles), and each model run is held against its own transistor run: small_input_x2 holds the widest gap of the shares to 0.5, the kept-or-lost threshold, and small_input_toggle the widest gap of the toggle rates to 0.1. The limits rest on 2112-cycle records of each start state at tt, in which the transistors kept 1 mV throughout with shares of -0.22 to +0.04. The runs are part of loop_dc at tt.
     - loop_dc at tt (CI, rows small_input_x2 and small_input_toggle). Once, tests/faults/model_direct_path_strong.patch, a model whose direct path is 1.5 times too strong, lost 1 mV from two starts and missed both rows, at 1.68 and 0.253 (run on cdc44eb, not in CI because the bench runs transistors).
   * - The model's dead zone was compared with the ideal loop at k0 = 1.157, whose first pulse sample reads +14% where the circuit's reads about +3% at tt, so an over-strong direct path in the model read inside the yardstick by construction. The dead zone's edge from a single start state also jumps between grid levels as the pulse response moves by a percent.
     - medium
     - model_tone measures the transistors' l1, l2, l3 at 50% duty at its corner (the pulse bench's three runs, read at the sampling instant of its block benches) and solves an ideal loop with the same response (k0 0.907, k1 1.795, k2 0.980 at tt). Both loops are judged by x2's mean on a grid of 0.25 to 6 mV of either sign, from six start states, and each run's dead zone is the grid's first level plus one step for each level lost. The row model_dead_zone holds the model's mean dead zone beyond the ideal loop's, in whole 0.25 mV steps, to 0.
     - model_tone at every corner (CI, row model_dead_zone). Outside signoff, on the tt parameters, a model with a direct path 1.15 times too strong gave an excess of 0.5 mV, and 1.3 times about 1 mV.
   * - The crossings record dated from before the retimer changed and before timing ran from the sampling instant, and its sweep left out the midway pulse case, the row with the least margin (0.39% at ff_hot). The retimer's first clock stage was said to be balanced like the comparator's clock buffer, whose P/N ratio differs (0.67 against 0.5).
     - medium
     - The sweep runs pulse_midway among its benches, on the extracted amplifiers and bias. The midway case misses row 4 at two hot crossings, ss transistors with low RC (+9.58%) and ff transistors with high RC (+8.49%), because the code chosen at 27 C lets the RC error grow by 3.6 to 3.8% by 85 C. Both misses are listed in signoff/pending. The retimer's comment gives the stage's own threshold, 0.85 V against the buffer's 0.90 V at tt, and the 19 ps that a 400 ps CLK edge moves the earliest DAC edge at ff_cold.
     - make crossings on 946b03a, recorded in doc/crossings.md (run, SIGNOFF FAIL on the two misses, 9 of 10 rows met at every crossing).
   * - bias_ratio's window of 1.8 to 2.2 rested on a lowest loop crossover of 113 MHz, but the extracted amplifiers give 106 MHz, and 10% less current gives about 95 MHz, under the 100 MHz that the row's reason protects.
     - low
     - The lowest crossover is ota1's at ss_hot and trim code 0, 106.2 MHz at 20.06 uA, and 94.1 MHz at 18.11 uA. The window's lower end is 1.92, which keeps it at about 100.9 MHz, and the reason gives these figures.
     - bias.toml's row bias_ratio (CI), and ota1_loop at ss_hot with IBIAS at 9, 10 and 11 uA (run, recorded in the row's reason).
   * - The decimator's constraints set the bitstream's input delay to 15.0 to 17.0 ns from a window timed from the sampling instant, while from the CLK pin the DAC drives reach 17.00 ns at ss_hot.
     - low
     - dac_timing prints DOUT's own edge from the CLK pin (15.95 to 16.91 ns over the five corners and both duty ends, 16.97 ns with a 400 ps CLK edge), and the input delay is 15.4 to 17.5 ns, 0.5 ns beyond both ends.
     - dac_timing's dout_pin_ns at every corner (CI), and decimator_flow's slack with the new delay (CI): 8.54 ns of setup slack at the slow corner and 0.16 ns of hold slack at the fast one on 0dc1963.


Cases of the review of the drawn networks and summer
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A switched-out trim unit left its switch node floating on the drain junction and leakage. Its operating point put it 0.04 to 0.19 V above ground, where the off switch's subthreshold current meets the junction's leakage, and the amplifier output's swing, coupled through the unit's capacitor, took it 0.24 V below ground at the -6 dBFS swing at tt, so the drain junction was forward-biased.
     - medium
     - Diode-connected keepers to the virtual ground lifted the node but clamped within the normal swing, so switched-out units took part in the integration (doc/failures.md). Each trim bit's node is now tied to VSS by a minimum nfet_01v8 driven by the inverse bit from one of three inverters in the network, so a switched-out unit's capacitor is a load on the amplifier output, which can bear it, and its node never swings. The node's voltage in silicon is then set by the tie-off, within the output's swing across its on-resistance.
     - trim_node at every corner, at code 0 with x1 and x2 at least at their -6 dBFS peaks of 0.82 and 0.64 V differential (CI, row trim_node_low, at least -10 mV): -2.8 to -8.4 mV over the five corners, the least at ss_hot, on 85254ff.
   * - The fixed part of each trim bank, first drawn as 14 small pieces a side, followed the cap corners' edge term (dw of the kit's MIM model) 3% further than a single plate, and the trim search at ss read +4.1% at code 0 against +1.1% on the schematic, past the trim's range.
     - medium
     - The fixed part is two large pieces a side, in one row P N N P above the unit row, sized with the kit's model so that two of them hold 0.755 / 0.07 units at typical.
     - pulse_response's trim search at every corner (CI): +1.10% at code 3 (tt), +1.45% at code 0 (ss) and -2.63% at code 7 (ff) at 27 C, on 85254ff.
   * - A switch and a tie-off for every unit put 34 transistors in each network, and every loop run paid for them, 24% more CPU for a pulse run at tt.
     - low
     - The units of a bit share one node, one single-finger switch and one tie-off, 18 transistors a network.
     - The pulse runs of pulse_response at tt took 20 to 22 s of CPU each on f7cacf7 (run), against 25.7 s with a switch and tie-off for every unit on the same machine (ss_cold, 08d7a08).
   * - Drawing the networks and the summer moved the pulse error down by about 1% at every corner, and the midway case at ss_cold read -8.66%, past row 4's limit.
     - high
     - Rs0 is 148.8 kOhm (k0 = 1.176), by the closed-loop fit of doc/centring.md. C0 stays, because the residuals at ss_hot and ff_cold are balanced within less than a step of the unit's drawing grid.
     - pulse_response and pulse_midway at every corner and both duty ends (CI, rows pulse_response and pulse_response_midway): the trimmed cases read -3.17 to +5.55%, and the midway cases -7.66 to +7.64% on 9f20554 (run); in CI on 85254ff the midway case at ff_cold stopped when two threads rewrote the scaled resistor parameters at once, which sim/spice.py now replaces whole, not yet rerun in CI.
   * - The extracted poly resistors reach the simulator under the kit's fixed-width names (res_high_po_1p41), and a resistor that lost its thermal noise on the way would leave the noise estimate short.
     - medium
     - The noise deck holds a second copy of the drawn first network, its other ports held, and compares the current noise at its VGP port with 4kT G from its own conductance.
     - noise at every corner on ddfca86 (run): the drawn network reads 1.000 to 1.006 of 4kT G, and the density 87.7 to 123.4 nV/rtHz, as on the schematic. The model's block benches run the same deck at every corner (CI).
   * - A trim unit left out of the drawing, and the resonator's slips, needed tests on the drawn cells.
     - medium
     - tests/faults/network_unit_missing.patch leaves one of bit 2's P-side units out of both banks. The resonator slips (arms drawn straight, Rc drawn at a tenth of its length) now change the drawing and the schematic alike.
     - network2's fault check, LVS (CI); the modulator's faults check on resonator_gamma (CI): network2's fault check passed and the modulator's four faults were caught on 85254ff.
   * - Magic counted fourth metal over a MIM's top plate as wiring capacitance to its bottom plate, about 4% of each trim bank and 55 fF on each 1.3 pF Miller capacitor.
     - low
     - Every drawn MIM's top plate is reached through a 1 x 0.5 um edge pad over two vias.
     - network_rc in each network's configuration (CI, drawn over schematic 0.98 to 1.02): 1.001 to 1.002 at three corners. The amplifier's extracted wiring capacitance from each output to its nulling node is 1.7 fF (signoff extract, run).
   * - README and datasheet gave row 6's second margin as met, from a run predating the drawn networks, and misread the row labels.
     - low
     - Both mark it missed as in signoff/pending and say that labels name the specification's view.
     - None, documents only.
