# Slicer notes

## Latch hysteresis
Cause: the first sr_latch gated its pull-ups directly from the StrongARM outputs. They conducted during the StrongARM's common-mode dip and loaded it according to the latch state, which gave more than 8 mV of hysteresis at ff_hot.
Fix: the StrongARM outputs drive only inverters and the pull-ups go through a second inverter. The later of q and qb rose from 154 to 189 ps at ss_cold.

## Trim search lost its state
Cause: vectors made with `let` live in the current plot and disappear after each reset or tran.
Fix: each result is copied out as text and the plot is dropped with `destroy all`.

## Kickback flipped a decision at ss_cold
Cause: as the clocked tail falls, the input pair draws its channel charge from the summer, more from the higher input. With four slicers at different thresholds on one 400 ohm summer, the summer output stepped about 22 mV during the decision, and a symbol 14 mV inside the lowest threshold was misread in the lane.
Fix: neutralisation devices from each input to the opposite drain, and devices the size of the input pair on a resistor-delayed copy of the clock that give the charge back. In the kickback bench of a whole signoff run the kick is 6.5 to 8.5 mV over the five corners, and the 6 mV case decides right at each. The ss_cold lane has decoded without error since.

## Threshold LSB follows the supply
Cause: the bias cell sets its currents as vdd/6 over poly, so the threshold DAC's I*R, its LSB and its range scale with
the supply. The narrow (w = 0.69 um) DAC loads also drift by about 2 % against the wide bias core. Fed from the bias cell
instead of a fixed 0.292 V across a copy of its load, the DAC gives an LSB of 3.40 mV at ss_cold and 3.95 mV at ff_hot
(3.60 and 3.69 mV before), and 432 mV at code +127 at ss_cold.
Fix: none. The rows hold with 1.2 % to spare on the LSB (at most 4 mV, ff_hot) and 2.8 % on the range (at least 420 mV,
ss_cold).

## StrongARM trips beyond its DAC voltage
Cause: not traced. The trip moves by 1 to 2 % more than the DAC voltage across the threshold pair, and the design
review found the same with an ideal source in place of the DAC, so the gain is the StrongARM's own. The trip search of the block simulations (schematic
StrongARM and DAC, inputs at the summer's output common mode) run alone on fce3095's decks gave these ratios of trip
step to DAC step, and the nominal tt lane of 569efad gave the tt row again to four digits:

| corner | even half, +40 / -100 | odd half, -40 / +100 |
|---|---|---|
| tt | 1.0116 / 1.0086 | 1.0100 / 1.0086 |
| ff_cold | 1.0200 / 1.0200 | 1.0192 / 1.0200 |
| ff_hot | 1.0200 / 1.0144 | 1.0167 / 1.0172 |

At ff_cold code 40 moves the DAC voltage by 157.5 mV from code 0 and the trip by 160.7 mV, and code -100 moves them
by -393.5 and -401.4 mV.
Fix: none in the circuit. The model scales each DAC curve by the measured ratio (model notes), so the model and the
bring-up on it place each threshold where the slicer trips.

## Small overdrive in the timing bench
Cause: we extended the timing bench with decisions at 2 and 0.5 mV, set from slicer 1's DAC threshold as the 8 mV ones
are, and ran it at ss_cold with the slicer banks extracted. Copy b's slicer decided +2 mV the wrong way, because it
trips above its DAC threshold. In a second run its differential StrongARM output at three quarters of the supply on
the output common mode, a linear measure of the ±8 mV decisions, put the trip at +0.95 mV (+0.83 mV from the ±20 mV
ones), and with the small decisions moved by that much the slicer decided +2.95 and -1.05 mV right and +1.45 mV wrong.
Its StrongARM delays were 144.9, 143.5, 162.6 and 158.9 ps at +20, -20, +8 and -8 mV, and 190.6 and 188.0 ps at +2.95
and -1.05 mV. A fit of a - tau ln(overdrive) to the rising decisions gives a trip of +1.8 mV and tau = 16 ps, and to
the falling ones +0.6 mV, so the trip moves by about 1.2 mV with the previous decision. The 8 mV figure is therefore
about 6 mV of overdrive on its rising decisions.
A three-point fit of the delays was 0.65 mV off on the timing bench's stand-in cells from a 1 ps error at 20 mV.
Fix: the timing bench pauses its transient before each edge after the fourth and halves two brackets for each copy,
the rising trip (probed after a 0) and the falling trip (probed after a 1), on the overdrive reached at the clock edge.
It then sets the 2 and 0.5 mV decisions from the middle of the brackets. 14 probe edges leave brackets of 0.27 to
0.35 mV. On the timing bench of 6e108a7 (slicer banks extracted, summer_tap on its schematic) the search gave:

| corner | rising trip | falling trip | widest bracket | overdrive reached at 2 and 0.5 mV |
|---|---|---|---|---|
| ss_cold | +2.89 mV | -1.12 mV | 0.35 mV | 1.90 and 0.43 mV |
| ss_hot | +3.06 mV | -1.20 mV | 0.27 mV | 1.74 and 0.35 mV |

Both copies gave the same trips within 2 uV. The trips lie 4.0 and 4.3 mV apart, more than the 1.2 mV that the
delay fit gave, so at ss_cold a decision repeats the one before while the input lies between -1.1 and +2.9 mV
from the DAC threshold. A decision counts in the search only when the latches have settled 1.1 ns after the
edge, which at these overdrives is far longer than the latch takes (under 0.82 ns at 0.5 mV).

With the latch redrawn and summer_tap extracted (timing bench of 7806ea8, both drawn blocks extracted), the trips are
closer together, +2.32 and -0.35 mV at ss_cold and +2.37 and -0.57 mV at ss_hot, with brackets of 0.26 and 0.15 mV.

| figure | ss_cold | ss_hot |
|---|---|---|
| clock to tap settled at 20 mV | 449.2 ps | 465.7 ps |
| of which clock to StrongARM output, to the later latch output, latch output to settled | 145.6, 377.7, 71.5 ps | 170.0, 386.4, 79.3 ps |
| at 8 mV | 518.5 ps | 507.3 ps |
| at 2 mV (1.89 and 1.73 mV reached) | 662.4 ps | 578.5 ps |
| at 0.5 mV (0.44 and 0.37 mV reached) | 863.9 ps | 725.7 ps |
| release kick, largest, in % of the step | 9.0 % | 8.9 % |

At 1.6 GBd (625 ps UI) a decision within about 2 mV of a trip at ss_cold, or within about 1 mV at ss_hot, leaves the
tap unsettled at the other half's next sample.

## Latch release moved the tap level
Cause: with the redrawn latch the timing bench stopped on its drift check at both slow corners. Written out at
ss_cold, the waveforms show the deciding StrongARM output precharging back through the latch's input inverter about
1.2 ns after the clock edge. The q driver then lets go of the tap gate, the pull-up inverter's output rising past it
kicks the gate about 0.15 V above the supply, and the weak keeper takes nanoseconds to bring it back. Through the tap
switch the DAC's current node follows the gate, so the other summer's output moves by up to 9 % of the tap step and
stays a few percent off until the next decision drives the gate again. The drift check compared the means over 1.25
to 1.35 ns and 1.45 to 1.55 ns, which straddle that release.
Fix: the other half samples its summer 0.8 ns after this half's clock edge, before the release, so the timing bench
now takes the settled level as the mean over the 100 ps before the release and judges the settling up to it. The
drift check compares that level with the mean 200 ps earlier, and fails at 2 % of the step for the 20 and 8 mV
decisions. At 2 and 0.5 mV the latch may still be resolving 300 ps before its release, so the difference is printed
(drift_2mv_pct, drift_0p5mv_pct) and the run does not stop on it. The kick is printed as release_kick_pct. The latch
itself is unchanged: a keeper strong enough to hold the gate at the rail would slow every decision.
