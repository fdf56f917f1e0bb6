# Corner crossings

CI holds every block to its rows at five corners, in which the passives move with the transistors (res and cap high with ss, low with ff) and the supply moves with the process. A real part need not follow that pairing. Before the corners count as closed, each block's shortest bench is therefore run once, outside CI, at the crossings that the specification's ranges allow. The configuration is sweeps/crossings.toml, which CI does not read, and its limits are those of the locked rows of the same names.

## Running the sweep

```
make crossings     # signoff run sweeps/crossings.toml -j 3 --out build/crossings
```

The run takes about 20 minutes on three cores (21 minutes for the run below) and leaves its table in build/crossings/spec/table.md and every value in build/crossings/spec/values.csv.

## Corners

| corner | process | res and cap | VDDA and VDDD | temperature |
|---|---|---|---|---|
| ss_lowrc_cold | ss | low | 1.71 V | -40 C |
| ss_lowrc_hot | ss | low | 1.71 V | 85 C |
| ff_highrc_cold | ff | high | 1.89 V | -40 C |
| ff_highrc_hot | ff | high | 1.89 V | 85 C |
| ff_hot_lowv | ff | low | 1.71 V | 85 C |
| ss_cold_highv | ss | high | 1.89 V | -40 C |

The clock runs at each of these corners with its nominal 10-90% edge of 200 ps and with twice that, set by the parameter clk_edge. dac_timing runs 49.2, 50 and 50.8% duty itself, and pulse_response runs both duty ends itself. comparator_delay decides on the rising edge alone, so it takes only the edge. Every clocked bench prints the 10-90% edge that it measured at the cells' CLK pin (clk_rise_ps), which read 200 to 203 ps and 397 to 401 ps in the run below.

| bench | block | clock cases at each corner |
|---|---|---|
| ota1_loop | first integrator's amplifier | none, AC at trim codes 3, 0 and 7 |
| ota2_loop | second integrator's amplifier | none, AC at trim codes 3, 0 and 7 |
| comparator_delay | comparator, retimer as load | edge 200 and 400 ps |
| dac_timing | retimer, dac, dac_k0 | edge 200 and 400 ps, each at three duties |
| pulse_response | the loop opened at the retimer's input, after its own trim search | edge 200 and 400 ps, each at 49.2 and 50.8% duty |

## Results

The table below comes from build/crossings/spec/values.csv of `make crossings`, run on commit ee91d5f on 2026-12-22, laid out by corner. comparator_delay, dac_timing and pulse_response simulate the extracted comparator, retimer, dac and dac_k0, and the OTA benches the schematic. Each cell gives the worst value over the clock cases and trim codes at that corner, or the range for a row with two limits. The verdict was SIGNOFF PASS: every row met its limit at every crossing, and there is no miss to list.

| row | limit | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot | ff_hot_lowv | ss_cold_highv |
|---|---|---|---|---|---|---|---|
| comparator_delay (ns) | at most 8 | 1.806 | 1.472 | 1.141 | 1.046 | 1.083 | 1.584 |
| dac_edge (ns) | 15.6 to 16.6 | 15.87 to 16.49 | 15.87 to 16.50 | 15.68 to 16.22 | 15.69 to 16.24 | 15.71 to 16.31 | 15.80 to 16.36 |
| pulse_response (%) | -8 to 8 | -3.21 to -1.61 | 2.19 to 3.78 | -1.49 to 0.20 | 3.70 to 5.41 | 4.09 to 5.68 | -3.40 to -1.74 |
| ota1_gain (dB) | at least 50 | 62.4 | 61.2 | 63.9 | 61.9 | 60.2 | 64.1 |
| ota1_dm_pm (deg) | at least 60 | 79.2 | 71.0 | 86.9 | 84.4 | 68.0 | 90.8 |
| ota1_cm_pm (deg) | at least 45 | 62.9 | 57.4 | 72.9 | 69.0 | 57.2 | 73.6 |
| ota2_gain (dB) | at least 50 | 62.3 | 61.1 | 63.8 | 61.7 | 60.1 | 64.0 |
| ota2_dm_pm (deg) | at least 60 | 75.8 | 67.3 | 81.2 | 81.3 | 64.0 | 84.8 |
| ota2_cm_pm (deg) | at least 45 | 63.4 | 58.0 | 73.4 | 69.5 | 57.5 | 74.3 |

## Margins to watch

These figures hold their limits or budgets in the run above but sit closer to them than at the CI corners.

- The earliest DAC edge is 15.68 ns at ff_highrc_cold with 49.2% duty and the 400 ps edge, 79 ps inside the 15.6 ns limit. The latest is 16.50 ns at ss_lowrc_hot. The doubled edge time moves the edges by less than 5 ps.
- The first integrator's residual RC error after trim reaches -7.0% at ss_lowrc_cold and +6.1% at ff_highrc_hot. The pulse response holds row 4 with it, at -3.2% and +5.4%.
- The inverted run's x1 peak reaches 0.78 V at ss_lowrc_cold, against the 0.82 V at which the pulse bench stops.
- Q and QB are up to 19 ps apart at ss_lowrc_hot, inside the 50 ps budget.
- Every OTA loop crossover lies between 116 and 263 MHz, inside the 100 to 300 MHz that the centring needs.

## Not run

comparator_offset (a 30-sample mismatch run), pulse_midway, loop_dc and loop_tone are not part of the sweep, because each block's shortest bench stands for it. The bias cell has no bench of its own and is exercised by the amplifier and pulse-response benches.
