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

## Settling figures jump where the overshoot meets the band
Cause: the summer output overshoots a code-31 tap step by 9 to 10 % of the step at tt and at the fast corners, so a few mV
more or less overshoot moves the last exit from the 10 % band by 40 to 50 ps. Driven from the CTLE instead of a 50 ohm
source, the summer's inputs take up to 10 mV of the step back through the pair's gate-drain capacitance, the overshoot
shrinks and stays inside the band. summer_settle fell from 75.6 to 36.5 ps at ff_cold and from 88.7 to 39.9 ps at ff_hot,
and clock_to_tap from 301.8 to 252.6 ps at tt. At the slow corners, where the rows are judged, both moved by 2 to 4 ps.
Fix: none in the circuit. The benches keep the CTLE's output resistance because the lane has it, and a jump of this size
in either figure is read as the band edge, not as a change of speed.

## Summer gain short of the slow-corner eye
Cause: the degeneration resistor matched the 400 ohm loads, so the summer ran near 0 dB (-0.52 dB at ss_hot). The eye is judged in mV at the slicer inputs, and at the worst aggressor skew pair the model left the ss_hot eye short of the 40 mV of the eye-height row. The threshold DAC range has room for a larger outer cursor.

Fix: xrd is shortened to l = 3.25 um, which is 257 ohm at tt with a 59 ohm head. It keeps the width of the loads, so it stays at 0.64 of a load within 1 % over corners. The gain rises by 1.9 to 2.1 dB at every corner. The pair's gm/ID falls with temperature, which spreads the gain over 1.6 dB, so ss_cold sets the size. It is held 0.44 dB inside the +3 dB limit, and ss_hot reaches only +1.38 dB.

| corner | gain before (dB) | gain after (dB) | compression at 0.25 V (dB) |
|---|---|---|---|
| tt | -0.20 | 1.79 | 0.22 |
| ss_cold | 0.43 | 2.56 | 0.31 |
| ss_hot | -0.52 | 1.38 | 0.25 |
| ff_cold | 0.13 | 2.20 | 0.21 |
| ff_hot | -0.91 | 0.92 | 0.17 |

Gains are from the summer bench at tap code 0. Compression is the small-signal slope over the chord at +-0.25 V differential, from a DC sweep of the summer input through 215 ohm (the CTLE's output resistance) at the CTLE's output common mode. It was 0.09 to 0.14 dB with the old resistor and is 0.49 dB at ss_cold at +-0.3 V. With the tap at code 31 it is the same at ss_cold and ss_hot.

What the gain costs:
- The outer cursor at the summer output grows with the gain but the tap does not, so code 31 reaches 1.9 to 2.1 dB less of it. tap_outer itself falls by under 1 % (222 mV at ss_cold).
- Less of the pair's Cgs is bootstrapped by its source, so the differential input capacitance at 625 MHz rises from 31 to 36 fF at ss_cold. CTLE peaking at ss_cold drops from 10.97 to 10.91 dB.
- Output common mode, supply current and settling do not move, because the resistor carries no DC current. clock_to_tap is 387 and 391 ps at ss_cold and ss_hot, and kickback decisions at tt and ff_cold are unchanged.

## Summer gain rises with tap code
Cause: at code 0 every DAC unit steers into the complement switch, whose two devices share one source and sit on both outputs. For a differential swing that source is a virtual ground, so each output sees the device's output resistance (8.7 kohm at ss_cold) beside its load. At code 31 the current flows in the tap switches, whose sources sit on the DAC units, and that load is gone. The gain at code 31 is 0.4 dB above that at code 0 (2.96 against 2.56 dB at ss_cold, 0.83 against 0.43 dB with the old resistor).

Fix: not fixed. summer_gain was then taken at code 0, the lowest gain, so the row did not see the rise (it now takes both codes, below). Splitting the complement current into one source for each output would remove it, and that change is in the tap DAC.

## Summer bench wired as rx_half
Cause: the summer bench steered the complement currents of all three tap DACs through one shared switch, while rx_half gives each DAC its own (design review, row W12). The rise of the gain with the code was therefore 0.4 dB in the bench and 0.68 dB in rx_half at ss_cold.

Fix: the bench's DUT is summer_tap, the cell that rx_half holds, with the other half's three tap switches on its tap outputs. The odd summer on the CTLE is a summer_tap at code 0 too. The bench prints the gain at code 0 and at code 31, and summer_gain judges the one farther from 0 dB. The 20 fF wire estimates on the outputs are gone, since the extracted cell will carry that wiring.

We ran the summer bench of 014af92 at five corners (schematic summer_tap, schematic slicer load):

| corner | gain at code 0 (dB) | gain at code 31 (dB) | settle_ps |
|---|---|---|---|
| tt | 1.48 | 2.22 | 111.7 |
| ss_cold | 2.28 | 2.96 | 136.8 |
| ss_hot | 1.17 | 1.72 | 147.4 |
| ff_cold | 1.77 | 2.74 | 82.3 |
| ff_hot | 0.58 | 1.36 | 92.9 |

summer_gain is met at every corner, with 0.04 dB to spare at ss_cold. The rise with the code is 0.55 to 0.97 dB, and at ss_cold it matches rx_half (2.28 and 2.96 dB). The bench of 4eaa268 gave 1.79 and 2.56 dB at code 0 at tt and ss_cold, so the code-0 gain is now 0.3 dB lower. At tt the other figures moved by little: tap_outer_mv 238.72 to 238.69, tap_min_step_mv 7.06 to 6.86, cm_shift_mv 1.92 to 1.03, supply_ma 2.086 to 2.092. settle_ps rose from 102.1 to 111.7 ps at tt and from 133.1 to 136.8 ps at ss_cold although the wire estimate is gone. The timing bench showed the same kind of rise, where the lighter output overshoots further and leaves the 10 % band later (bench notes). The summer bench's waveforms were not written out.

## Summer drawn and extracted
With the summer and its tap DACs drawn as summer_tap (summer_tap layout notes), we ran `signoff sim signoff/latrel.toml summer` at five corners on 7806ea8, with summer_tap and the slicer banks extracted and the slicer load still schematic:

| corner | gain at code 0 (dB) | gain at code 31 (dB) | settle_ps | tap_outer_mv | tap_min_step_mv | cm_shift_mv |
|---|---|---|---|---|---|---|
| tt | 1.48 | 2.22 | 105.1 | 238.2 | 6.74 | 1.01 |
| ss_cold | 2.28 | 2.96 | 146.0 | 222.0 | 6.22 | 1.81 |
| ss_hot | 1.17 | 1.72 | 142.3 | 223.7 | 6.21 | 1.40 |
| ff_cold | 1.76 | 2.74 | 45.1 | 253.1 | 7.10 | 1.37 |
| ff_hot | 0.58 | 1.36 | 48.8 | 253.4 | 7.23 | 1.18 |

Every summer row is met. The gains equal the schematic ones to 0.01 dB, so summer_gain still has only 0.04 dB to spare at ss_cold. The drawn outputs carry 11.7 fF of wiring each against the 20 fF estimate they replace.
