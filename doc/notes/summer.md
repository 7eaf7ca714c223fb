# Summer and tap notes

## Tap sweep not monotonic
Cause: switching the DAC units at their sources kicked the 1.3 pF mirror gate line, so the code sweep settled over tens of ns and code 16 came out below code 15.
Fix: the units always conduct and each bit is steered on the drain side.

## Tap settling of 430 to 500 ps
Cause: about 150 fF of unit drains sat on iout and was recharged through the tap switch after the latch's gap between q and qb.
Fix: smaller units with shared drains and switches sized by bit, which gives 118 to 150 ps.

## Broken model bin with nf > 1
Cause: nfet_01v8 with nf > 1 at w = 1 um, l = 1 um selected a bin with a negative Dsub, which is fatal in ngspice.
Fix: such devices use m= with half-shared diffusion areas.
