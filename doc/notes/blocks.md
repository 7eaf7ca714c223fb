# Block simulation notes

## An ideal source held the StrongARM thresholds in the pulse deck
Cause: the lane bench's pulse deck tied the threshold inputs of the eight StrongARMs on the summers to
an ideal 1.35 V source.
Fix: one thr_dac a half at code 0, on its own bias output, holds them. With the clocks low the
threshold pairs carry no signal, and eight DACs would double the deck's parse time.

## Gear at a 10 ps step moved the pulse responses
Cause: against a trapezoidal run at a 2 ps step and reltol 1e-4, gear at a 10 ps step limit was off by
up to 1.7 mV/V on the victim and 0.85 mV/V on the crosstalk, which is a few picoseconds on the edges
and 0.7 mV/V on the flat parts. Shorter steps cost time and gained little.
Fix: trapezoidal integration at reltol 3e-4. Its error is 0.7 mV/V on the victim (0.23 % of the
cursor) and 0.32 mV/V on the crosstalk, and it does not change between a 40 ps and a 100 ps step limit,
so the deck runs at 100 ps in about 30 s a boost.

## A code count on the tap DAC reads low at small codes
Cause: after a code change the summer output takes about a nanosecond to settle, and longest at the
small codes. A transient that counted the tap code up at 400 ps a code read 4.7 mV at code 1 against
7.3 mV from an operating point, and was up to 1.9 mV off at the higher codes.
Fix: the curve comes from one operating point a code with the tap switches held from bench levels, as
the lane bench did. A transient through the other half's slicer bank at a fixed code 31 gives the
contribution with the bank's own latches on the switches, and the curve is scaled to it. A slip
between latch and summer therefore reaches the model as a falling curve.

## The slicer bank starts half way
Cause: the operating point leaves the bank's SR latches metastable, with q and qb near 0.7 V and both
tap switches conducting. After the first decision the summer output swung to -445 mV and needed about
3 ns to come within 1 % of -238 mV.
Fix: the deck sets the latches with .ic to the level that their first clock edge decides.

## The offset search waited for settling it did not need
Cause: a binary search over codes -32 to 31 from code 0 stepped the threshold DACs by up to 16 codes,
and each step waited for them to settle within half an LSB. It took 34 ns of transient for offsets
below one LSB.
Fix: the search gallops out from code 0 (1, 2, 4 codes and on) and then halves. The schematic's
offsets take two decisions and 6 ns. An offset beyond 32 codes stops the bench.

## A loose step setting decided wrongly
Cause: in the aperture deck, gear at reltol 2e-3 and a 50 ps step limit made a slicer decide 1 with
its input 10 mV below its threshold.
Fix: the aperture deck runs at reltol 1e-3 and a 20 ps step limit, and a cycle without a pulse checks
every slicer's static decision in every round. The sampling instant moved by 0.3 ps and the aperture
by 1.8 ps at reltol 3e-4 and 10 ps.

## The DAC sweep is slow under signoff
Cause: signoff runs ngspice with ngbehavior=hsa. Under it a DC sweep of the eight threshold DACs over
all 256 codes falls back to gmin stepping at about 100 codes (15 without), and took 77 s at tt and
238 s at ss_cold against 22 s without. A higher itl2, rshunt, Gray-ordered codes and other bit
expressions did not help.
Fix: the DAC steers binary-weighted currents into its loads, so each bit adds its own share. Operating
points at code 0 and at each bit alone give the shares, and eleven other codes (-1 and 127 among them)
check their sum. On the swept curves the sum of the shares was within 0.003 LSB at every code at tt
and ss_cold, and the check stops the bench beyond 0.1 LSB. The curves take 6 to 19 s.

## An offset below one LSB lands on either side of code 0
Cause: on the schematic every slicer's offset lies within one LSB of code 0, so its flip code is 0 or
-1 depending on fractions of a millivolt. At ff_cold the offset deck at reltol 2e-3 gave -1 for the
even half and 0 for the odd half, and at reltol 1e-4 the other way round.
Fix: none needed. The deck keeps reltol 2e-3, the lane transient's own setting, and the model's
offsets carry the resulting one-LSB uncertainty (about 1.6 to 2.0 mV either way).

## The aperture search needs trimmed slicers
Cause: the sampling-instant search holds each of its four StrongARMs 10 mV below its threshold and expects a 0
without a pulse. With mismatch a slicer's own offset is larger than that, so the lane bench stopped with mismatch on
(lane notes).
Fix: the aperture deck drives each threshold DAC's code bits from bench sources. Before the coarse scan the search
shorts the inputs and finds every slicer's zero code, the highest code that still decides 1, with the galloping
search of the offset search, one short transient from the operating point a step. The scan and the halving then run
at those codes. Without mismatch the slicers of the aperture deck keep code 0, found in two steps of about 2 CPU s.

| run | zero codes | sampling instant | aperture | main (CI of fce3095) |
|---|---|---|---|---|
| nominal lane beside the mismatch samples, tt (569efad) | 0, 0, 0, 0 | 28.96 ps | 31.85 ps | 28.96 ps, 31.85 ps |
| aperture search alone on fce3095's ff_cold decks | 0, 0, 0, 0 | 19.97 ps | 25.10 ps | 20.34 ps, 26.03 ps |
| sample 1 of the mismatch lane, tt (569efad) | -6, -5, -3, 4 | 32.15 ps | 25.81 ps | |

At tt every digit is main's. At ff_cold the instant moved by 0.37 ps and the aperture by 0.93 ps with the zero codes
unchanged, within the 2 ps that the acceptance rule for the block simulations allows (bench notes). The cause was not
looked into.

## The StrongARM trip is measured on its own slicers
The trip deck holds four StrongARMs, each with its own threshold DAC and SR latch on its half's clock and bias outputs.
The even half's slicers sit at codes +40 and -100 and the odd half's at -40 and +100, because the trip is the same
at +code and -code (without mismatch the two signs agreed within 1e-5 at tt and ff_cold). Each input comes from a bench
level behind the summer's load resistors at the summer's output common mode. One transient at code 0 and one at the
codes halve each input's bracket once a probe, and the ratio is the trip step over the DAC step from code 0.

- The trip moves by about a mV with the decisions before it. A slicer held at 148.4 mV at code 40 (tt) alternated 0
  and 1. A halving that read one decision at each input found -157.4 and -161.5 mV at code -40 at ff_cold in two
  runs that differed only in reltol (1e-3 and 2e-3). Each input is therefore held for two cycles, a probe whose two
  decisions differ is taken as the trip, and otherwise the second decision counts.
- Trapezoidal integration at reltol 2e-3 moved the tt ratio from 1.010 to 1.025, and gear at a 50 ps step limit by
  0.4 %. The deck runs gear at reltol 1e-3 and a 20 ps limit, as the aperture deck does.
- A bracket end that the halving never reached is probed, and while it decides as the others did the bracket widens
  past it, out to the DAC's threshold at the code plus the offset that the trim takes (lane notes, the lane with
  mismatch stops in the trip search).

## The first trip ratio carried the trip slicer's offset
Cause: the first trip search took the trip over the DAC voltage at each code. Sample 1 of the first mismatch lane
run (08c0fd4) read 1.139 on the even half at code 40, where the trip slicer's own offset added 20 mV to a
148 mV threshold, and the model scaled that half's thresholds by it.
Fix: each slicer is searched at code 0 first, and the ratio is the step between the two trips over the DAC step. That
lane run was stopped and run again.

## The offset search runs on the lane's own instance
Cause: with mismatch every deck draws its own devices, so the offsets searched on a deck of separate summers, DACs and
slicer banks did not trim the lane's slicers (lane notes).
Fix: the offset deck instantiates latrel_lane as xlane with the lane bench's ports. The CTLE is in calibration, the
line is held at the transmitter's common mode through 50 ohm each side, the taps sit at code 0, the clocks and
div_rst_n are driven as the lane bench drives them, and every threshold code bit has its own source, which the search
alters. The latch outputs are read inside xlane (xlane.xe.t0 to xlane.xo.err). xlane must stay the first instance of
a kit device in this deck and in the lane deck, because ngspice draws the mismatch in netlist order (lane notes).

- Without mismatch every flip code, offset, residual and bring-up code at tt came out as before (lane bench on
  6d7f583 and on 2ecda6a, `signoff sim signoff/latrel.toml lane --corner tt`, slicer banks extracted). The clock
  insertion moved by 0.07 ps, since demux4 and clkdiv4 now load cked and ckod, and no eye of the lane moved by more
  than 0.2 mV.
- The deck holds 1,530 MOS devices against 953. Run alone at tt with the signoff start-up file, the search took
  9.1 CPU s against 5.0 s without mismatch (two decisions, 5.8 ns of transient), and 39.3 s against 30.6 s on sample 1
  (nine decisions against eleven, since the old deck's slicers are another sample). Parsing takes about 3 s instead of
  1.8 s and every Newton iteration 1.9 times as long. Inside the lane bench it took 9.2 and 10.3 s at tt and 14.6 s
  in lane_1g6, on a machine shared with other runs. Under the tap DAC fault at ss_cold, where five slicers stop at the
  search limit after seven decisions, it took 66.3 s against 45.3 s with the same flip codes, and the model bench
  still gave 68.6 % of events with more than two decoded errors. The 16 runs of the search in a CI run therefore
  cost one to two CPU minutes more.
- Trapezoidal integration, reltol 4e-3 and a 40 ps largest step each saved 10 to 14 % at tt, but only the 40 ps step
  saved anything on sample 1 (8 %). Each moved a flip code: trapezoidal integration and reltol 4e-3 moved e0 of
  sample 1 from 6 to 7, and the 40 ps step moved o3 at tt from -1 to 0 and e3 of sample 1 from 4 to -1. None was
  taken.

## The tap step deck
The lane's phase scan reads each summer output while the other half's tap switches flip, and the model needs the
tap's course in time for that (lane notes). The tap step deck holds the CTLE on a quiet line, both summers with
their slicer banks, error slicers and compensation switches as the pulse deck loads them, and clkbuf. Every bank
latch starts at the bottom level, and every threshold sits at code -18, about 60 mV below a summer output at tap
code 0, which is about half a level spacing as most flips in the lane see it. One ck180 pulse flips the odd bank
with the even tap DAC at code 31, the even DAC then goes to code 0, and one ck0 pulse two UIs later flips the even
bank with the odd DAC at code 0. Each summer output is recorded from the flipping bank's clock crossing to its fall,
per unit of level and signed as the tap contribution (blocks.json, tap_step).

- The tap path deck of the tap curve drives its bank from bench levels 300 mV apart and has no bank of its own on the
  summer. Its code-31 current reached half its step 33 ps earlier than in this deck, and its switch charge peaked
  25 ps earlier. With its record the model's scan at the 325, 275 ps pair stayed at 28.6 % against the lane
  (lane notes), so the path deck could not serve.
- At tt (lane bench on 60f9123, slicer banks and summers extracted) the switch charge at code 0 peaks at -20.8 mV per
  unit of level 276 ps after the clock crossing and stays beyond 1 mV from 180 to 466 ps. The code-31 current
  passes 10, 50 and 90 % of its step at 199, 290 and 333 ps and overshoots by 7.5 % at 409 ps.
- The deck runs 3.9 ns of transient and took 8.3 s at tt inside the block simulations, beside 155 s for the four
  pulse decks. Two separate decks, one a code, took about half as long again, since each deck's parse and operating
  point cost more than its transient.
