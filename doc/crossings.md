# Corner crossings

CI holds every block to its rows at five corners, in which the passives move with the transistors (res and cap high with ss, low with ff) and the supply moves with the process. A real part need not follow that pairing. Before the corners count as closed, each block's shortest bench is therefore run once, outside CI, at the crossings that the specification's ranges allow. The configuration is sweeps/crossings.toml, which CI does not read, and its limits are those of the locked rows of the same names.

## Running the sweep

```
make crossings     # signoff run sweeps/crossings.toml -j 3 --out build/crossings
```

The run takes about 20 minutes on three cores and leaves its table in build/crossings/spec/table.md and every value in build/crossings/spec/values.csv.

## Corners

| corner | process | res and cap | VDDA and VDDD | temperature |
|---|---|---|---|---|
| ss_lowrc_cold | ss | low | 1.71 V | -40 C |
| ss_lowrc_hot | ss | low | 1.71 V | 85 C |
| ff_highrc_cold | ff | high | 1.89 V | -40 C |
| ff_highrc_hot | ff | high | 1.89 V | 85 C |
| ff_hot_lowv | ff | low | 1.71 V | 85 C |
| ss_cold_highv | ss | high | 1.89 V | -40 C |

The clock runs at each of these corners with its nominal 10-90% edge of 200 ps and with twice that, set by the parameter clk_edge. dac_timing runs 49.2, 50 and 50.8% duty itself, and pulse_response takes the same three duties from the parameter clk_duty. comparator_delay decides on the rising edge alone, so it takes only the edge. Every clocked bench prints the 10-90% edge that it measured at the cells' CLK pin (clk_rise_ps), which read 198 to 200 ps and 397 to 400 ps in the run below.

| bench | block | clock cases at each corner |
|---|---|---|
| ota1_loop | first integrator's amplifier | none, AC at trim codes 3, 0 and 7 |
| ota2_loop | second integrator's amplifier | none, AC at trim codes 3, 0 and 7 |
| comparator_delay | comparator, retimer as load | edge 200 and 400 ps |
| dac_timing | retimer, dac, dac_k0 | edge 200 and 400 ps, each at three duties |
| pulse_response | the loop opened at the retimer's input, after its own trim search | edge 200 and 400 ps, each at three duties |

## Results

The table below is build/crossings/spec/table.md of `make crossings`, run on commit cb23e9e on 2026-12-22, laid out by corner. Every figure comes from the schematic. Each cell gives the worst value over the clock cases and trim codes at that corner, or the range for a row with two limits. The verdict was SIGNOFF PASS: every row met its limit at every crossing, and there is no miss to list.

| row | limit | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot | ff_hot_lowv | ss_cold_highv |
|---|---|---|---|---|---|---|---|
| comparator_delay (ns) | at most 8 | 0.975 | 0.836 | 0.686 | 0.617 | 0.631 | 0.919 |
| dac_edge (ns) | 15.6 to 16.6 | 15.86 to 16.48 | 15.93 to 16.55 | 15.70 to 16.26 | 15.75 to 16.32 | 15.77 to 16.37 | 15.81 to 16.38 |
| pulse_response (%) | -8 to 8 | -5.67 to -3.99 | -0.71 to 0.94 | -3.74 to -2.03 | 1.17 to 2.93 | 1.22 to 2.90 | -5.68 to -3.90 |
| ota1_gain (dB) | at least 50 | 62.4 | 61.2 | 63.9 | 61.9 | 60.2 | 64.1 |
| ota1_dm_pm (deg) | at least 60 | 79.2 | 71.0 | 86.9 | 84.4 | 68.0 | 90.8 |
| ota1_cm_pm (deg) | at least 45 | 62.9 | 57.4 | 72.9 | 69.0 | 57.2 | 73.6 |
| ota2_gain (dB) | at least 50 | 62.3 | 61.1 | 63.8 | 61.7 | 60.1 | 64.0 |
| ota2_dm_pm (deg) | at least 60 | 75.8 | 67.3 | 81.2 | 81.3 | 64.0 | 84.8 |
| ota2_cm_pm (deg) | at least 45 | 63.4 | 58.0 | 73.4 | 69.5 | 57.5 | 74.3 |

## Margins to watch

These figures hold their limits or budgets in the run above but sit closer to them than at the CI corners.

- The latest DAC edge is 16.55 ns at ss_lowrc_hot with 50.8% duty and the 400 ps edge, 53 ps inside the 16.6 ns limit (16.505 ns at the CI corners). The nominal edge gives 16.54 ns there, so the doubled edge time moves it by about 5 ps. The earliest is 15.70 ns at ff_highrc_cold with 49.2% duty, as at the CI corners.
- The first integrator's residual RC error after trim reaches -7.0% at ss_lowrc_cold (code 7) and +6.1% at ff_highrc_hot (code 0), against -5.7% and +4.6% at the CI corners. At the other four crossings it stays within 2.4%. The pulse response holds row 4 with it (-5.7% worst), and row 1 waits for the model.
- The inverted run's x1 peak reaches 0.78 V at ss_lowrc_cold, against the 0.82 V at which the pulse bench stops.
- Q and QB are up to 38 ps apart at ss_lowrc_hot, inside the 50 ps budget.
- Every OTA loop crossover lies between 116 and 263 MHz, inside the 100 to 300 MHz that the centring needs.

## Not run

comparator_offset (a 30-sample mismatch run), pulse_midway, loop_dc and loop_tone are not part of the sweep, because each block's shortest bench stands for it. The bias cell has no bench of its own and is exercised by the amplifier and pulse-response benches.
