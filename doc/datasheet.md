# Maydel datasheet

Maydel is a second-order, single-bit continuous-time delta-sigma modulator for the receive baseband of a narrowband radio, built in SkyWater SKY130. It samples at 32 MHz and digitizes a 500 kHz channel with an oversampling ratio of 32. Full scale is the DAC level, 1.0 V peak differential, so -6 dBFS is a 0.5 V peak differential sine.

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

## Blocks

| block | contents |
|---|---|
| ota | fully differential two-stage Miller OTA, nfet_01v8_lvt input pair, pfet_01v8_lvt loads and second stage, 1.3 pF Miller capacitors with 1 kOhm nulling resistors, continuous-time resistive CMFB |
| integrator1 | ota, Rin = 100 kOhm, C1 with a 3-bit trim (C0 = 0.874 pF), resonator T-network |
| integrator2 | ota, R2 = 100 kOhm, C2 with a 3-bit trim (C0 = 1.082 pF) |
| summer | Rs1 and Rs2 per side into the summing node |
| comparator | clock buffer, StrongARM latch with an nfet_01v8 input pair, two inverters per side, NAND SR latch |
| retimer | four-stage local clock chain, C2MOS master-slave flip-flop on the falling edge, matched Q and QB drivers, a DOUT driver of its own on QB with a matching dummy gate on Q |
| dac | two inverters between VREFP and VREFN, 2.0 kOhm switches (3 / 0.35 um pfet_01v8_lvt, 0.7 / 0.15 um nfet_01v8), driving Rdac = 98 kOhm into the first virtual ground, so that each arm is 100 kOhm like Rin |
| dac_k0 | the same inverters (2 / 0.35 um and 1.2 / 0.15 um, 3.0 and 1.2 kOhm) driving Rs0 = 151.2 kOhm into the summing node |
| quantizer | the level above comparator, retimer, dac and dac_k0, with the wire estimates between them (Q and QB 5 fF each, DOUT 10 fF) |
| bias | NMOS and PMOS mirrors from IBIAS to 20 uA for each OTA |

Every resistor in the signal path is res_high_po 1.41 um wide, and every one of 20 kOhm or more is five series segments, so that its distributed capacitance delays the signal as a drawn resistor would. The OTAs' common-mode sense resistors (200 kOhm) are 0.35 um wide, for little poly capacitance. Each trim switch is an nfet_01v8_lvt sized on its own, because the switches sit at the 0.9 V virtual ground.

## Trim

Each integrating capacitor is C0 (0.755 + 0.07 code) for code 0 to 7. The benches search the code at 27 C for the corner's process and passives by measuring each integrator's ramp for a known input, choose the code nearest nominal, and keep it at the corner's own temperature, because the trim pins are static.

| corner | integrator1 code | error at 27 C | error at the corner | integrator2 code | error at 27 C | error at the corner |
|---|---|---|---|---|---|---|
| tt | 3 | +0.92% | +0.92% | 3 | +1.48% | +1.48% |
| ss_cold | 0 | +0.93% | -2.32% | 0 | +1.07% | -1.89% |
| ss_hot | 0 | +0.93% | +4.59% | 0 | +1.07% | +4.51% |
| ff_cold | 7 | -2.63% | -5.69% | 7 | -1.72% | -4.58% |
| ff_hot | 7 | -2.63% | +0.87% | 7 | -1.72% | +1.62% |

The codes and residuals come from the pulse_response bench of the run named under Performance. Integrator1's residual exceeds the 5% budget at ff_cold, and the passive cases midway between codes (pulse_midway) reach 7.9%. Row 4 still holds in every one of those cases, at -6.9% to +6.6%. The residual stands in signoff/pending.

## Performance

The table is build/signoff/maydel/spec/table.md of `make test` (`signoff run signoff/maydel.toml -j 8`), run by .ci/run on commit 97b15d0 in a clean clone on 2026-12-22. The words in parentheses in each row say where its figure comes from: the model, the schematic or an extracted layout. Every figure of this run comes from the schematic, and the two rows marked extracted layout are held on the schematic until the layout is drawn.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR, -6 dBFS 100 kHz tone, 500 kHz band, after RC trim (model) | at least 56 |  | dB |  |  |  | not measured |
| SNDR stretch, -6 dBFS 100 kHz tone (model) | at least 60 |  | dB |  |  |  | not measured (stretch) |
| SFDR stretch, -6 dBFS 100 kHz tone (model) | at least 70 |  | dB |  |  |  | not measured (stretch) |
| comparator output valid at the SR latch after the sampling edge, 1 mV beyond the trip point (extracted layout) | at most 8 | 0.9752 | ns | ss_cold | 0.6142 | 0.9752 | met on the schematic |
| feedback and direct-path DAC transitions after the sampling edge (extracted layout) | at least 15.6, at most 16.6 | 15.691 | ns | ff_cold | 15.691 | 16.505 | met on the schematic |
| first loop pulse-response sample at the summing node against half the third, DAC driven through the retiming flip-flop, after RC trim (schematic) | at least -8, at most 8 | 4.508 | % | ff_hot | -2.931 | 4.508 | met on the schematic |
| comparator offset sigma, untrimmed (schematic mismatch) | at most 10 | 4.2304 | mV | tt, sigma of 30 samples | 4.2304 | 4.2304 | met on the schematic |
| first OTA DC gain under its real load (schematic) | at least 50 | 60.87 | dB | ff_hot | 60.87 | 63.354 | met on the schematic |
| first OTA differential phase margin (schematic) | at least 60 | 68.269 | deg | ff_hot | 68.269 | 96.965 | met on the schematic |
| first OTA common-mode phase margin (schematic) | at least 45 | 57.289 | deg | ff_hot | 57.289 | 73.774 | met on the schematic |
| second OTA DC gain under its real load (schematic) | at least 50 | 60.751 | dB | ff_hot | 60.751 | 63.228 | met on the schematic |
| second OTA differential phase margin (schematic) | at least 60 | 64.374 | deg | ff_hot | 64.374 | 89.673 | met on the schematic |
| second OTA common-mode phase margin (schematic) | at least 45 | 57.573 | deg | ff_hot | 57.573 | 74.275 | met on the schematic |
| modulator power from every supply and reference, decimator excluded (transistors) | at most 6.6 | 2.677 | mW | tt | 2.677 | 2.677 | met on the schematic |
| whole modulator on transistors, -6 dBFS 93.75 kHz tone, 1024-sample Hann record (transistors) | at least 50 | 62.07 | dB | tt | 62.07 | 62.07 | met on the schematic |
| whole modulator on transistors, DC input 0.3 of full scale, bitstream mean over cycles 32 to 287 (transistors) | at least 0.28, at most 0.32 | 0.3125 |  | tt | 0.3047 | 0.3125 | met on the schematic |
| clock cycles from the supply ramp to settled amplifier common modes and a toggling bitstream (transistors) | at most 32 | 6.8 |  | ss_cold | 5.8 | 6.8 | met on the schematic |
| bitstream means of model and transistors, DC input 0.3 of full scale, 256 cycles after 32 settling, in full scale | at most 0.04 |  |  |  |  |  | not measured |
| self-checking sinc3 bench against its reference model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing and DRC violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| first pulse-response sample against half the third, resistors scaled so that the first integrator's RC sits midway between two trim codes at 27 C, code kept at the corner (schematic) | at least -8, at most 8 | -6.942 | % | ss_cold | -6.942 | 6.572 | met on the schematic |

| figure | value | bench |
|---|---|---|
| SFDR on transistors, -6 dBFS, tt | 67.0 dB | loop_tone |
| bitstream mean, DC input 0.3 of full scale | 0.3047 to 0.3125 over the five corners | loop_dc |
| start-up from the supply ramp | 5.8 to 6.8 cycles | loop_dc |
| OTA loop crossover | 113 to 249 MHz over both OTAs, five corners and the trim's end codes | ota1_loop, ota2_loop |

A 1024-sample record holds only 16 bins in the band, and its SNDR spreads by several dB from record to record. `make long-tone` (sweeps/long_tone.toml) runs the same tone for a 4096-sample record after 32 settling cycles, with 12 tone cycles in the record, and estimates the whole record over the same frequencies as the 1024-sample estimator (signal bins 1 to 21, noise bins 22 to 64) and each quarter as loop_tone does. The run below was made on commit b8e0c1a at tt, on the schematic.

| record | SNDR (dB) | SFDR (dB) |
|---|---|---|
| whole, 4096 samples | 57.11 | 62.84 |
| quarter 1 | 62.77 | 67.94 |
| quarter 2 | 61.92 | 66.51 |
| quarter 3 | 59.27 | 61.49 |
| quarter 4 | 55.90 | 59.78 |

The quarters spread by 6.9 dB, and the whole record reads 5 dB below the 62.07 dB of the loop_tone row. In every quarter most of the noise estimate comes from the bins near the band edge, where the shaped noise rises steeply, and the top three bins are about 7 dB higher in the last two quarters than in the first two. The 1024-sample figure is therefore not a reliable guide to the transistor loop's SNDR, and the headline row stays with the model.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise below is an estimate from .noise, not a measurement of the clocked loop. The noise bench (benches/noise.sp) runs .noise on the first integrator under its loads: the input resistors, the feedback DAC's resistor arms idle at 0.9 V, the resonator T-network from x2, the second integrator and the summer, with CMFB and bias from the bias cell, at trim code 3. It prints the input-referred differential density at 100 kHz, and the thermal SNR that this white density implies for a -6 dBFS sine (0.354 V rms) over the 500 kHz band. The figures come from `signoff sim signoff/maydel.toml noise --corner CORNER --out build/noise_CORNER` on commit f207d05, on the schematic.

| corner | density (nV/rtHz) | without the T-network | T-network's far end quiet | at 10 kHz, T-network's far end quiet | thermal SNR (dB) |
|---|---|---|---|---|---|
| tt | 106.0 | 83.4 | 102.8 | 117.1 | 73.5 |
| ss_cold | 96.5 | 76.9 | 94.6 | 108.1 | 74.3 |
| ss_hot | 123.4 | 98.4 | 121.2 | 136.5 | 72.2 |
| ff_cold | 87.6 | 67.3 | 82.9 | 96.3 | 75.1 |
| ff_hot | 111.6 | 86.2 | 106.4 | 122.0 | 73.0 |

The resistors dominate. Rin and the feedback DAC's arms (100 kOhm a side each) give 81 nV/rtHz at 27 C, and the T-network's inner arms put a third 100 kOhm on each virtual ground, which raises the density from 83 to 103 nV/rtHz at tt. The worst corner, ss_hot, is inside the 0.2 uV/rtHz budget.

Note that at x1 the second integrator's own noise returns through the T-network as if it entered at the input, which adds 3 to 5 nV/rtHz at 100 kHz and dominates below 30 kHz (294 nV/rtHz at 10 kHz at tt). In the closed loop that noise enters at the second integrator and is referred to the input by s tau1, so the column with the T-network's far end on a quiet 0.9 V node is the better guide at low frequency. Every res_high_po makes thermal noise in .noise: one 20 kOhm resistor reads 4kTR within 0.01% at every corner.

## Plots

![Bitstream spectrum at typical](spectrum.png)

The spectrum comes from the loop_tone bench at tt (the run named under Performance), drawn by scripts/plot_spectrum.py from the bench's bitstream.

## Not built yet

The real-number model, the sinc3 decimator and the layout of the comparator, retimer and both DACs are not built yet. Their rows stand in signoff/pending, which also lists every other open item.
