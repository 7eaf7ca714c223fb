# Slicer notes

## Latch hysteresis
Cause: the first sr_latch gated its pull-ups directly from the StrongARM outputs. They conducted during the StrongARM's common-mode dip and loaded it according to the latch state, which gave more than 8 mV of hysteresis at ff_hot.
Fix: the StrongARM outputs drive only inverters and the pull-ups go through a second inverter. The later of q and qb rose from 154 to 189 ps at ss_cold.

## Trim search lost its state
Cause: vectors made with `let` live in the current plot and disappear after each reset or tran.
Fix: each result is copied out as text and the plot is dropped with `destroy all`.
