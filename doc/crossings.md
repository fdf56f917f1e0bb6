# Corner crossings

CI holds every block to its rows at five corners, in which the passives move with the transistors (res and cap high with ss, low with ff) and the supply moves with the process. A real part need not follow that pairing. Before the corners count as closed, each block's shortest bench is therefore run once, outside CI, at the crossings that the specification's ranges allow. The configuration is sweeps/crossings.toml, which CI does not read, and its limits are those of the locked rows of the same names.

## Running the sweep

```
make crossings     # signoff run sweeps/crossings.toml -j 3 --out build/crossings
```

The run leaves its table in build/crossings/spec/table.md and every value in build/crossings/spec/values.csv. The run below used `-j 2` and took 47 minutes on two cores (92 minutes of CPU) on a machine that other runs shared.

## Corners

| corner | process | res and cap | VDDA and VDDD | temperature |
|---|---|---|---|---|
| ss_lowrc_cold | ss | low | 1.71 V | -40 C |
| ss_lowrc_hot | ss | low | 1.71 V | 85 C |
| ff_highrc_cold | ff | high | 1.89 V | -40 C |
| ff_highrc_hot | ff | high | 1.89 V | 85 C |
| ff_hot_lowv | ff | low | 1.71 V | 85 C |
| ss_cold_highv | ss | high | 1.89 V | -40 C |

The clock runs at each of these corners with its nominal 10-90% edge of 200 ps and with twice that, set by the parameter clk_edge. dac_timing runs 49.2, 50 and 50.8% duty itself, and pulse_response and pulse_midway run both duty ends themselves. comparator_delay decides on the rising edge alone, so it takes only the edge. pulse_midway builds its clock at the nominal edge whatever clk_edge says, so it runs at 200 ps alone. Every clocked bench prints the 10-90% edge that it measured at the cells' CLK pin (clk_rise_ps), which read 199.9 to 203.8 ps and 397.3 to 403.1 ps in the run below.

| bench | block | clock cases at each corner |
|---|---|---|
| ota1_loop | first integrator's amplifier | none, AC at trim codes 3, 0 and 7 |
| ota2_loop | second integrator's amplifier | none, AC at trim codes 3, 0 and 7 |
| comparator_delay | comparator, retimer as load | edge 200 and 400 ps |
| dac_timing | retimer, dac, dac_k0 | edge 200 and 400 ps, each at three duties |
| pulse_response | the loop opened at the retimer's input, after its own trim search | edge 200 and 400 ps, each at 49.2 and 50.8% duty |
| pulse_midway | as pulse_response, with the first integrator's RC placed midway between two trim codes at 27 C and the code kept at the corner | edge 200 ps, at 49.2 and 50.8% duty |

## Results

The table below comes from build/crossings/spec/values.csv of `signoff run sweeps/crossings.toml -j 2 --out build/crossings`, run on commit 946b03a on 2026-12-23, laid out by corner. Every bench simulates the extracted comparator, retimer, dac, dac_k0, amplifier and bias cells, and the summer and the integrators' passives as schematics. Each cell gives the worst value over the clock cases and trim codes at that corner, or the range for a row with two limits. The verdict was SIGNOFF FAIL: pulse_response_midway missed its limit at ss_lowrc_hot and ff_highrc_hot (6 of its 24 values), and every other row met its limit at every crossing.

| row | limit | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot | ff_hot_lowv | ss_cold_highv |
|---|---|---|---|---|---|---|---|
| comparator_delay (ns) | at most 8 | 1.806 | 1.473 | 1.141 | 1.046 | 1.083 | 1.585 |
| dac_edge (ns) | 15.6 to 16.6 | 15.83 to 16.45 | 15.91 to 16.53 | 15.64 to 16.20 | 15.70 to 16.27 | 15.76 to 16.36 | 15.72 to 16.28 |
| pulse_response (%) | -8 to 8 | -3.00 to -1.46 | 2.12 to 3.69 | -1.28 to 0.41 | 3.83 to 5.53 | 3.98 to 5.57 | -2.95 to -1.33 |
| pulse_response_midway (%) | -8 to 8 | -2.27 to -0.75 | 8.01 to 9.58 (missed) | -6.58 to -5.03 | 6.81 to 8.49 (missed) | 5.84 to 7.39 | -7.06 to -5.51 |
| ota1_gain (dB) | at least 50 | 62.4 | 61.2 | 63.9 | 61.9 | 60.2 | 64.1 |
| ota1_dm_pm (deg) | at least 60 | 77.7 | 70.0 | 84.0 | 82.5 | 66.8 | 89.0 |
| ota1_cm_pm (deg) | at least 45 | 60.6 | 55.2 | 71.0 | 67.1 | 55.3 | 71.4 |
| ota2_gain (dB) | at least 50 | 62.3 | 61.1 | 63.8 | 61.7 | 60.1 | 64.0 |
| ota2_dm_pm (deg) | at least 60 | 74.3 | 66.2 | 78.5 | 79.3 | 62.8 | 83.3 |
| ota2_cm_pm (deg) | at least 45 | 61.2 | 55.9 | 71.6 | 67.7 | 55.7 | 72.2 |

## Misses

Both misses are the midway trim case at 85 C, where the code chosen at 27 C is kept. They are listed here and not fixed. No circuit was changed for them.

| corner | res_scale, code | first integrator's RC error, 27 C and corner | pulse_response_midway, 49.2% duty | pulse_response_midway, 50.8% duty |
|---|---|---|---|---|
| ss_lowrc_hot | 1.063, code 7 | +1.94%, +5.58% | 9.57 and 9.58% | 8.01 and 8.02% |
| ff_highrc_hot | 0.928, code 0 | +4.23%, +8.03% | 8.46 and 8.49% | 6.81 and 6.84% |

At both corners the RC error grows by 3.6 to 3.8% from 27 C to 85 C with the code kept, on top of the 1.9 and 4.2% that the midway placement leaves at 27 C. At ss_lowrc_hot the loop also reads about 2.5 to 4.1% above its RC error, since the natural trim there gives an RC error of -0.38% and a pulse response of 2.12 to 3.69%. The 49.2% duty reads 1.6 to 1.7% higher than the 50.8% duty at both corners. In the CI run on commit 77267e6 the same bench read at most 7.61% (ff_hot), and ff_hot_lowv reads 7.39% here. Each miss needs a decision on the trim or the loop (a code chosen at the operating temperature, a finer trim step, or the direct path centred with these crossings included), and until then the midway case does not hold row 4's limit at the hot crossings.

## Margins to watch

These figures hold their limits or budgets in the run above but sit closer to them than at the CI corners.

- The earliest DAC edge is 15.641 ns at ff_highrc_cold with 49.2% duty and the 200 ps edge, 41 ps inside the 15.6 ns limit, and 15.659 ns with the 400 ps edge. The latest is 16.53 ns at ss_lowrc_hot. The doubled edge time moves the edges later by 18 ps or less.
- From the CLK pin, the DAC drives switch up to 17.04 ns after the rising edge (ss_lowrc_hot, 50.8% duty, 400 ps edge).
- The first integrator's residual RC error after trim reaches -6.9% at ss_lowrc_cold and +6.2% at ff_highrc_hot. The pulse response holds row 4 with it, at -3.0% and +5.5%.
- The inverted run's x1 peak reaches 0.778 V at ss_lowrc_cold (pulse_response) and at ff_highrc_cold (pulse_midway), against the 0.82 V at which the pulse bench stops.
- Q and QB are up to 21 ps apart at ss_lowrc_hot, inside the 50 ps budget.
- Every OTA loop crossover lies between 110.2 MHz (first amplifier, ff_highrc_hot, trim code 0) and 237.2 MHz (second amplifier, ss_cold_highv), inside the 100 to 300 MHz that the centring needs.

## Not run

comparator_offset (a 30-sample mismatch run), loop_dc, loop_tone and the model's benches are not part of the sweep, because each block's shortest bench stands for it. pulse_midway has no run with the 400 ps CLK edge. The bias cell's own bench (bias_cell) runs in the cell's own configuration and not here, and the sweep exercises the extracted bias through the amplifier and pulse benches.
