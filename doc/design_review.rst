Design review
=============

The plan was reviewed before design work by reading it against the requirements, working concrete cases at the
worst corner with kit figures (short operating points on nfet_01v8 and pfet_01v8, the sky130_fd_sc_hd Liberty
tables and a small linear channel and CTLE model). No circuit of the plan was simulated in that review. Every
finding below changed the plan, and no requirement was eased. A second reading of the plan and the specification
added cases S1 to S4, also without simulation. They were then checked against the circuits as built.

Each row names the run that covers it. A run marked *not built yet* is on the pending list that CI prints.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A NAND SR latch lets qb fall one gate after q rises, and the tap switch splits its current while both are
       high. Two NAND stages with 20 to 40 fF take 220 to 320 ps at ss_cold, which put the first-tap loop at 746
       to 860 ps against 720 ps. The lane's real overdrive is nearer 8 mV than 20 mV.
     - blocks clock_to_tap
     - Loop re-split from kit numbers: StrongARM 250 ps, latch 230 ps to the later of q and qb, tap and summer
       180 ps, 60 ps spare. The latch drives q and qb in one stage each and carries only the tap switch and a
       buffer.
     - sr_latch bench (StrongARM, q and qb times at 20 and 8 mV overdrive); timing bench (clock to tap
       settled within 10 % at 20 and 8 mV, with the StrongARM, q and qb times, five corners)
   * - R2
     - A 7-bit signed threshold DAC stops at 63 codes (252 mV), so the error slicer cannot reach dLev plus
       offset. dLev pins at the rail, the tap random-walks and the data thresholds sit low.
     - blocks prbs_every_corner
     - 8-bit signed DAC, LSB at most 4 mV and range at least 330 mV (raised to 420 mV by S3), INL at most 1 LSB
       over 100 codes. The code calculation uses each DAC's measured curve and refuses a rail code.
     - thr_dac bench (LSB, range, INL at five corners); codes calculation test of a rail code; logic case
       *not built yet*
   * - R3
     - On an 8 dB channel the first post-cursor is only 0.2 of the cursor, so the precoded-events row had no
       channel. A tap DAC from a fixed current falls short of 0.75 of the cursor at fast corners.
     - blocks precoded_events
     - The model scales each corner's post-cursor to 0.75, 0.85 and 1.0 of the cursor. Tap and threshold units
       track res_high_po, and code 31 is at least 0.75 of the largest outer cursor at every corner.
     - summer bench at five corners; bias bench (I·R tracking); model bench *not built yet*
   * - R4
     - At ss_cold with a low input common mode a run of outer symbols drives the CTLE source node near ground.
       The tail leaves saturation and the output common mode follows the pattern.
     - risks prbs_every_corner
     - Transmitter common mode 1.3 V, accepted range 1.25 to 1.40 V, input pair may be nfet_01v8_lvt, tail
       Vds at least Vdsat + 50 mV at 250 mV per side.
     - ctle bench DC transfer at both ends of the common-mode range (tail headroom, compression)
   * - R5
     - Residual ISI and crosstalk are as large as the eye allowance, and the eye depends on boost and aggressor
       phase, which the plan set neither of. At the highest boost the first post-cursor can go negative.
     - risks eye_height
     - Aggressors share the victim's transmit clock with a skew. Boost is restricted to settings whose first
       post-cursor is at least 0.05 of the cursor. Aim at 50 mV of eye.
     - lane bench prints the eye and the first post-cursor at five corners (at ff_cold one decision is lost to
       aggressor B's crosstalk at the bench skew, still open); kickback bench (a slicer 6 mV inside its
       threshold among four kicking slicers); skew sweep in the model *not built yet*
   * - R6
     - The codes had no slicer offsets, so a code found on a model cancels nothing in the transistor slicers.
     - risks prbs_every_corner
     - The lane bench measures every slicer's offset on the transistor slicer bank, with the CTLE in
       calibration, by a noiseless search of one decision a step, and the codes include it.
     - lane bench prints each slicer's offset and its residual at the applied code
   * - R7
     - With resistor loads and a fixed bias the summer output common mode spans 1.21 to 1.55 V over corners,
       wider than planned.
     - minor
     - Window restated as 1.20 to 1.55 V at every corner and tap code. StrongARM, threshold DAC and tap switch
       are sized for it.
     - summer bench prints the output common mode at codes 0 and 31
   * - R8
     - After reset the decoder's carried symbol is 0, the first decoded symbol is wrong and the PRBS checker can
       seed from it and never lock.
     - minor
     - The carried symbol is invalid after reset and after a change of rx_decode_en, such a word never seeds the
       checker, and the checker reseeds after a set count of errors.
     - logic bench *not built yet*
   * - R9
     - A slicer that ignores its code makes each majority a coin toss and the search ends on a non-rail code.
     - minor
     - Transition check after the search, and an unknown majority count is a failure.
     - logic bench *not built yet*
   * - R10
     - A read-modify-write of PRECODE that clears tx_precode and keeps rx_decode_en leaves decoding on with no
       precoding.
     - minor
     - rx_decode_en takes the written value AND the next tx_precode.
     - logic bench *not built yet*
   * - R11
     - The res_high_po termination spans 85 to 117 ohm over corners, outside the planned band.
     - minor
     - Band stated as the kit gives it (+17/-16 %) and carried into the model. No trim.
     - rx_term bench (differential resistance and pad capacitance at five corners)
   * - S1
     - A switch across the CTLE outputs cannot null live data during offset calibration. The loads need a switch
       near 20 ohm, and an NMOS switch at 1.25 V common mode is nearly off at 1.71 V.
     - blocks calibration with live data
     - In calibration the CTLE input pair is turned off and its current dumped into matched devices that hold the
       output common mode, and the outputs are shorted.
     - ctle bench cal_residual_mv with live outer symbols (at most one threshold LSB)
   * - S2
     - The cal switch hides CTLE offset from the zero codes, and an error slicer at +dLev only moves the lowest
       threshold by the offset's multiple.
     - risks prbs at slow corners
     - Adapt the +3 and -3 levels separately by alternating the error slicer, and derive the data thresholds
       from both.
     - logic bench case with CTLE mismatch *not built yet*
   * - S3
     - A threshold range of 330 mV leaves 6 to 30 mV above dLev, less than an ordinary untrimmed offset, so a good
       die fails calibration at a rail.
     - blocks bring-up
     - Threshold range raised to at least 420 mV at every corner, LSB still at most 4 mV.
     - thr_dac bench range figures
   * - S4
     - Boost was chosen per corner from simulation, which a chip cannot do, and no register sets it.
     - risks every lane row
     - One boost setting for every corner, written by a boost field with a reset value.
     - lane bench runs every corner at the same boost; register field in rx_logic *not built yet*

Review of the first lane
------------------------

The first lane was read in the same way: every leaf cell, the block benches, the lane bench, its notes and its
figures at five corners, then the specification and the revised plan, by hand and without simulation. Each case
below changed the plan, and none eased a requirement.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The block benches took their currents from controlled sources that copy a kit resistor, so the block rows
       never saw the bias cell or its drift over corners.
     - risks the block rows
     - Every block bench instantiates the bias cell fed by 50 uA. No controlled source stands in for an IP
       block.
     - ctle, summer, slicer, timing, thr_dac, sr_latch and kickback benches at five corners
   * - V2
     - The timing bench drove the slicing half's StrongARMs from 50 ohm sources, not from the 400 ohm summer
       output, so kickback and input settling inside the loop were missed.
     - minor
     - The slicing half hangs on its summer.
     - timing bench at ss_cold and ss_hot, 20 and 8 mV overdrive
   * - V3
     - At boost 1 and above the first post-cursor is negative at the slow corners, peaking falls by about 2 dB
       from ss_cold to ff_cold at every setting, and the lane ran boost 0 everywhere. The chip had no way to
       choose.
     - blocks prbs_every_corner
     - rx_logic chooses the boost from its own slicers, with a writable override. The model prints the eye at
       the logic's choice beside the best setting.
     - ctle bench peaking per setting at five corners; logic bench case whose best boost is not the reset
       value; model and lane benches print both eyes at five corners
   * - V4
     - With real random offsets a slicer's trial code can land within a fraction of an LSB of its flip point,
       where the first lane's offset search stopped with "decided both ways".
     - blocks the lane with mismatch
     - The offset search takes a split decision near the flip point as the flip point. The logic bench draws
       random slicer offsets of the size the slicer row sees before trim.
     - offset search in the block simulations; logic bench case with random offsets; lane at tt with two
       mismatch samples (recorded in the lane notes)
   * - V5
     - At ff_cold one decision is lost to aggressor B at its bench skew, and by superposition the eye at the
       worst skew pair may close. The fast-corner aim of 30 mV was not budgeted.
     - blocks prbs_every_corner
     - The fast corners are budgeted by peak distortion at the worst skew pair before any redesign, and the lane
       runs at that pair.
     - model bench (peak-distortion eye at the worst skew pair at five corners); lane bench at that pair
   * - V6
     - A trim switch on the line side sees 1.06 to 1.59 V a side and would cut off with the data.
     - risks term_resistance
     - Trim switches sit at the centre-tap end (PMOS with the well on the centre tap). The code is picked from a
       DC measurement at the pins, as production test would.
     - rx_term bench at five corners, trimmed, large-signal at 1.25 and 1.40 V common mode with 0.2 V a side
   * - V7
     - The lane bench could not meet its CPU aim: the lane transient alone took about 20 CPU minutes, the offset
       search 52 ns more inside the whole lane, and the model bench repeats the block simulations.
     - risks the CI time
     - The offset search moves to the smallest deck with the summers and slicer banks on their real loads, the
       lane transient uses the KLU solver, and the lane bench prints its time split.
     - lane bench time split at five corners; CI wall and CPU time in the README
   * - V8
     - The error slicer's threshold DAC needs about 10 ns to settle after a swap of 2 dLev. Swapping every word
       would force the first error bits one way and push dLev high.
     - risks the thresholds
     - The error slicer stays on one side for long blocks and the logic ignores its samples while the DAC
       settles.
     - thr_dac bench settling figure at five corners; logic bench case with the slow corner's time constant
   * - V9
     - The worst skew depends on the boost, and the boost on the skew at which the bring-up runs.
     - minor
     - The lane bench runs the bring-up at zero skew, then at the worst skew pair for the boost chosen, until the
       boost repeats, three rounds at most.
     - lane bench prints each round's skew pair and boost
   * - V10
     - The first lane sampled at the middle of the pulse response's top, 50 to 100 ps late at the fast corners,
       and the slicer's own sampling instant lies after its clock edge.
     - blocks prbs_every_corner at the fast corners
     - The model picks the phase that maximizes the smallest eye with crosstalk at the skew in use, counting the
       sampling instant measured on the transistor slicer.
     - sampling instant and aperture in the block simulations at five corners; lane phase scan and timing
       margins at five corners
   * - V11
     - The first drawn bank ran the shared clock line beside inn alone (11 fF to inn against 0.3 fF to inp) and
       drew the StrongARM without a mirror. Its extracted slicers were offset by 7 mV at code 0 and decided the
       wrong way at 8 mV overdrive in the timing bench.
     - risks the trim range and the loop figure
     - The StrongARM and the latch are drawn mirror-symmetric about the column's centre line, clk runs between
       vss shields, and inp and inn run as a pair. The drawn bank has a row on its systematic offset.
     - bank bench at five corners (offset at code 0, clock to q at ss), extracted; timing bench at ss, extracted
   * - V12
     - Magic extracts every DAC unit as a device, 1,479 devices for a bank against 267 instances on the
       schematic, which would have roughly doubled the lane's transient.
     - risks the CI time
     - The extraction's parallel devices with equal terminals and size are merged into devices with m, and
       fully shorted dummies are dropped. signoff matches the merged netlist against the schematic.
     - tests of tools/merge_devices.py; signoff pex and LVS of the merged netlist in both configurations

Review after the specification
------------------------------

The landed slice was read again after every row but one was met: the pending list, the configurations and the CI
script, the logic's flow notes and RTL, the model notes, the drawn bank's notes, the lane's figures and phase scans
from a clean-clone CI run, and the lane transient's cost against the channel's alone. The rows below are the ones
that concern the logic's timing, the CI budget, the low-frequency equalizer and the sampling phase, the lane with
mismatch, the StrongARM's trip, the first-tap loop at small overdrive, and the drawn summer with its tap DACs
(W6 and W12).

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - rx_logic missed setup by 5.58 ns at ss_100C_1v60 with the 5 % derate. The side register, the sample
       qualifiers, the level step count, a 16-bit level update and its clamp sat in one clk156 cycle, and the PRBS
       checker added a 32-bit popcount into a saturating 24-bit count in one cycle. ABC mapped both into ripple
       chains of about 0.86 ns a bit, and 624 endpoints still failed after the sixth attempt.
     - blocks flow_setup_slow
     - Counts, steps and qualifiers are registered before every add, the error counter adds a narrow count
       with a registered carry, bounds are compared beside the adds, and the slow three- and four-stack cell
       families are kept out of mapping and repair. No multicycle exception, no slower clock or library.
     - flow bench slack rows at both corners; logic bench cases and reset test; the bring-up codes at five
       corners on the same block simulations, before and after (logic notes)
   * - W2
     - CI cost 369 CPU minutes and 67 minutes on 8 cores, about three hours on a 2-core CI machine against its
       120 minutes.
     - blocks every landing on a small CI machine
     - A budget table in the bench notes, one line a bench, every part measured and cut, every row, corner,
       fault and compared symbol kept.
     - the clean-clone CI run's wall and CPU time and split in the README; pending key ci_time until both
       figures are met
   * - W7
     - The budget can't close with cuts to the lanes alone, since the flow and the block benches, the drawn bank
       and the tests already took more than 180 CPU minutes.
     - blocks W2's fix
     - Every bench was measured and cut: the block simulations and the model step, the lane transient (the
       preamble run in before the transient, the bench clocks on one grid, trapezoidal steps of up to 40 ps),
       the block benches and the drawn bank, the tests and the flow.
     - the budget table in the bench notes, before and after, with the clean-clone run
   * - W9
     - A split error counter reads and clears wrongly around a pending carry: a read returns the wrapped low
       field, a clear is followed by a late carry, a carry into an all-ones upper field wraps, and a reseed that
       waits for the registered count checks each word against stale state.
     - minor
     - ERRORS is read from a copy loaded only with no carry pending, a write cancels a pending carry,
       saturation is judged on the upper field, the checker's state advances every word and a reseed applies a
       word late.
     - logic bench cases errors_carry_cycle (a read and a clear in the carry cycle), errors_saturation (a count
       driven to saturation) and lock_with_errors (lock and relock with injected errors)
   * - W5
     - The lane bench stopped with mismatch on, because the aperture search holds its slicers 10 mV below their
       thresholds and untrimmed offsets are larger.
     - the lane is never run with mismatch
     - The aperture search first finds each of its slicers' zero codes with the inputs shorted, as calibration does,
       and runs at those codes. The offset search runs on the lane's own instance, which draws the same mismatch as
       the lane deck, so the bring-up trims the lane's own slicers.
     - blocks bench tests of the trim and of the draw check; the lane at tt with two fixed-seed mismatch samples,
       recorded outside CI: 0 symbol errors of 127 in both samples, every data slicer's planned threshold inside the
       trip read from the lane's own waveforms (lane notes)
   * - W11
     - The StrongARM trips 1 to 2 % beyond its DAC voltage (+1.0 % at tt, +2.0 % at ff_cold), while the model and the
       logic bench took v(thp) - v(thn) as the threshold.
     - risks prbs_every_corner and model_agreement at ff
     - The block simulations measure the trip against the DAC at about ±40 and ±100 codes on one slicer a half, from
       each slicer's own trip at code 0, and the model scales each DAC curve by the ratio.
     - model tests with a known ratio and a missing entry; the model bench's trip_ratio figures (slicer notes)
   * - W6
     - The drawn slicer bank nearly doubled the first-tap loop: 572.5 ps at ss_cold extracted against 291 ps on the
       schematics. The latch's inner nets carried 4 to 7 fF of wiring each, q and qb 4.9 fF between them, and the
       summer's own wiring was still an estimate.
     - blocks the 1.6 GBd mode at the slow corners
     - The loop was split by stage from the extraction and the latch redrawn in three recorded attempts (inverter
       columns with joined gates, short s and r, q and qb apart, a vss rail under the tap bus, the input and pull-up
       inverters 1.5 times wider). The summer with its tap DACs is drawn as summer_tap and extracted into every
       bench that holds it.
     - timing bench at ss_cold and ss_hot with both blocks extracted (clock_to_tap and project row loop_drawn at
       450 ps): 449.2 and 465.7 ps, so loop_drawn stays on the pending list at ss_hot with its best figure; the
       1.6 GBd lane at five corners as a recorded sweep (slicer bank layout notes, lane notes)
   * - W12
     - The summer bench steered all three tap DACs' complement currents through one shared compensation switch,
       while rx_half has three, so the gain at code 31 was not measured as built.
     - minor
     - The summer bench holds summer_tap, wired as rx_half, and reports the gain at codes 0 and 31. The row
       summer_gain judges the one farther from 0 dB.
     - summer bench gain_code0_db and gain_code31_db at five corners on the extracted summer_tap: 2.28 and 2.96 dB
       at ss_cold, the highest (summer notes)
   * - W13
     - The first-tap loop slows at small overdrive (626 ps at 0.5 mV at ss_cold on the schematics), and the drawn
       slicers trip 2.3 mV above their DAC threshold after a 0 and 0.4 to 0.6 mV below it after a 1.
     - minor at 1.25 GBd; risks the 1.6 GBd mode
     - The timing bench finds each slicer's rising and falling trip by a halving search inside its transient and
       sets the 2 and 0.5 mV decisions from them. The model counts decisions within the window where the loop
       misses one UI as tap errors (tap_unsettled_ppm).
     - timing bench clock_to_tap_2mv_ps and clock_to_tap_0p5mv_ps with both blocks extracted: 662 and 864 ps at
       ss_cold, 579 and 726 ps at ss_hot (slicer notes); model tests with known answers
   * - W3
     - The lane passed its 127 symbols at every corner while the peak-distortion eye at the worst skew pair was
       closed (-4 to -15 mV) and the error ratio estimate was 7 to 2,595 ppm. The victim's slow tail and the
       crosstalk at the worst pair exceeded half the level spacing by 2 to 8 mV.
     - the slice's worth as a product
     - A low-frequency section in the CTLE, two binary sections of 60.5 and 121 ohm with their zeros near 95 MHz,
       bypassed by lvt switches at setting 0, chosen by the logic through the 2-bit lfeq field. A scratch study
       found a second tap no better than two lfeq steps, so none is built.
     - ctle bench shelf rows at five corners; model bench der_l0 to der_l3 and der_ppm at five corners; the lane
       at five corners with the logic's lfeq and row der_lane (model notes, lane notes)
   * - W4
     - The held-eye phase rule put ff_cold on the rising edge of the pulse (2,595 ppm there, 13.3 ppm at the
       least-estimate phase). With lfeq 2 and 3 it fell on the edge at tt as well (1,460 to 12,290 ppm).
     - raises the error ratio at the fast corners
     - The lane samples at the phase of the least estimate, a coarse search then a fine one. The bring-up runs
       again with every setting sampled at its own least-estimate phase, and the lane runs the setting it chooses
       there. The lane prints the model's eye beside its own phase scan and their largest disagreement.
     - lane bench der_ppm, der_best_ppm, sampling_error_e_ps, sampling_error_o_ps at five corners, and project
       row scan_agreement (at most 20 %) at five corners; scan_disagreement, sampling_error and phase round tests.
       The scan found the bench clocks half an edge (52 ps) late and the pulse deck's summers without the slicer
       banks' wiring (the model 24 to 36 ps ahead of the lane). Both are fixed, and the disagreement fell from 21 to
       51 % to 7.1 to 9.9 % in the clean-clone CI run of c29ce1c (lane notes).
   * - W8
     - A shelf matched to the tail takes more from the first post-cursor than from the second, so at the slow
       corners lfeq can drive the first post-cursor negative, and a choice that refused a setting with the tap at
       code 0 would keep lfeq 0 there.
     - blocks W3's fix at the slow corners
     - Steps of about 0.5 dB. The logic judges lfeq by the count of outer samples inside 13/16 of their level
       alone, with no refusal, and the model prints the first post-cursor at each boost and lfeq. The boost range
       kept its four settings, because no corner needed less peaking than boost 0 once lfeq was chosen.
     - ctle bench shelf rows; model bench h1_b*_l* figures at five corners; logic-bench cases lfeq_negative_postcursor,
       lfeq_zero_best and lfeq_override
   * - W10
     - The lane rows were measured at the specification's design while the logic may choose another lfeq.
     - minor
     - The lane runs the lfeq and codes that the logic chose. Only the CTLE block rows stay at lfeq 0.
     - the lane bench prints lfeq with its figures at five corners

Review once the specification was met
-------------------------------------

With every row of the specification met, the slice was read again for what a retimer would ask next: the
dominant first tap on transistors over longer routes, the drawn front end and the faster rate at every corner.
The plan was read by hand for W14 to W18. W19 came from a lane run at another skew pair, and W20 from the
lane's dout read in the order that rx_logic reads it, and W21 from rx_logic on the lane model over skew pairs.
The rows below are the ones built so far.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W14
     - A longer route alone gives no dominant tap. With its own boost the logic takes more peaking on a longer
       route (boost 1 at 50 coupled segments and at 38 and 50 segments with 25 coupled, at tt on the model), which
       trains the tap to only 0.04 to 0.16 of the cursor.
     - blocks the dominant-tap mode
     - The dominant-tap mode holds boost 0 through the BOOST override, and the logic chooses lfeq and trains the
       tap. The lane and model benches take the route (--route) and the held boost (--boost-override), and the
       logic bench brings rx_logic up with the override held on a 38-segment route's parameters.
     - reach bench (make reach on 3cede58, model, five corners, every length both ways, boost held and the
       logic's own): the held tap reaches at most 0.38 to 0.46 of the outer cursor where the bring-up still locks,
       and the held estimate meets 1e-6 on the specification's route alone, at tt, ss_cold and ss_hot (datasheet);
       the lane_tap bench on 63 segments with 25 coupled at tt in CI (tap 0.38, 0 errors), at five corners on
       283b249 (0.29 to 0.39, one line error at three corners) and at 69 segments at tt (0.43), so the row
       lane_tap_share (at least 0.5) is on the pending list after three recorded attempts (lane notes); logic-bench
       case dominant_tap
   * - W15
     - Growing the tap DAC would pull the summer's output common mode below 1.2 V at the slow corners, because the
       compensation switches send each DAC's full code-31 current into the loads.
     - would block summer_cm
     - The tap DAC was not grown. At boost 0 on every route of the reach table code 31 covers 0.96 to 3.2 of the
       largest outer cursor, and the trained codes are 0 to 6.
     - reach bench code31_reach figures at five corners (datasheet); the summer rows unchanged in CI
   * - W16
     - On a fully coupled longer route the crosstalk grows with the coupled length while the victim is attenuated,
       so the reach would report the crosstalk's limit near 25 segments.
     - would mislabel the reach
     - Every length is built two ways, all segments coupled and 25 coupled with the rest apart. The routes bench
       prints loss, return loss and far-end crosstalk over through loss at each, and the datasheet gives the reach
       both ways. The dominant-tap lane runs the second way.
     - routes bench (make routes, channel model in ngspice ac): far-end crosstalk over through loss from -18.0 dB at
       25 segments to -11.6 dB at 50 and -2.7 dB at 100 coupled, and -17.4 to -18.3 dB with 25 coupled (channel
       notes); reach table both ways, where every fully coupled route from 63 segments on fails to lock at every
       corner
   * - W19
     - At skew pairs other than the worst one the lane at tt sampled 258 to 264 ps later, and the model's eye across
       the phase scan differed from the lane's by 29.8 and 39.5 %. The difference lay on the early side, 480 to 510
       ps before the phase, where the other half's tap switches flip and couple their gate charge onto the summer
       outputs (-20.8 mV per unit of level 276 ps after its clock edge), while the model held the settled tap at
       every offset. The slicers' own evaluation lowers the cursor by 1.0 to 1.6 % for 100 ps after the edge.
     - risks scan_agreement wherever the worst pair is not the one in use
     - The block simulations record the other half's flip on a summer loaded as in the lane, at tap codes 31 and 0,
       and the model's tap follows that course from the other half's clock edges across the scan. The lane bench
       takes a skew pair (--skews) for recorded runs.
     - lane at tt at the worst pair and at 325, 275 and 350, 225 ps before and after, slicer banks and summers
       extracted: 5.76, 29.82 and 39.49 % before, 5.76, 6.37 and 7.98 % after, middle eye within 0.14 to 0.61 %;
       the worst pair at the other corners after, 6.32 to 17.57 %, the late side at ff_hot not traced (lane notes);
       tests of the step records, the tap's course and the skew option
   * - W20
     - clkdiv4 loaded ld_o a UI before ld_e, so each dout pair arrived odd symbol first, swapped for rx_logic.
     - blocks prbs_every_corner
     - ld_o retimes f2, a UI after ld_e.
     - lane bench in the logic's order; digital bench demux_pair_order (lane notes)
   * - W21
     - A level restarting between a tight +1 level and the outer level saw equal sign-sign pulls and stayed there.
     - blocks prbs_every_corner
     - Each decision also votes toward equal outer and inner counts.
     - logic bench case restart_above_inner_level (logic notes)
