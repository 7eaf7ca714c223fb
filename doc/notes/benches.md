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
`make margins` at five corners (schematic) gave no word errors at either nominal latch output time, and these margins in ps:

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
