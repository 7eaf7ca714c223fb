# Termination notes

## Below its band at ff_cold
The untrimmed termination gave 99.3 ohm at tt, 116.1 ohm at ss_hot and 83.7 ohm at ff_cold, against a band of 84 to 117 ohm.

Cause: the band was estimated from the kit's body and head tolerances of res_high_po, and the temperature coefficient of the resistor adds to them at the ends of the range. The untrimmed spread is almost as wide as the band, and centring the segments would leave about 0.2 % at each end, which extraction or mismatch would take away.

Fix: a 3-bit trim (term2 the MSB). Every resistor is one 237 ohm unit (w=5.73, l=2.9). Each side has four units in parallel as its fixed part and three switched branches of one, two and four units in series, so a branch adds 4/16, 2/16 or 1/16 of the fixed conductance. A bit at 1 takes its branch out, so the resistance rises with the code, and reset code 4 gives 100.6 ohm at tt. The range is 83.7 to 118.5 ohm at tt in steps of at most 6 %.

The switches are pfet_01v8_lvt (l=0.35, 480, 240 and 120 um for term2, term1 and term0) placed between each branch and the centre tap, with their well on the centre tap. There the switch carries no differential swing, and its gate sees at least 1.25 V of drive. The term2 switch is 13 ohm at 1.25 V and ss_cold, 5 % of its unit, and the other two keep the same share of their branches. The centre tap keeps its 2 pF MIM and has no DC path.

The code is chosen from a DC measurement at the pins (100 mV at a 1.3 V common mode, pads attached) at every code, taking the code nearest 100 ohm and the lower code on a tie. No step ratio is assumed, so switch resistance and segment mismatch are part of the choice. The rx_term bench and the trim procedure for the lane (latrel/termination.py) apply the same rule.

The rx_term bench prints these as r_untrimmed_ohm, term_code, r_diff_ohm and line_cap_ff, with term_step_pct, term_large_signal_pct and pad_cap_ff.

| corner | code 4 (ohm) | code picked | trimmed (ohm) | line capacitance (fF) |
|---|---|---|---|---|
| tt | 100.6 | 4 | 100.6 | 392 |
| ss_cold | 111.4 | 2 | 101.2 | 318 |
| ss_hot | 118.0 | 0 | 98.3 | 230 |
| ff_cold | 84.6 | 7 | 99.7 | 495 |
| ff_hot | 89.6 | 6 | 99.6 | 467 |

The trimmed resistance moves by less than 0.01 % between 50 mV and 0.2 V a side at 1.25 and 1.40 V of common mode, and by at most 0.25 % between the two common modes. Note that the kit's res_high_po model has no voltage coefficient, so this figure covers the switches and pad diodes only.

Two mismatch samples at ff_cold kept code 7 and gave 99.4 and 99.6 ohm.

The off switches load the line. Their drain junctions and gate overlap sit behind the branch resistors, which are small against their reactance at 625 MHz, so each side sees about 300 fF more than the pad at code 7 (line capacitance in the table, pad and termination of one pin). The pole with 25 ohm of source and termination stays above 12 GHz, and the reflection at 625 MHz stays near 5 %. A smaller switch would cut this in proportion, at the cost of a larger share of switch resistance, which drifts with temperature and common mode after the trim.

## Control vectors lost after an operating point
Cause: a vector made with `let` after an `op` belongs to that analysis's plot, and the next `op` opens a new plot that can't see it. The trim loop lost its running best code and the large-signal loop its small-signal value ("no such variable").

Fix: the rx_term bench makes every vector before its first analysis, in the const plot, which every later plot still sees.
