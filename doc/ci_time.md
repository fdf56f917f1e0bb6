# CI time

The table below is build/ci_time.md of the CI run named in the README (.ci/run in a clean clone on 8 cores, commit 832bd77), written by scripts/time_table.py from that run's own records: each bench run's start and end are the times of its command line and of its last file, and its CPU is the sum of the simulator and model runs that it prints, or its wall time where it prints none. `make test` prints the same table for every run. Wall times are in minutes at each corner, with the mismatch samples' range beside them, and each bench's longest run is set against its time-out.

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | samples | CPU, min | share | longest of its time-out |
|---|---|---|---|---|---|---|---|---|---|
| loop_dc | 13.1 | 6.0 | 6.0 | 6.4 | 6.2 | 8 of 3.4 to 3.9 | 70.6 | 34% | 44% of 30.0 min |
| model_tone | 8.9 | 8.8 | 9.0 | 8.8 | 8.5 |  | 43.8 | 21% | 30% of 30.0 min |
| pulse_midway | 9.0 | 6.6 | 6.3 | 6.7 | 6.2 |  | 29.1 | 14% | 30% of 30.0 min |
| pulse_response | 5.3 | 5.3 | 5.2 | 3.7 | 3.5 |  | 22.6 | 11% | 18% of 30.0 min |
| loop_tone | 14.6 |  |  |  |  |  | 12.3 | 6% | 24% of 60.0 min |
| comparator_offset |  |  |  |  |  | 150 of 0.1 to 0.1 | 11.0 | 5% | 0% of 30.0 min |
| dac_timing | 0.9 | 1.0 | 0.9 | 0.9 | 0.8 | 8 of 0.8 to 0.9 | 10.8 | 5% | 3% of 30.0 min |
| decimator_flow | 4.5 |  |  |  |  |  | 4.5 | 2% | 15% of 30.0 min |
| comparator_delay | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 8 of 0.1 to 0.1 | 1.2 | 1% | 0% of 30.0 min |
| ota1_loop | 0.1 | 0.3 | 0.1 | 0.2 | 0.1 |  | 0.8 | 0% | 1% of 30.0 min |
| ota2_loop | 0.1 | 0.2 | 0.1 | 0.2 | 0.1 |  | 0.7 | 0% | 1% of 30.0 min |
| resonator | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |  | 0.0 | 0% | 0% of 30.0 min |
| decimator_bench | 0.0 |  |  |  |  |  | 0.0 | 0% | 0% of 30.0 min |

The rows' runs took 207.6 minutes of CPU and 27.2 minutes from the first start to the last end. The last to end was loop_dc at tt sample 8, which started 23.5 minutes in and ran 3.7.
The five longest runs, with their start after the first: loop_tone tt (14.6 min from 10.7), loop_dc tt (13.1 min from 10.7), pulse_midway tt (9.0 min from 10.9), model_tone ss_hot (9.0 min from 0.0), model_tone tt (8.9 min from 0.0).

| check | seconds |
|---|---|
| lock | 0 |
| logic | 0 |
| liberty | 0 |
| arcs | 0 |
| reference | 0 |
| spec | 1632 |
| rebuilt | 0 |
| goals | 0 |
| faults | 25 |

The run took 28.0 minutes in all: the unit tests, the layout and the pip installs about half a minute, the rows 27.2 minutes, the faults check 25 s, while the six drawn cells' configurations ran beside the rows on one core. The rows took 207.6 minutes of CPU, so eight cores could not have finished them in under 26 minutes, and the run ends close to that. loop_dc and model_tone carry more than half of it, because each builds the model at every corner from its own block benches. signoff starts the runs in the order of the rows, so loop_tone, the longest single run (14.6 minutes for 12.3 of CPU), starts 10.7 minutes in, behind model_tone, the timing benches and the 150 offset samples, and the last runs to end are loop_dc's mismatch samples, the project's rows after the locked ones. No bench needs more than 44% of its time-out.
