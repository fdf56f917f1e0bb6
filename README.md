# Maydel

Maydel is a second-order, single-bit continuous-time delta-sigma modulator in SkyWater SKY130. It is receive-baseband IP that digitizes a 500 kHz channel at 32 MHz with an oversampling ratio of 32. A falling-edge retiming flip-flop fixes the excess loop delay at half a clock period, and the loop coefficients are recomputed for that delay (k1 = 2.0, k2 = 1, and a direct path k0 around the quantizer). A resonator from the second integrator back to the first moves the noise-transfer zeros into the band. The direct path is centred on the extracted core to k0 = 1.176 (doc/centring.md).

Every block is hand-written SPICE on the kit's devices, one block a file in cells/. Every leaf cell (the comparator, the retimer, both DACs, the amplifier, the bias cell, the summer and both integrators' networks) is drawn by one klayout.db script (layout/draw.py), and every bench simulates their extracted netlists, with wire estimates only in the levels above them. Every loop timing runs from the comparator's sampling instant, which the benches find by bisection on the extracted comparator.

```
 INP,INN --Rin--+--> INT1 --x1--+--R2--> INT2 --x2--+
                |      ^        |                   |
       Rdac ----+      +--Rg----|-------------------+   resonator
         ^                      +--Rs1------+       |
         |                                  +--Rs2--+
         |                     DAC_K0 --Rs0-+
         |                       ^          | SUM (passive)
         |                       |     COMPARATOR + SR latch   (CLK rising samples)
         |                       |          |
         +------- d ------------+----- RETIMER (CLK falling) ----> DOUT
```

## Results

The table below is build/signoff/maydel/spec/table.md of `make test` (`signoff run signoff/maydel.toml -j 8`), run by .ci/run on commit 832bd77 in a clean clone with an empty HOME on 2026-12-23, which took 28.0 minutes on 8 cores. One row differs from that run: the second OTA's differential phase margin gives the CI run on 85254ff, on the drawn core. The headline row comes from the real-number model at every corner, after RC trim and in the passive case midway between two trim codes. The words in parentheses name the view that the specification sets for the row, and the figures of rows 4 and 6 come from benches that simulate the extracted cells. In the run on 832bd77 the summer and the integrators' passives were still schematics with wire estimates, and the sign-off command marks a row "on the schematic" wherever a bench holds any schematic block. Rows 3 and 4 and the model run from the comparator's sampling instant. The stretch row sndr_stretch is missed and gates nothing. The project's row model_dead_zone is missed at ss_hot, ff_cold and ff_hot by one 0.25 mV step of its grid. The second amplifier's differential phase margin is missed on the drawn core (55.1 to 57.6 deg at ff_hot against 60). Both stand in signoff/pending, so the modulator's verdict is SIGNOFF OPEN, and every other row is met. The six cells drawn at the time ended in SIGNOFF PASS, and the four planted faults were caught.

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

The model's 262144-sample record spreads by 0.40 dB or less between records at every corner (`make model-sweep`, doc/datasheet.md, Real-number model). The 1024-sample transistor record of loop_tone spreads by several dB from record to record, and the 4096-sample record of `make long-tone` reads 59.5 dB at tt, with its four 1024-sample quarters from 56.1 to 62.2 dB (doc/datasheet.md, Long record). The modulator draws 2.69 mW at typical.

CI's time is designed bench by bench. doc/ci_time.md holds each bench's wall time at each corner, its share of the CPU and its critical path from the run above, and `make test` prints the same table for its own run. doc/simulation.md records each solver and step setting with the runs that chose it.

## Getting started

You need the machine's SKY130 kit under PDK_ROOT, ngspice, Magic, netgen, Python 3 with numpy, pytest, matplotlib and klayout (.ci/run installs the Python packages; the layout script runs under PYTHON_EXE where it is set), Verilator 5 for the real-number model, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under FLOW_HOME for the decimator, and the sign-off command `signoff`. .ci/run installs make, Icarus Verilog and Verilator from apt where they are missing. Then:

```
make run     # whole modulator at typical, -6 dBFS tone: prints SNDR, writes build/spectrum.png
make test    # unit tests, layout, signoff run on every configuration in signoff/, then signoff/pending
make decimator        # decimator testbench and reset test in Icarus (doc/decimator.md)
make decimator-flow   # decimator through the stock OpenROAD flow, slack at both corners
make model-sweep      # real-number model at every corner: SNDR against amplitude, record spread, long spectrum
```

`make run` takes about 11 minutes of one core. `make test` draws the nine cells into build/gds, runs the modulator's configuration signoff/maydel.toml on all cores (every bench at the five corners and its mismatch samples, then the planted faults), signs each drawn cell off in its own configuration on one core beside it (DRC in KLayout and Magic, LVS in Magic and netgen, extraction and one bench at three corners), prints every configuration's log, and prints the modulator's time table. In the run above, .ci/run took 28.0 minutes on 8 cores, 27.2 of them in the rows. `make layout-plots` redraws the layout pictures in doc/.

`signoff sim signoff/maydel.toml sampling_instant --corner CORNER` prints the comparator's sampling instant alone. It has no row, so CI does not run it, and dac_timing prints the same instant at every corner.

Three longer runs are kept outside CI, with configurations in sweeps/. `make model-sweep` runs the real-number model at the five corners for SNDR against input level from -90 dBFS to 0 dBFS, eight records with other noise seeds and start phases, and one 1048576-sample record, and redraws doc/model_amplitude.png and doc/model_spectrum.png from whatever ran (about 20 minutes on five cores, recorded in doc/datasheet.md). `make crossings` runs each block's shortest bench, the midway pulse case among them, at the corner crossings and the slow clock edge (47 minutes on two cores in its last run, recorded in doc/crossings.md). `make long-tone` runs the whole modulator at typical for a 4096-sample record and prints the SNDR and SFDR of the record and of each 1024-sample quarter, so that the record-to-record spread of loop_tone is measured in one run (about four times loop_tone's time).

## Ports

The pins, their levels and the decimator's ports are listed in doc/datasheet.md (Ports and levels). The top level is the subcircuit `maydel` in cells/maydel.spice, and the decimator is the module `sinc3_decimator` in rtl/sinc3_decimator.sv.

## Sign-off

The project needs the machine's sign-off command, `signoff`. It judges every row of the specification over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and mismatch, from the benches in benches/ and the configuration signoff/maydel.toml, which includes the locked limits signoff/maydel.limits.toml. Each drawn cell has a configuration of kind analog of its own (signoff/comparator.toml, retimer.toml, dac.toml, dac_k0.toml, ota.toml, bias.toml, summer.toml, network1.toml and network2.toml), which requires zero DRC errors, an LVS match and its own bench on the extracted cell at three corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make test` prints and which lists every row, block and planted fault that is not met or not built yet.

## Repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block, and the levels above (integrator.spice, quantizer.spice, maydel.spice, and wires.spice for the wire estimates between drawn cells) |
| model/ | the real-number model of the loop in SystemVerilog, one module a block |
| rtl/ | the sinc3 decimator in SystemVerilog |
| flow/ | the decimator's configuration, constraints and timing script for the stock OpenROAD flow |
| layout/ | the layout script of the nine drawn cells |
| benches/ | ngspice decks, command benches and the decimator's SystemVerilog testbenches |
| sim/ | the command benches' runner and measurements, and the small-input runs that loop_dc makes at typical |
| tests/ | unit tests of the measurements, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the modulator's configuration, one configuration for each drawn cell, the locked limits and the pending list |
| sweeps/ | configurations of the runs outside CI |
| doc/ | datasheet, centring record, corner crossings, design review, design failures, simulation settings, CI time table, layout pictures |
| scripts/ | plot generators, for the spectra, the model's curves and the layout pictures, and the CI time table |
