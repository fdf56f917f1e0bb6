# Simulation settings

Every transistor run in CI is single-threaded, and its cost is its time points times its device instances. The settings below set the time points. Each one was chosen by running the bench's own deck both ways beside each other on the same machine, and each was kept only where every figure of the bench moved by less than a tenth of its row's margin or of its resolution, whichever is smaller. A whole loop is chaotic, so its bitstream departs from a run with another step within a few dozen cycles, and a looser step is judged on the row's figure, never bit for bit. CPU seconds are the simulator's own, which every command bench prints for each deck (`spice: NAME took S s of CPU`).

| setting | benches | run that chose it | figures, before and after | CPU, before and after |
|---|---|---|---|---|
| KLU in every deck with a transient and no noise analysis | all command benches | trim search at tt; pulse_midway at ff_hot; loop_tone at tt (8bff6d8, at 100 ps) | trim ratios of all eight codes equal to six digits; midway error 7.589 and 7.610%, as 7.61% in the CI run of 77267e6; loop_tone 57.32 dB and 2.687 mW, as in that run | kit notes: 14% on the loop |
| trim start-up: supply ramp of 0.2 us and the step at 0.5 us, in place of 1 and 1.5 us | every trim search | trim search at tt and ss_cold (b677ae2 and its change) | ratios within 3e-5 (0.003%) at both corners, codes and residuals equal | 38.4 to 19.9 s at ss_cold |
| 16 cycles of the pattern before the inverted bit, in place of 32 (runs of 24 cycles, not 40) | pulse_response, pulse_midway, model_tone's transistor response | pulse_response at tt and ss_cold (c479d09 and its change) | error within 0.008% (tt 1.361 and 2.927% against 1.365 and 2.923%, ss_cold -1.764 and -0.139% against -1.768 and -0.131%), l1, l2, l3, codes and DAC edges equal to their printed digits | 37.9 to 25.7 s per pulse run at ss_cold |
| hold sweep in 2.5 nA steps, in place of 1 nA | block benches of the model | both amplifiers' hold and first-stage sweeps at ss_cold (8bff6d8 and its change) | hold tables within 1.9 uV of a span of +-2.67 mV, drains and first-stage tables equal | 29.8 to 12.1 s per amplifier |

Four looser settings were tried and not taken:
- The trim search with a 0.1 us ramp, the step at 0.3 us and a 100 ns slope window moved the ratios by 8e-4 (0.08%) at ss_cold, about a fifth of the least pulse-response margin.
- loop_dc at 250 ps read the same mean (0.2969) and start-up (5.8 and 6.8 cycles) as at 100 ps at tt and ss_cold in runs side by side (8bff6d8), in half the CPU (88.3 against 178.6 s at tt), and was taken. In the CI run of c687b98 it then read 0.2891 at ff_cold, one step of its 256-cycle mean from the 0.2969 of every corner at 100 ps, more than a tenth of its resolution, so loop_dc keeps 100 ps.
- loop_tone at 250 ps read 55.25 dB against 57.32 dB at 100 ps at tt (8bff6d8), a move of 2.1 dB against a tenth of its 7.3 dB margin, so it keeps 100 ps. Its power read 2.686 against 2.687 mW.
- The pulse benches at 250 ps, with time points forced every 100 ps in each fit window, moved the error at tt from 3.844 to 3.880%. That is 0.036%, almost a tenth of the least margin (0.39% at ff_hot in the midway case), so both pulse benches keep 100 ps. Forcing 100 ps over the pattern's cycles alone cost as much as 100 ps throughout, because each forced point restarts the step control.

## Work that is not repeated

- loop_dc's mismatch samples run the transistors alone, because their row reads the transistors' mean, and the model is built at the corners only.
- A bench that has run its trim search hands it to its block benches, so that the search is not run twice (loop_dc).
- The block benches of the model run in four groups side by side, one simulator each: the quantizer group (DAC timing, sampling instant, comparator, noise), each amplifier, and the passive networks. model_tone runs its midway case and the transistors' pulse response for its dead-zone yardstick beside the trimmed case, and takes that response's sampling instant from its block benches. model_tone at tt took 2.9 minutes of wall time against 8.1 with the same figures before the dead-zone yardstick joined it, and 3.8 minutes with it (0b368c6).
- loop_dc runs its block benches and, at tt, the three small-input runs beside its own transient, and builds one model for both comparisons, where loop_dc and small_input took about 8 and 28 minutes before, each with its own extraction.
- Both ends of the CLK duty of each pulse bench run side by side, in 2.0 minutes at tt with the same figures (3.844 and 3.847%, 2.291 and 2.295%).
- The simulators that a bench starts beside its own run at nice 5. In the CI run of c687b98 loop_tone, the one bench on the critical path, then took 13.9 minutes for 11.8 minutes of CPU, where it had taken 16.7 for 12.4 in the run of a68989a, and the rows ended 25.3 minutes in against 27.8.
- The faults are aimed at the shortest bench that catches them: the resonator's two slips at the model's resonator coefficient, which its DC block bench gives in seconds, in place of model_tone at every corner on the two cores that the faults check gives each fault.

The two builds of the model at each corner, in model_tone and loop_dc, stay: the locked rows read the SNDR from model_tone and the model's agreement from loop_dc, and a bench shares no results with another.
