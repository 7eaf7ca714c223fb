# Model notes

## Peak distortion closes the eye at the worst skew
We ran the model on the schematic block simulations of all five corners. At the worst skew pair and the best phase, the smallest eye by peak distortion is closed or nearly closed at every corner and boost. The best boost gives -4.7 mV at tt, -3.3 and -6.2 mV at ss_cold and ss_hot, and +0.4 and -7.5 mV at ff_cold and ff_hot. The same pairs and phases on the lane's own 127 symbols leave 22 to 53 mV, because a PRBS7 stream never lines up the worst case.

Cause: two terms take most of the eye. The first is the victim's tail after the first post-cursor. It decays by about 0.62 a UI (a time constant near 1.7 ns) from 9 to 12 mV of outer-symbol ISI at h2, and it takes 44 to 62 mV of eye that the single tap can't reach. The second is aggressor A at its worst skew, which takes 20 to 46 mV. Pre-cursors and the tap's rounding take under 7 mV, except at tt, where boost 1 has a negative first post-cursor (-0.05 of the cursor) that the unsigned tap leaves in place.

Fix: not fixed. The tail must be cut in the CTLE (a zero near 95 MHz) or by a second tap, and the plan has neither. The prbs_every_corner row carries the risk until the lane has run at the worst pair.

## Eye-maximizing phase on the rising edge
At ff_hot, boosts 1 and 2, the best phase at the worst pair lay on the rising edge of the pulse, 150 to 200 ps before its top. The first post-cursor then falls on the trailing edge at 0.27 to 0.34 of the cursor, and the tap cancels it. At tt the logic chose boost 2 at such a phase (418 ps, 3.9 mV by peak distortion), and the transistor lane there lost 47 of 127 symbols with every eye closed (lane bench, tt, schematic). On the pulse top the model matches that lane's summer outputs within 2 mV rms, so the model's sums were right but a point sample on a steep edge is not what the slicer sees within its aperture and the clock's jitter.

Cause: the phase criterion looked only at the eye height at one instant, so a narrow spike of eye on an edge could beat the top of the pulse.

Fix: the phase now maximizes the smallest eye held over a window of three sigma of the 0.02 UI rms jitter that the error ratio estimate assumes (48 ps either side). The worst skew pair and the best boost are judged on the same held eye, and the figures print it as eye_held_mv beside the point eye.

## Jitter quadrature put an error floor on clean eyes
Cause: a 15-point Gauss-Hermite rule puts its outermost node at 6.4 sigma with a weight of 8.6e-10. An eye that closes just inside that node read an error ratio of 5.9e-10, set by that node alone (about 2e-10 expected).

Fix: the jitter is integrated on a uniform grid of sigma/8 over ±7 sigma.

## Statistical eye ran on every core
Cause: the weighted sums of the interference distribution went through the threaded BLAS as a matrix product. On a machine shared with the simulations one estimate took 23 s instead of 4 s.

Fix: the sums are element-wise, so the model runs on one thread.

## Fast-corner budget at the worst skew
Every line is eye height in mV on the limiting half, at the best boost, at its worst skew pair on the 25 ps grid and its best sampling phase. The fixed impairments count on both sides of the eye: one LSB of offset residual after the zero-code search, one LSB for threshold rounding and INL, and the largest kick of the kickback bench (8.5 mV). The aim is 30 mV at the fast corners and 50 mV at the slow corners.

| line | ff_cold | ff_hot | tt | ss_cold | ss_hot |
|---|---|---|---|---|---|
| boost | 1 | 1 | 1 | 0 | 0 |
| skew A, B (ps) | 175, 500 | 175, 500 | 475, 125 | 175, 500 | 475, 175 |
| sampling delay (ps) | 760 | 475 | 779 | 765 | 1062 |
| outer cursor | 164.7 | 112.1 | 175.6 | 180.2 | 145.9 |
| level spacing | 109.8 | 74.7 | 117.1 | 120.2 | 97.3 |
| residual ISI after the tap | -61.4 | -59.2 | -71.0 | -65.5 | -50.9 |
| crosstalk A | -34.9 | -19.9 | -29.4 | -43.4 | -45.6 |
| crosstalk B | -13.1 | -3.1 | -21.4 | -14.6 | -6.9 |
| smallest eye, peak distortion | 0.4 | -7.5 | -4.7 | -3.3 | -6.2 |
| offset residual | -7.9 | -7.9 | -7.4 | -6.8 | -6.9 |
| threshold LSB | -7.9 | -7.9 | -7.4 | -6.8 | -6.9 |
| kickback | -17.0 | -17.0 | -17.0 | -17.0 | -17.0 |
| left after fixed impairments | -32.4 | -40.3 | -36.5 | -33.9 | -36.9 |
| aim | 30 | 30 | | 50 | 50 |

With the aggressors aligned (both skews 0) the same boosts give 41.8 mV at ff_cold and 34.5 mV at ff_hot, so the fast-corner aim is lost to the skew. The fixed impairments alone take 31 to 33 mV, which is the whole fast-corner aim.

## Detector error ratio estimate
The estimate is a statistical eye at the chosen boost, worst skew pair and phase. Every other victim symbol and every aggressor symbol is independent and uniform over the four levels, so the interference is the distribution of their weighted sum, built on a 0.01 mV grid. Gaussian noise of 2 mV rms is added analytically. Gaussian jitter of 0.02 UI rms moves the sampling instant of all three responses together, while the tap code and the thresholds stay at their values for the nominal phase. Thresholds lie midway between the cursor-scaled levels and the tap cancels on right decisions, so offsets, kickback and error propagation are not in the figure. It is an estimate from the model, never a measured rate.
