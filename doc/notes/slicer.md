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
