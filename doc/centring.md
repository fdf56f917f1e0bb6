# Centring of the direct path

The loop coefficients k0 = 0.875, k1 = 2 and k2 = 1 hold for ideal integrators and an ideal summing node. In the circuit, each integrator lags its ideal ramp by its OTA's closed-loop bandwidth, the 100 kOhm poly strings delay the current into each virtual ground by their distributed capacitance, and the summing node settles with its own time constant. The k1 and k2 paths therefore reach the quantizer later than the half-period delay that the coefficients assume, while the k0 step has settled long before the sample. The first pulse-response sample then falls short of half the third.

The coefficients are centred on the schematic with the closed-loop fit of "Systematic Design Centering of Continuous-Time Oversampling Converters" (Pavan, IEEE TCAS-II, 2010, section III, read here through the reference note "Pavan 2010, Systematic Design Centering of CT Oversampling Converters, in depth"). The sampled pulse response of the opened loop is taken from the pulse_response and pulse_midway benches, and the direct-path weight is set so that the loop's response matches the ideal 2, 3, 4 in the ratio that row 4 holds (l1 against l3 / 2).

## Fit

The k0 step settles 14 ns before the sample, so it adds only to the first sample, and it adds exactly k0 in the bench's units. The x1 and x2 paths are driven by the OTA outputs, whose impedance is low, so their contributions do not move when Rs0 changes. The fit is therefore linear in k0:

k0,new = k0,old + (l3 / 2 - l1)

with l1 and l3 measured at k0,old. At one corner this zeroes the error. Over the corners the error moves by about 0.5% for each 0.01 of k0 (0.62% at ss_hot and 0.50% at ss_cold, where l3 is larger), so k0 is set to place the most negative and the most positive case symmetric about zero. Rs1 is left at its nominal value, because l2 / l3 already matches the ideal 3 / 4 within 1%.

Each bench samples the summing node at the comparator's own clock edge (the midpoint of its internal clock). The latch's kickback depends on its decision and reaches the summing node within that edge, so each value is extrapolated from a straight line fitted over the nanosecond ahead of the CLK edge. Both bit polarities agree within 0.04%.

## Balance over the corners and the CLK duty, on the schematic

The worst cases are the midway passive cases of pulse_midway, in which the first integrator's RC sits midway between two trim codes at 27 C and the code is kept at the corner's temperature. The trim leaves -6.8% (ss_cold) to +7.9% (ss_hot) of RC error there, and the error moves by about 1% for each 1% of RC error. The CLK duty tolerance adds 1.6% between 49.2% and 50.8% duty, because the falling edge moves the DAC by 0.5 ns. The span is therefore about 15%, which leaves about 0.4% to the 8% limit at each end on the schematic.

| case | Rs0 = 160 kOhm, 49.2% | Rs0 = 160 kOhm, 50.8% | Rs0 = 155.6 kOhm, 49.2% | Rs0 = 155.6 kOhm, 50.8% |
|---|---|---|---|---|
| tt | +1.95 | +0.39 | +3.60 | +2.05 |
| ss_cold | -3.39 | -4.98 | -1.73 | -3.30 |
| ss_hot | +1.52 | -0.13 | +3.40 | +1.77 |
| ff_cold | -1.55 | -3.08 | -0.10 | -1.63 |
| ff_hot | +3.65 | +2.09 | +5.27 | +3.71 |
| tt, midway | +1.42 | -0.10 | +3.06 | +1.55 |
| ss_cold, midway | -7.36 | -8.92 | -5.83 | -7.36 |
| ss_hot, midway | +5.69 | +4.04 | +7.62 | +6.00 |
| ff_cold, midway | -1.84 | -3.37 | -0.38 | -1.91 |
| ff_hot, midway | +5.62 | +4.06 | +7.30 | +5.75 |

The figures are error_pct in percent of the first bit polarity, from `signoff sim signoff/maydel.toml pulse_response --corner CORNER` and `signoff sim signoff/maydel.toml pulse_midway --corner CORNER`. The 160 kOhm columns ran on commit e193074 and the 155.6 kOhm columns on commit 669d78b, both with the DAC switches sized for 2 kOhm and the quantizer's wire estimates. Rs0 = 155.6 kOhm gives k0 = 175 / 155.6 = 1.125.

Two other sources were tried at ss_cold. Half as much again OTA bias current moved the error by +0.24%, and 1.89 V in place of 1.71 V by +0.3%. The spread is set by the trim residual, which the specification's 3-bit trim fixes.

## On the extracted core

Drawing the comparator, retimer and both DACs moved the error down by about 2% at every corner. With Rs0 = 155.6 kOhm, pulse_midway on the extracted core read -9.40% and -7.80% at ss_cold and +5.47% and +3.76% at ss_hot (49.2% and 50.8% duty), from `signoff sim signoff/maydel.toml pulse_midway --corner CORNER --samples 0` on commit 55f9f27. With the feedback DAC alone placed as its schematic the ss_cold case read 1.2% higher, and with the comparator alone as its schematic 0.1% lower, so most of the shift is the drawn DAC strings' wiring and the coupling between their P and N segments. Rs0 was then set to 151.2 kOhm (k0 = 1.157), which places the extreme cases symmetric again.

| case | 49.2% duty | 50.8% duty |
|---|---|---|
| tt | +3.76 | +2.21 |
| ss_cold | -2.09 | -3.71 |
| ss_hot | +3.11 | +1.43 |
| ff_cold | +0.24 | -1.28 |
| ff_hot | +5.71 | +4.17 |
| tt, midway | +3.35 | +1.84 |
| ss_cold, midway | -6.14 | -7.71 |
| ss_hot, midway | +7.57 | +5.90 |
| ff_cold, midway | -0.11 | -1.63 |
| ff_hot, midway | +7.76 | +6.23 |

These figures are error_pct of the first bit polarity from the CI run on commit 7aa780a (`signoff run signoff/maydel.toml -j 8` in .ci/run), the two polarities agreeing within 0.04%. The margin to the 8% limit is 0.24% at ff_hot and 0.29% at ss_cold, in the midway cases.

## From the sampling instant

The comparator decides 157 to 249 ps after its internal clock crosses VDDD/2 (the sampling_instant bench), so both pulse benches now read each sample on the fitted line at that instant, and the retimer's clock chain was lengthened to keep the DAC edges in row 3's window from it (doc/failures.md). Read at the instant with the old retimer, the midway case at ff_hot stood at +8.25%. With the new retimer the error moves back, and the extremes of the midway cases stand at -7.51% (ss_cold, 50.8% duty) and +7.61% (ff_hot, 49.2% duty), symmetric about zero within 0.1%. Moving k0 would gain at most 0.05% at one end, so Rs0 stays at 151.2 kOhm (k0 = 1.157).

| case | 49.2% duty | 50.8% duty |
|---|---|---|
| tt | +3.84 | +2.29 |
| ss_cold | -1.73 | -3.33 |
| ss_hot | +3.17 | +1.51 |
| ff_cold | +0.35 | -1.17 |
| ff_hot | +5.68 | +4.14 |
| tt, midway | +3.27 | +1.76 |
| ss_cold, midway | -5.95 | -7.51 |
| ss_hot, midway | +7.45 | +5.79 |
| ff_cold, midway | -0.13 | -1.65 |
| ff_hot, midway | +7.59 | +6.07 |

These figures are error_pct of the first bit polarity from the CI run named in the README, with the two polarities agreeing within 0.03%, on the extracted comparator, retimer, DACs, amplifiers and bias. The margin to the 8% limit is 0.39% at ff_hot and 0.49% at ss_cold in the midway cases, and 2.3% in the trimmed cases.

## On the drawn networks

Drawing the integrators' networks and the summer moved the error down by about 1% at every corner: with Rs0 = 151.2 kOhm, pulse_midway read -8.66% at ss_cold (50.8% duty) and +6.67% at ff_hot (49.2% duty) on commit 5117cee, so the midway case at ss_cold missed row 4's 8%. Which part of the drawn networks moves it was not separated. Rs0 moved by the fit above to 148.8 kOhm (k0 = 1.176), which raised the error by 0.96% at ss_cold and 1.03% at ff_hot, as its l3 predicts.

C0 was centred again as well. The trim search reads +1.10% at code 3 at tt, +1.45% at code 0 for ss and -2.63% at code 7 for ff, and the residuals at the corner's temperature are +5.14% at ss_hot and -5.70% at ff_cold. Balancing those two would raise C0 by 0.28%, less than the 0.36% that the unit side's 0.01 um grid steps, so the drawn unit and pieces stay as they are.

| case | 49.2% duty | 50.8% duty |
|---|---|---|
| tt | +3.79 | +2.25 |
| ss_cold | -1.57 | -3.17 |
| ss_hot | +3.30 | +1.64 |
| ff_cold | +0.22 | -1.29 |
| ff_hot | +5.53 | +4.00 |
| tt, midway | +3.24 | +1.74 |
| ss_cold, midway | -6.11 | -7.66 |
| ss_hot, midway | +7.39 | +5.75 |
| ff_cold, midway | -0.20 | -1.71 |
| ff_hot, midway | +7.62 | +6.11 |

These figures are error_pct of the first bit polarity from `signoff sim signoff/maydel.toml pulse_response --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` and the same for pulse_midway, on commit 9f20554, with every cell extracted. The two polarities agree within 0.03%. The margin to the 8% limit is 0.34% at ss_cold and 0.36% at ff_hot in the midway cases, and 2.4% in the trimmed cases.
