# Channel model notes

## Skin-effect rung raised delay and impedance
Cause: the lowest skin rung added several nH of series inductance at low frequency.
Fix: the rungs start at 160 MHz and a flat 0.75 ohm/mm carries more of the loss (2.3 dB at DC).

## Crosstalk fit ran out of inductive coupling
Cause: at 625 MHz the series resistance swamps the inductive term, so mutual inductance alone could not reach -26 dB of far-end crosstalk.
Fix: the pairs couple mainly through mutual capacitance (72 fF per section against 47.5 fF within a pair), with K = 0.215 between pairs.

## Mixed-mode conversion paired the wrong ports
Cause: scikit-rf pairs neighbouring ports (0, 1), (2, 3), not i and i + 6, and a reordering gave -18.9 dB of nonsense.
Fix: the reordering was removed, and the resistive-pad tests catch a wrong pairing.

## Segment subcircuit defined twice
Cause: channel.spice included the segment file while the lane deck included both.
Fix: channel.spice no longer includes the segment, so every deck includes both files.
