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
Fix: one DC sweep walks the codes, with the code bits following the swept source through bench B sources, in 30 s.

## ngspice exits 0 after control-section failures
Cause: a failed meas, a missing vector and an invalid `let` leave the exit status at 0, and a short element line is only a warning.
Fix: every log is scanned for failure wording as well as the exit status, and expected outputs are removed before each run.

## Four lanes ran out of time in CI
Cause: the lane bench had a 40-minute limit, sized from a lane run alone. In a whole signoff run the five corner lanes share the cores with the block benches, and every lane but ss_cold hit the limit.
Fix: the lane bench's limit is 100 minutes. A lane takes about 30 minutes of one core, and the whole CI run takes about 40 minutes.

## A small residual read as a unit slip
Cause: the CTLE's calibration residual is 0.005 to 0.06 mV. signoff treats a figure that small in mV as one printed without its unit prefix, and failed the row.
Fix: the ctle bench lists cal_residual_mv under as_printed, so the figure is taken in mV as printed. The row's limit is unchanged.
