# Maydel

Maydel is a second-order, single-bit continuous-time delta-sigma modulator in SkyWater SKY130. It is receive-baseband IP that digitizes a 500 kHz channel at 32 MHz with an oversampling ratio of 32. A falling-edge retiming flip-flop fixes the excess loop delay at half a clock period, and the loop coefficients are recomputed for that delay (k1 = 2.0, k2 = 1, and a direct path k0 around the quantizer). A resonator from the second integrator back to the first moves the noise-transfer zeros into the band. The direct path is centred on the extracted core to k0 = 1.157 (doc/centring.md).

Every block is hand-written SPICE on the kit's devices, one block a file in cells/. The comparator, the retimer and both DACs are drawn by one klayout.db script (layout/draw.py), and every bench simulates their extracted netlists.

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

{{RESULTS}}

## Getting started

You need the machine's SKY130 kit under PDK_ROOT, ngspice, Magic, netgen, Python 3 with numpy, pytest, matplotlib and klayout (.ci/run installs the Python packages; the layout script runs under PYTHON_EXE where it is set), and the sign-off command `signoff`. Then:

```
make run     # whole modulator at typical, -6 dBFS tone: prints SNDR, writes build/spectrum.png
make test    # unit tests, layout, signoff run on every configuration in signoff/, then signoff/pending
```

`make run` takes about 6 minutes of one core. `make test` draws the four cells into build/gds, signs each one off in its own configuration (DRC in KLayout and Magic, LVS in Magic and netgen, extraction and one bench at three corners), and runs every bench of signoff/maydel.toml at the five corners and its mismatch samples on all cores. {{CITIME}} `make layout-plots` redraws the layout pictures in doc/.

Two longer runs are kept outside CI, with configurations in sweeps/. `make crossings` runs each block's shortest bench at the corner crossings and the slow clock edge (about 20 minutes on three cores, recorded in doc/crossings.md). `make long-tone` runs the whole modulator at typical for a 4096-sample record and prints the SNDR and SFDR of the record and of each 1024-sample quarter, so that the record-to-record spread of loop_tone is measured in one run (about four times loop_tone's time).

## Ports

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

## Sign-off

The project needs the machine's sign-off command, `signoff`. It judges every row of the specification over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and mismatch, from the benches in benches/ and the configuration signoff/maydel.toml, which includes the locked limits signoff/maydel.limits.toml. Each drawn cell has a configuration of kind analog of its own (signoff/comparator.toml, retimer.toml, dac.toml and dac_k0.toml), which requires zero DRC errors, an LVS match and its own bench on the extracted cell at three corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make test` prints and which lists every row, block and planted fault that is not met or not built yet.

## Repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block, and the levels above (integrator.spice, quantizer.spice, maydel.spice) |
| layout/ | the layout script of the four drawn cells |
| benches/ | ngspice decks and command benches, one a bench |
| sim/ | the command benches' runner and measurements |
| tests/ | unit tests of the measurements, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the modulator's configuration, one configuration for each drawn cell, the locked limits and the pending list |
| sweeps/ | configurations of the runs outside CI |
| doc/ | datasheet, centring record, corner crossings, design review, design failures, layout pictures |
| scripts/ | plot generators, for the spectrum and the layout pictures |
