# Bench and simulator notes

## A port past the hundredth connects to the wrong net
Cause: in ngspice 45 a subcircuit with more than 100 ports connects a port whose name equals a .param (vdd, which the corner header defines) to the wrong net when the port stands past the hundredth place. The lane's supply was left floating and charged through the ESD diodes to 0.75 V, with no error.
Fix: latrel_lane takes vdd and vss first.

## Lane parsing dominates the run
Cause: ngspice's subcircuit expansion of the kit's devices grows faster than linearly (250 devices take 3 s, 1,000 take 31 s, the lane's 1,600 take 65 s), so a lane deck run once for each step of the offset search spent most of its time parsing.
Fix: the lane bench keeps one ngspice session in pipe mode, pauses the transient at each search step to move the codes, and restarts it for the lane run.

## A stop condition stays armed
Cause: after a transient pauses at `stop when time > T`, `resume` stops again at once.
Fix: the breakpoints are deleted before each new stop condition.

## Operating-point loops are slow
Cause: 256 separate operating points of the threshold DACs with the bias loop took 206 s.
Fix: one transient walks the codes, with plain pulse sources counting the code bits in 16 ns slots, in about 50 s with the
bias cell and a clocked StrongARM load. A DC sweep through B sources was faster (30 s) but put controlled sources at the
DAC's inputs.

## ngspice exits 0 after control-section failures
Cause: a failed meas, a missing vector and an invalid `let` leave the exit status at 0, and a short element line is only a warning.
Fix: every log is scanned for failure wording as well as the exit status, and expected outputs are removed before each run.

## Four lanes ran out of time in CI
Cause: the lane bench had a 40-minute limit, sized from a lane run alone. In a whole signoff run the five corner lanes share the cores with the block benches, and every lane but ss_cold hit the limit.
Fix: the lane bench's limit is 100 minutes. A lane takes about 30 minutes of one core, and the whole CI run takes about 40 minutes.

## A small residual read as a unit slip
Cause: the CTLE's calibration residual is 0.005 to 0.06 mV. signoff treats a figure that small in mV as one printed without its unit prefix, and failed the row.
Fix: the ctle bench lists cal_residual_mv under as_printed, so the figure is taken in mV as printed. The row's limit is unchanged.

## A DC sweep moves one source
Cause: the CTLE bench's transmitter is now plain sources, one for the common mode and one for half of the differential on
each side, and ngspice's DC analysis sweeps a single source.
Fix: a 2 us ramp of both half sources in a transient takes the place of the sweep. Its lag of about 0.2 mV at the output is
the same at every point, so it cancels in the compression figure (0.0093 dB with the old sweep, 0.0095 dB with the ramp at
tt).

## Stand-in threshold DAC stalled the trim search
Cause: an RC on the stand-in thr_dac's outputs made ngspice crawl while the stand-in slicer sat at its flip point, where
its decision is 20 uV wide and the threshold had become a dynamic node.
Fix: the stand-in output follows the code directly, and only the settling tests switch its RC in.

## CI took 51 minutes and 282 CPU minutes
Cause: the benches were measured one at a time at tt on one core. The digital bench took 514 s, two thirds of it in its word-margin sweep of twelve runs. The slicer bench took 64 s a mismatch sample, 27 transients of 5 ns each at a 5 ps step. The summer bench took 130 s at a 5 ps step over 128 ns. The block simulations of the model and lane benches took 225 s, of which the four pulse decks took 27 s each, and the lane transient 867 s.
Fix:
- The block simulation decks use KLU. Their waveforms agree with the default solver's within 1 uV, a pulse deck takes 19 s, and the model bench at tt went from 290 to 210 CPU seconds. KLU was slower on the small kickback deck and stopped with "out of memory" on the timing bench's ideal stand-ins, so those decks keep the default solver.
- The slicer bench reads the latch after the second decision instead of the third, at a 20 ps step. Six samples at tt take 94 s instead of 375 s. The worst residual moved by one search step at tt (2.75 to 3.25 mV) and not at ss_cold.
- The summer bench's largest step is 10 ps. At ss_cold it takes 73 s instead of 130 s, the settling figure moved from 132.1 to 132.8 ps and the tap figures by 0.01 mV at most.
- The digital bench keeps its two 84 ns runs, which compare every word. The margin sweep moved to `make margins` (benches/digital_margin.sp in a configuration under sweeps/, which CI does not run), so the bench takes 124 s.
- The lane transient runs at reltol 4e-3. Against 2e-3 at tt, the summer outputs at the clock edges moved by 1.7 mV at most (0.6 mV rms) with the same decisions, and the transient took 650 s instead of 891 s.
- A reltol of 1e-3 on the pulse decks moved their outputs by over 100 mV, so they keep 3e-4.

## Word margins of the digital slice
`make margins` at five corners on 80f6242 (schematic) gave no word errors and no pair out of order at either nominal latch
output time, and these margins in ps, the same as on the divider before it:

| corner | setup | hold |
|---|---|---|
| tt | 600 | 250 |
| ss_cold | 500 | 250 |
| ss_hot | 600 | 250 |
| ff_cold | 700 | 250 |
| ff_hot | 700 | 250 |

## The tap switch fault stopped running
Cause: the planted fault that swapped the tap switch gates patches cells/tap_switch.spice. The tap switches are now part of the drawn bank, so under the patch the bank's extraction no longer matches its schematic, and signoff gave precoded_events no value at any corner instead of simulating it. A run that gives no value is no catch.
Fix: the circuit fault on the model row moved to a block that is not drawn. tests/faults/tap_dac_msb_swapped.patch swaps the gates of the tap DAC's most significant steering pair, so the measured tap curve takes the wrong sign. On the model bench at tt it gave 68.6 % of events with more than two decoded errors against at most 5 %.

## An offset past the search range stopped the model bench
Cause: under the tap DAC fault the tap carries 16 LSB at code 0, so the error slicers see more than 32 codes of offset in calibration at ss_cold and ss_hot. The offset search raised an error there, the model bench printed nothing, and signoff counted the fault as uncaught at those corners.
Fix: a slicer whose offset leaves the search range keeps the range's end as its flip code, and the bench prints offsets_clipped, the number of such slicers. The lane bench stops when it is not 0, because the lane needs the offsets. The model bench goes on, since precoded_events and der_ppm use no offset, and under the fault it gave 68.6 % at both slow corners.

## CI took 83 minutes with the flow bench
Cause: the flow bench's rows come last in the row order, so signoff started it 23 minutes into the spec check, after
the lanes and the 30 slicer mismatch samples. It then ran 51 minutes on the two cores its flow uses, 26 minutes of
them in detailed routing, while the other six cores stood idle. The whole run took 83 minutes and 348 CPU minutes
(clean clone of 5685f59), against 34 minutes and 244 CPU minutes before the flow bench and the 1.6 GBd lane.
Fix: the flow runs to global routing on two cores as before and then gives detailed routing and the steps after
it every core (benches/flow.py). In the next clean-clone CI run (9df1295) every flow figure came out the same, the
router had the same 2,097 violations after its first optimization pass, and the flow took 32 minutes instead of 51. The whole run took
67 minutes and 369 CPU minutes.
Restructured logic arithmetic would also give the flow's repair and routing less to do.


## Cost of the block simulations and the model step
The lane bench (five corners and the 1.6 GBd run), the model bench and the planted fault on the model row each start with the same block simulations, three bring-up rounds of rx_logic on the model and the model's figures, so that work runs 16 times in every CI run. Benches share no results, so only the cost of each run can fall.

Cause: we measured one model bench run at tt on 56d70ae (`signoff sim`, 3 min 30 s wall, 339 CPU s). The bench printed 255 CPU s for the block simulations, 37 s for the bring-up and 36 s for the model. Run one at a time with the same decks (56d70ae, tt, one worker), the block simulations took these CPU seconds:

| part | CPU s |
|---|---|
| pulse decks, four boosts | 149.6 |
| aperture search, six transients | 57.5 |
| offset search | 22.9 |
| tap sweep and tap path | 19.0 |
| DAC curves | 10.1 |
| DAC settling | 7.7 |
| termination | 0.4 |
| total | 267.3 |

- Parsing is cheap with the signoff start-up file (`ng_nomodcheck`): 2.4 s of a pulse deck. Without it a plain ngspice run spends 13 s there, so scratch runs must load the same file to be compared.
- A pulse deck at boost 0 spent about 10 s on its operating point (1,570 iterations of dynamic gmin stepping after direct iteration failed) and 21 s on its transient (1,115 time points, 3,128 iterations).
- An aperture round is a 6.1 ns transient of about 6 s, with 0.75 s of operating point.
- In the model step (cProfile, 56d70ae's tt block results) the figures took 33 s. The precoded-events figure took 27 s of them, 126 runs of the burst counter on 2^21 symbols, 114 of them in the noise search. The statistical eye took 4 s and six skew sweeps 3.5 s. Compiling the burst kernels takes 3.6 s when numba's on-disk cache is missing.
- A bring-up round compiles rx_logic in 0.1 s and then runs 12,400 to 13,500 clk156 cycles in 9.4 to 10.2 CPU s of cocotb, with about 2 s more to start vvp and its Python.

Fix:
- The bring-up drives clk156 with cocotb's GPI clock instead of a Python coroutine. The same job gives the same result file except its CPU time, and a round takes 7.8 to 8.9 CPU s. In the five-corner model bench run of a4f8583 the bring-up printed 30.9 to 34.8 CPU s, against 36.5 to 39.1 s in main's runs of the same bench.
- The model makes each skew sweep once. The bring-up rounds asked for two of the four sweeps that the figures make again, which saves about 1.2 s.

In that run every block result at the five corners equals 56d70ae's, every printed figure equals main's, and the bring-up rounds on those results give the same boost, tap, threshold and zero codes, skew pairs and cycle counts as 56d70ae's logic. The block simulations printed 274 CPU s at tt, against 255 s on 56d70ae for the same decks, because their CPU time rises with the load on the machine. The whole bench took 344 CPU s at tt in that run (blocks 274, bring-up 31, model 39), so it stays well above the 180 s that CI needs.

What was tried and not kept:
- Source stepping (`gminsteps=0`) on the pulse decks took them from 149.6 to 116.9 CPU s at tt (one worker, as in the table). It moved the victim responses by 0.06 mV/V at most, the crosstalk by 0.42 mV/V and the CTLE output common mode by 0.13 mV. In a model bench run at tt the bring-up then chose other threshold codes in two rounds (one code on three slicers) and took 12,430 cycles instead of 12,422, so it was dropped. On the aperture, offset and DAC decks source stepping was slower than gmin stepping.
- A 200 ps largest step on a pulse deck cut its transient by 18 %, but moved the victim response by 0.55 mV/V, nine times the change that already moved the codes.
- A second transient in one ngspice session gave responses 55 mV/V off at boost 1, with 12 % nonlinearity. With `reset` before it, boost 1 matched its separate run to the stored rounding, but that saves only the parse less the reset, about 1.5 s a boost, and puts the four transients in series.
- Compiling rx_logic once a run saves 0.1 s a round.
- The aperture grid and rounds and the offset schedule set the sampling instant, and with it the lane's clock phase, and the offsets. The codes moved with much smaller changes than these, so they were not tried.

Left open after that first round:
- A change of 0.06 mV/V in the pulse responses moved threshold codes, so a cut in the pulse or aperture transients needs its own acceptance rule before it can pass.

### Second round, with an acceptance rule

The bring-up's sign-sign loops turn any numerical change into a one-code dither, so bit-equal codes are no longer asked for. A cut is kept only if it meets every limit below at all five corners, against the block results and bring-up codes of 56d70ae, which a4f8583 gives as well.

| quantity | largest change allowed |
|---|---|
| bring-up, last round | ready, same boost and skew pair |
| tap, threshold and zero codes | one code |
| pulse responses | 1 mV/V |
| tap curve | 0.5 mV |
| DAC curves | 0.2 mV |
| offsets | 0.5 mV |
| sampling instant and aperture | 2 ps |
| CTLE output common mode | 1 mV |
| model figures | precoded events still 0 %, eye figures 1 mV, change in der_ppm stated |

Each lever was first measured alone at tt: one deck or search per process, with the signoff start-up file and a4f8583's tt header and cells, three processes at a time. The machine ran at a load average of 9 to 17 on its 8 cores during these runs, so the same deck can take up to 50 % more CPU time in one run than in another (5.9 and 8.8 s for the DAC settling deck).

Kept:

| lever | commit | saving at tt | largest change |
|---|---|---|---|
| the precoded-events noise search draws its symbols and unit noise once and only scales the noise at each step | bd227a6 | model step 35.0 to 17.8 CPU s on a4f8583's tt block results | none, every figure equal |
| the burst kernels are compiled in every run, with no on-disk cache | bd227a6 | costs 2.2 CPU s a run | none |
| the interference distribution of the statistical eye shifts only its occupied bins | 472e031 | detector error ratio 4.3 to 2.7 CPU s | none, der_ppm equal |
| tap path deck at reltol 1e-3 instead of 1e-4 | 63da0d1 | tap path 11.9 to 7.2 CPU s | tap curve 0.042 mV (ss_hot) |

Dropped:
- Source stepping (`gminsteps=0`) on the pulse decks took a deck at boost 0 from 34.1 to 26.8 CPU s. Alone it moved the victim responses at tt by 0.05 mV/V at most (boosts 0 and 2) and the CTLE output common mode by 0.13 mV. At ff_hot, though, a change of 0.005 mV/V at boost 1 moved that boost's best sampling phase (post-cursor ratio 0.219 to 0.075), and with it eye_boost1_mv and eye_best_boost_mv by 1.6 mV.
- A 200 ps largest step saved 11 % of a pulse deck at boost 0 with a victim change of 0.55 mV/V. With source stepping the victim moved by 1.14 mV/V at boost 2 and 1.02 mV/V at boost 3. A 100 ps step gave exactly the responses of source stepping alone at boost 2, so it saves nothing.
- reltol 1e-3 and 6e-4 on the pulse decks moved the victim by 3.4 and 1.8 mV/V at boost 3.
- Skipping direct iteration as well (`noopiter`) gave source stepping's result and saved 0.7 s a deck, and `itl1=1000` gave gmin stepping's result 5 s slower.
- A pulse spacing of 16 UI, the record's own length, shortens each pulse transient from 51.3 to 46.5 ns. It kept the responses within 0.5 mV/V, but lowered every eye figure by 0.4 to 0.5 mV, and at ff_cold it moved the best phase at boost 2, which raised eye_boost2_mv by 9.8 mV.
- With source stepping and the 16 UI spacing together, the five-corner model bench run of b2c78a2 gave the tt error slicer e3 a threshold of -53 instead of 51 and swapped the ff_cold skew pair to 125 and 475 ps.
- Four halving rounds in the aperture search instead of five saved 7.9 of 53.8 CPU s. The sampling instant stayed within 0.1 ps and the aperture within 1 ps at four corners, but at ff_hot they moved by -4.4 and 2.3 ps.
- Eight fine aperture positions instead of twelve saved 7 s and widened the aperture by 3.5 ps at tt. A 50 ps largest aperture step saved nothing and moved the instant by 0.7 ps. reltol 2e-3 saved 3.8 s and moved the instant by -1.2 ps at tt. It was not run at the other corners, because the four-round search showed how much more ff_hot moves.
- A 50 ps largest step in the offset search changed the flip codes of both error slicers, took five decisions instead of two and doubled the search's CPU time.
- Sweeping the tap codes in Gray order gave the same curve in the same time (8.0 against 7.4 s).
- A 200 ps largest step on the DAC settling deck moved the time constant by 5.6 ps and saved less than the spread of two runs of the unchanged deck (5.9 and 8.8 s).
- Nothing was tried on the DAC curve deck.

Result: we ran the model bench at the five corners once more at 611c3da, which holds only the kept levers (`signoff sim`, `-j 2`, load average 12 to 17), and ran the bring-up rounds again on its block results. Every block result equals 56d70ae's except the tap curve, which moved by 0.042 mV at most. All three bring-up rounds at every corner give the same skew pairs, boosts, tap, threshold and zero codes and cycle counts as 56d70ae's, and the last one is ready. The precoded-events figure stays at 0 % at every corner, and no eye figure moved by more than 0.013 mV.

| corner | blocks, CPU s | bring-up, CPU s | model, CPU s | total, CPU s | der_ppm, 56d70ae | der_ppm, 611c3da |
|---|---|---|---|---|---|---|
| tt | 258.2 | 30.6 | 16.7 | 305.5 | 52.10 | 52.10 |
| ss_cold | 293.0 | 32.7 | 17.0 | 342.7 | 7.004 | 7.006 |
| ss_hot | 274.6 | 30.3 | 15.6 | 320.5 | 39.25 | 39.24 |
| ff_cold | 287.0 | 30.2 | 14.4 | 331.6 | 2594.9 | 2594.4 |
| ff_hot | 243.1 | 31.9 | 13.5 | 288.5 | 93.17 | 93.18 |

The model step fell from 36 to 39 CPU s to 13.5 to 17 s. The block simulations run the same decks as before apart from the tap path, so they stay near 270 CPU s, and the bench at tt stays near 300 CPU s, well above 200 s. The per-boost eye figures pick each boost's best sampling phase among nearly equal candidates, so a change far below every limit on the block results (0.005 mV/V) can move one of them by several millivolts. As long as that rule holds for the eye figures, only exact cuts can pass in the pulse and aperture decks.

## The lane transient's cost
The lane transient was the largest single item in CI. Its deck covered 146 ns (START, 32 preamble, 127 compared
and 16 drain symbols) on about 1,600 kit devices with the slicer banks extracted. The reference is the lane bench
at tt on 56d70ae (`signoff sim signoff/latrel.toml lane --corner tt`): cpu_lane_s = 978.7, with 15,922 time points.
Every change below keeps the compared symbols, the precoder state entering them and the aggressor symbols under
them.

A change is kept when the lane decodes the same symbols, every summer output at the sampling instants stays within
3 mV of the reference, every eye within 3 mV, middle_eye_error_pct within 1 point and the energy within 1 %.
Only tt has reference waveforms, so the other corners are judged by their figures.

### Levers on the tt deck
Each lever was run on a copy of the reference deck by ngspice alone (`rusage all`), while 4 to 10 other jobs shared
the 8 cores. The CPU time of one Newton iteration varied by up to 30 % between these runs, so the iteration count,
which does not depend on the load, is the measure of work. The copies ran in ngspice's default compatibility mode
and not under signoff's start-up file (ngbehavior=hsa), so each is compared with a plain run of the unchanged deck
in the same mode. The largest change is taken over the 127 compared symbols of both halves.

| run | time points | iterations | CPU s | largest change | kept |
|---|---|---|---|---|---|
| unchanged deck | 15,922 | 55,437 | 902 | | |
| 8 of the 32 preamble symbols sent | 13,819 | 48,142 | 762 | 1.09 mV | yes |
| clocks on one grid | 11,374 | 45,180 | 775 | 0.97 mV | yes |
| clocks on one grid, trap, 40 ps | 7,979 | 35,315 | 607 | 2.12 mV | yes |
| the same with trtol = 14 | 7,476 | 32,979 | 575 | 2.37 mV | no |
| the same with abstol = 1e-9 | 7,965 | 35,090 | 595 | 2.12 mV | no |
| the same with bypass = 1 | 7,967 | 35,032 | 504 | 213 mV | no |

- Preamble. The PRBS7 stream, the precoder and both aggressors start 24 symbols before the first sent symbol, and
  only the last 8 preamble symbols are sent. The cut is a multiple of 8, so every compared symbol keeps its half
  and its place in the demultiplexer's word, and latency_symbols stays 11. The first compared symbol moved by
  1.09 mV, the next four by 0.54 to 0.29 mV and the rest by under 0.3 mV (0.2 mV rms), as the victim's tail from
  the dropped symbols decays. The same deck under signoff's start-up file took 48,153 iterations and gave the same
  changes against the bench's reference. The model's pulse record is 16 UI long, so its own middle eye moves as
  well (74.80 to 74.71 mV at tt). Sending 16 symbols would leave the model unchanged but save 12.8 ns instead of
  19.2 ns. Iterations fell by 13 %.
- Clocks on one grid. Each clock's delay was written rounded to four digits, so the rising edge of ck0 lay up to
  0.05 ps from the falling edge of ck180 (0.04 ps at tt). After each such pair of breakpoints ngspice took about
  ten steps of under 1 ps, 4,813 of the 15,922 time points. Both delays are now written in whole femtoseconds from
  one rounded phase. Time points fell by 29 % and iterations by 19 %.
- Integration. Trapezoidal integration with steps of up to 40 ps took 22 % fewer iterations than gear at 20 ps on
  the deck with the clocks on one grid, and moved the summer outputs by 2.42 mV at most against it. Earlier runs
  of the tt deck of 56d70ae, before the clock change, had given only 3 % for trap and 9 % for the 40 ps step,
  because the breakpoints then set most of the steps.
- A trtol of 14 saved another 7 % of the iterations and moved the outputs by up to 1.6 mV against the run
  without it. Added to the 2.26 mV that the kept changes give at tt, that could pass 3 mV, so trtol stays at its
  default. An abstol of 1 nA saved under 1 %. Device bypass saved 17 % of the CPU time but closed every eye, with
  88 symbol errors.
- The drain stays at 16 symbols. At tt, ss_cold, ff_cold and 1.6 GBd the word that carries the last compared
  symbol is read 5.7 UI before the transient stops in the worst word alignment, so a cut of 3 symbols would save
  about 2 % and leave under 3 UI for the hot corners, which were not measured. START stays at 4 ns, in which
  div_rst_n is released at 2.1 ns and bias and common mode settle. A shorter START was not tried, and neither was
  a smaller set of saved vectors, since the deck saves only 42.

### The lane bench after the changes
We ran the lane bench at tt, ss_cold and ff_cold (`signoff sim signoff/latrel.toml lane --corner tt,ss_cold,ff_cold
-j 2`) and the 1.6 GBd bench at tt (`signoff sim signoff/latrel.toml lane_1g6 --corner tt`) on f09466d, with a load
of 11 to 17 on the 8 cores. Each decoded its 127 compared symbols with no error, at the same boost, skew pair and
taps as before. At tt the received symbols, the latency and the half are those of the reference, and the summer
outputs moved by 2.26 mV at most (0.68 mV rms). At tt the figures before are the reference's. At the other
corners they are those of the lane notes and the datasheet (extracted slicer banks, 350 bits), and the model
error before is worked out from the datasheet's middle eyes.

| figure | tt | ss_cold | ff_cold | 1.6 GBd, tt |
|---|---|---|---|---|
| eye_min_mv, before / after | 50.42 / 49.64 | 70.3 / 71.11 | 49.9 / 48.55 | 26.7 / 26.35 |
| middle eye, lane before / after | 75.03 / 75.08 | 99.6 / 100.02 | 82.7 / 82.49 | 66.2 / 65.90 |
| third eye, before / after | 55.91 / 53.82 | (none) / 92.01 | (none) / 59.19 | 35.9 / 34.26 |
| middle_eye_error_pct, before / after | 0.31 / 0.49 | 0.4 / 0.93 | 1.1 / 1.00 | 1.1 / 1.05 |
| energy_pj_per_bit, before / after | 8.854 / 8.852 | 7.38 / 7.379 | 11.2 / 11.215 | 7.29 / 7.293 |
| timing margin early / late, after (ps) | 185.2 / 361.0 | 214.4 / 376.2 | 182.2 / 352.2 | 74.3 / 294.2 |
| cpu_lane_s, before / after | 978.7 / 513.5 | 800 to 835 / 563.8 | 800 to 835 / 582.9 | 765 / 527.3 |

The lane transient now covers 127.1 ns at 1.25 GBd and the bench prints bits_simulated = 302. At tt it took
513.5 CPU s against 978.7 s for the reference under a similar load (cpu_blocks_s 271.6 against 255.4), 47 % less,
but above the 8 CPU minutes that we aimed at. The times before at the other corners come from a five-corner run
with three other benches sharing the cores, so only the tt pair compares like with like.

## Cost of the block benches, the drawn bank and the tests
The block benches, the drawn bank's configuration and the tests took about 86 CPU minutes of a CI run. We measured
every bench one corner at a time on one core with `signoff sim -j 1` (user CPU seconds), at 56d70ae and again after
each cut, at the corners of the rows that the bench feeds. Other work loaded the machine, so a time can be off by
about 10 %. With signoff's start-up file the parse is small everywhere (4 s of the digital deck, 6 s of the timing
deck, 2 s of the slicer deck). Most of a transient goes into the transistor models: in the 84 ns digital runs the
device evaluation took 72 % of the analysis and the matrix factorization 14 to 17 %, so a faster solver gains
little and the number of time points and operating points is what counts.

Before, at 56d70ae:

| bench | runs a CI | CPU s a run | CPU s a CI | where the time goes |
|---|---|---|---|---|
| digital | 5 | 217 | 1,084 | two 84 ns transients of about 4,000 points, 101 and 118 s at tt |
| summer | 5, and 2 for the tap DAC fault | 152 | 1,061 | one 128 ns transient at a 10 ps largest step |
| slicer | 30 samples | 25.1 | 752 | 27 transients of 3.4 ns, each an operating point by gmin stepping (0.27 s) and 199 points (0.55 s) |
| timing | 2 | 313 | 625 | one 15.4 ns transient of both copies at a 5 ps largest step |
| drawn bank's configuration | 1 | 563 | 563 | bank bench 100 s a corner (a 33 s decision transient and 24 offset steps of 3 s), DRC, LVS, extraction and the layout fault |
| kickback | 5 | 73 | 364 | one 8.2 ns transient at a 2 ps largest step |
| thr_dac | 5 | 61 | 303 | 4.1 us code sweep at a 200 ps largest step and a 70 ns settling run |
| ctle | 5 | 17 | 85 | |
| sr_latch | 2 | 16 | 32 | |
| bias, rx_term, tspc_hold | 5, 5, 1 | 4.3, 2.0, 2.6 | 34 | |
| tests | 1 | 277 | 277 | test_timing_bench 82 s, test_channel 22 s, 741 tests |
| total | | | 5,180 (86 min) | |

The ctle, sr_latch, bias, rx_term and tspc_hold times and the test total are from the same commit measured on main.
The fault's two summer runs are counted at the summer's mean time a run.

We kept these cuts, each measured against the run before it:

- Timing: the two copies share only ideal sources, so they now step at the same time, and the transient is 9 ns
  instead of 15.4 ns. Each copy's slicer loads got their own clock and threshold sources. 625 to 504 CPU s. The
  clock_to_tap row moved by 0.00 ps at ss_cold (573.13) and by 0.06 ps at ss_hot (516.00 to 515.94). The printed
  8 mV figure moved from 639.7 to 630.4 ps at ss_cold, because its band exit jumps with the time grid.
- Timing: largest step 7 ps instead of 5 ps. 504 to 385 CPU s. Against the first run clock_to_tap moved by
  0.63 ps at ss_cold (573.13 to 572.51) and 0.14 ps at ss_hot, and the 8 mV figure is 631.7 ps at ss_cold. The
  stand-in tests hold their 3 ps bounds.
- Kickback: largest step 5 ps instead of 2 ps. 364 to 194 CPU s. The decisions are the same at five corners, the
  kick moved by 0.13 mV at most (6.27 to 6.13 mV at ss_hot) and the input margin by 0.10 mV.
- thr_dac: code sweep at a largest step of 1 ns instead of 200 ps. 303 to 142 CPU s. LSB, range and monotonic
  figures are the same at five corners, the INL moved by 3e-5 LSB and the supply by 0.44 uA.
- Summer: the settling edges run in one 4 ns slot at code 31 from its operating point, still at 10 ps, and the
  128 ns code sweep, which reads only levels, runs at 20 ps. KLU for both. 758 to 331 CPU s at five corners. The
  tap levels moved by 0.11 mV at most, settle_ps by 0.6 ps (36.85 to 36.25 ps at ff_cold), the common-mode shift by
  0.06 mV. The tap DAC fault still fails tap_monotonic at both slow corners (-29.2 mV).
- Digital: KLU, and the latch sources moved by alter instead of alterparam and reset. 1,084 to 995 CPU s. On the
  first 24 ns of a run at tt KLU took 31 s against 41 s, and each parse that goes is about 4 s. The words and every
  clock figure are the same within 0.005 ps.
- Bank bench: the offset search moves vin by alter, starts its clock early as the slicer bench does, and uses KLU.
  A run decides all three slicers at one input, so a step at an input that an earlier slicer's search has run
  takes that run's latch levels. Every figure is the same at five corners, and the searches took 8 runs instead
  of 24. The configuration went from 563 to 241 CPU s and still catches the layout fault.
- Tests: test_timing_bench takes 48 s instead of 82 s with the shorter timing deck. Its stand-in summer no longer
  switches its capacitance at a time, so copy b's other-half summer gets a second stand-in cell. The summer and
  thr_dac stand-in tests got faster with their decks, and the bank bench got stand-in tests (6 s). The whole suite
  of 747 tests took 198 CPU s. test_channel (20 s) is unchanged.

Tried and not kept:

- Digital at reltol 2e-3: 14 % faster than KLU alone, but the clock edge figures moved by up to 10 ps and the
  clock skew by 7 ps against its 10 ps budget. Gear integration took 1,544 points where trapezoidal took 1,023 (24 ns at tt).
- Summer at 20 ps for the whole run: settle_ps went from 36.8 to 75.3 ps at ff_cold and from 39.2 to 90.6 ps at
  ff_hot. Hence the separate settling run.
- Kickback at 10 ps: 0.55 mV less kick at tt.
- Timing at 10 ps: 28 % faster than 5 ps with clock_to_tap within 0.14 ps, but the stand-in tests, whose edges are
  ideal, read q 3.3 ps late against their 3 ps bound.
- Slicer at a largest step of 100 ps: one sample's residual moved by 1.5 mV.
- noopiter on the slicer, which skips the direct Newton attempt before gmin stepping: 17 % faster with the same
  figures, but ngspice crashed with KLU on a stand-in slicer deck, and the sparse solver with noopiter was slower.
- Slicer: input and code set by alter instead of alterparam and reset, and the first clock edge 0.8 ns after the
  operating point instead of 1.6 ns. Six samples at tt and at ss_cold gave the same trim codes, residuals and raw
  offsets, at 19.1 CPU s a sample with KLU and 21.4 s with the sparse solver instead of 25.1 s. With KLU and alter
  ngspice crashed (malloc) on the stand-in deck of a slicer test, and with the sparse solver it still aborted
  (signal 6) in 2 of 12 runs of the slicer trim tests. The deck went back to alterparam and reset, which passed
  eight runs of the slicer tests in a row. A crash in one of the 30 sample runs would void a CI run.

After:

| bench | runs a CI | CPU s a run | CPU s a CI |
|---|---|---|---|
| digital | 5 | 199 | 995 |
| summer | 5, and 2 for the fault | 66 | 463 |
| slicer | 30 samples | 25.1 | 752 |
| timing | 2 | 193 | 385 |
| drawn bank's configuration | 1 | 241 | 241 |
| kickback | 5 | 39 | 194 |
| thr_dac | 5 | 28 | 142 |
| ctle, sr_latch, bias, rx_term, tspc_hold | as before | | 151 |
| tests | 1 | 198 | 198 |
| total | | | 3,521 (59 min) |

We aimed at 45 CPU minutes for this part and reached 59. The digital bench is now the largest part, and its time
is the models' evaluation over two 84 ns runs that compare every word.

## CI budget
CI must fit 180 CPU minutes, so that a 2-core machine finishes inside its 120 minutes, and aims at 30 minutes on
8 cores. The table has one line a bench. "Before" is measured on 56d70ae, one bench at a time at one corner and
multiplied by its runs (the flow from the clean-clone CI of 9df1295). "After" is the clean-clone CI run of 78930ed,
the CPU time of every process sampled once a second and summed by run folder. The budget column is each line's
share of 180 CPU minutes, which a new mode or drawn block must take its cost from. CPU times rise by 10 to 30 % when
every core is busy, so a line measured alone reads low.

| bench | runs a CI | before, CPU min | after, CPU min | with lfeq, CPU min | c29ce1c, CPU min | b3a5b10, CPU min | budget, CPU min |
|---|---|---|---|---|---|---|---|
| lane, five corners | 5 | 109 | 74.0 | 82.6 | 56.3 | 63.6 | 50 |
| lane_1g6 | 1 | 18 | 14.1 | 15.4 | 10.8 | 11.8 | 10 |
| lane_tap | 1 | | | | | 11.6 (clean-clone CI of 78c7f40) | 10 |
| model | 5 | 30 | 28.5 | 40.8 | 25.7 | 30.4 | 17 |
| model under tap_dac_msb_swapped | 5 | 30 | 32.6 | 41.2 | 30.9 | 24.7 | 17 |
| flow | 1 | 87 | 57.9 | 54.5 | 29.0 | 25.7 | 25 |
| digital | 5 | 18 | 16.5 | 18.9 | 6.6 | 7.3 | 8 |
| slicer | 30 samples | 13 | 13.3 | 10.7 | 6.5 | 7.3 | 9 |
| timing | 2 | 10 | 6.8 | 6.2 | 2.8 | 10.3 | 6 |
| summer, and under tap_dac_unit_count | 5 and 2 | 18 | 7.3 | 6.4 | 3.1 | 4.0 | 6 |
| kickback | 5 | 6 | 3.0 | 4.0 | 1.3 | 1.4 | 3 |
| thr_dac | 5 | 5 | 2.9 | 2.7 | 1.8 | 1.4 | 3 |
| ctle, sr_latch, bias, rx_term, tspc_hold | 5, 2, 5, 5, 1 | 2.5 | 2.1 | 2.2 | 1.3 | 3.9 | 2 |
| rtl, and under tap_sign_current_decision | 2 | 4.7 | 6.9 | 12.6 | 5.5 | 4.9 | 4 |
| burst | 1 | 0.2 | 0.2 | 0.2 | under 0.1 | under 0.1 | 0.2 |
| drawn bank's configuration | 1 | 9.4 | 4.3 | 4.1 | 1.8 | 2.8, with summer_tap's | 4 |
| tests | 1 | 4.6 | 3.4 | 4.4 | 14.6 with set-up and signoff | 15.3 with set-up and signoff | 3 |
| set-up, extraction, signoff itself | 1 | 2 | 2.5 | 6.1 (the rest of the run) | (in the line above) | (in the line above) | 2.8 |
| total |  | 368 (369 in the CI of 9df1295) | 279 (user and system time of the whole run) | 313 (user and system time of the whole run) | 206 (user and system time of the whole run) | 226 (user and system time of the whole run) | 180 |

The dominant-tap lane (lane_tap, the lane bench at tt on the 63-segment route with the boost held) took 10.7 CPU
minutes in its first run (277 CPU s of block simulations, 49 s of bring-ups and model, 313 s of transient, lane notes),
about as much as a lane on the specification's channel, and 11.6 CPU minutes in the clean-clone CI run of 78c7f40 (289 CPU s of block simulations, 58 s of bring-ups and model, 346 s of transient). Its 10 CPU minutes come from the flow (30 to 25), digital
(12 to 8) and slicer (10 to 9) lines, which ran below their budgets in the four runs measured before it.

The "with lfeq" column is the clean-clone CI run of 29f2db3 (54 min 42 s of wall time, 18,780 CPU s), split the same
way. It carries the lfeq choice in every bring-up, the model's estimates at every lfeq, the least-estimate phase search,
the trip search and the trimmed aperture slicers. The run of 1e88ada before the clock fix, with the same benches, took
51 min 46 s and 17,043 CPU s (lanes 78.4, model 32.9 and its fault 35.4 CPU minutes), so the split moves by up to
a quarter from run to run on a shared machine. Against 78930ed the mode costs about 35 CPU minutes: the lanes and
model benches with their fault about 30, and the logic bench, whose 21 cases each bring up the lfeq choice, about 6.

The c29ce1c column is the clean-clone CI run of that commit (34 min 13 s of wall time, 12,354 CPU s), split the same
way. It carries the pulse decks with both slicer banks as the summers' load (about twice
the CPU time of a deck before), the offset search on the lane's own instance (about twice its CPU time), and the
phase round with every setting at its own least-estimate phase. The run of 2d3ec11 after it, which adds one test, took 30 min 46 s and 11,531 CPU s with the same figures (lanes 53.0, model 26.2 and its fault 26.8, flow 26.8 CPU minutes). The run of 8b7556a before it, which differed
only by the full-grid estimates that the phase round has since dropped, took 30 min 29 s and 11,355 CPU s (lanes
49.0, model 25.6 and its fault 26.5, flow 28.1 CPU minutes). CPU times on this machine moved by up to 75 % from
run to run with nothing else running: the tt lane transient's deck took 157 CPU s in one run and 274 s in a run of
the same deck an hour later, and a pulse deck 17 and 23 s. Both runs took about two thirds of the CPU time of the
run of 29f2db3, which ran on the same benches with fewer of the changes above, so the column does not compare one
for one with the columns before it.

The b3a5b10 column is the clean-clone CI run of that commit (34 min 24 s of wall time, 13,560 CPU s), split the same
way (215 of the 226 minutes sampled). It carries both drawn blocks: summer_tap extracted in every bench that holds a
summer, the redrawn latch, and the timing bench's halving search for the slicers' trips, whose transient covers 23
clock edges instead of 9 so that it can set the 2 and 0.5 mV decisions (timing line 2.8 to 10.3 CPU minutes). The CTLE
bench now holds its summers with their tap DACs (1.3 to 3.9 for its line). summer_tap's own configuration took
0.4 CPU minutes. The lanes took 63.6 CPU minutes against 53.0 in the run of 2d3ec11, with block simulations of
325 CPU s at tt against about 270 s. We did not measure how much of that is the drawn summer's larger netlist and
how much the machine's spread.

The clean-clone CI run of 08814d0 after it, which differs only in documents and gave the same lane and timing
figures, took 23 min 29 s and 148 CPU minutes (8,855 CPU s): lanes 37.8, lane_1g6 6.9, model 18.6 and its fault 19.6,
flow 19.9, timing 5.3, slicer 4.8, digital 3.7, tests with set-up and signoff 10.0 CPU minutes (139 of the 148
sampled). The run of d70d0b5 after that, again with the same figures, took 24 min 52 s and 159 CPU minutes (lanes
42.8, lane_1g6 7.6, model 19.6 and its fault 18.8, flow 21.5, timing 6.8). Every line of the two later runs was
about a third below that of b3a5b10, so the runs show the machine's spread, not a cut, and the 180 CPU minutes are
not shown to hold.

The trip search and the aperture trim of the block simulations (review rows W5 and W11) came after that run and add
to the lane, lane_1g6, model and fault lines, whose block simulations run 16 times a CI run. Run alone on fce3095's
decks, the trip search took 41 CPU s at tt, 47 s at ff_cold and 31 s at ff_hot, and the trim takes two short transients
of about 2 CPU s each without mismatch. That is about 45 CPU s a run and 12 CPU minutes a CI run, three times the
15 CPU s a run that we aimed at. In the nominal tt lane of 569efad the block simulations printed 269 CPU s, against
254 s in the CI lane of fce3095, which shared a busier machine. Nearly all of it is the 32 held clock cycles of the trip search's two transients (eight and
seven halvings, two cycles each) on four slicers, each with its own threshold DAC. The timing line is unchanged.

The run of 78930ed took 52 min 15 s of wall time and 16,719 CPU s. A scratch flow run outside CI shared the
machine for its first 8 minutes (about 38 CPU minutes that are not in the total), so its wall time reads somewhat
long. The spec check took 42.5 minutes, the faults 8.5 minutes after it, and the tests and the drawn bank's
configuration ran beside the spec check. The flow bench started about 22 minutes in, because signoff starts runs
in row order and the flow's rows come last, and took 22 minutes (1,343 s wall, 3,520 s CPU).

Cuts made, each measured alone and kept only with the same decisions and figures within the tolerance that its
section above states:

- block simulations and the model step: the bring-up's clock driven by the simulator, each skew sweep made once,
  the noise search's draws made once, the tap path at reltol 1e-3 (about 25 CPU s a run, 16 runs);
- lane transient: 8 sent preamble symbols after a 24-symbol run-in, the bench clocks on one grid, trapezoidal steps
  of up to 40 ps (979 to 514 CPU s at tt);
- block benches: shorter or coarser transients where the figures held, alter in place of a new parse, KLU where it
  was faster and stable;
- flow: the pipelined logic with fewer repair buffers (15,066 to 13,270 cells) and global routing that leaves more
  of met1 to pin access (84 to 58 CPU minutes, logic flow notes).

The lfeq settings add about 8 CPU minutes to a CI, measured at tt: the ac deck of the block simulations takes
about 4 CPU s and the model step about 12 CPU s more in each of the 16 runs, and the least-estimate phase search
about 30 to 36 CPU s in each of the six lane runs, with one more bring-up round there (about 14 CPU s, model
notes).

What is still over its budget, and why:

- The block simulations cost 4 to 5 CPU minutes a run and run 16 times (five lanes, the 1.6 GBd lane, the model
  bench and its fault). The pulse decks are half of it since they carry the slicer banks. Every solver change tried
  on the pulse, aperture and offset decks moved bring-up codes or model eyes beyond the acceptance rule, so they stay
  as they are. A second transient in the same ngspice session as the first (boost 1 after boost 0, by alter) spent
  as many iterations on its operating point as a new run, so the four boosts stay four decks.
- The lane transient is 3 to 6 CPU minutes a corner on about 1,600 kit devices, most of it in the transistor
  models.
- The flow's detailed routing takes about two thirds of the flow bench. Cell padding and the placement settings
  were not tried.

The clean-clone CI run of 3b71630 took 54 min 38 s of wall time and 383 CPU minutes (22,637 s user and 320 s system
time), not split by bench. It adds the logic bench's case restart_above_inner_level (about 12 CPU s a run, two runs a
CI, from the rtl line) and the digital bench's pair order count, which reads the same runs. Every part it printed ran
slower than before: the lanes' block simulations took 513 to 637 CPU s (260 to 290 s in the run of 120285e), their
transients 449 to 487 s (about 330 s), the flow 2,838 CPU s, the logic bench 362 s and the tests 1,058 s of wall time
beside signoff (487 s alone the same day). The tt lane of 6d57848 run alone that day took 273 s of block simulations
and 308 s of transient, so most of the rise is the machine under full load, which we did not measure further.

## The timing bench stops at tt
Cause: at tt the other half's summer output still moves by about 5 % of its step between 1.3 and 1.5 ns after each clock edge (0.256 against 0.242 V at the first edge), past the bench's 2 % drift check, so the bench prints no figures. The CTLE cell from before the low-frequency equalizer gives the same stop in a scratch copy of the tt deck. clock_to_tap is judged at ss_cold and ss_hot only, where the bench runs through (572.5 and 515.8 ps).
Not fixed: the check stays as it is, and the bench is run at the corners of its row.

## Summers through summer_tap
Every bench that holds a summer now holds it through summer_tap, the cell with one half's summer, its three tap DACs and their three compensation switches, as rx_half holds them. That covers the lane, model and lane_1g6 benches through rx_half, the pulse, lfeq, tap sweep and tap path decks of the block simulations, and the summer, timing, kickback and ctle benches. summer_tap is listed as a leaf cell beside slicer_bank, so it will come from its extraction once it is drawn. The wire estimates on summer outputs are gone, because that extraction will carry the wiring: 20 fF on each output in the summer and kickback benches, and on both summers of each timing copy. The lfeq deck and the ctle bench keep their 50 fF on each summer output, since it stands for the slicer banks, which those decks leave out.

We ran the model bench at tt before (4eaa268) and after (6e108a7), slicer banks extracted:

- The pulse responses, the tap curve, the offsets, the trip ratios, the aperture and the sampling instant are the same to the last printed digit, since the circuit is the same.
- The lfeq deck's summers gained their tap DACs at code 0, which moved the lfeq ratios by 0.003 dB at most.
- Of the 84 printed figures 54 are unchanged. der_ppm moved from 4.494e-05 to 4.515e-05 ppm, eye_min_mv from 15.62 to 15.58 mV, eye_held_mv from 7.674 to 7.625 mV and der_l1_ppm by 1.2 %, the largest move. Every choice (boost, lfeq, skew pairs, phase) is the same.
- The bench took 367 CPU s before and 337 s after. Other work shared the machine.

The kickback bench's kick grew by about a fifth without the wire estimate (4eaa268 against 6e108a7), and every decision stays right:

| corner | kick_mv before | kick_mv after | margin_mv after |
|---|---|---|---|
| tt | 7.61 | 9.28 | -6.80 |
| ss_cold | 7.08 | 8.89 | -6.36 |
| ss_hot | 6.13 | 7.51 | -6.92 |
| ff_cold | 8.76 | 10.75 | -6.79 |
| ff_hot | 8.48 | 10.20 | -7.27 |

The ctle bench at tt moved by 0.005 dB in peaking and 0.002 dB in the shelves. The summer bench's figures are in the summer notes.

## Timing bench without the summer wire estimates
The timing bench's summers were already wired as summer_tap, so the only change to its circuit is the 20 fF gone from each summer output. We ran it before (4eaa268) and after (e565ecb), slicer banks extracted:

| figure | ss_cold before | ss_cold after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| clock_to_tap_ps | 572.5 | 600.1 | 515.8 | 604.6 |
| sa_ps | 144.9 | 145.2 | 168.8 | 169.2 |
| later of q and qb (ps) | 448.2 | 448.3 | 453.1 | 453.6 |
| clock_to_tap_8mv_ps | 631.6 | 663.3 | 566.0 | 650.2 |

The StrongARM and the latch are within 0.5 ps, and all of the change is in the settling of the other half's summer after the later latch output, which went from 124 to 152 ps at ss_cold and from 63 to 151 ps at ss_hot. We wrote out copy a's other-half summer output at ss_hot from both decks. Without the 20 fF the 20 mV steps overshoot by 9.8 and 11.3 % of the step instead of 6.3 and 7.8 %, so the rising step leaves the 10 % band only after its overshoot, 595 ps after the clock edge against 511 ps. This is the band-edge jump of the summer notes. clock_to_tap stays within its 720 ps row. The bench still stops at tt on its drift check, as before.

The bench now prints the loop at 20 mV in three parts: clock_to_latch_ps (clock edge to the later of q and qb), latch_ps (StrongARM edge to the later of q and qb) and settle_ps (later of q and qb to the summer settled within 10 %), each the worst over the decisions. The three are worst cases of their own, so they need not add up to clock_to_tap_ps.

## Timing bench at 2 and 0.5 mV
The decisions at 2 and 0.5 mV are set from each copy's own trips, which a halving search finds in the same transient (slicer notes). The transient pauses before each edge from the fifth on, which the batch runner accepts as one 'simulation interrupted' for each stop condition met. We ran the bench of 6e108a7, slicer banks extracted:

| figure | ss_cold | ss_hot |
|---|---|---|
| clock_to_tap_ps | 600.1 | 604.6 |
| clock_to_latch_ps | 448.3 | 453.6 |
| latch_ps | 304.5 | 286.2 |
| settle_ps | 152.3 | 151.3 |
| clock_to_tap_8mv_ps | 665.5 | 652.0 |
| clock_to_tap_2mv_ps | 799.3 | 732.0 |
| clock_to_tap_0p5mv_ps | 953.8 | 834.1 |
| sa_2mv_ps, sa_0p5mv_ps | 177.0, 188.0 | 201.5, 210.4 |
| later of q_ps and qb_ps at 2 and 0.5 mV | 648.2, 812.6 | 577.3, 673.2 |
| overdrive reached at 2 and 0.5 mV (mV) | 1.90, 0.43 | 1.74, 0.35 |

The 20 mV figures are those of the run without the search, and the 8 mV figure moved by 2 ps (663.3 to 665.5 ps at ss_cold, 650.2 to 652.0 ps at ss_hot). At 0.5 mV the loop takes 954 ps at ss_cold, beyond the 800 ps UI, against 626 ps on the schematic bank (design review, row W13).

The search costs a longer transient, 39.5 ns against 9 ns. CPU seconds (user and system) of one run, measured with other work on the machine:

| deck | ss_cold | ss_hot |
|---|---|---|
| 4eaa268 | 79 | 106 |
| e565ecb, without the wire estimates | 86 | 104 |
| 6e108a7, with the search | 264 | 212 |

The timing bench's stand-in tests take 203 s instead of 77 s.

## The model bench stopped in the tap step deck under a fault
Cause: the tap step deck that the block simulations gained for the lane's phase scan flips the other half's bank with about 60 mV of overdrive and checks that its slicer went from the bottom level to the top. Under tests/faults/tap_dac_msb_swapped.patch the swapped steering pair puts a large tap current on the summer, the slicer never flips, and the deck stops the bench. In the clean-clone CI run of 78c7f40 the model bench under that fault therefore printed no precoded_events at any corner, and signoff's fault check failed for want of a value.

Fix: the deck only serves the comparison with the lane's phase scan, so the model, reach and bathtub benches leave it out (`run_blocks(..., tap_step=False)`), and the lane benches keep it. The fault's model runs then gave 68.6 to 68.9 % of events over two decoded errors at the five corners, and the clean-clone CI run of de90035 caught all three faults. The lane bench under the same fault would still stop in the deck, which is a failure of the lane as it should be. Leaving the deck out of the five model runs and their five fault runs also saves about 1.4 CPU minutes a CI run.

The clean-clone CI run of de90035, with the dominant-tap lane and this change, took 29 min 20 s of wall time and 193 CPU minutes (11,575 s), on a machine with nothing else running, and the run of 120285e, whose reach bench takes its route figures from latrel/channel.py, 29 min 0 s and 194 CPU minutes (11,655 s). It was not split by bench. The dominant-tap lane took 11.4 CPU minutes there (261 s of block simulations, 65 s of bring-ups and model, 326 s of transient).
