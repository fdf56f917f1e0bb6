# Centring of the direct path

The loop coefficients k0 = 0.875, k1 = 2 and k2 = 1 hold for ideal integrators and an ideal summing node. In the circuit, each integrator lags its ideal ramp by its OTA's closed-loop bandwidth, the 100 kOhm poly strings delay the current into each virtual ground by their distributed capacitance, and the summing node settles with its own time constant. The k1 and k2 paths therefore reach the quantizer later than the half-period delay that the coefficients assume, while the k0 step has settled long before the sample. The first pulse-response sample then falls short of half the third.

The coefficients are centred on the schematic with the closed-loop fit of "Systematic Design Centering of Continuous-Time Oversampling Converters" (Pavan, IEEE TCAS-II, 2010, section III, read here through the reference note "Pavan 2010, Systematic Design Centering of CT Oversampling Converters, in depth"). The sampled pulse response of the opened loop is taken from the pulse_response bench, and the direct-path weight is solved so that the loop's response matches the ideal 2, 3, 4 in the ratio that row 4 holds (l1 against l3 / 2).

## Fit at typical

The k0 step settles 14 ns before the sample, so it adds only to the first sample, and it adds exactly k0 in the bench's units. The x1 and x2 paths are driven by the OTA outputs, whose impedance is low, so their contributions do not move when Rs0 changes. The summing node's total conductance scales every sample alike and drops out of the ratio. The fit is then linear:

k0,new = k0,old + (l3 / 2 - l1)

with l1 and l3 measured at k0,old. Rs1 was left at its nominal value, because l2 / l3 already matches the ideal 3 / 4 within 1%.

At tt with Rs0 = 200 kOhm (k0 = 0.875), the bench's waveforms give l1 = 1.613, l3 = 3.597 and an error of -10.3%. The fit gives k0 = 0.875 + (1.799 - 1.613) = 1.061, or Rs0 = 165 kOhm.

The summing node is sampled 0.1 ns ahead of the CLK pin's midpoint, before the comparator's kickback reaches it. The error moves by about 3% for each nanosecond that the sample moves, because the k1 path is still ramping at the first sample.

## Balance over the corners

The fit at typical leaves the error spread over the corners, because the distributed resistor delay and the amplifier lag move with process and temperature, and the trim leaves up to 7.9% of RC error once the code is kept over temperature. The worst cases are the midway passive cases of the pulse_midway bench, in which the first integrator's RC sits midway between two trim codes at 27 C. With Rs0 = 166 kOhm they span -9.4% (ss_cold) to +4.5% (ff_hot), past the 8% limit at ss_cold. The error moves by about 0.59% for each 0.01 of k0, so k0 was raised to 1.094 (Rs0 = 160 kOhm) to centre that span.

| case | Rs0 = 166 kOhm (k0 = 1.054) | Rs0 = 160 kOhm (k0 = 1.094) |
|---|---|---|
| tt | +0.3 | +2.7 |
| ss_cold | -5.3 | -2.9 |
| ss_hot | -0.6 | +2.2 |
| ff_cold | -3.0 | -1.0 |
| ff_hot | +2.3 | +4.5 |
| tt, midway | -0.1 | +2.3 |
| ss_cold, midway | -9.4 | -6.9 |
| ss_hot, midway | +3.8 | +6.6 |
| ff_cold, midway | -3.4 | -1.4 |
| ff_hot, midway | +4.5 | +6.5 |

The figures are error_pct in percent, the two bit polarities agreeing within 0.01%. The column for 160 kOhm comes from `signoff sim signoff/maydel.toml pulse_response --corner CORNER` and `signoff sim signoff/maydel.toml pulse_midway --corner CORNER` at each corner. The column for 166 kOhm and the fit at 200 kOhm come from the same benches, which ran before the sampling point was moved off the clock edge. Their saved waveforms were sampled again at the present sampling point by a script outside the repository.

The absolute scale of l1, l2 and l3 is about 0.9 of the ideal, in units set by the summer's nominal conductances. Its cause was not isolated. A single-bit quantizer has no defined gain, so only the ratios among the three paths matter to the loop.
