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

## Detector error ratio attempts
We scanned the estimate against sampling phase at the five corners with the bathtub bench (`make bathtub`, in the sweeps configuration that CI does not run). The bench runs the block simulations (schematic, with the drawn slicer bank extracted) and the model bench's bring-up rounds, and takes the boost, worst skew pair and phase of the der_ppm figure. The tap code and the thresholds stay at their values for the lane's phase across the scan, as a receiver holds them.

![Estimated error ratio and eye against sampling phase](../img/bathtub.png)

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| boost | 0 | 0 | 0 | 1 | 0 |
| skew A, B (ps) | 200, 500 | 475, 175 | 475, 175 | 500, 200 | 500, 225 |
| sampling delay (ps) | 785 | 1049 | 1057 | 480 | 1058 |
| held eye (mV) | -26.5 | -20.0 | -21.5 | -20.0 | -26.5 |
| estimate (ppm) | 52.1 | 7.0 | 39.3 | 2,595 | 93.2 |
| estimate without jitter (ppm) | 28.9 | 0.14 | 10.4 | 0.95 | 34.9 |
| phase span below 1e-3 (ps) | 124 | 88 | 80 | 0 | 70 |

The bottom of no curve reaches 1 ppm, so no phase of the lane's own settings does.

### What closes the eye
At each bench point we split the interference into its terms. The lines below are peak distortion on one side of an eye in mV, against half the level spacing (a third of the outer cursor). The halves have the same responses in the block results, so one column serves both.

| term | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| half the level spacing | 63.2 | 73.4 | 60.7 | 59.3 | 54.0 |
| victim tail after the first post-cursor | 37.1 | 36.3 | 29.5 | 45.0 | 31.4 |
| first post-cursor left by the tap | 0.2 | 1.7 | 3.0 | 2.8 | 3.4 |
| crosstalk A | 24.5 | 32.9 | 30.1 | 2.1 | 23.3 |
| crosstalk B | 9.1 | 4.3 | 3.8 | 12.0 | 2.7 |
| estimate without the tail (ppm) | <1e-6 | <1e-6 | <1e-6 | 503 | <1e-6 |
| estimate without crosstalk (ppm) | <1e-6 | 0.28 | 0.12 | 2,059 | 1.16 |

- The tail takes half to three quarters of the spacing and the crosstalk a quarter to just over a half. Except at ff_cold neither closes the eye alone. Together they exceed it by 2 to 8 mV, so only rare symbol patterns cross a threshold, and the 2 mV of noise sets how rare.
- Jitter raises the estimate 1.8 to 3.8 times at tt, ss_hot and ff_hot, 49 times at ss_cold and 2,700 times at ff_cold. At ff_cold the bench's phase lies on the rising edge, 300 ps before the top of the pulse, and the window of three sigma in the phase criterion did not keep it off the edge.
- Thresholds midway between the levels are where a level search on the data ends, less what jitter takes off the mean level. The jitter-averaged level means lie within 0.05 mV of the midway thresholds except at ss_cold (0.4 mV inward, 7.2 against 7.0 ppm). With independent uniform symbols the interference is symmetric, and moving each threshold alone by up to 8 mV in 0.1 mV steps found nothing better than midway by more than 0.2 %.
- The logic's own codes are worse than midway. At the pair and phase of its last bring-up round, where it found them, the estimate with its threshold and tap codes is 8.7e-5 against 1.9e-5 ppm at tt, 4.8e-7 against 1.6e-7 ppm at ss_cold, 0.011 against 0.006 ppm at ss_hot, 1.1 against 0.027 ppm at ff_cold and 9.8 against 0.34 ppm at ff_hot. Its outer thresholds miss midway by up to 4 mV (DAC rounding), and at ff_cold and ff_hot one half's tap is one code off. These figures are far below the worst pair's because the rounds ended at another pair (475 and 50 ps at tt against 200 and 500 ps).

### Three attempts
Every attempt is a rule that the bring-up could follow at 1.25 GBd with the design and limits as they are. Each keeps the previous one's choices, and each is taken at the worst skew pair by held eye for its boost. They ran as scripts outside the product on the block results of the bathtub runs, with the model's own estimate (2 mV rms noise, 0.02 UI rms jitter). The figures are the estimate in ppm.

| attempt | rule | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| bench | phase of the largest held eye, the logic's boost | 52.1 | 7.0 | 39.3 | 2,595 | 93.2 |
| 1 | phase of the least estimate at the bench's boost and pair, tap and thresholds re-chosen there | 41.7 | 7.0 | 23.9 | 13.3 | 93.2 |
| 2 | boost of the least estimate, each at its own worst pair and attempt 1's phase | 14.3 | 7.0 | 23.9 | 13.3 | 21.0 |
| 3 | thresholds and tap codes of the least estimate at attempt 2's point | 14.3 | 7.0 | 23.9 | 13.3 | 21.0 |

Attempt 1 moved the phase by +10 ps at tt, -266 ps at ss_hot (to 791 ps, a second dip of the bathtub) and +298 ps at ff_cold (to 778 ps, off the rising edge onto the top). At ss_cold and ff_hot the least estimate is the bench's own phase.

Attempt 2 gives these least estimates (ppm) at each boost:

| boost | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 41.7 | 7.0 | 23.9 | 92.3 | 93.2 |
| 1 | 14.3 | 93.1 | 293 | 13.3 | 21.0 |
| 2 | 1,196 | 9,612 | 53,591 | 26.8 | 105 |
| 3 | 8,256 | 38,894 | 54,978 | 438 | 701 |

Boost 1 wins at tt and ff_hot, where the logic chose 0. At tt boost 1 leaves a negative first post-cursor (11.4 mV) that the unsigned tap can't cancel, and still gives the least estimate. Attempt 3 changed no tap code and moved the outer thresholds by 0.2 mV at most, which changed the estimate by under 0.2 %.

No attempt meets 1 ppm at any corner. The best figures are 7.0 to 23.9 ppm, so we propose no change of rule for this row. Attempt 1's phase rule alone takes ff_cold from 2,595 to 13.3 ppm, though, which is worth having whatever the row.

### What 1 ppm needs
At attempt 3's points we scaled one term at a time until the estimate reached 1 ppm, with the tap and midway thresholds re-chosen at each scale.

| term | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| victim tail after the first post-cursor, one side (mV) | 32.7 | 36.3 | 32.1 | 38.4 | 31.0 |
| scale of the tail for 1 ppm | 0.80 | 0.87 | 0.80 | 0.86 | 0.82 |
| tail to remove (mV) | 6.4 | 4.6 | 6.3 | 5.2 | 5.4 |
| crosstalk A plus B, one side (mV) | 38.1 | 37.3 | 37.8 | 35.2 | 32.3 |
| scale of the crosstalk for 1 ppm | 0.85 | 0.77 | 0.85 | 0.87 | 0.84 |
| crosstalk to remove (mV) | 5.8 | 8.7 | 5.8 | 4.7 | 5.0 |
| second post-cursor (mV) | 12.3 | 13.3 | 12.1 | 14.9 | 11.9 |
| estimate with it cancelled (ppm) | 0.040 | 0.36 | 0.011 | 0.004 | 0.005 |

So 4.6 to 6.4 mV must come off the tail, or 4.7 to 8.7 mV off the crosstalk (twice that in eye height). A second tap on the second post-cursor (12 to 15 mV) would take the estimate to 0.36 ppm or less, and a CTLE zero that cut the slow tail by 13 to 20 % would reach 1 ppm. Both change the design beyond the plan, and neither was made. Far-end crosstalk 1.3 to 2.3 dB lower would also do, but the channel sets it.

The worst pair here is the one with the smallest held eye. The estimate was not searched over pairs with the phase re-chosen at each, so these figures are not a bound over skew.

## Sampling phase on the pulse edge at ff_cold
Cause: the lane's phase rule maximizes the smallest peak-distortion eye held over ±48 ps. At ff_cold with boost 1 that put the phase at 480 ps, on the rising edge of the pulse and 300 ps ahead of its top. The held eye is a worst case and hardly changes along that edge, but the statistical estimate there grows from 0.95 ppm without jitter to 2,595 ppm with 0.02 UI rms of it.
Fix: not made. The phase of the least estimate (778 ps) gives 13.3 ppm at ff_cold (first attempt above). Taking it into the bring-up would change the lane's phase at every corner, so it needs the lane rerun at five corners first.

## Low-frequency equalizer study
Before the low-frequency section was drawn into the CTLE we estimated what it would buy. A candidate section of ideal R and C was put into the transistor CTLE between each half of Rs and the middle node: 23 k ohm a side for strength k, with the capacitance between the two section nodes that puts the zero at 95 MHz. An AC run of the CTLE with its pads, termination and both summers as load gave the ratio of its transfer at each strength and boost to its transfer at strength 0. At tt and boost 0 the DC gain fell by 0.44, 0.86, 1.25 and 1.62 dB for k = 1 to 4, while the gain at 300 and 625 MHz moved by at most 0.11 dB. The pulse responses of the CI run of fce3095's block simulations (schematic, slicer bank extracted) were filtered by those ratios, and the model took each boost's worst skew pair by held eye and searched the phase of the least estimate (50 ps steps over ±300 ps, then 10 ps steps over ±40 ps). The estimate assumes 2 mV rms noise and 0.02 UI rms jitter, as the detector error ratio estimate above does.

Estimate in ppm at the least-estimate phase, at boost 0 and at the best of boosts 0 to 2 (boost in brackets):

| section | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| none | 41.7 / 14.6 (1) | 7.0 / 7.0 (0) | 25.0 / 25.0 (0) | 93.3 / 13.6 (1) | 93.2 / 21.3 (1) |
| k = 1 | 1.2 / 1.2 (0) | 0.23 / 0.23 (0) | 2.1 / 2.1 (0) | 1.6 / 0.08 (1) | 7.3 / 1.1 (1) |
| k = 2 | 0.0016 / 0.0016 (0) | 0.0083 / 0.0083 (0) | 0.03 / 0.03 (0) | 0.0031 / 0.0008 (1) | 0.28 / 0.0036 (1) |
| k = 3 | <1e-4 / <1e-4 (0) | <1e-4 / <1e-4 (0) | 0.0063 / 0.0063 (0) | <1e-4 / <1e-4 (0) | 0.0003 / 0.0002 (1) |
| k = 4 | <1e-4 / <1e-4 (0) | <1e-4 / <1e-4 (0) | 0.0024 / 0.0024 (0) | <1e-4 / <1e-4 (0) | <1e-4 / <1e-4 (0) |
| second tap, no section | 0.0008 / 0.0008 (0) | 0.0032 / 0.0032 (0) | 0.02 / 0.02 (0) | 0.0038 / 0.0014 (1) | 0.64 / 0.04 (1) |

The second-tap line cancels the second post-cursor with the first tap's DAC curve rounded to its nearest code.

- Two steps of the section bring every corner below 1 ppm, and three steps leave at least two decades of room. A second tap does about as well as two steps, so it is not built. It would load the summer output, which carries the first-tap loop, and needs a third tap DAC and switch pair a half.
- The first post-cursor at boost 0 stays positive at tt, ss_cold, ff_cold and ff_hot for every strength, but at ss_hot it reaches -7.4 mV at k = 2 with the held-eye phase. The estimate there is still 0.03 ppm, so the unsigned tap's refusal of a negative post-cursor must not veto the section. The logic judges the section by its count alone.
- The held-eye phase rule is a poor guide once the section opens the eye. At tt with k = 2 it chose 499 ps, on the rising edge, with 1,700 ppm against 0.0016 ppm at 779 ps. The phase must follow the estimate.
- The section costs no supply current, because the split tails keep DC current out of the degeneration, and adds no load to the summer. Its cost is MIM area and the DC gain it takes at its higher settings.

We therefore build the section with four settings (0 to 3) of about 0.5 dB each and no second tap. The study ran as a scratch script outside the project, with ideal R and C for the section. The model bench prints the same estimates at each setting from the transistor section.
## Responses at every lfeq
The model needs the victim and crosstalk responses at every boost and lfeq, 16 settings. A pulse deck costs about 37 CPU s and the block simulations run 16 times in CI, so pulses are simulated at lfeq 0 only. One small-signal deck is added instead. It holds the ctle bench's front end (transmitter behind 50 Ω a side, both pads, the termination at its trim code, the CTLE, both summers as load and the bias cell on the 50 µA reference) and sweeps the CTLE's differential transfer H(boost, lfeq) from 1 MHz to 20 GHz at 20 points a decade, all 16 settings by alter in one ngspice run. blocks.json (format latrel-blocks-2) keeps the complex ratio H(boost, lfeq) / H(boost, 0) on that grid, and the model derives each response as

    y = IFFT( FFT(x) · R(f) )

where x is the measured lfeq-0 record (victim and both aggressors, each half), zero-padded to at least four times its length, and R is the ratio interpolated in log frequency onto the FFT grid, held beyond its ends and real at DC. lfeq 0 takes the records themselves. This treats the summer as linear between the CTLE output and the record, as the superposition of pulse responses already does.

We checked lfeq 0 against the model before the change on the tt blocks.json of the clean-clone CI run of 78930ed, with a unit ratio added. Every figure of the model bench at boost 0 and lfeq 0 printed the same.

| part | CPU s a run, tt |
|---|---|
| ac deck, 16 settings | 3.3 (4.3 s of wall time inside the block simulations) |
| model step (16 skew sweeps, the estimate at four lfeq) | 30.9, against 18.7 before |
| least-estimate phase search, lane bench only | 30 to 36 |

### Figures with a stand-in section
These figures were taken before the CTLE's lfeq section was in cells. They come from a scratch copy of the tree whose CTLE carries an ideal stand-in section, R = 23·k Ω a side between each Rs half and sm with C = 1/(2π · 95 MHz · 2R) between the section nodes (k = 2·lfeq1 + lfeq0), and whose bring-up reads format 2 through its lfeq-0 records, so it always returns lfeq 0. They are schematic figures (slicer bank extracted) at tt and say nothing about the transistor section, whose figures at five corners are in the lane notes and the datasheet. The stand-in's pieces are conductances set by the control pins, because an ngspice voltage-controlled switch (sw) showed its off resistance in ac whatever its control voltage.

The ac deck gave a shelf of -0.44, -0.86 and -1.25 dB at 1 MHz for lfeq 1 to 3 at every boost, and -0.18 to -0.08 dB at 95 MHz for lfeq 1 from boost 0 to boost 3.

A pulse deck run directly at boost 0 and lfeq 3 differs from the derived responses by at most 1.25 mV per V in the victim (peak 378 mV per V, of which lfeq 3 moved up to 17.9) and 0.27 mV per V in crosstalk (lfeq 3 moved it by 0.8). Sampled once a UI at 495 ps, the outer symbol's cursor, first and second post-cursor are 152.8, 37.3 and 8.6 mV derived against 153.1, 37.5 and 8.6 mV direct.

The model bench at tt (scratch copy above) printed der_l0_ppm to der_l3_ppm at boost 0, each lfeq at its own worst skew pair by held eye. The boost 1 rows and the last three columns were run by hand with the same model on the same blocks.json, the search at the same pair.

| boost, lfeq | worst pair A, B (ps) | held-eye phase (ps) | estimate there (ppm) | least-estimate phase (ps) | estimate there (ppm) | first post-cursor there (mV) |
|---|---|---|---|---|---|---|
| 0, 0 | 200, 500 | 785 | 52.1 | 795 | 41.7 | 14.8 |
| 0, 1 | 500, 200 | 1052 | 3.71 | 792 | 1.16 | 11.6 |
| 0, 2 | 500, 200 | 499 | 1,701 | 779 | 0.0017 | 8.2 |
| 0, 3 | 500, 200 | 495 | 1,460 | 795 | 1.0e-5 | 5.8 |
| 1, 0 | 475, 150 | 1054 | 27.5 | 784 | 14.6 | -11.6 |
| 1, 1 | 475, 150 | 454 | 12,290 | 784 | 4.32 | -14.7 |
| 1, 2 | 475, 125 | 781 | 0.070 | 781 | 0.070 | -18.0 |
| 1, 3 | 475, 125 | 1056 | 3.11 | 776 | 0.045 | -21.4 |

- With the stand-in, lfeq 2 and 3 take tt below 1 ppm at boost 0 and 1 once the phase is the least estimate's. The worst pair is still the held eye's, and the estimate was not searched over pairs.
- At boost 1 the shelf pushes the first post-cursor further below zero (-11.6 to -21.4 mV), which the unsigned tap can't cancel, and the estimate still falls.
- The h1_b{B}_l{L}_mv figures are taken at each setting's own held-eye phase, so they jump where that phase moves (37 and 38 mV at boost 0, lfeq 2 and 3, on the rising edge).

## Held-eye phase on the rising edge with lfeq
Cause: at boost 0, lfeq 2 and 3 and at boost 1, lfeq 1 (tt, stand-in section) the held-eye phase of the worst pair lies at 454 to 499 ps, on the rising edge of the pulse, as at ff_cold before. The estimate there is 1,460 to 12,290 ppm, against 4.3 ppm and less at the least-estimate phase near 780 to 795 ps.

Fix: the lane bench now samples at the phase of the least estimate, a search on a 0.05 mV grid in 50 ps steps over ±300 ps around the held-eye phase and then on the estimate's own 0.01 mV grid in 10 ps steps over ±40 ps around the coarse least. The bring-up's codes were found on records sampled at the held-eye phase, so the bring-up then runs once more with the chosen setting sampled at the lane's phase, and the lane stops with a failure if that round chooses another boost or lfeq. That rule later stopped both slow-corner lanes, and the phase round now samples every setting at its own least-estimate phase (lane notes). The lane prints der_ppm at its own phase, der_best_ppm at the best phase of the fine search and held_eye_delay_ps. The model bench takes der_ppm at the chosen setting's worst pair with the same search, and der_l0_ppm to der_l3_ppm at every lfeq of the chosen boost with the coarse search alone, each estimated once more on the full grids at its least. The coarse search steps the jitter by sigma/2 instead of sigma/8. On the tt block simulations of the lane with lfeq, at six settings and 13 delays each, that moved the coarse estimates by at most 2 % and never moved their least, for a third of the time.

## Thresholds at the StrongARM's trip
The StrongARM trips 1 to 2 % beyond the DAC voltage across its threshold pair (slicer notes). The block simulations
measure the ratio of the trip step to the DAC step from code 0 on one slicer a half, at codes 40 and 100 in size, and
the model scales each DAC curve by it, linear in the code's size between those codes and held beyond them. The
StrongARM and the DAC trip alike at +code and -code, so each threshold keeps its sign. The offsets, the LSB, the
bring-up parameters and every figure then use the scaled curves. A blocks.json without the ratio is refused. The model
bench prints the ratios as trip_ratio_e40, trip_ratio_e100, trip_ratio_o40 and trip_ratio_o100.

## Tap errors from the first-tap loop
A decision close to its threshold leaves the latch slow, and below some overdrive the other half's summer has not
settled within one UI. The model takes that overdrive from a table of loop time against overdrive, linear in the
logarithm of the overdrive between points and along the end segments beyond them. The table is the design review's
ss_cold run on the schematics (864, 626, 502, 420 and 386 ps at 0.1, 0.5, 2, 8 and 20 mV), because the timing bench
could not be set at small overdrive on the extracted bank (slicer notes). It gives a window of 0.154 mV at the 800 ps
UI and 0.51 mV at 625 ps. The drawn bank added about 180 ps at 20 mV, so on the extracted bank the window is wider than
this. The timing bench now sets 2 and 0.5 mV from the searched trips on the extracted bank (799 and 954 ps at ss_cold,
bench notes), and the table has not taken those figures yet.

The model bench prints the window as tap_window_mv and, as tap_unsettled_ppm, the share of decisions whose slicer
input lies within it of a data threshold. The share uses the error ratio estimate's interference distribution,
midway thresholds, tap code and 2 mV rms of noise at the setting, skew pair and phase of der_ppm, at the nominal
instant without jitter.

We ran the model of fec5f02 on the tt block simulations of the nominal lane beside the mismatch samples (569efad,
slicer banks extracted) at the logic's boost 0:

| figure | value |
|---|---|
| trip_ratio_e40, trip_ratio_e100 | 1.0116, 1.0086 |
| trip_ratio_o40, trip_ratio_o100 | 1.0100, 1.0086 |
| tap_window_mv | 0.154 |
| tap_unsettled_ppm | 4.9 |
| der_ppm | 52.10, as on fce3095 |

The error ratio estimate and the eye figures use midway thresholds and so do not move with the trip ratio. The scaled
curves reach the bring-up. In the same nominal lane it ended on the threshold codes of fce3095's CI lane, since 1 % of a threshold near
code 34 is under half an LSB, and on tap code 2 instead of 1 on the even half.
