# Design failures

Each entry is a failure met while the design was built, with its cause and the fix that was kept.

## Measurement code

**Incoherent test tone.** The tone of the SNDR estimator's own test was computed from the length of the whole run, settling samples included, so the 1024-sample record was not coherent and a second-order loop read about 40 dB. The tone is now tied to the 1024-sample record.

**Edge remainder in the power test.** In the pulsed-current test of the power average, a floating-point remainder at the record's last point put a 10 ns ramp into the average (0.6% error). The test grid now has points 1 ps either side of every edge.

**Start-up test pattern.** In the start-up test with a second stuck run, the repeating bit pattern extended the forced run by two cycles, so the function rightly answered 34 cycles where 32 were meant. The test now forces the other bit level, so the run ends where intended.

**Offset in a signal bin.** The Hann window moves DC into bin 1, which is a signal bin, so excluding the DC bin does not make the SNDR blind to an offset. A loop offset of 0.02 of full scale adds about 0.005 dB. The estimator's docstring says so, and the DC test uses signal bins 2 to 5.
