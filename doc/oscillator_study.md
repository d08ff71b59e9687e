# Oscillator study

Written by `make study` (wirco study) from `tests/cases/standin/samples.csv` (SHA-256 1e6bd406b6272c9937eca493c610d494b97c519d1e990a0f9ead92125e5f7d9a), the committed medians `outside.csv` and `inside.csv`, the engine's nominal-device runs at the hidden points and the corner sweep's fits. It is not edited by hand.

The study measures whether the four oscillators recover both hidden points within 3 % on each axis with room for the noise of a 100-sample median. The deterministic error is the recovery from the nominal-device periods, each times one plus its type's median bias at that point. It is split into the model part (the recovery from the nominal-device periods alone, which is the surface's error) and the bias part (what the median bias adds). The noise is the standard deviation of the recovered axis over 1000 bootstrap resamples of whole samples (seed 1), in percent of the hidden value. The bootstrap is centred on the sample median, so it cannot see the bias, which is why the bias stands in the deterministic error. The margin is the distance from the deterministic error to the bound, in noise sigmas, and it must be at least 3.

## Periods at the hidden points

| Type | Point | Nominal-device period | Median of 100 samples | Median bias | Sample sigma |
|---|---|---|---|---|---|
| I | outside | 624.474 ps | 624.787 ps | +0.050 % | 4.229 ps (0.677 %) |
| II | outside | 2987.391 ps | 2988.544 ps | +0.039 % | 17.465 ps (0.584 %) |
| III | outside | 2963.907 ps | 2959.824 ps | -0.138 % | 19.403 ps (0.656 %) |
| IV | outside | 9560.471 ps | 9567.387 ps | +0.072 % | 58.936 ps (0.616 %) |
| I | inside | 593.976 ps | 594.792 ps | +0.137 % | 3.336 ps (0.561 %) |
| II | inside | 2762.112 ps | 2763.905 ps | +0.065 % | 17.176 ps (0.621 %) |
| III | inside | 2669.303 ps | 2668.769 ps | -0.020 % | 15.894 ps (0.596 %) |
| IV | inside | 9455.720 ps | 9454.189 ps | -0.016 % | 51.980 ps (0.550 %) |

## Gains of the projection

Each gain is the change of the recovered axis, in percent, when one type's period is 1 % longer and the others are unchanged, taken at the deterministic point.

| Type | Point | R_si per 1 % of period | C_si per 1 % of period |
|---|---|---|---|
| I | outside | -1.979 % | +0.428 % |
| II | outside | -1.341 % | +0.524 % |
| III | outside | -3.473 % | +0.832 % |
| IV | outside | +5.284 % | -0.367 % |
| I | inside | -1.479 % | +0.449 % |
| II | inside | -0.942 % | +0.538 % |
| III | inside | -2.773 % | +0.927 % |
| IV | inside | +3.974 % | -0.430 % |

## Recovery budget

The noise from the gains is a second estimate of the bootstrap's: every type's median noise (1.2533 sigma / sqrt(n)) times its gain, added in quadrature, which holds when the types' mismatch draws are independent. The last two columns compare the prediction with the recovery from the committed medians, which is what the recovery rows measure. Each bias is measured at its own point, so the nominal-device period times one plus the bias is the sample median itself, and the two differ only by the committed CSV's rounding to four decimals.

| Point | Axis | Hidden | Model part | Bias part | Deterministic error | Noise (1 sigma, bootstrap) | Noise from the gains | Margin to the bound | Recovered from the committed CSV | Recovered minus predicted |
|---|---|---|---|---|---|---|---|---|---|---|
| outside | C | 1.20 | +0.000 % | -0.100 % | -0.099 % | 0.100 % | 0.091 % | 29.1 sigma | -0.099 % | -0.00 sigma |
| outside | R | 0.60 | +0.472 % | +0.721 % | +1.193 % | 0.555 % | 0.534 % | 3.3 sigma | +1.193 % | +0.00 sigma |
| inside | C | 1.03 | -0.004 % | +0.087 % | +0.082 % | 0.099 % | 0.092 % | 29.3 sigma | +0.082 % | -0.00 sigma |
| inside | R | 0.95 | -0.047 % | -0.277 % | -0.325 % | 0.394 % | 0.366 % | 6.8 sigma | -0.325 % | +0.00 sigma |

## Verdict

- C at outside: 29.1 sigma of margin, which meets the 3 sigma needed.
- R at outside: 3.3 sigma of margin, which meets the 3 sigma needed.
- C at inside: 29.3 sigma of margin, which meets the 3 sigma needed.
- R at inside: 6.8 sigma of margin, which meets the 3 sigma needed.
