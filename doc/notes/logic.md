# Logic notes

## Pipelined arithmetic
Every register-to-register path of rx_logic must fit one clk156 cycle at ss_100C_1v60 with the 5 % derate. At that corner Yosys's ABC pass turns any add that shares its inputs with other arithmetic into a ripple chain of 0.4 to 0.9 ns a bit, so each cycle now holds at most one add of up to about 14 bits, and no sample logic sits in front of an adder.

- The adaptation counts its samples (each level's step, already scaled for coarse or fine, the sign product, valid and intruding counts) and registers them, gated by the enables of that cycle. The level, tap, correlation and boost-figure sums add the registered step a cycle later.
- A level stays within codes 1 and 254 and moves at most one code a cycle, and the tap sum stays within 0 and 31 codes and moves at most a quarter code. So each clamp bound is a short compare of a few upper or lower bits of the old value with a bound that depends on the step alone, taken beside the add. The upper bits of each sum pick their value plus or minus one, made ahead, by the carry or borrow of the low bits. The tap hysteresis compares against {tap, 96} and {tap - 1, 32}, which needs no adder.
- The threshold pipeline holds one add of at most about 12 bits a stage. The level step h = (683 (L + M) + 2048) / 4096 is taken as 8 x 85 (L + M) + 3 (L + M) + 2048 over four stages, with 85 (L + M) summed in two halves and the carry of the low 12 bits added in the last. The eye centre is the difference of the integer codes plus the borrow of the six fraction bits.
- The calibration engines register the count of ones of each cycle in place of the samples, so their vote sums keep their timing.
- The sequencer registers the boost figure and the end of its count, and compares the settling window a cycle ahead.
- The PRBS checker counts each word's errors in groups of eight as the word arrives, sums the groups in the next cycle and judges the word when the next one arrives (below).

| path | latency added | note |
|---|---|---|
| level and tap updates | 1 cycle | step registered before the add |
| error slicer code from the levels | 1 cycle | the level update's cycle only |
| middle data threshold | 1 cycle | the level update's cycle only |
| outer data thresholds | 4 cycles | level update and three more stages for h |
| error slicer code while counting the boost figure | 2 cycles | levels are frozen while it counts |
| correlation and boost-figure counts | 1 cycle | |
| boost choice | 2 cycles | counts a cycle later, then the figure summed |
| lfeq choice | 2 cycles | as the boost choice, on the same figure registers |
| settling check of the adaptation | compares codes a cycle old | |
| offset calibration | none | |
| PRBS judgement of a word | 1 cycle | a reseed takes its seed from the next word |
| ERRORS | 2 cycles, 3 while a carry is pending | the judgement's cycle and the copy's |

The loops stay as they were. A level moves by at most 3/64 of a code for each fine sample and 3/16 of a code a cycle, and takes hundreds of cycles to settle, while its loop through the code registers, the DAC and the slicer samples was already about seven cycles long. One more cycle lets a sign-sign level overshoot by one more update, at most 3/16 of a code, inside the code's rounding. The tap moves by at most 1/16 of a code a cycle against its 3/4-code hysteresis. The outer thresholds are not inside a loop. They follow the levels a few cycles later, and the levels move by less than a code in that time. The boost and adaptation steps each end a cycle or two later, which shifts the lane's pattern and noise against the steps, so a code that sits on a rounding point can come out one code apart.

That is what the bring-up shows. On the model with one saved set of block simulations for each of the five corners, through the lane bench's three bring-up rounds, the zero codes are the same as with the single-cycle logic everywhere, and ss_hot's last round is the same in every code. In the last round tt and ff_cold differ by one tap code and by one code on some thresholds, and ss_cold picks another sampling phase (475 and 100 ps instead of 750 and 450 ps) with thresholds one code apart. At ff_hot the last round chooses boost 1 instead of 0, with tap 0 instead of 2 and 3: there the single-cycle logic refused settings 1 to 3 because a tap rested on code 0 with a negative correlation, a near tie that the pipelined logic no longer meets, and its figures were 68 and 57 for settings 0 and 1. Earlier rounds also differ, among them the boost at ss_cold's second round and at ff_hot's first two. The lanes therefore must be run again with the pipelined logic.

## Low-frequency equalizer choice
The CTLE's lfeq field is chosen after the boost. At the chosen boost the sequencer runs adaptation at lfeq 0 to 3 in turn, each from cleared levels and tap with 768 coarse and 768 fine cycles, and then counts 1024 outer samples a half with the error slicer at 13/16 of its level, as for the boost figure. The setting with the fewest samples inside is kept, and a tie goes to the lower setting. A setting that meets a rail is marked and skipped, and if all four do, the first rail is the fail cause. The lfeq time-out is 24,576 cycles, as for the boost.

The lfeq choice has no refusal at tap code 0. The shelf takes about 1.6 times as much off the first post-cursor as off the second, so at the slow corners, where boost 0 leaves only a few mV of first post-cursor, the setting that cuts the tail enough also makes the first post-cursor slightly negative and leaves the tap at code 0 with a negative correlation. The boost choice's refusal would therefore keep lfeq 0 there. A scratch build that correlated and refused during the lfeq choice as well did exactly that on the logic bench's negative post-cursor case (lfeq 0, 4.15 % of outer samples inside against 1.42 % at lfeq 3), and the case failed. The boost choice runs at the reset value of lfeq (LFEQ_RESET, 0) or at the written override.

The lfeq figures are read through FIGURES, 16 bits a setting as the boost figures, while LFEQ bit 3 selects their page. The lane's setting in use is read back in LFEQ only, not in CODES_TAP.

Each setting takes about 2,700 cycles, so the choice adds about 10,900 cycles (70 us) to a bring-up. The precoded tt case went from 12,958 cycles to 23,869, and the logic bench from 205 to 328 CPU seconds (logic bench on the model, clean-clone CI run of 78930ed against the run with the lfeq choice). The figure pipeline is shared with the boost choice, so no path gets longer. The new state is numbered 7, after fail, so the other states keep their codes.

The logic bench judges lfeq by the same figure, worked out from the case's own pulses with the matching tap, each level at the median of its outer samples, random aggressors and the case's noise. A choice passes when its expected count lies within three square-root spreads of the best one's, plus 8 samples for the tap's dither. One setting measured twice reads differently: boost 2 at lfeq 0 of the undershoot case counted 20 in the boost choice and 39 in the lfeq choice, and the figures of the over-equalized case were 25, 7, 26 and 24 for lfeq 0 to 3, whose expected counts (5.5 to 4.0) lie within 1.5 samples of each other. The logic counts run above the expected ones (39 to 127 against 4 to 71 on the undershoot case, 110 to 37 against 85 to 29 on the negative post-cursor case) but rank the settings alike. The case files derive lfeq 1 to 3 from lfeq 0 with a first-order shelf whose zero matches the tail: each step takes 7 % of boost 0's second post-cursor off the second post-cursor and an exponential falling by 1.6 a UI after it, and 1.6 times that off the first post-cursor.

## Read mux missed setup with the lfeq figures at their own address
Cause: the first build read the lfeq figures at address 0xF, one byte a setting, and the lane's lfeq in CODES_TAP. The flow bench then missed setup at ss_100C_1v60 by 0.065 ns, and its four worst paths ran from reg_addr to read_data bits 26, 21, 9 and 13, each a bit to which the new word added a term (before the change the worst was 0.13 ns on the same kind of path, clean-clone CI run of 78930ed). The path is 3.0 ns of input delay, the address decode and its buffer tree, and an AND-OR of every word that drives the bit, and each word added to a bit lengthens that AND-OR.
Fix: the lfeq figures share the FIGURES words under a page bit in LFEQ, so the page mux sits behind registers, and CODES_TAP stays as it was. The new LFEQ word adds one term to bits 0 to 5 alone. The flow bench then met setup at the slow corner by 0.11 ns (read_data bit 17 from reg_addr, then bits 9, 28 and 29 at 0.18 to 0.19 ns), with hold 0.30 ns there and 1.28 and 0.11 ns at the fast corner, 14,093 cells and no route or antenna violation.

## Split error counter
The error count is a low byte and an upper 16-bit field. A judged word's errors are added to the low byte, and its carry is added to the upper field in the next cycle. ERRORS reads a copy that loads only while no carry is pending, so a read never shows the low byte wrapped (250 plus 6 reads 250 and then 256, never 0). A write to ERRORS clears both fields and the pending carry, so no carry lands after a clear. A carry into an all-ones upper field sets the low byte to all ones instead, which holds the count at 0xffffff.

The checker's state advances with every word as the word arrives, without waiting for the word's sum. A word that asks for a reseed is judged as the next word arrives, so the seed is taken from that next word, and that word, which was compared with the state the reseed replaces, is not judged. Lock then needs eight error-free words after the seed, as before. The logic bench injects errors into the decided levels without precoding, where each injected symbol is one bit error, to check the carry cycle, saturation (on an upper field deposited at all ones) and relock.

## Boost chosen by the second post-cursor correlation
Cause: the first boost figure was the sign-sign correlation of the error with the decision two symbols back, summed over both halves. On precoded PRBS7 only about 32 outer symbols of each sign come round in each 127-symbol period, and the precoder's start state changes which neighbours they have, so the correlation followed the pattern more than the channel. Over six seeds of the tt case the figure at boost 1 ranged from 410 to 1191 of 4096, and at ff one seed in six chose boost 3 (peak-distortion eye -15 mV against 12 mV at boost 2) and took 2 errors after lock.
Fix: the figure is now a count of outer samples that fall inside the eye. After adaptation at each setting the error slicer is moved into the eye by a fraction of its level and the outer samples beyond it are counted, 1024 of them a half. At 1/8 of the level the ss case (boost 3 best by 47 mV of peak-distortion eye) still chose boost 2 in one seed of six, at 1/16 in three, and at 1/4 the best settings counted 0 and the tie went to the lower boost. At 3/16 all 24 runs (tt, ff and ss cases, 6 precoded seeds each, and 3 unprecoded seeds of ff and ss) chose the boost with the largest peak-distortion eye, with the best count at 1 to 39 against at least 31 for the next.

## Tap code toggling
Cause: the sign-sign tap sum rounds to the tap code, so a first post-cursor between two codes moved the tap every few symbols once the sum sat on the rounding point.
Fix: the code follows the sum with 3/4 of a code of hysteresis.

## Outer thresholds off by up to two steps
Cause: the levels are found on the error slicer's DAC and the outer data thresholds are placed in codes on their own DACs. The case files carry steps of 3.60 to 3.69 mV, so 2/3 of a 44-code level is 2.8 mV short on a 3.60 mV DAC, and rounding of the level and the threshold and a level median one code off the cursor add to it. Over the seven bring-up cases of the logic bench the largest miss is 7.2 mV (slicer e2 of the slicer-offset case, outer cursor 163 mV), and an earlier build of the threshold arithmetic missed by 7.9 mV in the ff case.
Fix: not fixed in the logic, which has no way to measure a data DAC's step. The logic bench holds the outer thresholds to three steps of 2/3 of the cursor and the middle one to two steps of the eye centre, where the largest miss is 3.7 mV.

## Icarus ran the bring-up at 1.25 ms a cycle
Cause: Icarus reruns a whole always_comb block whenever any bit of a packed array it reads changes, and the bench read twelve code ports a cycle. A bring-up of 17,600 cycles took 22 s of one core.
Fix: the per-sample logic is in continuous assignments, the calibration engines take their samples only while calibrating, and the lane codes come from one output register that the bench reads once a cycle. A bring-up of about 13,000 cycles now takes 7 to 12 s.

## Reserved words and the reset pattern
Cause: `before`, `checker` and `inside` are SystemVerilog keywords, which Icarus reports only as syntax errors. read_slang refused an always_ff with an asynchronous reset that assigned a register after its if-else chain.
Fix: other names (`prbs_checker`, `intruding`), and the threshold codes have their own always_ff.

## Every boost refused at the slow corners
The bring-up on the ss_cold and ss_hot models (block simulations of the schematics) ended in the fail cause "no boost setting". At the slow corners the first post-cursor is slightly negative even at boost 0 (about -0.05 of the cursor), so the tap sat at code 0 with a negative correlation at every setting and each one was refused.

Cause: the refusal was meant to skip settings that over-equalize, but it had no setting to fall back to when all of them do.

Fix: setting 0 is never refused, because no setting equalizes less. A logic-bench case (every_boost_over_equalizes) has a negative first post-cursor at every boost and must reach ready at boost 0.

## A level at rest between two levels after a restart
Cause: at every boost and lfeq change both levels of each half restart at LEVEL_INIT (24 codes). When the other
level of the half gets back to its outer level first (near 57 codes), the upper data threshold L - h sits near
10 codes, below every +1 sample. The +1 samples are then decided outer and lie below L, and their sign-sign votes
cancel those of the +3 samples above L, because precoded PRBS7 sends both equally often. A +1 level with a few
codes of spread, wholly below L, leaves L at rest anywhere between the two levels. The logic bench's case
restart_above_inner_level (tight_levels.json, outer level near 57 codes at its best boost, +1 level near 19 codes)
ended in lock time-out with the even half's upper level at 21 codes (logic bench on 971dda1), and over seeds 26 to
33 of that file four of eight bring-ups ended so. rx_logic on the lane model written from the tt block simulations
of a lane run on 80f6242, aggressors at 300 and 525 ps, ended so in one seed of twelve (odd upper level at 21
codes).

Fix: each sample of the error slicer's side votes twice. An outer sample moves its level toward itself, and every
outer or inner decision of that side moves it 1 unit toward equal counts of the two. Outer samples beyond the level
vote +4 coarse and +3 fine, those inside it -2 and -1, and inner decisions -1, in units of 1/16 code coarse and 1/64
fine. Inside the band twice as many decisions land outer as inner, so the level rises until the threshold passes
the inner samples, and from there the count term is balanced and the level settles on the median of its outer
samples. The fine step toward a sample stays 1/32 code, as before, and four samples still move a level by at most a
code a cycle. Both sides' sums are formed from the samples alone, side, sample_ok and coarse pick among them just
before a register, and the level adds that registered step.

- The first build (15773dc) voted +4, -2 and -1 in both modes, so the fine step toward a sample was 3/64 code. The
  flow bench missed setup at the slow corner by 0.051 ns on the level update, through the coarse/fine mux behind
  its registered count. At ff_cold the lane's bring-up refused boosts 1 to 3, because a tap rested on code 0 with a
  negative correlation at boost 1, where the first post-cursor is only about +7 mV, and it ran at boost 0 and lfeq
  3. The lane was error-free there, but the model's phase scan missed the lane's by 31.67 % at +330 ps late, where
  the difference followed the other half's held decision (-8.0 mV per unit of level on L(m-1), fit on that lane's
  waveforms), the late-side term that is not traced (lane notes).
- The second build (9fd6cfe) kept the old fine step and registered each side's step already scaled, but it formed
  the step from the side-selected samples through a coarse-dependent vote and the scaling in one cycle. The flow
  bench missed setup at the slow corner by 0.39 ns from the side register into the step registers. The third forms
  both sides' fine and coarse sums from the samples alone (fine as 4 per sample beyond less 1 per decision of the
  side), and a yosys equivalence check (equiv_make, equiv_simple and equiv_induct on rx_adapt_half) proved it
  cycle for cycle equal to the second. Its flow run met setup at ss_100C_1v60 by 0.16 ns (worst path reg_addr to
  read_data, as before), hold by 0.49 ns, and 1.26 and 0.10 ns at ff_n40C_1v95, with 14,417 cells and no route or
  antenna violation.
- On 9fd6cfe the logic bench passed all 23 cases (246 CPU s), tight_levels.json reached ready in all of seeds 26 to
  41, and the lanes (slicer banks and summers extracted, 302 bits) decoded their 127 symbols with no error at five
  corners, with scan disagreement 5.73 to 18.40 % (18.40 % at ff_cold), and so did lane_tap and lane_1g6 at tt.
