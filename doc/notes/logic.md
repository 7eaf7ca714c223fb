# Logic notes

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
