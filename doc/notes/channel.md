# Channel model notes

## Longer routes
A longer route is built by chaining the 1.6 mm segment of the specification's channel (latrel.channel.Route). Every length in ROUTE_SEGMENTS is built two ways:

- every segment coupled (channel_segment), as a longer run beside the same neighbours would be
- the first 25 segments from the transmitter coupled and the rest apart (channel_segment_apart), as an escape route away from the neighbours would be

The apart segment drops the inductive and capacitive coupling between pairs and takes each conductor's share of the mutual capacitance to ground, so every conductor keeps its total capacitance and the pair keeps its 100 ohm. The specification's rows stay on the 25-segment channel (benches/channel.spice).

`make routes` runs benches/routes.py, which takes the 12-port S-parameters of each route from one ngspice ac run (DC to 1.25 GHz in 125 MHz steps, each port driven in turn), three routes at a time. It prints each figure as `NAME = number` with the route in the name (`loss_db_63_25`, `fext_over_through_db_100_100`) and writes build/routes/routes.md. Losses are positive, and crosstalk is the victim's far-end differential output over the aggressor's differential input. FEXT over through is the larger of the two far-end crosstalk figures less the victim's SDD21, both at 625 MHz.

The figures below come from the channel model in ngspice ac, `make routes` at 95a416a. The aggressors sit symmetrically about the victim, so FEXT from A and from B agree, and a single column is given.

| segments | coupled | mm | loss at 625 MHz (dB) | loss at DC (dB) | return loss (dB) | FEXT from A and B (dB) | FEXT over through (dB) |
|---|---|---|---|---|---|---|---|
| 25 | 25 | 40.0 | 8.00 | 2.28 | 8.58 | -26.00 | -18.01 |
| 38 | 38 | 60.8 | 11.94 | 3.26 | 9.87 | -26.04 | -14.10 |
| 50 | 50 | 80.0 | 15.73 | 4.08 | 9.89 | -27.36 | -11.63 |
| 63 | 63 | 100.8 | 20.11 | 4.89 | 9.75 | -29.23 | -9.12 |
| 75 | 75 | 120.0 | 24.42 | 5.58 | 9.69 | -31.37 | -6.96 |
| 88 | 88 | 140.8 | 29.30 | 6.26 | 9.69 | -34.02 | -4.72 |
| 100 | 100 | 160.0 | 34.06 | 6.85 | 9.73 | -36.72 | -2.66 |
| 38 | 25 | 60.8 | 11.57 | 3.26 | 10.08 | -28.97 | -17.40 |
| 50 | 25 | 80.0 | 14.93 | 4.08 | 9.65 | -33.18 | -18.25 |
| 63 | 25 | 100.8 | 18.59 | 4.89 | 9.50 | -36.68 | -18.09 |
| 75 | 25 | 120.0 | 21.96 | 5.58 | 9.64 | -39.94 | -17.98 |
| 88 | 25 | 140.8 | 25.62 | 6.26 | 9.62 | -43.66 | -18.05 |
| 100 | 25 | 160.0 | 28.98 | 6.85 | 9.60 | -47.03 | -18.05 |

The 25-segment route is the committed channel. The right panel of doc/img/channel_loss.png draws the loss at 625 MHz and FEXT over through against length. tools/plot_channel.py (`make plots`) made it from its own ngspice ac runs of the same routes at 063690e, with the same figures.

We read the table as follows:

- The DC loss is the segments' series resistance (1.2 ohm a side) between 100 ohm ends, 20 log(1 + 0.012 N) dB for N segments, and the bench checks every route against it to 0.01 dB.
- An apart segment adds 0.28 dB at 625 MHz. A coupled one adds 0.32 dB on average at 25 segments and 0.34 dB at 100. In a coupled route the victim gives part of its power to the neighbouring pairs (about 3 % of the launched power at 25 segments, at both ends and in differential and common mode), and that share grows with the coupled length. The 8.0 dB fit of the segment includes it.
- With every segment coupled, FEXT over through rises from -18.0 dB at 25 segments to -11.6 dB at 50 and -2.7 dB at 100, so at 100 segments each aggressor arrives within 3 dB of the victim's own level. The 50-segment figure agrees with the -11.6 dB of the design review (row W16), and 38 segments give -14.1 dB against the -13.7 dB quoted there for 40.
- With the coupled part held at 25 segments, the crosstalk leaves the coupled part and then travels the apart route with the victim's signal, so FEXT over through stays within 0.7 dB of the 25-segment value at every length.
- The return loss is 8.6 dB on the 25-segment channel and 9.5 to 10.1 dB on the longer routes. The reflection from the far end is attenuated twice over a longer route, and what is left is the ladder's own mismatch at 625 MHz (about 9.7 dB).

The bench fails when a route's DC loss is off the ladder's value, when the 25-segment route is not 8.0 dB and -26 dB, when a route's loss per segment is more than 15 % from the 25-segment channel's, when the loss does not rise with length, when FEXT over through moves by more than 1 dB with the coupled part held, or when it rises by less than 2 dB over the 25-segment value on a longer fully coupled route. It accepts only routes of the two ways, 25 segments or longer.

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
