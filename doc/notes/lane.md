# Lane notes

## One decision error at ff_cold
The lane at ff_cold (lane bench, schematic, 350 bits simulated) gave 2 symbol errors of 127. Every other corner
gave none. The two decoded errors come from one wrong decision, as the 1+D mod 4 decoder is expected to make of
it. The even half read symbol 94, sent at level 1, as level 0.

Cause: far-end crosstalk. Before the clock edge the summer output sat at -66 mV, 22 mV above the -88.5 mV
threshold of slicer 0. Within 150 ps from 100 ps before the edge both summers fell alike, the even one by 25 mV and the odd one by
21 mV, so the step came through the CTLE and was not kickback. A linear superposition of the crosstalk pulse responses of
both aggressors (channel to summer output, boost 0, ff_cold) on the bench's aggressor data gives -21 mV from
aggressor B at the edge and -30 mV 50 ps later. Aggressor A gives under 1 mV. With the aggressors quiet the same
superposition leaves the victim flat over that window. The slicer therefore decided on a sample pushed below its
threshold by one edge of aggressor B, whose 600 ps skew puts its crosstalk peak on the even sampling instant at
this corner.

The fast corners are the weakest. Low termination and low capacitance give less signal and less boost, so the
outer cursor is 134 mV at ff_cold against 193 mV at ss_cold, while the crosstalk is about as large.

Tried: extra capacitance of 200 and 400 fF a side on the CTLE outputs to filter the crosstalk, judged by linear
superposition of simulated pulse responses at five corners on the lane's own symbols. It removes as much eye
from the victim as from the crosstalk, and at ff_cold the smallest eye at the best phase fell from 34 mV to
33 and 30 mV. It was not adopted.

Fixed by the runs below. The lane now runs at the worst skew pair that the model finds for the boost that rx_logic
chooses, at the model's phase, and ff_cold is error-free there.

## The lane at the worst skew pair
The lane bench now runs rx_logic's bring-up on the model at zero skew, then at the worst skew pair for the boost
chosen, until the boost repeats or three rounds have run, and runs the transistor lane at the last round's pair
with that round's codes. Three runs were needed before every corner held (lane bench, schematic, 350 bits a
corner).

- First run, phase at the largest peak-distortion eye at one instant: at tt the bring-up ended at boost 2 with the
  phase 418 ps after the symbol start, on the rising edge of the pulse (half of its peak, 1.1 mV/ps of outer
  signal). The lane lost 47 of 127 symbols and every eye closed. On the pulse top the model matched the lane's
  summer outputs within 2 mV rms, so the sums were right, but a point sample on a steep edge is not what the
  slicer sees within its aperture and the clock's jitter.
- Second run, phase held over ±48 ps (model notes): tt, ss_cold and ss_hot were error-free with eyes of 43.1,
  52.8 and 40.5 mV, the last only 0.5 mV above the specification's 40 mV. ff_cold ended at boost 3, again on a
  rising edge (405 ps), and lost 39 symbols.
- Third run, with the summer's gain raised by about 2 dB (summer notes): every corner error-free, smallest eyes
  52.6 mV at tt, 67.0 and 50.0 mV at the slow corners, 53.6 and 49.5 mV at the fast ones, and the model's middle
  eye within 2.0 to 5.1 % of the lane's. ff_cold now ends at boost 1.

The boost choice still moves between rounds at every corner (0, 2, 0 at tt; 1, 2, 1 at ff_cold), because the worst
pair for one boost is a pair where another boost looks better to the logic. The lane runs the third round's
codes at the pair where they were found.

## Lane time
The lane transient with the KLU solver gives the same summer waveforms as the default solver within 1e-5 mV on a
34 ns run at tt and takes about 30 % less analysis time, so the lane deck uses it. A larger step limit (50 ps)
or trapezoidal integration saved under 6 % and moved the summer outputs by up to 5 mV, so they were not taken.
The offset search moved out of the lane into the block simulations' own deck. A lane bench run now costs about
20 CPU minutes a corner (blocks 4 to 6, bring-up and model about 1, lane transient 14 to 16, measured with five
lanes sharing 8 cores), printed by the bench as cpu_blocks_s, cpu_bring_up_s, cpu_model_s and cpu_lane_s.

## The lane with mismatch stops in the aperture search
We ran the lane bench once outside CI at tt with two fixed-seed mismatch samples
(`signoff sim signoff/latrel.toml lane --corner tt --samples 2`). Both samples stopped in the block simulations
with "aperture slicer 3 does not decide 0 without a pulse", before the offset search results, the bring-up or the
lane transient were used, so no residual offsets were recorded.

Cause: the sampling-instant search holds each StrongARM's input a small underdrive below its threshold and expects
it to decide 0 with no input pulse. With mismatch a slicer's own offset (up to about 20 mV before trim on the
slicer bench) is larger than the underdrive and decides it the other way.

Fix: the aperture search sets each of its slicers to its zero code before it sweeps the pulse (block simulation
notes). The lane with mismatch below ran with it.

## The lane with the slicer banks extracted
Both halves now simulate the drawn bank's extraction, in the lane and in its block simulations. We ran the lane
bench at the five corners (`signoff sim signoff/latrel.toml lane --corner CORNER`). Every corner decoded its 127
compared symbols with no error, and the model's middle eye agreed with the lane's within 0.3 to 1.7 %.

- The smallest eye is 70.3 mV at ss_cold and 53.7 mV at ss_hot, 50.4 mV at tt and 49.9 mV at ff_cold, a few mV
  from the schematic runs.
- At ff_hot the last bring-up round now keeps boost 0, where the schematic run kept boost 1, and the smallest eye
  is 34.1 mV instead of 49.5 mV. The extracted bank moved the offsets and the tap curve that the model carries,
  and with them the logic's figure for each boost. The eye stays above the 30 mV that we aim at for the fast
  corners, and the specification's 40 mV applies at the slow corners only.
- The offset search found 1.8 and -1.7 mV on the data slicers of the two halves at tt, and residuals under 2 mV
  at the applied codes. With the first drawn bank, whose clock line ran beside inn alone, it had found -16.5 mV
  on every slicer (slicer bank layout notes).
- A lane run cost 1,090 to 1,160 CPU seconds with five lanes and three other benches sharing the 8 cores. The
  transient took 800 to 835 s of it at reltol 4e-3.

## Lane at 1.6 GBd
The lane bench takes the symbol rate as `--baud RATE` (default 1.25e9), and the bench `lane_1g6` runs it at
1.6e9. The UI then is 625 ps, ck0 and ck180 run at 800 MHz and clk156 at 200 MHz. The rate reaches every part
of the bench: the transmitters, the pulse, tap, offset and aperture decks of the block simulations, the model's
UI and skew grid (32 steps across the UI, 19.5 ps at 1.6 GBd), rx_logic's clock in the bring-up and the phase
scan of the lane (±620 ps). The circuit is the one signed off at 1.25 GBd. A rate outside 1 to 2 GBd, or one
whose UI is not a whole number of picoseconds, is refused, because the model works on a 1 ps grid.

The 1.25 GBd results did not move. We ran `signoff sim signoff/latrel.toml model --corner tt` before and after
the change, and every figure and the whole blocks.json came out the same apart from the CPU times.

We ran `signoff sim signoff/latrel.toml lane_1g6 --corner tt` once (extracted slicer banks, 350 bits). It decoded
the 127 compared symbols with no error, so no further attempt was needed.

| figure | 1.6 GBd | 1.25 GBd (lane bench, tt) |
|---|---|---|
| symbol errors of symbols checked | 0 of 127 | 0 of 127 |
| bring-up rounds, skews A, B (ps): boost | 0, 0: 0; 371, 156: 2; 332, 20: 0 | 0, 0: 0; 200, 500: 2; 475, 50: 0 |
| boost, tap codes e/o | 0, 1/1 | 0, 2/2 |
| smallest eye | 26.7 mV | 50.4 mV |
| middle eye, lane / model | 66.2 / 65.5 mV | 75.0 / 74.8 mV |
| timing margin early / late | 73.7 / 292.6 ps | 185 / 362 ps |
| model peak-distortion eye at the worst pair, boost 0 | -52.4 mV | -15.3 mV |
| model error ratio estimate | 2,651 ppm | 52 ppm |
| energy | 7.29 pJ/bit | 8.85 pJ/bit |
| CPU time | 1,061 s | 1,090 to 1,160 s |

The eyes of the 1.6 GBd run are 26.7, 66.2 and 35.9 mV, and the model on the lane's own symbols gives 27.3 mV for
the smallest. Its CPU time splits into 231 s of block simulations, 31 s of bring-up, 34 s of model and 765 s of
lane transient, with other benches sharing the 8 cores.

- The bring-up chose boost 0, 2 and then 0 again, as it does at 1.25 GBd, so the lane ran boost 0 at the worst pair
  of boost 2 (332, 20 ps). At the worst pair of boost 0 itself (371, 156 ps) the model on the lane's own symbols
  gives 26.4 mV. That pair was not run on transistors.
- By peak distortion the eye at the worst pair is closed, and more so than at 1.25 GBd. At boost 0 the residual ISI
  after the tap grows from 74.6 to 87.8 mV and aggressor A's share from 48.9 to 75.1 mV. The PRBS7 stream and the
  seeded aggressors never line up that case, and the error ratio estimate (2 mV rms noise, 0.02 UI rms jitter) is
  50 times that at 1.25 GBd.

### Five corners on both drawn blocks
`make lane_1g6_corners` ran the 1.6 GBd lane at the five corners on 7806ea8, outside CI, with the slicer banks and
summers extracted (302 bits a corner). The loop on those blocks takes 449 and 466 ps at ss_cold and ss_hot at
20 mV of overdrive, inside the 625 ps UI, but 662 and 579 ps at 2 mV (timing bench, slicer notes).

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| symbol errors of 127 (line decisions wrong) | 0 (0) | 8 (4) | 6 (3) | 0 (0) | 0 (0) |
| smallest eye | 64.2 mV | 78.4 mV | 40.0 mV | 73.6 mV | 42.1 mV |
| boost, lfeq, tap codes e/o | 0, 3, 0/0 | 0, 3, 0/0 | 0, 2, 0/0 | 1, 2, 0/0 | 0, 3, 1/1 |
| middle eye, lane against model | 0.70 % | 2.80 % | 3.79 % | 1.45 % | 2.17 % |
| scan disagreement | 6.8 % | 15.2 % | 34.7 % | 6.8 % | 8.6 % |
| offsets in calibration, even and odd data slicers | 1.8, 1.8 mV | -1.6, 28.9 mV | -1.6, -15.4 mV | 2.0, -1.9 mV | 1.9, -1.9 mV |

Both slow corners lose decisions, although the smallest eye at the planned thresholds is 78 and 40 mV. There every
tap is at code 0, so the first-tap loop carries no current and is not the cause. At both slow corners the offset search
found the odd bank's three data slicers 15 to 29 mV away from the even bank's and from the odd error slicer, all
three by the same amount, and the slicers' trips read from the lane's own waveforms lie up to 63 mV (ss_cold, o0)
and 49 mV (ss_hot, o2) from where the bring-up placed them. The same search at 1.25 GBd put the odd data slicers
one code (3.4 mV) from the even ones at ss_cold (model bench of 7806ea8). The slicers therefore depend on their
history far more at 800 MHz clocks than at 625 MHz. Not traced further. The clock low time, in which the StrongARM
outputs precharge and the latches release, is about 578 ps for both halves at ss_cold (the same for cke and cko),
and at ss_cold a StrongARM output took about 400 ps to precharge at 1.25 GBd in the timing bench. The precharge and
the latch release inside that phase are the first things to check. The 1.6 GBd mode stays a stretch row at tt,
where it passes.
- At the lane's phase (624 ps) the model puts the first post-cursor at 0.05 of the 187 mV outer cursor, so both
  taps sit at code 1 (7.2 mV). The first-tap loop carries little, and this run does not show that the tap settles
  within the 625 ps UI. The timing bench measures the loop at the slow corners only (573 and 516 ps with the
  slicer banks extracted). A 625 ps UI would leave 52 ps of margin at ss_cold.
- The early timing margin shrank to 73.7 ps, and the eye dips to 19.4 mV 100 ps after the sampling instant.
- The offset search found -5.43 mV on the odd half's data slicers (flip at code 1) against -1.72 mV at 1.25 GBd.
  The residuals after the zero-code search stay under 2 mV.

## Lanes with the pipelined logic
The pipelined rx_logic adapts a cycle or more later than the single-cycle logic, so its bring-up on the same block
simulations ends one code apart on some taps and thresholds, and at ff_hot it chooses boost 1 where the old logic
refused settings 1 to 3 on a near tie (logic notes). The lane bench also sends 8 preamble symbols after a 24-symbol
run-in of the streams and the precoder instead of 32 (bench notes). The clean-clone CI run of 78930ed ran the five
lanes again (slicer banks extracted, 127 compared symbols, 302 bits each):

| corner | boost | taps e/o | symbol errors | smallest eye | before |
|---|---|---|---|---|---|
| tt | 0 | 1/2 | 0 | 49.1 mV | 50.4 mV, taps 2/2 |
| ss_cold | 0 | 0/0 | 0 | 60.8 mV | 70.3 mV |
| ss_hot | 0 | 0/0 | 0 | 53.4 mV | 53.7 mV |
| ff_cold | 1 | 1/1 | 0 | 49.9 mV | 49.9 mV, taps 2/1 |
| ff_hot | 1 | 0/0 | 0 | 46.1 mV | 34.1 mV at boost 0, taps 2/3 |

- At ss_cold the last round ran at the pair 475, 100 ps instead of 750, 450 ps, because the second round chose
  boost 1 instead of 2. The eye there is 9.5 mV smaller, still 20.8 mV above the specification's 40 mV.
- At ff_hot boost 1 gives the larger lane eye, but the model's error ratio estimate at the lane's settings is
  higher (4,511 ppm against 93 ppm at boost 0). The cause was not looked into in this run.

## The lane with mismatch at tt
We ran the lane bench once outside CI at tt with two fixed-seed mismatch samples on 569efad
(`signoff sim -j 1 signoff/latrel.toml lane --corner tt --samples 2`, slicer banks extracted, 302 bits a lane). The
aperture search trimmed its slicers and every stage ran. The nominal lane ran beside the samples. Against the CI
lane of fce3095 at tt it kept every threshold code and moved the even tap from 1 to 2, its smallest eye rose from
49.09 to 49.63 mV, and the block simulations cost 269 CPU s against 254 s.

| figure | sample 1 | sample 2 | nominal |
|---|---|---|---|
| symbol errors of 127 | 55 | 45 | 0 |
| smallest eye at the summer outputs | 49.22 mV | 38.76 mV | 49.63 mV |
| middle eye, model against lane | 0.62 % | 12.53 % | 0.49 % |
| aperture slicers' zero codes | -6, -5, -3, 4 | -5, -3, 6, 1 | 0, 0, 0, 0 |
| sampling instant, aperture | 32.2 ps, 25.8 ps | 32.9 ps, 19.2 ps | 29.0 ps, 31.8 ps |
| trip ratio, even +40 / -100, odd -40 / +100 | 0.993 / 1.006, 1.020 / 1.012 | 1.014 / 1.020, 1.018 / 1.020 | 1.012 / 1.009, 1.010 / 1.009 |
| bring-up boost, taps e/o | 0, 1/2 | 0, 1/2 | 0, 2/2 |

Offsets from the offset search (mV) and the residual at each zero code that the lane prints:

| slicer | e0 | e1 | e2 | e3 | o0 | o1 | o2 | o3 |
|---|---|---|---|---|---|---|---|---|
| sample 1, offset | 44.25 | 27.32 | 61.23 | 22.61 | 41.63 | 21.42 | 32.14 | -5.66 |
| sample 1, zero code | -13 | -6 | -16 | -6 | -11 | -5 | -9 | 1 |
| sample 1, residual | -1.55 | -1.90 | -1.92 | -1.74 | -1.90 | -1.91 | -1.93 | -1.94 |
| sample 2, offset | 0.23 | 6.48 | 42.40 | 41.80 | 26.21 | -22.31 | 31.56 | -3.93 |
| sample 2, zero code | 0 | -3 | -12 | -12 | -6 | 4 | -9 | 2 |
| sample 2, residual | -1.98 | -1.87 | -1.98 | -1.90 | -1.92 | -1.81 | -1.87 | -1.87 |

The residuals are those of the offset deck's slicers at their zero codes, within one LSB as the search resolves them.
Both samples lost symbols, for the reason below.

## Offsets found on the offset deck do not trim the lane's slicers
Cause: every deck draws its own mismatch, so the offset deck's slicer banks and the lane's are different samples of
the same design. The bring-up puts each threshold where the offset deck's slicer trips, and the lane's slicer trips
elsewhere. Read from sample 1's own waveforms (summer output at the sampling instant against each latch's decision),
the even half's data slicers e0 to e2 flip near -190, -92 and +75 mV where the bring-up placed them at -133, -2 and
+136 mV, and o2 flips near +71 mV against a planned +129 mV. o0 and o1 agree with their planned thresholds within the
gaps of the eye. So sample 1 lost 55 of 127 symbols with an eye of 49.2 mV open at the summer outputs. In sample 2 e2
flips near +73 mV against +136 mV, o0 near -160 mV against -131 mV and o2 between +47 and +54 mV against +132 mV,
and it lost 45 symbols.
Fix: the offset search runs on the lane's own instance. Its deck holds latrel_lane as xlane with the lane bench's ports
and nothing else of the kit (block simulation notes). This works because ngspice draws each device's mismatch in turn,
from the seed, as it expands the netlist. We listed the expanded netlist (`listing e`) of the lane deck and of a
calibration deck with xlane as its only instance, and compared all 4,458 instance lines inside xlane, the threshold
shift (delvto) of its 1,530 MOS devices among them. Header and cells came from signoff for seeds 1 and 2 and without
mismatch, and the runs used signoff's start-up file.

| decks compared at tt | instance lines that differ |
|---|---|
| lane deck against calibration deck, seed 1, seed 2 and without mismatch | 0, 0 and 0 |
| the same calibration deck twice, seed 1 | 0 |
| lane deck, seed 1 against seed 2 | 1,556, every delvto among them |
| calibration deck with one nfet_01v8 before xlane, seed 1 | 1,556 |
| the same nfet_01v8 after xlane | 0 |
| one res_high_po before xlane | 1,556 |
| an ideal resistor, capacitor and pulse source before xlane | 0 |

So the draws follow netlist order, and independent sources and ideal parts take none. The lane deck holds only the
ideal channel before xlane. Both decks print the delvto of three probe devices (the CTLE's input pair, early in
xlane, and the error slicers' input pairs, late), and the lane bench stops when the two runs differ. Without mismatch
every shift is 0, so the check holds alike there.

The lane bench also reads each slicer's trip from its own waveforms: the summer output at the sampling instant
against the latch decision of that edge. It prints the trip beside the plan, the model's threshold at the slicer's
code (DAC threshold plus offset). The samples on either side of a data slicer's trip are the levels around it, so its
bracket is as wide as that eye. An error slicer's samples lie around its threshold, and its bracket is a few mV.

We ran the lane with mismatch again on 2ecda6a (`signoff sim -j 1 signoff/latrel.toml lane --corner tt --samples 2`,
schematic with the slicer banks extracted, 302 bits a lane). The lane has gained the low-frequency equalizer since
569efad, so its draws differ from the run above. To compare on the same draws we also ran the unchanged bench of
6d7f583 with the same command, and read its trips again with the new measurement.

| figure | sample 1 | sample 2 | nominal |
|---|---|---|---|
| symbol errors of 127 | 0 | 0 | 0 |
| the same, 6d7f583 | 40 | no lane | 0 |
| smallest eye at the summer outputs | 73.53 mV | 36.91 mV | 72.47 mV |
| middle eye, model against lane | 6.57 % | 26.12 % | 4.71 % |
| bring-up boost and lfeq, taps e/o | 0 and 2, 1/1 | 0 and 1, 2/1 | 0 and 2, 1/0 |
| offset search, decisions and CPU time | 9, 42.5 s | 7, 35.5 s | 2, 9.2 s |

Sample 2 on 6d7f583 stopped before the lane, because the bring-up at the least-estimate phase chose lfeq 2 where the
rounds had chosen 1.

| slicer | e0 | e1 | e2 | e3 | o0 | o1 | o2 | o3 |
|---|---|---|---|---|---|---|---|---|
| sample 1, zero code | 6 | 4 | 5 | 4 | 4 | 11 | -7 | -2 |
| sample 1, offset (mV) | -21.46 | -11.94 | -20.53 | -14.24 | -15.33 | -41.40 | 24.56 | 7.39 |
| sample 1, residual (mV) | -1.84 | -1.90 | -1.90 | -1.74 | -1.87 | -1.91 | -1.99 | -1.86 |
| sample 2, zero code | 4 | -6 | -1 | 0 | 4 | 7 | -1 | -1 |
| sample 2, offset (mV) | -15.01 | 17.54 | -1.28 | -0.95 | -9.36 | -33.66 | -0.55 | 6.90 |
| sample 2, residual (mV) | -1.98 | -1.92 | -1.78 | -1.90 | -1.92 | -2.06 | -2.76 | -1.00 |

Trips read from the lane against the plan, in mV. A number in brackets counts the decisions that the trip contradicts.

| slicer | e0 | e1 | e2 | e3 | o0 | o1 | o2 | o3 |
|---|---|---|---|---|---|---|---|---|
| sample 1, code | -30 | 4 | 41 | 58 | -30 | 11 | 27 | 49 |
| sample 1, plan | -128.3 | -1.9 | 132.8 | 189.7 | -132.2 | -1.4 | 130.8 | 192.7 |
| sample 1, trip | -161.2 to -72.2 | -39.0 to 53.0 | 97.6 to 173.4 | 180.2 to 183.7 (2) | -151.5 to -78.0 | -45.3 to 52.5 | 81.4 to 175.0 | 186.3 to 197.7 |
| sample 2, code | -30 | -6 | 33 | 51 | -28 | 8 | 33 | 49 |
| sample 2, plan | -132.7 | -2.3 | 133.7 | 191.3 | -123.8 | 2.8 | 133.2 | 191.8 |
| sample 2, trip | -166.8 to -96.3 | -41.5 to 44.5 | 99.9 to 171.6 | 179.5 to 181.0 (1) | -133.2 to -65.8 | -23.7 to 58.4 | 97.5 to 192.5 | 192.9 to 201.2 |
| nominal, code | -34 | 0 | 33 | -51 | -35 | -1 | 33 | -51 |
| nominal, plan | -124.7 | 1.7 | 124.6 | -187.9 | -128.2 | -1.7 | 124.4 | -187.6 |
| nominal, trip | -169.3 to -80.2 | -46.8 to 45.6 | 88.9 to 167.8 | -180.6 to -179.1 (2) | -155.1 to -82.6 | -44.4 to 44.2 | 78.2 to 169.1 | -185.1 to -179.1 (2) |
| sample 1 on 6d7f583, code | -30 | -10 | 52 | 60 | -43 | -10 | 26 | 39 |
| sample 1 on 6d7f583, plan | -124.6 | 1.9 | 134.1 | 189.5 | -133.7 | -2.4 | 130.9 | 192.5 |
| sample 1 on 6d7f583, trip | -154.9 to -78.3 | -76.9 to -63.3 | 166.5 to 180.5 | 189.8 to 192.6 (1) | -162.6 to -156.3 | -52.7 to -48.0 | 82.4 to 169.1 | 82.4 to 169.1 |

- Every data slicer's plan lies inside its trip bracket in both samples, as in the nominal lane. On 6d7f583 the same
  draws put e1, e2, o0 and o1 23 to 65 mV outside their plans, and sample 1 lost 40 symbols.
- The error slicers' plans lie up to 10.3 mV outside their brackets (o3 of sample 1 inside), and in the nominal lane
  7.3 and 2.5 mV outside, with both trips nearer 0 than the plan. That part is not mismatch, and its cause was not
  looked into. Under mismatch each error slicer's threshold pair also has its own gain, which the trip deck measures
  on other devices.
- Sample 2's smallest eye (36.9 mV, between levels 0 and 1) and its 26 % model disagreement come from the pulse
  responses, tap curve and DAC curves, which the block decks still measure on other samples. The thresholds do not
  enter the eye. Neither was looked into further.
- The merged extraction of the bank gives each merged device one draw, with m but without the schematic's mult, so a
  DAC cell of 128 units varies as much as a single unit would. In sample 1 the bank's merged DAC cells drew delvto of
  0.4 to 7.6 mV against 0.03 and 0.19 mV for the 128-unit cells of the schematic error-slicer DACs. The StrongARM
  input pair is two merged fingers of w=2, so its draw is also wider than the schematic's one w=4 device. These
  samples therefore carry more bank mismatch than the drawn bank would. It was not changed in this run.

The lane at 1.6 GBd ran once with the change (`signoff sim signoff/latrel.toml lane_1g6 --corner tt`): no symbol
error and a smallest eye of 59.74 mV, as in CI.

## Lanes with the low-frequency equalizer
The five lanes ran with the lfeq that rx_logic chose on each corner's model (`signoff sim signoff/latrel.toml lane` at five corners on main at 04d6573, before the clock fix below, schematic with the slicer banks extracted, 302 bits a corner). The lane samples at the model's least-estimate phase at its skew pair.

| corner | boost | lfeq | skew A, B (ps) | symbol errors | smallest eye (mV) | model agreement | estimate at the lane's settings (ppm) | model's estimate at the worst pair (ppm) | energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2 | 50, 475 | 0 | 71.1 | 1.39 % | 4.3e-17 | 3.6e-5 | 8.80 |
| ss_cold | 0 | 2 | 475, 100 | 0 | 84.4 | 0.18 % | 4.3e-10 | 4.5e-4 | 7.38 |
| ss_hot | 0 | 1 | 75, 475 | 0 | 62.0 | 0.48 % | 9.8e-7 | 0.038 | 7.06 |
| ff_cold | 1 | 2 | 100, 475 | 0 | 76.7 | 4.12 % | 7.5e-9 | 0.0012 | 11.22 |
| ff_hot | 0 | 3 | 475, 100 | 0 | 54.7 | 1.28 % | 5.2e-10 | 4.1e-5 | 10.75 |

Both estimates assume 2 mV rms noise and 0.02 UI rms jitter, and come from the model. The lanes themselves show only that 127 symbols a corner pass. Against the lanes with the pipelined logic and no lfeq the smallest eye grew by 8 to 27 mV at every corner.

- The logic's lfeq figures at the chosen boost sit within counting noise of each other once lfeq is above 0 (4, 3, 4 and 4 outer samples inside 13/16 of their level at ss_hot, lfeq 0 to 3). The choice among settings 1 to 3 is therefore set by noise. The model gives 0.038 ppm at the lfeq 1 that ss_hot chose against 6.1e-4 ppm at lfeq 3, and 3.6e-5 against 2.8e-8 ppm at tt. Every corner still lies far below 1 ppm. A longer count at the lfeq choice would separate the settings, but it is not done.
- The bring-up rounds did not settle at any corner. Each ran three rounds, and round 1 at the worst pair of round 0's setting chose boost 2 at tt, ff_cold and ff_hot and boost 1 at the slow corners. The lane therefore runs at the worst pair of round 1's setting, not of its own. This was so before lfeq as well.

### The lanes in CI after the clock fix
The clean-clone CI run of 29f2db3 ran the same lanes with the bench clocks fixed (next section). Settings, skew pairs and codes were the same as above.

| corner | boost, lfeq | symbol errors | smallest eye (mV) | model agreement | estimate at the lane's settings (ppm) | sampling error e / o (ps) | scan disagreement, early / whole |
|---|---|---|---|---|---|---|---|
| tt | 0, 2 | 0 | 72.4 | 4.72 % | 4.3e-17 | 2.5 / 2.2 | 42.1 / 50.6 % |
| ss_cold | 0, 2 | 0 | 88.7 | 2.14 % | 4.3e-10 | 1.7 / 1.4 | 14.1 / 37.8 % |
| ss_hot | 0, 1 | 0 | 68.9 | 2.03 % | 9.8e-7 | 1.4 / 0.8 | 33.2 / 34.3 % |
| ff_cold | 1, 2 | 0 | 82.1 | 4.55 % | 7.5e-9 | 3.2 / 3.3 | 21.2 / 21.2 % |
| ff_hot | 0, 3 | 0 | 50.1 | 6.19 % | 5.2e-10 | 3.1 / 2.3 | 18.4 / 31.0 % |

The smallest eye grew at four corners and fell by 4.6 mV at ff_hot, and the middle-eye agreement went from 0.2 to 4.1 % to 2.0 to 6.2 %, because the lane now samples where the model plans and the model's eye leads the lane's by about 35 ps. The 1.6 GBd lane at tt passed its 127 symbols with a smallest eye of 59.7 mV (lfeq 3).

### Model beside the lane's phase scan
The lane bench prints the model's smallest eye on the lane's own symbols beside the lane's phase scan, wherever the lane's eye is open, and the largest difference in percent of the lane's eye at its own phase, over the whole scan and over each side (scan_disagreement_pct, _early_pct, _late_pct). In the five lanes above it was 41.6 to 65.0 %, always at +330 to +370 ps. A fit of one time shift between the two scans, over -200 to +100 ps, left 2.4 to 5.9 mV rms and put the model's eye 14 to 28 ps behind the lane's offsets.

That comparison hid two timing errors of opposite sign:

- **Bench clocks half an edge late.** The block simulations measure the clock insertion from the clkbuf pin's crossing of vdd/2, while the lane bench started each clock pulse at the planned phase, so the edge was halfway up 50 ps later. Measured from the lane's own clock edges, every slicer sampled 51.6 to 52.8 ps after the model's planned delay (the tt lane of the five-lane run above, its saved waveforms read again with the new measurement). Fix: the pulse starts half its 100 ps edge early, and the lane prints sampling_error_e_ps and sampling_error_o_ps, 2.5 and 2.2 ps at tt after the fix (lane bench at tt on the fixed tree, schematic with the slicer banks extracted). The model is now also taken at the lane's measured sampling delay, so a clock off its plan no longer shows as disagreement.
- **Model about 35 ps ahead of the lane.** With the clocks fixed, the same fit put the model's eye 36 ps ahead of the lane's at tt. The lane's eye peaked 50 ps after its phase (73.3 mV against 72.4) and closed 150 ps before it, where the model still had 34 mV. Before the fix the 52 ps late clock nearly cancelled this. The cause and its fix are in the next section.

The late side also carries the slicers' own evaluation: after the clock edge each StrongARM of the half loads and kicks the summer output for a UI, and the model has no such term, so the scan's late end disagrees most.

## The pulse deck's summers lacked the slicer banks' wiring
Cause: the block simulations' pulse deck loaded each summer with four schematic StrongARMs and three tap switches, while in the lane each summer output carries its own slicer bank and the other half's tap switch drains, both extracted. The merged extraction holds about 24 fF on each bank input and 28 to 30 fF on each tap switch drain, about 50 fF a summer output in all that the model's responses never saw. Run side by side on the tt lane's own header and netlist at boost 0, the pulse deck with both extracted banks, the error slicers and the compensation switches in place of the StrongARMs put the victim pulse's half-height crossing 24 ps later. The best single shift between the two responses was also 24 ps, and the cursor moved from 381.0 to 377.8 mV per V and the first post-cursor from 25.3 to 27.4 mV per V.

Fix: the pulse deck loads each summer as rx_half does, by both slicer banks (extracted wherever signoff extracts them), each half's error slicer with its threshold DAC and latch, and the three compensation switches, with the clocks low and the banks' latches started on one side. A deck takes 17 s against 8 s at tt, which adds about 36 CPU s to each run of the block simulations.

Lane bench at tt on this tree (schematic with the slicer banks extracted, 302 bits): the scan disagreement fell from 50.6 % to 5.6 % (3.4 % on the early side), and the middle-eye agreement from 4.72 % to 0.18 %. The largest remaining difference lies on the late side at +330 ps, where the slicers' own evaluation loads the summer in the lane and not in the deck. That was not looked into further.

## The phase round chose another setting at the slow corners
With the new responses the slow-corner lanes stopped before their transient. The phase round sampled the chosen setting at its least-estimate phase and every other one at its held-eye phase, and rx_logic then chose another setting (boost 1 and lfeq 3 against boost 2 and lfeq 0 at ss_cold, boost 1 and lfeq 2 against boost 1 and lfeq 1 at ss_hot). The held-eye phase of a setting can lie far from its least-estimate phase (1,056 against 780 ps for boost 0 and lfeq 0 to 2 at ss_cold), so the settings were compared at phases where none of them would run.

Fix: the phase round samples every boost and lfeq at its own coarse least-estimate phase. The setting that rx_logic chooses is refined by the fine search, and the bring-up runs again, until it chooses a setting that has been refined (three bring-ups at most, else the lane stops). The lane runs that setting with that bring-up's codes, at its refined phase. The 16 coarse searches took 38 CPU s at ss_cold, run alone, so a phase round took 43 to 55 CPU s against 12 s before. The settings that are not chosen need only the delay of their coarse least, so they now skip the estimate on the full grids there, which took 1.6 CPU s of each 2.9 s search. On the block results of the CI run of 8b7556a, run alone, a phase round then took 30 CPU s at ff_hot and 41 s at ss_cold, and chose the same settings, codes and phases.

## Lanes with the loaded pulse deck and the phase round
`signoff sim -j 5 signoff/latrel.toml lane --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on main after 6d7f583 with both fixes above, schematic with the slicer banks extracted, 302 bits a corner.

| corner | boost, lfeq | skew A, B (ps) | symbol errors | smallest eye (mV) | model agreement | scan disagreement, early / whole | estimate at the lane's settings (ppm) | energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|
| tt | 0, 2 | 50, 475 | 0 | 74.5 | 0.62 % | 2.9 / 6.8 % | 1.4e-15 | 8.85 |
| ss_cold | 0, 3 | 475, 175 | 0 | 75.0 | 1.85 % | 9.6 / 9.6 % | 3.2e-6 | 7.38 |
| ss_hot | 0, 3 | 175, 500 | 0 | 60.9 | 1.20 % | 7.1 / 7.1 % | 1.0e-4 | 7.06 |
| ff_cold | 0, 3 | 100, 475 | 0 | 72.2 | 0.19 % | 2.5 / 10.6 % | 7.0e-11 | 11.22 |
| ff_hot | 0, 3 | 475, 100 | 0 | 53.2 | 0.77 % | 2.7 / 8.4 % | 2.1e-9 | 10.75 |

The estimates assume 2 mV rms noise and 0.02 UI rms jitter and come from the model. Each phase round chose its setting in two bring-ups. Every corner now runs boost 0. The scan disagreement is a project row (scan_agreement, at most 20 %), so a model timing error of this size fails CI.

The clean-clone CI run of c29ce1c, which also holds the offset search on the lane's own instance (see the offsets section above), chose the same settings, skew pairs and codes at every corner. The clock insertion moved by under 1 ps with the demultiplexers and divider now in the offset deck, and the figures moved as follows.

| corner | smallest eye (mV) | model agreement | scan disagreement, early / whole | timing margin early / late (ps) |
|---|---|---|---|---|
| tt | 74.5 | 0.62 % | 2.9 / 7.1 % | 177 / 388 |
| ss_cold | 75.2 | 1.91 % | 9.9 / 9.9 % | 278 / 365 |
| ss_hot | 61.0 | 1.44 % | 9.8 / 9.8 % | 280 / 330 |
| ff_cold | 72.2 | 0.19 % | 2.4 / 9.5 % | 181 / 386 |
| ff_hot | 53.2 | 0.77 % | 2.7 / 8.4 % | 198 / 380 |

The 1.6 GBd lane at tt passed its 127 symbols with a smallest eye of 64.6 mV (boost 0, lfeq 3), a model agreement of 0.79 % and a scan disagreement of 6.7 %.


## The lane with mismatch stops in the trip search
We ran the model bench outside CI at tt with the mismatch samples of seeds 5 and 3 on c265824
(`signoff sim -j 1 signoff/latrel.toml model --corner tt --samples 2 --seed N`, slicer banks and summers extracted).
Both samples of seed 5 passed. In the block simulations of seed 3, before the bring-up and the model, sample 1
stopped with "slicer ep40 does not trip inside -27.5 to 32.7 mV" and sample 2 with "slicer op100 does not trip inside
337.8 to 370.0 mV".

Cause: the trip search halved a fixed bracket and stopped the bench when the trip fell in its outermost step. At code
0 the bracket reaches 30 mV either side of the DAC voltage, and under mismatch the trip deck's schematic StrongARMs
trip up to 48.5 mV away in the 20 samples below (ep40 of sample 1 at -38.7 mV in the lane run of the next section). At
the codes the bracket stops 2 mV plus 2 % of the DAC voltage short of the trip expected from code 0, and under mismatch
the trip step can fall 4 to 6 % short of the DAC step (op100 of sample 2, ratio 0.960 in that lane run).

Fix: after the halving, a bracket end that no probe has reached is probed. While it decides as the others did, the
bracket moves out past it by the first bracket's width, doubled at each step, and the new bracket is then halved to
the first one's resolution. The search widens no further than the DAC's threshold at the slicer's code at the largest
LSB that the thr_lsb row allows (4 mV), plus the 32 codes that the offset search trims. That is ±128 mV at code 0 and
±288 and ±528 mV at codes 40 and 100. A slicer that does not flip inside it still stops the bench. A trip inside the
first bracket costs no probe more than before, and a transient now ends as soon as every slicer has its trip.
The probes of each slicer at code 0 and at its code are kept in blocks.json (trip_probes under details).

We ran the trip deck alone before and after the fix, with signoff's header and cells of the tt model bench and the
nominal run's summer common mode (1.3821 V). The header's seed was set as signoff sets it for samples 1 and 2 of seeds
2 to 4 and 6 to 12 (N0001 and N0002), and sample 1 of seed 3 gave the bench's failure to the digit.

| trip deck at tt, 20 samples | before (c265824) | after |
|---|---|---|
| samples stopped | 12 (9 at code 0, 3 at the codes) | 0 |
| trips of the 8 samples that passed before | | the same to every digit |
| probes of a widened slicer, code 0 / codes | | 9 to 18 / 8 to 14, against 8 / 7 |
| trip deck CPU time, widened samples | | 20 to 32 s |
| trip deck CPU time, other samples | 14.1 to 16.1 s | 13.0 to 20.8 s |

Over the 20 samples the code-0 trips reached 48.5 mV and the trip ratios lay between 0.943 and 1.068. Without
mismatch (nominal tt deck) the search took the same probes before and after, and its last waveform file came out
the same byte for byte. The CPU time of the other samples spreads with the load of the shared machine, and a
transient whose slicers all settle early now ends sooner.

## The lane with mismatch at tt, seed 3
We ran the lane bench outside CI at tt with the two mismatch samples of seed 3, the ones that stopped in the trip
search above (`signoff sim -j 1 signoff/latrel.toml lane --corner tt --samples 2 --seed 3`, transistor lane with the
slicer banks and summers extracted, 302 bits a lane). Sample 1 ran on b2fd846. The nominal lane and sample 2 started
after 12f05da, whose only change, a widening step cut short at the reach, no slicer of these runs came near. Every
lane decoded its 127 compared symbols with no error.

| figure | sample 1 | sample 2 | nominal |
|---|---|---|---|
| symbol errors of 127 compared | 0 | 0 | 0 |
| smallest eye at the summer outputs | 59.55 mV | 63.49 mV | 82.21 mV |
| middle eye, model against lane | 34.55 % | 8.33 % | 0.14 % |
| scan disagreement | 29.63 % | 22.99 % | 5.76 % |
| bring-up boost and lfeq, taps e/o | 0 and 2, 0/1 | 0 and 2, 1/1 | 0 and 3, 1/0 |
| trip ratio, even +40 / -100, odd -40 / +100 | 0.990 / 1.020, 1.003 / 1.001 | 0.997 / 1.006, 1.005 / 0.960 | 1.011 / 1.009, 1.011 / 1.009 |
| trip search probes of the widest slicer, code 0 / codes | 18 (ep40, om40) / 6 | 8 / 14 (op100) | 8 / 7 |
| residual offsets at the zero codes | -1.71 to -1.93 mV | -1.34 to -2.32 mV | -1.70 and -1.86 mV |
| CPU time of the blocks, bring-up and phase round, model and lane transient | 294, 70, 20, 303 s | 286, 63, 25, 291 s | 281, 55, 22, 246 s |
| CPU time in all | 688 s | 666 s | 604 s |

The nominal lane's blocks.json matched that of the c265824 model bench at tt in every figure. Only the times and the
new probe counts differ, and the trip search took the same probes as before.

Offsets from the offset search and the plans against the trips read from the lane, in mV. Every data slicer's plan
lies inside its trip in both samples and in the nominal lane.

| slicer | e0 | e1 | e2 | e3 | o0 | o1 | o2 | o3 |
|---|---|---|---|---|---|---|---|---|
| sample 1, zero code | 0 | -2 | 11 | 1 | -13 | -13 | -6 | -2 |
| sample 1, offset | 5.25 | -1.66 | -38.47 | -12.29 | 43.34 | 48.33 | 20.72 | 6.44 |
| sample 1, plan | -123.55 | 1.78 | 122.46 | 189.36 | -124.31 | -1.98 | 130.30 | 188.64 |
| sample 1, trip | -150.1 to -68.6 | -34.3 to 64.5 | 104.8 to 181.1 | 207.3 to 209.8 | -168.0 to -90.3 | -59.7 to 37.9 | 67.0 to 164.4 | 172.8 to 183.3 |
| sample 2, zero code | 13 | -1 | 4 | -1 | 8 | 14 | 23 | 3 |
| sample 2, offset | -51.71 | -8.40 | -13.97 | 2.48 | -26.28 | -58.14 | -88.96 | -15.04 |
| sample 2, plan | -124.24 | -2.33 | 119.37 | 185.57 | -124.14 | 2.08 | 126.27 | 184.38 |
| sample 2, trip | -157.9 to -70.7 | -35.7 to 55.8 | 98.8 to 176.6 | 176.6 to 181.6 | -134.2 to -58.2 | -29.5 to 63.2 | 92.3 to 183.3 | 183.2 to 189.4 |

- The error slicers' plans lie 17.9 mV (e3) and 5.3 mV (o3) outside their trips in sample 1, 4.0 mV (e3) in sample 2
  and 4.6 mV (e3) in the nominal lane. The lane notes above saw the same in the mismatch run of 2ecda6a, and its cause
  was not looked into in this run.
- The middle-eye agreement of sample 1 and the scan disagreement of both samples are beyond the 20 % of the
  model_agreement and scan_agreement rows, which CI judges on the nominal lane only. As in the run of 2ecda6a, the
  pulse responses, tap curve and DAC curves of the block decks come from other devices than the lane's. It was not
  looked into further.
- Sample 2 trims offsets of up to -88.96 mV (o2, zero code 23), inside the offset search's 32 codes.
- The CPU times were taken with other benches sharing the 8 cores.

We also ran seed 4 on f70b76e (same command with `--seed 4`), whose two samples held the largest code-0 trip (ep40
of sample 2, 48.5 mV) and the smallest trip ratio (op100 of sample 1, 0.943) of the 20 samples above, both with the
search alone. The nominal lane gave every figure of the nominal lane of seed 3 again.

- Sample 1 decoded its 127 compared symbols with no error (302 bits). The smallest eye was 64.60 mV, the middle eye
  of the model 16.85 % from the lane's and the scan disagreement 24.05 %. The trip search widened ep40 and op100 at
  code 0 (18 probes each) and op100 at code 100 (12 probes, ratio 0.940). The residual offsets lay between -1.15 and
  -2.07 mV, every data slicer's plan lay inside its trip read from the lane, and the error slicers' plans lay 1.0 mV
  (e3) and 7.7 mV (o3) outside theirs. It took 615 CPU s (blocks 265 s, lane transient 267 s).
- Sample 2 stopped in the block simulations with "aperture: the smallest pulse searched, about 9 mV, still flips the
  decision", so no lane ran. Its trip search had finished. The deck's log gives a code-0 trip of 48.0 mV on ep40 after
  17 probes, and every trip at the codes after 6 probes. The aperture slicers were trimmed to zero codes -12, -4, 4
  and 7. The trim leaves each aperture slicer up to one LSB (about 3.6 mV) short of its 10 mV underdrive, so a slicer
  can sit about 6.4 mV below its trip, under the 8 mV smallest pulse of the search. That was not checked on this
  sample, and the aperture search was not changed.

## The first-tap transient in the phase scan
The lane bench takes an aggressor skew pair with `--skews A_PS,B_PS` in whole picoseconds, for recorded runs outside
CI (`make lane_skews SKEWS=A_PS,B_PS`, configuration sweeps/lane_skews.toml). That configuration extracts both drawn
blocks as signoff/latrel.toml does, and its cell netlist at tt was the same file. Given a pair, the bench runs one
bring-up round at that pair and the phase round after it. Without the option it runs at the worst pair as before.

We chose the other pairs on the model. On the block results of the worst-pair lane below, the bench's bring-up round
and phase round ran at eleven pairs with skews of 150 to 375 ps, where the model's held eye is widest at boost 1.
Every pair sampled 243 to 274 ps later than the worst pair, and four chose boost 1 and lfeq 1 (275, 250; 350, 225;
375, 250 and 225, 375 ps). We ran the transistor lane at 350, 225 ps, where the logic chose the setting of the run in
design review row W19, and at 325, 275 ps, where it chose boost 0 and lfeq 3 as at the worst pair. Every lane below
ran at tt with the slicer banks and summers extracted, 302 bits, and decoded its 127 compared symbols with no error.

| skew pair A, B | 50, 475 ps (worst) | 325, 275 ps | 350, 225 ps |
|---|---|---|---|
| boost, lfeq, tap codes e/o | 0, 3, 1/0 | 0, 3, 1/1 | 1, 1, 0/0 |
| sampling delay | 760 ps | 1,018 ps | 1,024 ps |
| smallest eye | 82.21 mV | 82.30 mV | 83.78 mV |
| timing margin early / late | 192 / 393 ps | 486 / 149 ps | 208 / 123 ps |
| scan disagreement before, whole (early / late) | 5.76 % (3.28 / 5.76 %) | 29.82 % (29.82 / 5.33 %) | 39.49 % (39.49 / 7.84 %) |
| offset of the largest difference before | +320 ps | -480 ps | -510 ps |
| scan disagreement after, whole (early / late) | 5.76 % (3.23 / 5.76 %) | 6.37 % (6.37 / 5.33 %) | 7.98 % (7.98 / 7.84 %) |
| offset of the largest difference after | +320 ps | -340 ps | -410 ps |
| middle eye, model against lane, before / after | 0.14 / 0.14 % | 0.61 / 0.61 % | 0.31 / 0.31 % |

The runs before the fix are the lane bench on c265824 for the worst pair and on 2f03f08 for the others. The runs after
it are the lane bench on 60f9123, whose lanes gave the same waveforms, and the figures after are those of the model of
6c68916 on those waveforms. 6c68916 takes the tap step record for one UI instead of up to the clock fall, and moved
the figures that 60f9123 printed at these pairs by at most 0.01 points.

### Trace
At both late pairs the largest difference was on the early side, not the late one. There the lane's eye opens a
second time 400 to 500 ps before its phase, and the model opened that window earlier and wider (55.9 mV against
31.9 mV at -500 ps at 350, 225 ps). The late side stayed at 5.3 and 7.8 %.

We took each compared symbol's summer output from the lane's saved waveforms and from the model on the same symbols
across the scan, and fitted their difference to the levels sent around the symbol (lane at 325, 275 ps on 2f03f08).
From -650 to -450 ps the difference follows the other half's last decision. At -550 ps it has 26 mV rms, of which the
fit takes 21.6 mV per unit of outer level on L(m-1) - L(m-3) and 9.6 mV on L(m-1), while from -250 to -50 ps it stays
under 1 mV rms. The other half's clock crosses 829 ps before the sampling instant, so -550 ps lies 279 ps after its
edge, and in that lane its latches flipped 236 to 322 ps after their edges. The model had applied the tap of the
previous symbol at every offset, while the summer output carries the tap of the symbol before until the other half's
flip has passed through the tap switches.

Most of that transient is charge, not tap current. In the tap step deck (block simulation notes) the other half's
bank flips as in the lane, and at tap code 0 the summer output moves by -20.8 mV per unit of level 276 ps after the
clock crossing, against 7.2 mV per unit for the tap itself at code 1. The tap switch gates swing rail to rail and
couple through the switch devices onto the summer outputs, against the tap's direction. The late pairs ran the tap at
codes 0 and 1, so the charge was nearly all that the model missed.

The slicers' own evaluation is smaller. A copy of the pulse deck with both halves' slicers clocked at the worst pair's
phase and threshold codes (run by hand on that lane's tt header and cells, not kept in the project) lowered the even
half's cursor by 4.7, 6.1 and 3.7 mV/V at 0, 50 and 100 ps after its sampling instant and by 2.2 to 2.6 mV/V from 150
to 300 ps, on a cursor of 377 mV/V. The fit on the lanes gave the same, -1.8 to -3.6 mV per unit of level on the
sampled symbol from 0 to 100 ps. Added to the model's cursor, that term moved the late-side figure by 0.3 to 0.6
points (5.76 to 5.14 %, 5.33 to 4.98 % and 7.84 to 7.55 %, model on the lanes' saved waveforms), so it was not taken
into the model. The other half's clock falls near this half's sampling instant, and the release of its latches reaches
the summer output 320 to 420 ps later (up to -6.4 mV per unit of level on L(m-1) at +390 ps in the fit at 325, 275
ps). Taken from the tap step deck, that release did not lower any of the figures either, so it is not modelled.

### Fix
The block simulations run the tap step deck, which records the other half's flip on a summer loaded as in the lane at
tap codes 31 and 0. The model's eye on the lane's own symbols takes the delay at which the lane's slicers sampled.
Away from that delay each symbol's tap is the settled tap of the symbol before the previous one, plus the recorded
course times the other half's change of level, from the other half's clock crossing. The course is the code-0 charge
plus the code-31 current scaled to the lane's tap code, and it settles at the tap curve's value. The next flip, one UI
after the sampling instant, is taken the same way.

- A record from a lighter summer or at a larger overdrive put the transient too early, and the disagreement at
  325, 275 ps stayed at 28.6 % with the tap curve's path deck (bench levels, 300 mV apart) and fell only to 14.1 %
  with this deck's load at 340 mV of overdrive. At about 60 mV it fell to 6.3 % (model on the lane's saved waveforms
  of 2f03f08).
- At the sampling instant the course has settled, so the model's phase choice, the bring-up, the estimates and the
  middle eye do not change. At the worst pair every figure that the lane bench printed came out the same apart from
  scan_disagreement_early_pct (3.28 to 3.22 % on 60f9123) and the CPU times, and at the other pairs apart from the
  scan figures and the model's eye beside the scan. The pulse decks did not change.
- The deck took 8.3 s at tt inside the block simulations, beside 155 s for the four pulse decks. cpu_blocks_s went
  from 179.6 to 213.6 s at the worst pair, on a machine shared with other runs, where the unchanged offset search
  alone went from 14.8 to 20.9 s.

### The worst pair at the other corners
We ran the lane at the worst pair at the other corners on 60f9123 (`signoff sim signoff/latrel.toml lane --corner
CORNER`, slicer banks and summers extracted, 302 bits). The fix changes the model only, so the figures before and
after are the model of 2f03f08 and of 6c68916 on the same lanes' saved waveforms. Every lane decoded its 127 compared
symbols with no error.

| corner | boost, lfeq, tap codes e/o | skew pair A, B | scan disagreement before, whole (early / late) | after | middle eye |
|---|---|---|---|---|---|
| ss_cold | 0, 1, 0/0 | 450, 0 ps | 8.29 % (2.76 / 8.29 %) | 8.29 % (2.76 / 8.29 %) | 1.58 % |
| ss_hot | 0, 2, 0/0 | 75, 475 ps | 6.32 % (5.57 / 6.32 %) | 6.32 % (4.92 / 6.32 %) | 0.92 % |
| ff_cold | 1, 2, 0/0 | 475, 125 ps | 13.13 % (5.83 / 13.13 %) | 13.13 % (5.88 / 13.13 %) | 1.69 % |
| ff_hot | 0, 3, 1/1 | 475, 100 ps | 17.57 % (2.09 / 17.57 %) | 17.57 % (2.09 / 17.57 %) | 1.12 % |

At the worst pair the other half's flip reaches the summer where the lane's eye is already closed, so only the early
side moved, by under 0.7 points. The largest difference lies on the late side at every corner, at +290 to +370 ps,
where fits on the lanes' waveforms show terms of about 2 mV per unit of level on the sampled symbol and its
neighbours, as at tt. At ff_hot the late side stays at 17.57 % at +350 ps, as in the clean-clone CI run (17.6 %).
There the difference follows the other half's held decisions alone, -4.4 mV for each of its three slicers that holds
a 1 (-6.6 mV per unit of level on L(m-1)), from about 300 to 450 ps after the other half's clock falls, which is also
this half's rise.
The tap step deck shows that half's latch release on this summer at about -1.6 mV per unit of level at tap code 1, of
the other sign, and with the release taken from the deck the figure rose to 18.6 %, so the release is not modelled.
A copy of the deck with both halves as rx_half, with their demultiplexers and the divider (run by hand at ff_hot, not
kept), showed no step on the odd summer after the even clock's fall either. The cause of this term is not traced.

The 1.6 GBd lane at tt on d74725c (`signoff sim signoff/latrel.toml lane_1g6 --corner tt`, boost 0, lfeq 3, taps 0/0)
decoded its 127 symbols with no error and a smallest eye of 64.21 mV. On its waveforms the model of 6c68916 gives a
scan disagreement of 6.69 % (1.93 % early, 6.69 % late at +200 ps) and a middle eye within 0.65 %, against 6.69 %
(1.64 %) and 0.65 % with the settled tap. d74725c moves the even DAC's change in the tap step deck to 0.4 ns past the
odd clock's fall at the source, which is the same deck at 1.25 GBd and leaves the odd record clear of the change at
1.6 GBd. The tap step deck took 6.2 s in that run.

## dout pairs reached rx_logic swapped
The lane bench interleaved the two halves' dout both ways and kept the order with fewer errors, so it compared the
latches' decisions in line order, odd symbol of each pair first. rx_logic reads each pair even symbol first (its
word assembly, previous decisions and carried symbol), and its codes came from the symbol-level lane model, which
delivers that order. No bench put the transistor lane's dout in the logic's order.

Cause: clkdiv4 retimed f1 on cked for the odd load, so ld_o rose one UI before ld_e. Each output register takes its
shift register as it stood after its own half's last shift edge before the load, so odd symbol k of every word was
sampled one UI before even symbol k. With the comparison fixed to the logic's order, `signoff sim
signoff/latrel.toml lane --corner tt` on 6d57848 gave 93 decoded and 46 line symbol errors of 127, with the eyes
unchanged (smallest 82.21 mV). The digital words bench on the same divider found every one of its 22 clk156 edges
with the pair out of order.

Fix: the odd load retimes f2 on cked, so ld_o rises one UI after ld_e, still halfway between two odd shift edges,
and clk156 comes from ld_e. dout_e now changes just after the falling edge and dout_o one UI later, as the flow's
port delays already allowed, and rx_logic is unchanged. On 80f6242 the lane at tt gave 0 decoded and 0 line
errors of 127 in the logic's order (smallest eye 82.24 mV, middle eye within 0.21 %, scan 5.74 %, 8.850 pJ/bit),
and the digital bench 0 pair order errors at five corners. The lane bench now compares in the logic's order only,
and the digital bench's row demux_pair_order holds the order at every corner. Lane figures in these notes from
runs before 80f6242 count the latches' decisions in line order, which the divider change does not move.

## Dominant-tap lane
In the dominant-tap mode the BOOST register holds boost 0 with its override bit set, and rx_logic chooses lfeq and trains the tap as usual, with precoding on. The lane bench runs it with `--boost-override 0` on a longer route given by `--route SEGMENTS/COUPLED`, where the first 25 segments are coupled as in the specification's channel and the rest run with the pairs apart (channel notes, longer routes). The bench prints the trained tap over the outer cursor of each half at the lane's phase (tap_over_cursor, the smaller half), with the tap taken from the logic's code on the extracted summer_tap's tap curve and the cursor from the transistor pulse response, and the first post-cursor over the cursor before the tap (h1_over_cursor).

### Where the tap reaches half of the cursor
We first ran the model bench at tt with the boost held at 0 on routes of 25 coupled segments and 19 to 75 more apart (`lane.py model --route N/25 --boost-override 0` from a scratch configuration, main at c265824, block simulations with both drawn blocks extracted). The estimate is the model's at 2 mV rms noise and 0.02 UI rms jitter, at the worst skew pair and the phase of the least estimate.

| route (segments/coupled) | bring-up | lfeq | tap over outer cursor | first post-cursor over cursor | estimate |
|---|---|---|---|---|---|
| 44/25 | ready | 3 | 0.11 | 0.15 | 7.2e-5 |
| 50/25 | ready | 3 | 0.18 | 0.20 | 1.7e-4 |
| 56/25 | ready | 2 | 0.26 | 0.28 | 1.6e-3 |
| 63/25 | ready | 3 | 0.38 | 0.36 | 2.1e-3 |
| 69/25 | ready | 3 | 0.43 | 0.42 | 7.6e-3 |
| 72/25 | lock time-out | | | | |
| 75/25 | lock time-out | | | | |
| 100/25 | lock time-out | | | | |

The tap grows by about 0.07 of the cursor for every six segments, but the eye closes first. From 72 segments on, the logic reaches adaptation and then never locks its PRBS checker, because the interference that the first tap leaves (the second post-cursor and the slow tail that lfeq 3 only partly removes) and the crosstalk of the coupled part exceed half the level spacing. At 63 segments the peak-distortion eye at the worst pair is already -33 mV. At the setting the model finds best (boost 3 and lfeq 2) the estimate at 72 and 75 segments is 1.2 and 11 ppm, but there the boost takes the first post-cursor down again, which is why the mode holds the boost.

### Three attempts at half of the cursor
1. 63/25 on transistors, the lane_tap bench at tt (main at 9a65e6c with the bench of 99572a7, slicer banks and summers extracted, 302 bits): 0 symbol errors in 127, tap code 5 in both halves, tap 0.38 of the outer cursor, smallest eye 15.2 mV, middle-eye agreement 1.58 %, scan disagreement 4.05 % (late side), timing margins 145 ps early and 125 ps late, lfeq 3, skews 375 and 400 ps, 8.85 pJ/bit. The block simulations took 277 CPU s, the bring-ups and model 49 s and the transient 313 s.
2. 69/25 on transistors at tt, the same bench from a scratch configuration (same tree, 302 bits): one line symbol error, which the 1+D decoder turned into two decoded symbol errors (two bit errors), tap code 5, tap 0.43 of the outer cursor, smallest eye 8.1 mV, middle-eye agreement 2.37 %, scan disagreement 9.23 %, timing margins 75 ps early and 95 ps late, estimate 7.6e-3.
3. 72/25 and 75/25 on the model at tt (table above): the bring-up stops on its lock time-out, so no lane runs.

A tap of half of the outer cursor therefore lies near 73 segments, past the point where one tap at boost 0 keeps the eye open. The row lane_tap_share stays on the pending list with its best figure, 0.38 on the CI route. The lane_tap bench in CI runs the 63-segment route, the longest one of the reach table at which the bring-up with the boost held was ready at tt on the model.

### Five corners
`make lane_tap_corners` on 283b249 (lane_tap at five corners, 63/25 with the boost held at 0, slicer banks and summers extracted, 302 bits a corner). The estimate is the model's at the lane's setting, skew pair and phase, 2 mV rms and 0.02 UI rms.

| corner | lfeq | tap codes e, o | tap over outer cursor | line / decoded symbol errors | smallest eye (mV) | model agreement | scan disagreement, early / late | estimate |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 5, 5 | 0.38 | 0 / 0 | 15.2 | 1.58 % | 2.0 / 4.1 % | 2.1e-3 |
| ss_cold | 3 | 5, 6 | 0.29 | 0 / 0 | 24.3 | 0.19 % | 56.0 / 3.9 % | 6.4e-4 |
| ss_hot | 2 | 4, 5 | 0.29 | 1 / 2 | 11.3 | 0.96 % | 67.0 / 34.6 % | 2.0e-3 |
| ff_cold | 3 | 5, 5 | 0.39 | 1 / 2 | 11.7 | 2.83 % | 4.9 / 9.0 % | 4.3e-3 |
| ff_hot | 3 | 4, 4 | 0.38 | 1 / 2 | 10.1 | 3.17 % | 3.0 / 6.2 % | 4.4e-3 |

Every bring-up with the boost held was ready. Three corners lost one line symbol each, which the 1+D decoder turned into exactly two decoded errors (two bit errors), its entry and its exit. That is what the estimates of 2e-3 to 4e-3 predict for 127 symbols, about one error in four runs of this length. The slow corners carry the smallest taps, 0.29 of the cursor, because their CTLE peaks least at boost 0 and lfeq keeps more of the first post-cursor off. The scan disagreement at the slow corners is large on the early side, where the lane's eyes of 11 to 24 mV close within 80 to 105 ps, so a few mV of difference are a large share. The block simulations took 274 to 351 CPU s a corner and the transients 265 to 335 s. This sweep ran before the model's tap followed the other half's flips across the scan (the first-tap transient above), so its scan figures are those of the older model, and the sweep was not run again after that change.
