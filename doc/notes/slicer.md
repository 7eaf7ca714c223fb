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
