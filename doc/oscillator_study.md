# Oscillator study

Written by `make study` (wirco study) from `tests/cases/standin/samples.csv` (SHA-256 f064cfdd2baba78ce68b6ff8a878c445e49feac38c950c1a69a36923b4d3ed0b), the committed medians `outside.csv` and `inside.csv`, the engine's nominal-device runs at the hidden points and the corner sweep's fits. It is not edited by hand.

The study measures whether the four oscillators recover both hidden points within 3 % on each axis with room for the noise of a 100-sample median. The deterministic error is the recovery from the nominal-device periods, each times one plus its type's median bias at that point. It is split into the model part (the recovery from the nominal-device periods alone, which is the surface's error) and the bias part (what the median bias adds). The noise is the standard deviation of the recovered axis over 1000 bootstrap resamples of whole samples (seed 1), in percent of the hidden value. The bootstrap is centred on the sample median, so it cannot see the bias, which is why the bias stands in the deterministic error. The margin is the distance from the deterministic error to the bound, in noise sigmas, and it must be at least 3.

## Periods at the hidden points

| Type | Point | Nominal-device period | Median of 100 samples | Median bias | Sample sigma |
|---|---|---|---|---|---|
| I | outside | 622.432 ps | 622.749 ps | +0.051 % | 4.224 ps (0.678 %) |
| II | outside | 2979.635 ps | 2980.845 ps | +0.041 % | 17.441 ps (0.585 %) |
| III | outside | 2956.209 ps | 2952.159 ps | -0.137 % | 19.375 ps (0.656 %) |
| IV | outside | 9538.771 ps | 9545.448 ps | +0.070 % | 58.841 ps (0.616 %) |
| I | inside | 592.010 ps | 592.826 ps | +0.138 % | 3.332 ps (0.562 %) |
| II | inside | 2754.963 ps | 2756.784 ps | +0.066 % | 17.152 ps (0.622 %) |
| III | inside | 2662.294 ps | 2661.773 ps | -0.020 % | 15.871 ps (0.596 %) |
| IV | inside | 9436.309 ps | 9434.567 ps | -0.018 % | 51.917 ps (0.550 %) |

## Gains of the projection

Each gain is the change of the recovered axis, in percent, when one type's period is 1 % longer and the others are unchanged, taken at the deterministic point.

| Type | Point | R_si per 1 % of period | C_si per 1 % of period |
|---|---|---|---|
| I | outside | -1.974 % | +0.428 % |
| II | outside | -1.339 % | +0.524 % |
| III | outside | -3.463 % | +0.831 % |
| IV | outside | +5.271 % | -0.366 % |
| I | inside | -1.475 % | +0.448 % |
| II | inside | -0.940 % | +0.538 % |
| III | inside | -2.766 % | +0.926 % |
| IV | inside | +3.965 % | -0.430 % |

## Recovery budget

The noise from the gains is a second estimate of the bootstrap's: every type's median noise (1.2533 sigma / sqrt(n)) times its gain, added in quadrature, which holds when the types' mismatch draws are independent. The last two columns compare the prediction with the recovery from the committed medians, which is what the recovery rows measure. Each bias is measured at its own point, so the nominal-device period times one plus the bias is the sample median itself, and the two differ only by the committed CSV's rounding to four decimals.

| Point | Axis | Hidden | Model part | Bias part | Deterministic error | Noise (1 sigma, bootstrap) | Noise from the gains | Margin to the bound | Recovered from the committed CSV | Recovered minus predicted |
|---|---|---|---|---|---|---|---|---|---|---|
| outside | C | 1.20 | +0.000 % | -0.097 % | -0.096 % | 0.100 % | 0.091 % | 29.1 sigma | -0.096 % | -0.00 sigma |
| outside | R | 0.60 | +0.479 % | +0.700 % | +1.178 % | 0.554 % | 0.534 % | 3.3 sigma | +1.178 % | +0.00 sigma |
| inside | C | 1.03 | -0.004 % | +0.089 % | +0.084 % | 0.099 % | 0.092 % | 29.3 sigma | +0.084 % | -0.00 sigma |
| inside | R | 0.95 | -0.049 % | -0.288 % | -0.338 % | 0.393 % | 0.366 % | 6.8 sigma | -0.338 % | +0.00 sigma |

## Verdict

- C at outside: 29.1 sigma of margin, which meets the 3 sigma needed.
- R at outside: 3.3 sigma of margin, which meets the 3 sigma needed.
- C at inside: 29.3 sigma of margin, which meets the 3 sigma needed.
- R at inside: 6.8 sigma of margin, which meets the 3 sigma needed.
