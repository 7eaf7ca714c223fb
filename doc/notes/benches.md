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
- Slicer: input and code set by alter instead of alterparam and reset, and the first clock edge 0.8 ns after the
  operating point instead of 1.6 ns. Six samples at tt and at ss_cold gave the same trim codes, residuals and raw
  offsets. 25.1 to 19.1 CPU s a sample.
- Slicer: the sparse solver instead of KLU. With alter between transients KLU crashed ngspice (malloc) on the
  stand-in deck of a slicer test. The twelve samples gave the same figures again, at 21.4 CPU s a sample, which is
  no slower than KLU within the noise of the machine (a single sample run alone took 17.2 s sparse and 19.2 s KLU).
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

After:

| bench | runs a CI | CPU s a run | CPU s a CI |
|---|---|---|---|
| digital | 5 | 199 | 995 |
| summer | 5, and 2 for the fault | 66 | 463 |
| slicer | 30 samples | 21.4 | 641 |
| timing | 2 | 193 | 385 |
| drawn bank's configuration | 1 | 241 | 241 |
| kickback | 5 | 39 | 194 |
| thr_dac | 5 | 28 | 142 |
| ctle, sr_latch, bias, rx_term, tspc_hold | as before | | 151 |
| tests | 1 | 198 | 198 |
| total | | | 3,410 (57 min) |

We aimed at 45 CPU minutes for this part and reached 57. The digital bench is now the largest part, and its time
is the models' evaluation over two 84 ns runs that compare every word.
