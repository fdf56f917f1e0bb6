# Centring of the direct path

The loop coefficients k0 = 0.875, k1 = 2 and k2 = 1 hold for ideal integrators and an ideal summing node. In the circuit, each integrator lags its ideal ramp by its OTA's closed-loop bandwidth, the 100 kOhm poly strings delay the current into each virtual ground by their distributed capacitance, and the summing node settles with its own time constant. The k1 and k2 paths therefore reach the quantizer later than the half-period delay that the coefficients assume, while the k0 step has settled long before the sample. The first pulse-response sample then falls short of half the third.

The coefficients are centred on the schematic with the closed-loop fit of "Systematic Design Centering of Continuous-Time Oversampling Converters" (Pavan, IEEE TCAS-II, 2010, section III, read here through the reference note "Pavan 2010, Systematic Design Centering of CT Oversampling Converters, in depth"). The sampled pulse response of the opened loop is taken from the pulse_response bench, and the direct-path weight is solved so that the loop's response matches the ideal 2, 3, 4 in the ratio that row 4 holds (l1 against l3 / 2).

## Fit

The k0 step settles 14 ns before the sample, so it adds only to the first sample, and it adds exactly k0 in the bench's units. The x1 and x2 paths are driven by the OTA outputs, whose impedance is low, so their contributions do not move when Rs0 changes. The summing node's total conductance scales every sample alike and drops out of the ratio. The fit is then linear:

k0,new = k0,old + (l3 / 2 - l1)

with l1 and l3 measured at k0,old. Rs1 was left at 35 kOhm, because l2 / l3 already matches the ideal 3 / 4 within 1%.

| quantity | Rs0 = 200 kOhm (k0 = 0.875) | Rs0 = 166 kOhm (k0 = 1.054) |
|---|---|---|
| l1 | 1.589 to 1.590 | 1.776 to 1.777 |
| l2 | 2.625 to 2.676 | 2.621 to 2.643 |
| l3 | 3.531 to 3.533 | 3.532 to 3.534 |
| error_pct | -10.0 | +0.54 to +0.57 |

Each range spans the two inverted-bit polarities. The summing node is sampled where the comparator's internal clock crosses 10% of VDDD, before the latch's kickback reaches it. Both columns come from `signoff sim signoff/maydel.toml pulse_response --corner tt`, with the trim search at code 3 for both integrators. The fit gives k0 = 0.875 + (1.766 - 1.590) = 1.051, which rounds to Rs0 = 166 kOhm (k0 = 175 kOhm / 166 kOhm = 1.054).

The fit gives a larger k0 than the 0.97 to 1.0 that was expected from the amplifier lag and the summing node alone. The 100 kOhm strings are written as five segments each, so their distributed capacitance delays the k1 and k2 paths as well. The share of each cause was not isolated.

The absolute scale of l1, l2 and l3 is about 0.88 of the ideal, in units set by the summer's nominal conductances. Its cause was not isolated. A single-bit quantizer has no defined gain, so only the ratios among the three paths matter to the loop.
