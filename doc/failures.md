# Design failures

Each entry is a failure met while the design was built, with its cause and the fix that was kept.

## Amplifiers and integrators

**DC loop-break latched both OTAs at ground.** An inductor from the output straight to the virtual ground tied the input and output common modes together, which is positive feedback through the input pair. The loop-break now has 1 MOhm in series, so the input common mode stays on the 100 kOhm networks.

**OTA gain of 49 dB.** The second-stage PMOS at l = 0.35 had too little output resistance. The second stage and the first-stage loads now use l = 1, which gives 62.8 dB at tt.

**CMFB tail in triode.** With one shared tail, the 5 kOhm degeneration drop pushed the tail into triode and the output common mode sat 52 mV high. The CMFB pair now has two tails joined by the degeneration resistor, which carries no quiescent current.

**Second stable state.** Splitting the first-stage load onto the VCM-side diode, to lower the common-mode gain, gave a second stable state with both outputs at ground. The split was removed.

**Miller zero below the crossover.** A 1.3 kOhm nulling resistor put the zero below the crossover, and the ss_cold crossover moved to 440 MHz. The resistor is back at 1 kOhm.

**Resonator loading the first virtual ground.** A 50 k + 50 k T-network loaded the first virtual ground with about 51 kOhm, which gave a 5.5% RC error through the OTA bandwidth and widened the trim residual. The arms are now 100 k + 100 k with 5.71 kOhm between the mid nodes, and C0 was centred again.

**Miller capacitors extracted 4% high.** Each Miller capacitor had fourth metal over its whole top plate, which Magic counts as wiring capacitance to the bottom plate on top of the device's own, about 55 fF from OUTP to z1 and from OUTN to z2 on 1.3 pF. The top plates are now reached through an edge pad, as in the trim banks, and the extracted wiring capacitance from each output to its nulling node is 1.7 fF.

## Comparator, retimer and DACs

**Comparator memory.** The NAND SR latch loaded the latch nodes differently in its two states, which gave a +3.4 mV trip point at tt with no mismatch and failed the -1 mV delay run at ff_hot. Two inverters now sit between each latch node and the SR latch, so the load does not depend on the held state. The trip point is within 0.05 mV at every corner.

**Trip point moved by the time step.** With the step of the trip search's transients raised from a fixed 5 ps to a fixed 100 ps, one sample's trip point moved by 0.4 mV at tt, because the offset lives in microvolt differences that the default reltol does not see. The search and the delay runs now leave the step to the truncation-error control with reltol = 1e-5. Against the 5 ps step this gives the same trip point within 2 uV at tt, ss_cold and ff_hot, the delay within 2 ps at tt, and the same 30-sample offset sigma at tt.

**DAC edge too early.** The first retimer's net path was 0.18 to 0.25 ns, and edges fell to 15.55 ns at ff_cold with 49.2% duty. A long-channel stage (l = 0.8) in the retimer's clock chain moved the net path into 0.32 to 0.63 ns.

**Q and QB apart.** The slave's pull-up was opened by a later clock phase than its pull-down, so Q and QB were up to 33 ps apart at ss_cold. The slave PMOS is now 1.5 um wide, and the skew is 9 to 25 ps.

**dac_k0 later than dac.** Its longer resistor segments carry more capacitance, so its edges were up to 70 ps later at ss_cold. Its inverters are twice as wide, which leaves less than 30 ps between the two DACs.

**DAC switches far above their stated resistance.** The feedback DAC's switches were sized by their comment for 2 kOhm but measured 6.3 kOhm (PMOS) and 2.4 kOhm (NMOS), so the DAC levels were 1.371 and 0.412 V and full scale was 4% below VREFP - VREFN. The switches are now 3 / 0.35 um (pfet_01v8_lvt) and 0.7 / 0.15 um (nfet_01v8), 2.0 kOhm each at tt, and Rdac is 98 kOhm, so the DAC arm is 100 kOhm like Rin. dac_timing prints the levels (1.390 and 0.410 V at tt).

**DAC edge past 16.6 ns under the modulator's loads.** dac_timing loaded Q and QB with the DAC gates and 5 fF, but in the modulator DOUT was Q itself and carried 10 fF of wire and the decimator's 10 fF, so the DAC edges reached 16.65 ns at ss_hot with 50.8% duty. DOUT now has a driver of its own on QB, Q carries a matching dummy gate, the wire estimates sit in the quantizer level that every timing bench places, and the clock chain's long stage went from l = 0.8 to 0.7. The margin to the window is 74 ps at ss_hot and ff_cold on the schematic.

**Direct-path feedback in the comparator bench.** A first comparator_delay bench placed the whole quantizer, whose direct-path DAC feeds the retimed decision back into the comparator's input through Rs0. Against the 12 kOhm source that is about 70 mV, so the trip search found the decision high at the lower end of its bracket. The bench places the comparator with the retimer's input and the quantizer's wire estimate as its load, and no DAC.

**Timestep too small.** A rerun of the dac_timing deck with a 2 ps step stopped at the clock's falling edge with a timestep error. The deck uses a 5 ps step.

**Measures printed as figures.** In control mode, meas prints its result as name = value, and the sign-off command reads every such line as a figure. Every meas in a deck is sent to /dev/null, and unlet runs before each one so that a failed measurement cannot reuse an earlier value.

**Comparator offset from its wiring.** The first drawn comparator had about 10 mV of offset with no mismatch, because INP's line ran beside the tail and INN's did not, so the clock edge's kickback through the 12 kOhm source differed between the inputs. Both inputs now run on second metal between VSS shields, with INN's line lengthened so that each carries 3.22 fF, and the offset is within the 0.05 mV resolution of the trip search.

**Slow extracted retimer.** The first drawn retimer had 0.76 ns from CLK to Q, against 0.45 ns on the schematic, because the two clock phases ran on neighbouring tracks and each stage output crossed the channel. Short jogs between stages and separate tracks for the phases brought it to 0.62 ns. The remaining delay pushed the DAC edge to 16.72 ns at ss_hot, so the delay stage went from l = 0.7 to 0.21, which gives 78 ps of margin at ff_cold and 82 ps at ss_hot on the extracted cells.

**Gate contacts too close to p diffusion.** Magic's DRC flagged the PMOS gate contacts, 0.19 um from the p diffusion where licon.9 with psdm.5a needs 0.235 um. They now sit 0.32 um from it.

**Implant gap after the short delay stage.** With l = 0.21 the delay stage's strips moved in, and the nsdm and psdm of two neighbouring islands stood 0.18 um apart, under the 0.38 um spacing rule. The script joins the implants across that gap.

**DAC edges early from the sampling instant.** Timed from the comparator's sampling instant, 156 to 249 ps after its internal clock edge, the DAC edges fell to 15.52 ns at ff_cold and 15.53 ns at ff_hot with 49.2% duty, under row 3's 15.6 ns. The retimer's delay stage alone could not move them, because a longer XC2N (l = 0.40) added 20 ps at ff_cold and 50 ps at ss_hot. The first clock stage is now longer at the same balance (l = 0.3 and 0.52), XC2N has l = 0.5 and the restoring stage XC3 a heavier gate (w = 0.8 and 1.6, l = 0.25), and the edges run from 15.64 ns (ff_cold) to 16.55 ns (ss_hot) (dac_timing at each corner on the extracted cells).

**Q and QB apart behind a slow restoring stage.** A first try placed all of the added delay in XC3 (l = 0.5), which slowed ck1 and moved Q against QB by 66 ps at ss_hot on the schematic, past the 50 ps bound. XC3 keeps a shorter channel and a wider gate, and the extracted skew is 5.9 to 21.5 ps.

**Bisection that never moved.** The first sampling-instant search held its bracket at its late end, because `>` in a control-language line is an output redirection, so `let seen = outp > outn` wrote a file and compared nothing. The search compares with gt and lt.

## Summer

**Resistor arrays too close.** The first summer placed the Rs2 array 26.4 um to the right of Rs1, so that both arrays shared one VSS side line, and KLayout flagged the 0.59 um between their rpm markers against rpm.2's 0.84 um. Rs2 now starts at 26.65 um, and the two side lines overlap.

## Loop

**Direct path short at k0 = 0.875.** With Rs0 = 200 kOhm the pulse response at tt read l1 = 1.61 against l3 / 2 = 1.80, an error of -10%, because the integrators and the distributed resistor capacitance delay the k1 and k2 paths. The closed-loop fit at tt gave Rs0 = 165 kOhm (doc/centring.md).

**Midway trim case past row 4.** With the direct path centred at tt (Rs0 = 166 kOhm), the passive case whose RC sits midway between codes 0 and 1 at 27 C, kept at -40 C, read -9.4% at ss_cold. The trim's steps near code 0 are 9% of the capacitance, and the resistors fall 3.4% from 27 C to -40 C, so the RC error reached -7.0%. Rs0 was lowered to 160 kOhm (k0 = 1.094), which centres the span of all corners and midway cases at -6.9% to +6.6%.

**Kickback in the pulse-response samples.** Sampled at the midpoint of the comparator's internal clock, the two bit polarities disagreed by 2.5% at ff_hot, because the latch's kickback depends on its decision and had already reached the summing node. Sampled at 10% of the internal clock they still disagreed where the 100 ps output grid put a point inside the kickback. The bench now samples 0.1 ns ahead of the CLK pin's midpoint, and both polarities agree within 0.01% at every corner.

**Pulse-response pattern past the checked swing.** With c1 = 0.4, one inverted bit moves x1 by 2 c1 VFS = 0.8 V differential, so the inverted run's x1 peaked at 0.83 V at ff_cold, where the RC product is 5.4% low after trim, and the bench's 0.82 V peak check failed. The first integrator now has c1 = 0.36 (C0 = 0.874 pF), with Rs1 = 31.5 kOhm and Rs2 = 18.9 kOhm to keep k1 and k2, and the resonator's middle resistor at 6.39 kOhm to keep gamma c2 = 0.0032. The x1 peak at ff_cold is now 0.75 V.

**Pulse response pushed down by the DAC fix.** With the feedback DAC's full scale raised by 2.4%, the k1 and k2 paths grew against the direct path, and the midway case at ss_cold read -8.9% at 50.8% duty (Rs0 = 160 kOhm). Rs0 was lowered to 155.6 kOhm, which centres the span of all corners, midway cases and both duty ends at -7.4% to +7.6% (doc/centring.md).

**Extraction moved the pulse response by -2%.** On the extracted core the midway case at ss_cold read -9.4% with Rs0 = 155.6 kOhm, 2% below the schematic. Each drawn DAC string adds about 1 fF of wiring to ground at every joint and 1.4 fF of coupling between neighbouring P and N segments, which swing in opposite ways, so the DAC current reaches the first virtual ground later. Placing only dac as a schematic recovered 1.2% of it, and the comparator 0.1%. Rs0 was centred again on the extracted core, to 151.2 kOhm (k0 = 1.157).

**Pulse-response margin short of 1%.** The error moves by about 1% for each 1% of RC error, and the specification's 3-bit trim leaves -6.8% (ss_cold) to +7.9% (ss_hot) of RC error in the midway cases once the code is kept over temperature. With the 1.6% that the CLK duty tolerance adds, the span is about 15%, so the margin to the 8% limit is 0.24% (ff_hot) and 0.29% (ss_cold) on the extracted core, not the 1% designed for. Raising the OTA bias by half at ss_cold moved the error by 0.24%, and 1.89 V in place of 1.71 V at ss_cold by 0.3%, so neither the amplifier lag nor the supply is the lever.

**Midway trim case past row 4 at the hot crossings.** The corner-crossings sweep on commit 946b03a read pulse_response_midway at 9.58% at ss_lowrc_hot and 8.49% at ff_highrc_hot, both with 49.2% duty. With the code chosen at 27 C and kept, the first integrator's RC error rises from +1.9% to +5.6% (ss_lowrc_hot) and from +4.2% to +8.0% (ff_highrc_hot) at 85 C, and at ss_lowrc_hot the loop adds another 2.5 to 4.1% on top of its RC error even with the natural trim. No circuit was changed. The misses are listed in Corner crossings (Misses) until the trim or the direct path is decided on.

**Midway case past row 4 on the drawn networks.** With the networks and summer drawn, the pulse error fell by about 1% at every corner, and the midway case at ss_cold read -8.66% at 50.8% duty (pulse_midway on 5117cee). Rs0 moved from 151.2 to 148.8 kOhm (k0 from 1.157 to 1.176) by the fit of doc/centring.md, which puts the midway extremes at -7.66% and +7.64%.

## Integrator networks

**Drawn RC 4% above the schematic's.** With fourth metal over the whole top plate, as in the amplifier's Miller capacitors, Magic counted the fourth metal over the capm as wiring capacitance to the bottom plate, on top of the device's own. That was 3.4 fF on a 6 um unit and 41 fF from VGP to OUTN in network2, about 4% of C2. A 0.4 um strip of fourth metal down each plate still left 1.5 to 1.9%. Each plate of the trim banks is now reached through a 1 x 0.5 um pad over two vias at one edge, and the drawn RC is 0.4 to 0.7% above the schematic's at all three corners.

**Output bus too close to the dummy ring.** The first OUTN bus ran 1.25 um above the top row of dummy capacitors, and Magic's rule capm.11 asks for 1.34 um between a MIM and unrelated third metal. Both output buses moved up by 0.4 um.

**Idle trim units pulled below ground.** With a unit's switch off, its node floated. It rested 0.1 V above ground, and the amplifier output's swing, coupled through the unit's capacitor, took it 0.24 V below ground at the -6 dBFS swing at tt, which forward-biased the switch's drain junction. Diode-connected keepers to the virtual ground lifted the node, but they clamped within the normal swing, so switched-out units took part in the integration and the trim search read the RC 3.5% high at code 0. A tie-off beside the switch now holds a switched-out node on VSS. Its gate is driven by the inverse trim bit from one of three inverters in the cell, supplied from VDDA.

**Fixed part in small pieces.** The fixed part of each bank (0.755 C0) was drawn as 14 small pieces a side, 4.70 um in network1 and 5.25 um in network2. The kit's MIM capacitance is ca (w + dw) (l + dw), and dw moves by 0.095 um at the cap corners, so the small pieces followed that edge term 3% further than the earlier single plate. This widened the RC spread past the trim's range, and the trim search at ss read +4.1% at code 0 where the single plate had read +1.1%. The fixed part is now drawn as two large pieces a side (12.69 um in network1, 14.13 um in network2) in one row ordered P N N P.

**A switch and a tie-off for every unit.** The first drawn banks gave each of the 14 trim units a node, a switch and a tie-off of its own, which put 34 transistors in each network against 6 before the networks were drawn. The simulator evaluates every transistor in every loop run, whether it switches or not, and a pulse run of the whole modulator at tt took 36 s of CPU against 29 s, so every loop run became 24% slower. The units of a bit now share one node a side (u0p to u2p and u0n to u2n), joined on a third-metal track under the unit row, with one single-finger switch as wide as the bit's units need (XSP0 to XSP2 and XSN0 to XSN2) and one tie-off (XTP0 to XTP2 and XTN0 to XTN2). That is 18 transistors a network.

## Measurement code

**KLU in the noise deck.** This ngspice build has KLU compiled in, and .noise stops with an error under it. The noise deck sets the sparse solver explicitly.

**Integrated noise read as the spectrum.** After a noise analysis ngspice makes the integrated-noise plot current, so the first figures were empty. The deck selects the spectrum's plot before it measures.

**Incoherent test tone.** The tone of the SNDR estimator's own test was computed from the length of the whole run, settling samples included, so the 1024-sample record was not coherent and a second-order loop read about 40 dB. The tone is now tied to the 1024-sample record.

**Edge remainder in the power test.** In the pulsed-current test of the power average, a floating-point remainder at the record's last point put a 10 ns ramp into the average (0.6% error). The test grid now has points 1 ps either side of every edge.

**Start-up test pattern.** In the start-up test with a second stuck run, the repeating bit pattern extended the forced run by two cycles, so the function rightly answered 34 cycles where 32 were meant. The test now forces the other bit level, so the run ends where intended.

**Offset in a signal bin.** The Hann window moves DC into bin 1, which is a signal bin, so excluding the DC bin does not make the SNDR blind to an offset. A loop offset of 0.02 of full scale adds about 0.005 dB. The estimator's docstring says so, and the DC test uses signal bins 2 to 5.

## Real-number model

**White noise floor from the simulator's time.** The first model read 41.8 dB at -6 dBFS with a flat in-band floor near -73 dB a bin, where a difference-equation model of the same loop reads 59.3 dB. Verilator truncates $realtime to whole time units (1 ns) wherever it appears inside an expression, so every DAC edge and every input sample fell up to 1 ns off its time in a pattern close to random. The DAC and the testbench now read $realtime into a variable before they scale it, and the model reads 59.4 dB.

**Even harmonic from the DAC's single-ended edges.** At ss_hot the model read 54.9 dB SNDR and 57.8 dB SFDR, with the second harmonic at -57.7 dBc and a DC term at -40 dB. The block bench timed drvp's and drvn's rising and falling edges and averaged the two sides, and the DAC module applied the rising delay to the whole differential drive when it rose and the falling delay when it fell. A 130 ps gap between a side's pull-up and pull-down thus became a differential edge asymmetry that the circuit does not have: in it each differential edge is one side rising while the other falls, by the same path in both directions. The bench now times each side's own edges and the DAC module moves each side on its own; the same run reads 58.2 dB and 73.5 dB.

**Dead zone one step wider than the matched ideal loop.** With the yardstick matched to the transistors' pulse response at each corner, the model's mean dead zone over twelve start states stands 0.13 to 0.17 mV beyond the ideal loop's at ss_hot, ff_cold and ff_hot, which rounds to one 0.25 mV step, so the row model_dead_zone is missed there (model_tone at each corner on 8ce453b). The cause is not found yet. The row stands in signoff/pending.

## Benches

**Noise operating point on a mismatch sample.** The noise deck held three copies of the first integrator: the modulator's, one without the T-network and one with its far end on a quiet node. On mismatch sample 4 at tt their joint operating point failed under ngbehavior=hsa, through gmin and source stepping, though each copy alone converged, so loop_dc's model extraction stopped there. A 1 TOhm shunt on every node (rshunt) cured sample 4 and broke sample 2, and 10 GOhm and 1 GOhm broke others: the joint solution was hit or miss. The two bench-only copies now run in a deck of their own (noise_parts), and the model's deck holds the modulator's copy alone, which converged at all five corners and all eight samples at tt with unchanged densities.

**Summer's route estimate out of reach of the quantizer deck.** When the summer's 5 fF summing-node estimate moved to cells/wires.spice, the quantizer deck (benches/quantizer_load.spice) placed it without including that file, so dac_timing and the model's quantizer block bench stopped at every corner in a clean clone's CI, and model_tone and loop_dc with them. The deck now includes cells/wires.spice. The same run showed that the trim-node bench still probed the per-unit nodes that the shared-node banks no longer have.

## Planted faults

**Resonator fault that the benches could not measure.** The planted fault resonator_straight runs the T-network's arms straight, so the resonator feeds x2 back with the wrong sign. At tt the model read 51.78 dB, but at the other four corners model_tone gave no value: the straight arms close a positive DC loop of gain near 3 through the 1 MOhm loop-breaks of the noise deck and of ota2_loop, whose operating points then latch. A row that errs is not a row that fails, so the fault is not caught, and it stands in signoff/pending. The fault resonator_decimal writes the resonator's middle resistor ten times too long, which keeps the feedback's sign, and the model then reads 42.86 to 44.96 dB over the five corners (model_tone on a patched copy of commit e4bf25d). The fault is now aimed at the resonator row, which reads the model's resonator coefficient from its DC block bench, where no amplifier loop closes: the straight arms give -1.01 against 0.7 to 1.3, and the fault is caught. Since the network was drawn, both resonator faults change the drawing and the schematic alike: the straight arms swap the labels of arm A's first pads, and the decimal slip draws Rc at a tenth of its length, which reads 0.148 at tt (resonator at tt on a patched copy of 4f75b1b).

**Dead-zone search that voided the model's bench under a fault.** With the resonator's middle resistor ten times too long (resonator_decimal), the loop lost every DC level of model_tone's dead-zone grid, up to 6 mV, and the search stopped the bench with an error after it had printed the SNDR (42.39 to 44.81 dB). The run then counted as giving no value, so the faults check failed in the CI run on commit 77267e6. A dead zone wider than the grid is now printed as dead_zone_past_grid_mv, and the bench goes on.

## CI time

**Small-input bench past its time-out.** A clean clone's CI ran its rows for 112 minutes and failed: small_input's three 2112-cycle transistor runs started 68 minutes in, because the runs start in the order of the rows and its rows came last, and they passed the bench's 45-minute time-out while other runs shared the machine. Each run took more than 38 minutes of CPU. The transistor runs at small inputs are now three 286-cycle runs at 1 mV, judged by x2's mean, the transient decks run with KLU, and the block benches and both model cases run side by side (doc/simulation.md).

**Trim search start-up cut too far.** A 0.1 us supply ramp with the step at 0.3 us and a 100 ns slope window moved the RC ratios by 0.08% at ss_cold, about a fifth of the least pulse-response margin, because the amplifiers had not settled. The search keeps a 0.2 us ramp with the step at 0.5 us and the 200 ns window, which agree with the old start-up within 0.003%.

**DC loop stepped too coarsely.** loop_dc at a 250 ps step limit read the same mean and start-up as at 100 ps at tt and ss_cold, but in the CI run of c687b98 its mean at ff_cold read 0.2891, one step of the 256-cycle mean from the 0.2969 that every corner reads at 100 ps. A loop this chaotic gives its figure's own resolution no protection from a coarser step, and two corners were too few to show it. loop_dc keeps 100 ps.
