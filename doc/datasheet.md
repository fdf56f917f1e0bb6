# Maydel datasheet

Maydel is a second-order, single-bit continuous-time delta-sigma modulator for the receive baseband of a narrowband radio, built in SkyWater SKY130. It samples at 32 MHz and digitizes a 500 kHz channel with an oversampling ratio of 32. Full scale is the DAC level, 1.0 V peak differential, so -6 dBFS is a 0.5 V peak differential sine.

## Loop

The loop filter is two active-RC integrators with a passive resistive summer at the quantizer input. A StrongARM comparator samples the summing node on the rising CLK edge, and a C2MOS flip-flop retimes its decision on the falling edge. Both DACs switch from the retimed bit, so the excess loop delay is fixed at half a period whatever the comparator's own delay.

With an NRZ DAC delayed by td = 0.5 Ts, the coefficients that give the sampled pulse response 2, 3, 4 of the discrete-time loop are k2 = 1, k1 = 1.5 + td = 2.0 and k0 = 1.5 td + 0.5 td^2 = 0.875 ("Excess Loop Delay in CT Delta-Sigma Modulators: Analysis and Compensation", section 9.1, whose section 9.1.2 prints k1 = 1.5 - td). The textbook loop alone reaches only 55.1 dB of ideal SQNR at -6 dBFS, so a resonator from x2 back into the first integrator places the NTF zeros near 290 kHz ("CIFB and CRFB Feedback Loop-Filter Topologies", section 4.7.1).

The value k0 = 0.875 assumes ideal integrators. The amplifiers' lag, the distributed capacitance of the poly resistors and the summing node delay the k1 and k2 paths, so with k0 = 0.875 the first pulse-response sample fell 10% below half the third at typical, against the 8% that row 4 allows. The direct path was therefore fitted on the schematic at typical with the closed-loop fit of Pavan's design-centering paper (section III), which gave k0 = 1.061, and then raised to k0 = 1.094 (Rs0 = 160 kOhm) to centre the error over the five corners and the passive cases whose RC sits midway between two trim codes. doc/centring.md records the fit's inputs and result.

| coefficient | ideal loop | implemented |
|---|---|---|
| k2 | 1 | 1 (Rs2 = 18.9 kOhm) |
| k1 | 2.0 | 2.0 (Rs1 = 31.5 kOhm) |
| k0 | 0.875 | 1.094 (Rs0 = 160 kOhm) |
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
| retimer | four-stage local clock chain, C2MOS master-slave flip-flop on the falling edge, matched Q and QB drivers |
| dac | two inverters between VREFP and VREFN driving Rdac = 100 kOhm into the first virtual ground |
| dac_k0 | the same inverters at twice the width driving Rs0 = 160 kOhm into the summing node |
| bias | NMOS and PMOS mirrors from IBIAS to 20 uA for each OTA |

Every resistor is res_high_po 1.41 um wide, and every resistor of 20 kOhm or more is five series segments, so that its distributed capacitance delays the signal as a drawn resistor would. Each trim switch is an nfet_01v8_lvt sized on its own, because the switches sit at the 0.9 V virtual ground.

## Trim

Each integrating capacitor is C0 (0.755 + 0.07 code) for code 0 to 7. The benches search the code at 27 C for the corner's process and passives by measuring each integrator's ramp for a known input, choose the code nearest nominal, and keep it at the corner's own temperature, because the trim pins are static.

TRIM

## Performance

PERFORMANCE

## Noise

No noise figure is given yet. ngspice has no periodic noise analysis and its devices are silent in transient, so the thermal noise of the loop must be estimated from .noise on the integrators, and that estimate has not been run.

## Plots

![Bitstream spectrum at typical](spectrum.png)

The spectrum comes from the loop_tone bench at tt (SPECTRUM_RUN), drawn by scripts/plot_spectrum.py from the bench's bitstream.

## Not built yet

The real-number model, the sinc3 decimator and the layout of the comparator, retimer and both DACs are not built yet. Their rows stand in signoff/pending, which also lists every other open item.
