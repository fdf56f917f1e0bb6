# Maydel datasheet

Maydel is a second-order, single-bit continuous-time delta-sigma modulator for the receive baseband of a narrowband radio, built in SkyWater SKY130. It samples at 32 MHz and digitizes a 500 kHz channel with an oversampling ratio of 32. Full scale is the DAC level, 1.0 V peak differential, so -6 dBFS is a 0.5 V peak differential sine. A sinc3 decimator in SystemVerilog turns the bitstream into 17-bit words at 1 MS/s, and a real-number model of the loop in SystemVerilog carries the headline SNDR at every corner.

## Loop

The loop filter is two active-RC integrators with a passive resistive summer at the quantizer input. A StrongARM comparator samples the summing node on the rising CLK edge, and a C2MOS flip-flop retimes its decision on the falling edge. Both DACs switch from the retimed bit, so the excess loop delay is fixed at half a period whatever the comparator's own delay.

With an NRZ DAC delayed by td = 0.5 Ts, the coefficients that give the sampled pulse response 2, 3, 4 of the discrete-time loop are k2 = 1, k1 = 1.5 + td = 2.0 and k0 = 1.5 td + 0.5 td^2 = 0.875 ("Excess Loop Delay in CT Delta-Sigma Modulators: Analysis and Compensation", section 9.1, whose section 9.1.2 prints k1 = 1.5 - td). The textbook loop alone reaches only 55.1 dB of ideal SQNR at -6 dBFS, so a resonator from x2 back into the first integrator places the NTF zeros near 290 kHz ("CIFB and CRFB Feedback Loop-Filter Topologies", section 4.7.1).

The value k0 = 0.875 assumes ideal integrators. The amplifiers' lag, the distributed capacitance of the poly resistors and the summing node delay the k1 and k2 paths, so with k0 = 0.875 the first pulse-response sample fell 10% below half the third at typical, against the 8% that row 4 allows. The direct path was therefore fitted with the closed-loop fit of Pavan's design-centering paper (section III), and then set to place the error symmetric over the five corners, the passive cases whose RC sits midway between two trim codes and both ends of the CLK duty, on the extracted comparator, retimer and DACs. That gives k0 = 1.157 (Rs0 = 151.2 kOhm). doc/centring.md records the fit and each step of the centring.

| coefficient | ideal loop | implemented |
|---|---|---|
| k2 | 1 | 1 (Rs2 = 18.9 kOhm) |
| k1 | 2.0 | 2.0 (Rs1 = 31.5 kOhm) |
| k0 | 0.875 | 1.157 (Rs0 = 151.2 kOhm) |
| c1 = Ts / (Rin C1) | 0.4 in the first plan | 0.36 |
| c2 = Ts / (R2 C2) | 0.3 | 0.3 |
| gamma c2 (resonator) | 0.0032 | 0.0032 (Rg = 3.33 MOhm equivalent) |

The first integrator is scaled to c1 = 0.36 in place of 0.4, because a single inverted bit moves x1 by 2 c1 VFS, and with c1 = 0.4 the pulse-response bench's x1 passed the checked 0.82 V swing at ff_cold. The summer weights and the resonator were scaled with it, so k1, k2 and gamma c2 are unchanged.

## Ports and levels

| pin | direction | level | use |
|---|---|---|---|
| VDDA, VDDD, VSS | supply | 1.71 to 1.89 V | analog and clocked supplies, one ground |
| INP, INN | input | 0.9 V common mode, 1.0 V peak differential full scale | signal |
| VREFP, VREFN | input | 1.4 V, 0.4 V | DAC references |
| VCM | input | 0.9 V | common-mode reference of both integrators |
| IBIAS | input | 10 uA into the pin | bias current |
| CLK | input | 32 MHz, duty 50 +- 0.8%, 10 to 90% edges of 200 ps or less | rising edge samples, falling edge retimes |
| TRIM1_0 to TRIM1_2, TRIM2_0 to TRIM2_2 | input | static, VDDA levels | capacitor trim of each integrator, code 0 to 7 |
| DOUT | output | VDDD levels, 20 fF load | bitstream from its own driver, changes about 16 ns after the rising edge |

The top level is the subcircuit `maydel` in cells/maydel.spice. The comparator, retimer and DACs sit in the level `quantizer` (cells/quantizer.spice) with the wire estimates between them.

The part is specified from -40 to 85 C. The decimator's ports are listed in doc/decimator.md.

## Blocks

| block | contents |
|---|---|
| ota | fully differential two-stage Miller OTA, nfet_01v8_lvt input pair, pfet_01v8_lvt loads and second stage, 1.3 pF Miller capacitors with 1 kOhm nulling resistors, continuous-time resistive CMFB |
| network1 | Rin = 100 kOhm, C1 with a 3-bit trim (C0 = 0.874 pF), resonator T-network, a switch and a tie-off for each trim bit, three inverters for the inverse bits |
| network2 | R2 = 100 kOhm, C2 with a 3-bit trim (C0 = 1.082 pF), as network1 without the resonator |
| integrator1, integrator2 | the level above an ota and a network, with the wire estimates between them |
| summer | Rs1 and Rs2 per side into the summing node |
| comparator | clock buffer, StrongARM latch with an nfet_01v8 input pair, two inverters per side, NAND SR latch |
| retimer | four-stage local clock chain, C2MOS master-slave flip-flop on the falling edge, matched Q and QB drivers, a DOUT driver of its own on QB with a matching dummy gate on Q |
| dac | two inverters between VREFP and VREFN, 2.0 kOhm switches (3 / 0.35 um pfet_01v8_lvt, 0.7 / 0.15 um nfet_01v8), driving Rdac = 98 kOhm into the first virtual ground, so that each arm is 100 kOhm like Rin |
| dac_k0 | the same inverters (2 / 0.35 um and 1.2 / 0.15 um, 3.0 and 1.2 kOhm) driving Rs0 = 148.8 kOhm into the summing node |
| quantizer | the level above comparator, retimer, dac and dac_k0, with the wire estimates between them (Q and QB 5 fF each, DOUT 10 fF) |
| bias | NMOS and PMOS mirrors from IBIAS to 20 uA for each OTA |

Every resistor in the signal path is res_high_po 1.41 um wide, and every one of 20 kOhm or more is five series segments. The OTAs' common-mode sense resistors (200 kOhm) are 0.35 um wide, for little poly capacitance. Each trim bit has one nfet_01v8_lvt switch a side, sized for its units, because the switches sit at the 0.9 V virtual ground where a PMOS would be nearly off. With a bit switched out, its units' node is tied to VSS by a minimum nfet_01v8 driven by the inverse bit, so that those capacitors load the amplifier output and their node never follows its swing.

## Trim

Each integrating capacitor is C0 (0.755 + 0.07 code) for code 0 to 7. The benches search the code at 27 C for the corner's process and passives by measuring each integrator's ramp for a known input, choose the code nearest nominal, and keep it at the corner's own temperature, because the trim pins are static.

| corner | integrator1 code | error at 27 C | error at the corner | integrator2 code | error at 27 C | error at the corner |
|---|---|---|---|---|---|---|
| tt | 3 | +0.92% | +0.92% | 3 | +1.48% | +1.48% |
| ss_cold | 0 | +0.93% | -2.32% | 0 | +1.07% | -1.89% |
| ss_hot | 0 | +0.93% | +4.59% | 0 | +1.07% | +4.51% |
| ff_cold | 7 | -2.63% | -5.69% | 7 | -1.72% | -4.58% |
| ff_hot | 7 | -2.63% | +0.87% | 7 | -1.72% | +1.62% |

The codes and residuals come from the pulse_response bench of the run named under Performance. In the passive cases midway between two codes (pulse_midway) the residual reaches -6.8% at ss_cold and +7.9% at ss_hot, within the 8% that the trim leaves once the code is kept over temperature. Row 4 holds in every one of those cases, at -7.71% to +7.76%.

## Performance

The table is build/signoff/maydel/spec/table.md of `make test` (`signoff run signoff/maydel.toml -j 8`), run by .ci/run on commit 832bd77 in a clean clone on 2026-12-23, which took 28.0 minutes on 8 cores (doc/ci_time.md). One row differs from that run: the second OTA's differential phase margin gives the CI run on 85254ff, on the drawn core. The words in parentheses name the view that the specification sets for the row, and the figures of rows 4 and 6 come from benches that simulate the extracted cells. The model's rows come from model_tone and loop_dc, whose block benches run at the corner on the extracted comparator, retimer, DACs, amplifiers and bias. In the run on 832bd77 the summer and the integrators' passives were still schematics with wire estimates, and the sign-off command marks a row "on the schematic" wherever its bench holds any schematic block.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR, -6 dBFS 100 kHz tone, 500 kHz band, after RC trim (model) | at least 56 | 58.61 | dB | ss_cold | 58.61 | 59.92 | met on the schematic |
| SNDR stretch, -6 dBFS 100 kHz tone (model) | at least 60 | 58.61 | dB | ss_cold | 58.61 | 59.92 | missed on the schematic (stretch) |
| SFDR stretch, -6 dBFS 100 kHz tone (model) | at least 70 | 78.38 | dB | ff_hot | 78.38 | 81.89 | met on the schematic (stretch) |
| comparator output valid at the SR latch after the sampling edge, 1 mV beyond the trip point (extracted layout) | at most 8 | 1.805 | ns | ss_cold | 1.044 | 1.805 | met |
| feedback and direct-path DAC transitions after the sampling edge (extracted layout) | at least 15.6, at most 16.6 | 15.64 | ns | ff_cold | 15.64 | 16.55 | met on the schematic |
| first loop pulse-response sample at the summing node against half the third, DAC driven through the retiming flip-flop, after RC trim (schematic) | at least -8, at most 8 | 5.693 | % | ff_hot | -3.357 | 5.693 | met on the schematic |
| comparator offset sigma, untrimmed, 30 samples at each corner (schematic mismatch) | at most 10 | 5.1576 | mV | ff_hot, sigma of 30 samples | 5.0071 | 5.1576 | met |
| first OTA DC gain under its real load (schematic) | at least 50 | 60.865 | dB | ff_hot | 60.865 | 63.336 | met on the schematic |
| first OTA differential phase margin (schematic) | at least 60 | 67.092 | deg | ff_hot | 67.092 | 94.912 | met on the schematic |
| first OTA common-mode phase margin (schematic) | at least 45 | 55.38 | deg | ff_hot | 55.38 | 71.59 | met on the schematic |
| second OTA DC gain under its real load (schematic) | at least 50 | 60.722 | dB | ff_hot | 60.722 | 63.189 | met on the schematic |
| second OTA differential phase margin (schematic) | at least 60 | 55.1 | deg | ff_hot, CI on 85254ff | 55.1 | not recorded | missed on the drawn core, in signoff/pending |
| second OTA common-mode phase margin (schematic) | at least 45 | 55.799 | deg | ff_hot | 55.799 | 72.147 | met on the schematic |
| modulator power from every supply and reference, decimator excluded (transistors) | at most 6.6 | 2.687 | mW | tt | 2.687 | 2.687 | met on the schematic |
| whole modulator on transistors, -6 dBFS 93.75 kHz tone, 1024-sample Hann record (transistors) | at least 50 | 57.32 | dB | tt | 57.32 | 57.32 | met on the schematic |
| whole modulator on transistors, DC input 0.3 of full scale, bitstream mean over cycles 32 to 287 (transistors) | at least 0.28, at most 0.32 | 0.2969 |  | tt | 0.2969 | 0.2969 | met on the schematic |
| clock cycles from the supply ramp to settled amplifier common modes and a toggling bitstream (transistors) | at most 32 | 6.8 |  | ss_cold | 5.8 | 6.8 | met on the schematic |
| bitstream means of model and transistors, DC input 0.3 of full scale, 256 cycles after 32 settling, in full scale | at most 0.04 | 0.007812 |  | tt | 0 | 0.007812 | met on the schematic |
| self-checking sinc3 bench against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| setup slack at the slow and fast corners with a 5% derate | at least 0 | 8.5422 | ns | tt | 8.5422 | 11.983 | met |
| hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1581 | ns | tt | 0.1581 | 0.6283 | met |
| routing and DRC violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| first pulse-response sample against half the third, resistors scaled so that the first integrator's RC sits midway between two trim codes at 27 C, code kept at the corner (schematic) | at least -8, at most 8 | 7.61 | % | ff_hot | -7.506 | 7.61 | met on the schematic |
| whole modulator, DC input 0.3 of full scale, bitstream mean over cycles 32 to 287, every one of 8 mismatch samples (transistors, schematic mismatch) | at least 0.28, at most 0.32 | 0.2891 |  | tt sample 1 | 0.2891 | 0.2969 | met on the schematic |
| feedback and direct-path DAC transitions after the sampling edge at both ends of the CLK duty, every one of 8 mismatch samples (schematic mismatch) | at least 15.6, at most 16.6 | 15.75 | ns | tt sample 6 | 15.75 | 16.35 | met on the schematic |
| comparator output valid at the SR latch after the sampling edge, 1 mV beyond each sample's own trip point, 8 samples (schematic mismatch) | at most 8 | 1.265 | ns | tt sample 7 | 1.234 | 1.265 | met |
| model's resonator coefficient gamma c2 against the plan's (pi/(32 sqrt 3))^2, from the conductances of its DC block bench, with c1 and c2 at their trimmed values (schematic) | at least 0.7, at most 1.3 | 1.011 |  | ff_cold | 1.007 | 1.011 | met on the schematic |
| x2's mean of model and transistors at DC 1 mV from three start states, each model run against its own transistor run, 222 cycles after 64, widest gap in shares of x2 for a lost input | at most 0.5 | 0.1518 |  | tt | 0.1518 | 0.1518 | met on the schematic |
| toggle rates of model and transistors at DC 1 mV from three start states, each model run against its own transistor run, 222 cycles after 64, widest gap | at most 0.1 | 0.0181 |  | tt | 0.0181 | 0.0181 | met on the schematic |
| model's dead zone beyond that of the ideal loop with the transistors' pulse response at the corner, mean of 12 runs (either sign, six start states), DC 0.25 to 6 mV in steps of 0.25 mV judged by x2's mean over 1024 cycles after 64, in whole steps | at most 0 | 0.25 | mV | ss_hot | 0 | 0.25 | missed on the schematic |

| figure | value | bench |
|---|---|---|
| sampling instant after the comparator's internal clock | 157 (ff_hot) to 249 ps (ss_cold) | dac_timing |
| margin of the DAC edges to the 15.6 to 16.6 ns window, from the sampling instant | 35 ps (ff_cold) or more | dac_timing |
| Q against QB | 6 to 21 ps | dac_timing |
| DAC levels at drvp, into the first virtual ground | 1.389 to 1.391 V and 0.407 to 0.413 V | dac_timing |
| margin of the pulse response to 8%, from the sampling instant | 2.3% (ff_hot) or more, and 0.39% (ff_hot) in the midway cases | pulse_response, pulse_midway |
| comparator offset sigma, 30 samples | 5.01 to 5.16 mV over the five corners | comparator_offset |
| bitstream mean, DC input 0.3 of full scale | 0.2969 at the five corners, 0.2891 to 0.2969 over 8 mismatch samples at tt | loop_dc |
| start-up from the supply ramp | 5.8 to 6.8 cycles | loop_dc |
| OTA loop crossover | 106 to 226 MHz over both OTAs, five corners and the trim's end codes, extracted amplifiers | ota1_loop, ota2_loop |

## Power

loop_tone averages each supply's and pin's power over 64 cycles of the -6 dBFS tone at tt, after settling. The supplies map onto the blocks as below.

| supply or pin | blocks | power (mW) |
|---|---|---|
| VDDA | both amplifiers, their CMFB and the bias cell | 2.649 |
| VDDD | comparator and retimer | 0.0206 |
| VREFP, VREFN | both DACs, into the virtual grounds and the summing node | 0.0095 |
| IBIAS, VCM | bias current and common-mode reference | 0.0076 |
| total | the modulator, decimator excluded | 2.687 |

The figures come from the run named under Performance, against the 6.6 mW of the power row.

## Timing

The comparator samples its input at the middle of its aperture, a little after its internal clock (clki) crosses VDDD/2. The sampling_instant bench finds that instant on the extracted comparator under its quantizer loads, by bisection of the arrival time of a 2 mV step centred on the comparator's own trip point, 12 runs for a step up and 12 for a step down, and takes the mean of the two. Every loop timing runs from it: the DAC edges of row 3, the pulse-response samples of row 4 and the model's sampling time.

| corner | instant after clki (ps) | instant after the CLK pin (ps) | DAC edges after the instant (ns) | DAC edges after the CLK pin (ns) | margin to 15.6 to 16.6 ns (ps) | Q against QB (ps) |
|---|---|---|---|---|---|---|
| tt | 190 | 366 | 15.76 to 16.33 | 16.12 to 16.69 | 157 | 11 |
| ss_cold | 249 | 467 | 15.84 to 16.46 | 16.30 to 16.92 | 143 | 13 to 14 |
| ss_hot | 233 | 448 | 15.92 to 16.55 | 16.37 to 17.00 | 50 | 21 |
| ff_cold | 161 | 302 | 15.64 to 16.17 | 15.94 to 16.47 | 35 | 6 |
| ff_hot | 157 | 303 | 15.70 to 16.24 | 16.00 to 16.55 | 95 | 10 |

The figures are dac_timing's from the CI run named under Performance, over all four DAC sides and 49.2, 50 and 50.8% CLK duty. The resolution of the bisection is 0.6 ps, and a step up and a step down flip the decision 10 to 17 ps apart. The edges from the CLK pin are the times an integrator sees, and they reach 17.00 ns at ss_hot.

A DAC edge falls the CLK high time (15.625 ns, 15.375 to 15.875 ns over the duty tolerance) after the rising edge, plus the net path through the retimer's clock chain, its slave and the DAC inverter, less the comparator's clock buffer and its aperture. That path scales with the corner by a factor of about 2, so the edges spread by 0.15 ns between ff_cold and ss_hot at either duty end, and the duty tolerance takes 0.5 ns of the 1.0 ns window. The retimer's clock chain is lengthened to centre the edges on the sampling instant, which leaves 35 ps at ff_cold and 50 ps at ss_hot.

DOUT has a driver of its own, fed from QB, and Q carries a matching dummy gate, so the decimator and the wire to it load nothing on the DAC drive. DOUT itself changes 15.95 to 16.91 ns after the CLK pin over the five corners and the three duties (dac_timing's dout_pin_ns in the same run), and the decimator's constraints take the bitstream's input delay from those edges (doc/decimator.md). Q and QB each carry 5 fF of wire in the quantizer level. The comparator is valid at its SR latch 1.04 to 1.81 ns after its clock edge for 1 mV beyond its trip point, against the 8 ns of row 2.

The feedback DAC's switches are 2.0 kOhm at tt, and with Rdac = 98 kOhm each arm is 100 kOhm. The DAC levels at drvp are 1.390 and 0.410 V at tt, a swing of 0.981 V, so full scale is 0.981 x 100 / 98 = 1.001 V. Over the corners the swing is 0.977 to 0.984 V.

## Real-number model

The real-number model (model/maydel.sv) is written in SystemVerilog with one module a block, as in cells/. It models the differential signal path only, steps its continuous-time blocks every T/256 (122 ps) and acts on CLK's edges for the clocked blocks. Verilator builds it with `--binary --timing`, and a command bench runs it on the parameters that its own block benches measured at the same corner. Supplies, references, VCM and IBIAS are taken to be as those benches ran them.

| block | module | behaviour |
|---|---|---|
| integrator | integrator.sv | per side, C d(x + vx)/dt = G_IN vin' + G_DAC vd' + G_RES vr - G_VG vx, with vx the virtual-ground error, C from the trim pins and the capacitance ratio of each code, and vin' and vd' the input and the DAC drive through the measured step responses of their resistor strings |
| amplifier | ota.sv | dx/dt = wc (S(vx) - G(x)), where S is the first-stage current against input, normalised by its slope at zero, and G(x) is the input that holds output x in DC under the real load |
| summer | summer.sv | the summing node follows (G_S1 x1 + G_S2 x2 + G_S0 vk) / (G_S1 + G_S2 + G_S0) through its measured step response |
| step response | response.sv | a tabulated step response on the model's grid, applied by convolution, with a DC gain of exactly one |
| comparator | comparator.sv | the sign of v minus the trip point, taken CLK_TO_SAMPLE after the CLK pin's rising edge (the middle of the comparator's aperture) and valid DELAY + TAU ln(1 mV / overdrive) later |
| retimer | retimer.sv | the decision at the falling CLK edge, none before the first |
| DACs | dac.sv | drvp and drvn each ramp to their level with their own rising and falling delay after the falling CLK edge, and the drive is drvp - drvn, zero until the retimer holds its first decision |
| noise | thermal_noise.sv | white input-referred noise of the .noise density, from a seeded xorshift64* generator |

The amplifier's two tables carry its distortion. G(x) gives the gain against output voltage (x / G(x)), and S(vx) gives the first stage's compression. The resonator is the conductance G_RES from x2 into the first integrator, negative because the T-network's arms cross over.

The poly strings' own capacitance delays the current into each virtual ground behind its drive, by a ramp lag of 1.44 ns for the feedback DAC and 1.11 ns for the input and R2 strings at tt, and the summing node lags a ramp by 0.89 ns with a slow tail that one time constant does not describe. These lags set the first pulse-response sample against the direct path, so the model takes each as a table. The trim search's ramp already includes the charge that the amplifier's virtual-ground error sends through G_VG, so the integrator takes G_VG / wc off the capacitance that RC gives (3.8% at tt) rather than lose that charge twice.

The model starts as the transistor benches do: both integrators at rest, both DACs balanced until the retimer's first falling edge, and no input noise where a bench compares it with the noiseless transistors. A bench can also give the model the transistors' first decision, which the comparator takes on a summing node at rest just after the supply ramp.

### Parameters

sim/blocks.py runs the block benches through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner, in four groups side by side, one simulator each: the quantizer group (DAC timing, sampling instant, comparator, noise), each amplifier, and the passive networks. The trim code is searched at 27 C and kept at the corner's temperature, as in the transistor benches. model_tone and loop_dc each run their own extraction at each corner, because benches share no results, and loop_dc hands its own trim search to it. loop_dc's mismatch samples run the transistors alone.

| parameter | from |
|---|---|
| RC1, RC2 and the trim ratios | the trim search's integrator ramps at 27 C, and the ramp at the kept code at the corner |
| G_IN, G_DAC, G_RES, G_VG, G_S1, G_S2, G_S0 | DC runs of the integrator networks and the summer |
| wc of each amplifier | the integrator's loop crossover at its kept code, from the ota1_loop and ota2_loop decks |
| G(x) | a DC sweep of the output held by the amplifier under its real load, -1.4 to +1.4 V |
| S(vx) | a DC sweep of the first-stage drain currents, -0.4 to +0.4 V |
| DAC levels and edges | the quantizer transient at 50% duty, each side's 50% crossings timed from the CLK falls |
| CLK to sampling instant | the comparator's sampling instant (sim/aperture.py) after the CLK pin's 50% crossing |
| summing-node step response | the summing node's response to two x2 steps with the direct path railed, from each step's 50% point, on the model's grid and cut where it stays within 0.2% of its end |
| string step responses | a transient of the integrator networks and DACs with the virtual grounds held: the current after a D edge, an input step and an x1 step, from each drive's 50% point |
| trip point, DELAY, TAU | a bisection of the comparator's trip point, and its delay at 0.5, 1 and 2 mV of overdrive |
| noise density | the noise deck's input-referred density at 100 kHz, an estimate from .noise |

The values below were printed by `signoff sim signoff/maydel.toml model_params --corner tt` on commit cee167c.

| parameter | tt |
|---|---|
| RC1, RC2 at the kept code 3 | 87.75 ns, 105.76 ns |
| G_IN1, G_DAC1, G_RES, G_VG1 | 9.999, 10.204, -0.300, 29.70 uS |
| G_IN2, G_VG2 | 9.999, 9.999 uS |
| wc1, wc2 | 832 and 907 Mrad/s (132 and 144 MHz) |
| G_S1, G_S2, G_S0 | 31.80, 53.00, 6.624 uS |
| summing-node step response | half its step 0.42 ns after x2's, 0.766 at 1 ns, 0.9993 at 11.6 ns, ramp lag 0.89 ns |
| string step responses, ramp lag | feedback DAC 1.44 ns, input and R2 strings 1.11 ns |
| DAC levels, feedback and direct path | 1.3902 and 0.4096 V, 1.3915 and 0.4029 V |
| feedback DAC edges after CLK falls | drvp rises 0.749 and falls 0.817 ns, drvn rises 0.746 and falls 0.815 ns, 10-90% 129 ps |
| direct-path DAC edges after CLK falls | drvp rises 0.783 and falls 0.793 ns, drvn rises 0.778 and falls 0.790 ns, 10-90% 153 ps |
| CLK to sampling instant | 366 ps (the internal clock's crossing at 176 ps, the instant 190 ps after it) |
| comparator trip point, DELAY, TAU | +0.049 mV, 1.257 ns, 61 ps |
| input-referred noise density | 106.0 nV/rtHz |

model_params also bisects the comparator's trip point after a decision at +60 mV and after one at -60 mV, with 11 ns between the step and the next edge as in the loop. Both read +0.0238 mV at tt (16 decisions, 1.2 uV resolution), so the comparator keeps no memory of its last decision, and the model has none.

### Results at the corners

model_tone runs the -6 dBFS tone at 821 cycles in a 262144-sample record (100.22 kHz) after 256 settling cycles, with noise seed 1, and estimates SNDR and SFDR over the 4096 bins of the 500 kHz band with a Hann window. It runs two cases at each corner: the part as trimmed, and the passive case whose resistors are scaled so that the first integrator's RC sits midway between two trim codes at 27 C, with its codes kept at the corner. The sndr row takes the worse of the two. It also runs loop_tone's own stimulus (3 cycles in 1024 samples after 32) and prints short_sndr_db beside the transistors' figure.

| corner | trimmed: codes, RC error | SNDR, SFDR (dB) | midway: resistor scale, codes, RC error | SNDR, SFDR (dB) | loop_tone's stimulus (dB) |
|---|---|---|---|---|---|
| tt | 3, 3; +1.08%, +1.53% | 59.41, 79.77 | 0.9511; 4, 3; +3.11%, -3.32% | 59.92, 81.89 | 61.96 |
| ss_cold | 0, 0; -2.16%, -1.84% | 59.45, 80.01 | 0.9507; 0, 0; -6.74%, -6.57% | 58.61, 79.68 | 59.03 |
| ss_hot | 0, 0; +4.79%, +4.57% | 59.56, 79.38 | 0.9413; 1, 1; +7.94%, +7.78% | 59.26, 78.46 | 57.83 |
| ff_cold | 7, 7; -5.57%, -4.54% | 59.23, 79.57 | 1.059; 6, 6; -5.61%, -4.59% | 59.24, 80.32 | 59.34 |
| ff_hot | 7, 7; +1.03%, +1.66% | 59.49, 78.38 | 1.048; 7, 6; +5.69%, +0.63% | 59.66, 80.67 | 60.64 |

The figures come from the CI run named under Performance. Against the run of 7e38e98 only the midway cases at ss_hot and ff_hot moved, by 0.05 and 0.01 dB, since the amplifiers' hold tables are now swept in 2.5 nA steps (doc/simulation.md). SFDR here is the largest in-band bin outside the tone. Outside CI, on the ss_hot parameters of the tree of commit d3ad6ac and the same record, the second and third harmonics lay at -89.3 and -85.2 dBc, below that bin (77.27 dB), and with both amplifier tables made linear the SNDR moved from 58.78 to 58.75 dB. The amplifiers' distortion therefore does not limit the loop at the worst corner. The other corners' harmonics were not run.

### Agreement with the transistors

loop_dc runs the transistors and the model of the same corner at 0.3 of full scale, and prints gap_fs, the difference of their bitstream means over 256 cycles after 32, for the model_agreement row (at most 0.04).

| corner | transistors | model | gap_fs |
|---|---|---|---|
| tt | 0.2969 | 0.3047 | 0.007812 |
| ss_cold | 0.2969 | 0.2891 | 0.007812 |
| ss_hot | 0.2969 | 0.3047 | 0.007812 |
| ff_cold | 0.2969 | 0.2969 | 0 |
| ff_hot | 0.2969 | 0.2891 | 0.007812 |

A 256-cycle mean moves in steps of 1/128 of full scale (0.0078), so the two agree to within one step at every corner. At tt the transistors' 1024-sample loop_tone record reads 57.32 dB. A 1024-sample figure spreads by several dB from record to record (see Long record).

### Near idle

The resonator gives the loop a finite DC gain, so a small DC input can be lost: the loop then holds a pattern whose mean is zero. A 2048-cycle bitstream mean moves in steps of 0.98 mV of input, so it cannot tell a kept 1 mV from a lost one. x2's mean can, because at DC the resonator holds x2 at the value that balances the input the bitstream failed to carry. The benches therefore read x2's mean over the judged cycles as a share of the x2 that would hold the input if it were lost, g_in1 / -g_res times the input (33.4 mV for 1 mV at tt). A kept input reads near 0 and a lost one near 1, and a run counts as lost from 0.5 up.

At tt loop_dc runs 1 mV on the transistors from three start states (rest, and rest with +50 mV and -50 mV at the input for the first 8 cycles), beside its own run and its block benches, and runs the model from the same start states without noise. Each run is 286 cycles, and x2 is judged over the 222 cycles after 64, two periods of the resonance. In 2112-cycle transistor runs of each start state (b677ae2), the transistors kept 1 mV throughout, with shares of -0.22 to +0.04 over these cycles and -0.55 to +0.40 over single periods, so one period would not do. Each model run is held against its own transistor run.

| start | transistors: share of a lost x2, toggle rate | model: share, toggle rate |
|---|---|---|
| rest | 0.040, 0.692 | 0.035, 0.692 |
| +50 mV for 8 cycles | -0.219, 0.837 | -0.264, 0.855 |
| -50 mV for 8 cycles | -0.183, 0.738 | -0.031, 0.756 |

The figures come from the CI run named under Performance, in which x2 for a lost 1 mV is 33.37 mV at tt. Both keep 1 mV from all three starts, and the widest gaps are 0.152 in the share (from -50 mV) and 0.018 in the toggle rate (from +50 mV). A 2048-cycle bitstream mean would read zero in all six runs.

The rows small_input_x2 (widest gap of the shares, at most 0.5) and small_input_toggle (widest gap of the toggle rates, at most 0.1) are met. On a copy of the model whose direct path is 1.5 times too strong (tests/faults/model_direct_path_strong.patch, a deliberate test bug), the model lost 1 mV from both prefixed starts, with shares of 1.46 and 1.16, and the rows read 1.68 and 0.253 (run on cdc44eb).

The model's dead zone is set against an ideal loop that responds as the transistors do. model_tone runs the pulse bench's three runs at 50% duty at its corner, reads l1, l2, l3 at the sampling instant that its block benches found, and solves the ideal loop of sim/ideal_loop.py for k0, k1 and k2 with that response at the plan's resonance. Both loops run the grid 0.25 to 6 mV of either sign without noise from six start states (first decision low or high, from rest or after +-50 mV for 8 cycles), each level judged by x2's mean over 1024 cycles after 64. Each run's dead zone is the grid's first level plus 0.25 mV for each level lost, so that a clean edge reads as the edge and a scatter of lost levels counts in full. The edge alone jumps between grid levels when the pulse response moves by a percent, which is why the mean over the twelve runs is held. The row model_dead_zone holds the model's mean beyond the ideal loop's, in whole 0.25 mV steps, to 0.

| corner | transistors' l1, l2, l3 | matched k0, k1, k2 | model: mean, widest (mV) | ideal loop: mean, widest (mV) | excess (mV) |
|---|---|---|---|---|---|
| tt | 1.927, 2.772, 3.739 | 0.907, 1.795, 0.980 | 0.375, 0.5 | 0.333, 0.75 | 0 |
| ss_cold | 1.898, 2.869, 3.895 | 0.852, 1.833, 1.039 | 0.542, 1.0 | 0.667, 0.75 | 0 |
| ss_hot | 1.783, 2.593, 3.484 | 0.824, 1.693, 0.903 | 0.458, 0.75 | 0.292, 0.5 | 0.25 |
| ff_cold | 2.089, 3.090, 4.195 | 0.962, 1.976, 1.119 | 0.667, 1.0 | 0.542, 0.75 | 0.25 |
| ff_hot | 1.974, 2.796, 3.763 | 0.942, 1.820, 0.980 | 0.438, 0.75 | 0.292, 0.5 | 0.25 |

The figures come from the CI run named under Performance. The model's mean dead zone stands 0.13 to 0.17 mV beyond the matched ideal loop's at ss_hot, ff_cold and ff_hot, which rounds to one step, so model_dead_zone is missed there and stands in signoff/pending. Its cause is not found yet.

Outside signoff, on the tt parameters, a model with a direct path 1.15 times too strong gave an excess of 0.5 mV, and 1.3 times about 1 mV.

### Record spread, amplitude and long spectrum

`make model-sweep` (sweeps/model.toml) runs the model at the five corners. It sweeps the input from -90 dBFS to 0 dBFS on 65536-sample records, repeats the -6 dBFS record eight times at 262144 samples with noise seeds 101 to 108 and start phases 97 cycles apart, and takes one 1048576-sample record. The table below, from the tree of commit d3ad6ac, predates the model's step responses, start state and sampling instant and ended in SIGNOFF PASS, with model_sweep_sndr at 58.82 dB or more and model_sweep_spread at 0.40 dB or less. The sweep was run again at tt alone with `signoff sim sweeps/model.toml model_sweep --corner tt` on commit 3187129 (22 minutes of one core): 59.28 to 59.67 dB over the eight records (spread 0.39 dB), a peak of 60.18 dB at -5 dBFS, 39.25 dB at 0 dBFS, and 59.53 dB SNDR and 84.90 dB SFDR on the long record.

| corner | -6 dBFS, 8 records (dB) | spread (dB) | peak SNDR (dB) | at (dBFS) | 0 dBFS (dB) | 1048576 samples, SNDR and SFDR (dB) |
|---|---|---|---|---|---|---|
| tt | 58.95 to 59.20 | 0.25 | 59.91 | -5 | 38.23 | 59.20, 84.21 |
| ss_cold | 59.41 to 59.64 | 0.23 | 60.41 | -4 | 39.17 | 59.43, 84.02 |
| ss_hot | 58.54 to 58.87 | 0.33 | 60.13 | -3 | 36.95 | 58.69, 82.49 |
| ff_cold | 59.39 to 59.68 | 0.28 | 60.13 | -5 | 40.13 | 59.57, 85.57 |
| ff_hot | 58.96 to 59.36 | 0.40 | 59.84 | -3 | 38.00 | 59.00, 83.92 |

The SNDR of a 262144-sample record thus spreads by 0.40 dB or less between records. A 65536-sample record spread by 0.95 dB over 14 records at tt (58.74 to 59.69 dB), which is why model_tone takes the longer one.

| level (dBFS) | SNDR at tt (dB) |
|---|---|
| -90 | -15.60 |
| -80 | -7.98 |
| -70 | 0.26 |
| -60 | 8.69 |
| -50 | 14.76 |
| -40 | 26.41 |
| -30 | 37.23 |
| -20 | 47.06 |
| -14 | 52.55 |
| -10 | 56.64 |
| -8 | 58.03 |
| -6 | 59.33 |
| -5 | 60.18 |
| -4 | 59.01 |
| -3 | 58.44 |
| -2 | 58.82 |
| -1 | 56.95 |
| 0 | 39.25 |

The table gives SNDR in dB on 65536-sample records at tt from the run of commit 3187129, whose spread is about 1 dB. The loop overloads between -1 and 0 dBFS. Below -10 dBFS the SNDR falls about 1 dB for each dB of input down to -90 dBFS, with no locked pattern: near idle the model agrees with the transistors (see Near idle), so the whole curve is the model's prediction of the part. The other four corners of the new model were not swept, and doc/model_amplitude.png shows tt alone.

![Model SNDR against input level](model_amplitude.png)

![Model bitstream spectrum](model_spectrum.png)

### Stretch rows

The sndr_stretch row (60 dB) is missed at every corner, by 0.37 dB (ff_cold) to 1.60 dB (ss_hot). The loop sets it, not the blocks. The specified second-order single-bit loop with its resonator reaches an ideal SQNR of 58.1 to 59.0 dB at -6 dBFS, depending on the tone's phase (Maydel architecture, section Loop), and the model with its amplifiers made linear, its DAC edges made equal and its noise removed reads 59.18 dB at tt. Three attempts on the tt parameters of commit a9d33bc, each on three 65536-sample records, did not reach 60 dB.

| attempt | SNDR (dB) |
|---|---|
| as trimmed | 59.27, 59.32, 58.23 |
| resonator conductance scaled by 0, 0.5, 1.5 and 2 | 55.23 to 55.71, 57.67 to 58.26, 58.24 to 58.92, 56.26 to 56.72 |
| direct path at the ideal loop's k0 = 0.875 | 57.18 to 57.85 |
| ideal blocks, no noise | 59.18 |

The resonator is at its optimum, and the centred direct path gains 2 dB over the ideal loop's, so 60 dB needs another loop order or quantizer. The sfdr_stretch row (70 dB) is met at every corner.

## Long record

A 1024-sample record holds only 16 bins in the band, and its SNDR spreads by several dB from record to record. `make long-tone` (sweeps/long_tone.toml) runs the same -6 dBFS tone for a 4096-sample record after 32 settling cycles, with 12 tone cycles in the record, and estimates the whole record over the same frequencies as the 1024-sample estimator (signal bins 1 to 21, noise bins 22 to 64) and each quarter as loop_tone does. The run below was made on commit 9d83b84 at tt, with the extracted comparator, retimer and DACs, and took 24 minutes of one core.

| record | SNDR (dB) | SFDR (dB) |
|---|---|---|
| whole, 4096 samples | 59.47 | 67.39 |
| quarter 1 | 57.48 | 61.38 |
| quarter 2 | 56.10 | 58.89 |
| quarter 3 | 62.24 | 68.48 |
| quarter 4 | 57.76 | 61.32 |

The quarters spread by 6.1 dB with no trend from first to last, so a single 1024-sample figure can sit several dB from the loop's own SNDR either way. Most of each quarter's noise estimate comes from the bins near the band edge, where the shaped noise rises steeply. The SFDR of a quarter is its largest noise bin, not a spur. The transistor SNDR on this record is 59.5 dB, and the headline row stays with the model. An earlier run on commit b8e0c1a, before the DAC switches were resized and the cells were drawn, read 57.11 dB over the whole record, with quarters from 55.90 to 62.77 dB.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise below is an estimate from .noise, not a measurement of the clocked loop. The noise bench (benches/noise.sp) runs .noise on the first integrator under its loads: the drawn network1 (input strings, trim bank and resonator T-network from x2), the feedback DAC's resistor arms idle at 0.9 V, the second integrator, the drawn summer and the 148.8 kOhm direct-path string, with CMFB and bias from the bias cell, at trim code 3. It prints the input-referred differential density at 100 kHz, and the thermal SNR that this white density implies for a -6 dBFS sine (0.354 V rms) over the 500 kHz band. The model's noise source takes the same density from the same deck. The bench noise_parts runs the first integrator again with the T-network's far end on a quiet 0.9 V node. The figures come from `signoff sim signoff/maydel.toml noise noise_parts --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` on commit ddfca86, with every cell extracted. Neither bench has a row, so CI runs the noise deck only inside the model's block benches.

| corner | density (nV/rtHz) | T-network's far end quiet | at 10 kHz, T-network's far end quiet | thermal SNR (dB) | drawn network against 4kT G |
|---|---|---|---|---|---|
| tt | 106.0 | 102.8 | 117.1 | 73.5 | 1.0001 |
| ss_cold | 96.5 | 94.6 | 108.1 | 74.3 | 1.0000 |
| ss_hot | 123.4 | 121.2 | 136.5 | 72.2 | 1.0004 |
| ff_cold | 87.7 | 82.9 | 96.3 | 75.1 | 1.0000 |
| ff_hot | 112.2 | 106.8 | 122.4 | 73.0 | 1.0061 |

The resistors dominate. Rin and the feedback DAC's arms (100 kOhm a side each) give 81 nV/rtHz at 27 C, and the T-network's inner arms put a third 100 kOhm on each virtual ground. The densities are those of the schematic networks within 0.6 nV/rtHz, and the worst corner, ss_hot, is inside the 0.2 uV/rtHz budget. An earlier run on the schematic networks (a9d33bc) read 83.4 nV/rtHz at tt with the T-network left out, a copy that the drawn network can no longer make.

Every drawn resistor makes thermal noise in .noise. The deck holds a second copy of the drawn network1 with every other port held, and compares the current noise at its VGP port with 4kT G from the port's own conductance (57.6 kOhm at tt): the ratio is 1.000 to 1.006 over the corners, against 0.02 allowed by the deck. One kit res_high_po of 20 kOhm reads 4kTR within 0.01% at every corner.

Note that at x1 the second integrator's own noise returns through the T-network as if it entered at the input, which adds 3 to 5 nV/rtHz at 100 kHz and dominates below 30 kHz (294 nV/rtHz at 10 kHz at tt). In the closed loop that noise enters at the second integrator and is referred to the input by s tau1, so the column with the T-network's far end on a quiet 0.9 V node is the better guide at low frequency.

## Decimator

The sinc3 decimator (rtl/sinc3_decimator.sv) is a third-order Hogenauer filter that decimates DOUT by 32 to 1 MS/s words, 17-bit signed, with a valid strobe once every 32 clocks. doc/decimator.md describes its ports, output format, latency and reset.

| figure | value |
|---|---|
| testbench failures against the reference model | 0 of 891 words |
| unknown output bits after reset, Icarus | 0, over 1021 clock edges |
| setup slack, slow and fast corners, 5% derate | 8.4775 (slow), 12.3075 (fast) ns |
| hold slack, slow and fast corners, 5% derate | 0.8074 (slow), 0.2219 (fast) ns |
| routing, DRC, antenna, slew, capacitance and fanout violations | 0 |
| cells, cell area, die | 927 cells without fill and taps, 9109 um2 of cells, 146.14 x 146.14 um die (21357 um2) |

The figures come from the run named under Performance, in which decimator_flow took the block through the kit's stock OpenROAD flow on sky130hd with the sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95 Liberty files. The decimator's power is not part of the modulator's row and was not measured.

## Layout

Every cell of the core is drawn by layout/draw.py with klayout.db, from the kit's layers, and `make layout` writes their GDS into build/gds. Each cell is signed off by its own configuration (signoff/comparator.toml, retimer.toml, dac.toml, dac_k0.toml, ota.toml, bias.toml, summer.toml, network1.toml and network2.toml): zero DRC errors in KLayout and Magic, an LVS match in Magic and netgen, capacitance extraction, and one bench on the extracted cell at tt, ss_cold and ff_hot. Every bench of signoff/maydel.toml simulates the extracted netlists of these nine cells, and the wire estimates stand only in the levels above them (cells/integrator.spice, cells/quantizer.spice, cells/maydel.spice and cells/wires.spice).

| cell | area (um2) | matching |
|---|---|---|
| comparator | 468 | input pair as four fingers each in common centroid, with dummies at both ends; cross-coupled pairs mirror-symmetric; both inputs on equal second-metal lines between VSS shields; clki's gate and drain placed mirror-symmetric about the two halves |
| retimer | 185 | clock chain in the middle, the Q and QB paths mirror-symmetric on either side |
| dac | 2678 | P and N strings common-centroid in the column order D P N P N N D P N P P N D, dummy segments at both ends and in the middle |
| dac_k0 | 3918 | as dac |
| ota | 5967 | input pair common-centroid (AABBBBAA) between dummies; loads, second-stage devices and tail mirrors interdigitated along one diffusion each; CMFB pair in four islands A B B A; Miller capacitors and nulling resistors mirrored about the cell's axis |
| bias | 300 | NMOS pair on a shared source and PMOS fingers mirrored about XMP0 (XMP1 XMP2, XMP0, XMP2 XMP1), each row between dummy islands |
| summer | 1955 | Rs1 and Rs2 as two string pairs in the order of dac, tops level, SUMP and SUMN on equal tracks between VSS shields |
| network1 | 22417 | Rin, resonator arm A and arm B each as a string pair in the order of dac, Rc between dummies; the C1 bank in one array with a dummy ring: a row of 14 units ordered C_P C_N B_P C_N C_P B_N A_P A_N B_N C_P C_N B_P C_N C_P and a row of four fixed pieces P N N P; each bit's switch and tie-off under the middle of its units, the two sides mirrored |
| network2 | 17567 | R2 as a string pair, and the C2 bank as in network1 |

The drawn core of these nine cells covers 55455 um2, and 61421 um2 with the amplifier counted twice, as placed in the modulator. The areas are the cells' bounding boxes from their own configurations' runs, with no top-level routing. The networks are as tall as their 90 um strings, and their banks leave room above them.

The trim banks' capacitors have their bottom plates (third metal) on the amplifier outputs, which can bear the plate's parasitic, and their top plates on the virtual ground or on a trim bit's switch node. The kit models a MIM as ca (w + dw)(l + dw), and dw moves by 0.095 um at the cap corners, so small plates follow a cap corner further than large ones: the fixed part is two 12.69 um pieces a side in network1 (14.13 um in network2), which move 1.5% (1.3%) beyond their area share at a cap corner, where 14 pieces of 4.70 um moved 4.0% and widened the RC spread past the trim's range (doc/failures.md).

Five planted layout faults are caught. The retimer's first clock inverter drawn without its lvtn marker (tests/faults/retimer_no_lvtn.patch) and one of the bias cell's output fingers drawn with a dummy's gate tied to VDDA (tests/faults/bias_one_finger.patch) fail their cells' LVS. One of bit 2's P-side trim units left out of both banks (tests/faults/network_unit_missing.patch) fails network2's LVS, which sees that bit's merged capacitance a quarter short. The resonator's arms drawn straight and its middle resistor drawn at a tenth of its length (tests/faults/resonator_straight.patch and resonator_decimal.patch) change the drawing and the schematic alike, so they pass LVS and are caught by the modulator's row resonator_gamma. The Miller fault (tests/faults/miller_cap_small.patch) changes both the schematic and the drawn capacitors, so the modulator's benches simulate it on the extracted amplifier. The nets that the benches probe (clki, setp and setn in the comparator, drvp and drvn in both DACs, d1 and d2 in the amplifier, the trim bits' switch nodes in the networks) are labelled in each cell's top level, so that they survive extraction.

The comparator_cell bench prints the coupling from clki to the two latch nodes, 0.0788 fF to setp and 0.0826 fF to setn at every corner (0.079 and 0.268 fF before clki was mirrored). dac_cell and dac_k0_cell print both strings' resistance, equal at every corner. The kit models no gradient across the die, so this figure shows that the strings are drawn alike, not what the common-centroid order buys.

The ota_cell bench holds the amplifier's open-loop gain under a fixed load of 100 kOhm and 31.5 kOhm per output (60.9 dB at tt, 61.6 dB at ss_cold, 59.3 dB at ff_hot), and the bias_cell bench holds each output's ratio to IBIAS between 1.8 and 2.2 (2.025, 1.975 and 2.067), each output held at the voltage of an amplifier's IBN diode. Extraction of the amplifier costs 1.2 to 2.1 degrees of differential and 1.8 to 2.2 degrees of common-mode phase margin, and lowers the loop crossover by about 7%. Two details differ from the schematic: each CMFB input device is drawn as two 5 um fingers, which LVS merges into the schematic's w = 10, and each 200 kOhm sense resistor is seven segments in series, which adds about 2% of head resistance.

![Comparator layout](layout_comparator.png)

![Retimer layout](layout_retimer.png)

![Feedback DAC layout](layout_dac.png)

![Direct-path DAC layout](layout_dac_k0.png)

![Amplifier layout](layout_ota.png)

![Bias layout](layout_bias.png)

![Summer layout](layout_summer.png)

![First integrator network layout](layout_network1.png)

![Second integrator network layout](layout_network2.png)

The pictures are drawn from the GDS by scripts/plot_layout.py (`make layout-plots`).

## Plots

![Bitstream spectrum at typical](spectrum.png)

The spectrum comes from the loop_tone bench at tt, drawn by scripts/plot_spectrum.py from the bench's bitstream (an earlier run on commit c5afee2, 57.48 dB on that record, not redrawn from the run named under Performance, which read 57.32 dB). It is one 1024-sample record, whose SNDR spreads by several dB between records (see Long record). The model's SNDR against input level and its long spectrum are under Real-number model.

## Not signed off

The row model_dead_zone, new with this release, is missed at three corners by one 0.25 mV step of its grid: the model's mean dead zone stands 0.13 to 0.17 mV beyond the matched ideal loop's at ss_hot, ff_cold and ff_hot (see Near idle). It stands in signoff/pending, and its cause is not found yet.

The midway pulse case misses row 4's 8% at two corner crossings outside CI, ss transistors with low RC at 85 C (+9.58%) and ff transistors with high RC at 85 C (+8.49%), because the code chosen at 27 C lets the RC error grow by 3.6 to 3.8% by 85 C (doc/crossings.md). Both stand in signoff/pending.

The stretch row sndr_stretch (60 dB) is missed at every corner, by 0.37 to 1.60 dB, because the specified loop's quantization noise sets it (see Stretch rows). A stretch row gates nothing.

The pulse response was designed for 1% of margin to row 4's limit on the extracted core, and reaches 0.39% in the midway case at ff_hot (+7.61%) and 0.49% at ss_cold (-7.51%), timed from the sampling instant. The error moves by about 1% for each 1% of RC error, and the specification's 3-bit trim leaves up to 7.9% of RC error in the midway cases once the code is kept over temperature, so the span of the error is set by the trim (doc/centring.md). Row 4 and the project's row pulse_response_midway are met at every corner and both duty ends.

The DAC edges keep 35 ps (ff_cold) and 50 ps (ss_hot) to row 3's window from the sampling instant, because the net path scales with the corner by a factor of about 2 while the duty tolerance takes half the window (see Timing).

The second amplifier's differential phase margin misses row 6 on the drawn core, 55.1 to 57.6 deg at ff_hot over codes 0, 3 and 7 against 60 (CI on 85254ff). The drawn networks load the amplifier outputs, and signoff/pending gives the cause in full. The other figures of the tables above are still those of the CI run on 832bd77, when the summer and the integrators' passives were schematics. The three-level mode is not built.
