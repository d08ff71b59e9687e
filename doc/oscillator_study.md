# Oscillator study

Written by `make study` (wirco study) from `tests/cases/standin/samples.csv` (SHA-256 e3ed9f6ed85f061227a337e6f7f2b15db00368c4050d9d5ceb6a7234cd1007ab), the committed medians `outside.csv` and `inside.csv`, the engine's nominal-device runs at the hidden points and the corner sweep's fits. It is not edited by hand.

The study measures whether the four oscillators recover both hidden points within 3 % on each axis with room for the noise of a 100-sample median. The deterministic error is the recovery from the nominal-device periods, each times one plus its type's median bias at that point. It is split into the model part (the recovery from the nominal-device periods alone, which is the surface's error) and the bias part (what the median bias adds). The noise is the standard deviation of the recovered axis over 1000 bootstrap resamples of whole samples (seed 1), in percent of the hidden value. The bootstrap is centred on the sample median, so it cannot see the bias, which is why the bias stands in the deterministic error. The margin is the distance from the deterministic error to the bound, in noise sigmas, and it must be at least 3.

## Periods at the hidden points

| Type | Point | Nominal-device period | Median of 100 samples | Median bias | Sample sigma |
|---|---|---|---|---|---|
| I | outside | 622.432 ps | 622.743 ps | +0.050 % | 4.224 ps (0.678 %) |
| II | outside | 2979.635 ps | 2980.805 ps | +0.039 % | 17.442 ps (0.585 %) |
| III | outside | 2956.209 ps | 2952.122 ps | -0.138 % | 19.376 ps (0.656 %) |
| IV | outside | 9538.771 ps | 9545.683 ps | +0.072 % | 58.856 ps (0.617 %) |
| I | inside | 592.010 ps | 592.826 ps | +0.138 % | 3.332 ps (0.562 %) |
| II | inside | 2754.963 ps | 2756.763 ps | +0.065 % | 17.153 ps (0.622 %) |
| III | inside | 2662.294 ps | 2661.773 ps | -0.020 % | 15.872 ps (0.596 %) |
| IV | inside | 9436.309 ps | 9434.813 ps | -0.016 % | 51.912 ps (0.550 %) |

## Gains of the projection

Each gain is the change of the recovered axis, in percent, when one type's period is 1 % longer and the others are unchanged, taken at the deterministic point.

| Type | Point | R_si per 1 % of period | C_si per 1 % of period |
|---|---|---|---|
| I | outside | -1.974 % | +0.428 % |
| II | outside | -1.339 % | +0.524 % |
| III | outside | -3.463 % | +0.831 % |
| IV | outside | +5.270 % | -0.366 % |
| I | inside | -1.475 % | +0.448 % |
| II | inside | -0.940 % | +0.538 % |
| III | inside | -2.766 % | +0.926 % |
| IV | inside | +3.965 % | -0.430 % |

## Recovery budget

The noise from the gains is a second estimate of the bootstrap's: every type's median noise (1.2533 sigma / sqrt(n)) times its gain, added in quadrature, which holds when the types' mismatch draws are independent. The last two columns compare the prediction with the recovery from the committed medians, which is what the recovery rows measure. Each bias is measured at its own point, so the nominal-device period times one plus the bias is the sample median itself, and the two differ only by the committed CSV's rounding to four decimals.

| Point | Axis | Hidden | Model part | Bias part | Deterministic error | Noise (1 sigma, bootstrap) | Noise from the gains | Margin to the bound | Recovered from the committed CSV | Recovered minus predicted |
|---|---|---|---|---|---|---|---|---|---|---|
| outside | C | 1.20 | +0.000 % | -0.100 % | -0.099 % | 0.100 % | 0.091 % | 29.0 sigma | -0.099 % | +0.00 sigma |
| outside | R | 0.60 | +0.479 % | +0.721 % | +1.200 % | 0.554 % | 0.534 % | 3.2 sigma | +1.200 % | -0.00 sigma |
| inside | C | 1.03 | -0.004 % | +0.087 % | +0.083 % | 0.099 % | 0.092 % | 29.4 sigma | +0.083 % | -0.00 sigma |
| inside | R | 0.95 | -0.049 % | -0.277 % | -0.327 % | 0.393 % | 0.366 % | 6.8 sigma | -0.327 % | +0.00 sigma |

## Verdict

- C at outside: 29.0 sigma of margin, which meets the 3 sigma needed.
- R at outside: 3.2 sigma of margin, which meets the 3 sigma needed.
- C at inside: 29.4 sigma of margin, which meets the 3 sigma needed.
- R at inside: 6.8 sigma of margin, which meets the 3 sigma needed.
