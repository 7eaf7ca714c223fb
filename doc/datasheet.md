# Latrel datasheet

Latrel is a PAM4 receiver slice on SKY130 for one 1.25 GBd (2.5 Gb/s) lane of a chip-to-chip attachment from a
switch ASIC. The line is DC coupled into a trimmed 100 ohm res_high_po termination whose centre tap is held by a
MIM capacitor, so the transmitter sets the input common mode (1.25 to 1.40 V). A source-degenerated CTLE with four
boost settings and a four-setting low-frequency equalizer (lfeq) drives two half-rate summers. Each half has three data StrongARM slicers at -2/3 dLev, 0 and
+2/3 dLev and an error slicer at +dLev or -dLev, each with an 8-bit signed threshold DAC and an SR latch. The data
latches of one half drive the current-steering first-tap switches of the other half's summer directly, so the
first-tap loop closes in one UI without logic in it. A thermometer-to-binary encoder and TSPC 1:4 demultiplexers
give 24 bits at 156.25 MHz, and rx_logic (SystemVerilog) assembles 16-symbol words, decodes them and trains the
lane.

The far-end transmitter may precode with 1/(1+D) mod 4. The receiver then decodes 1+D mod 4, so a run of DFE
errors leaves one decoded error where it starts and one where it ends.

Every figure below names the run that made it and whether it comes from the model, the schematic or an extracted
layout. Two blocks are drawn: the slicer bank (one half's three data slicers, their threshold DACs and latches, and
the tap switches they drive) and summer_tap (one half's summer with its three tap DACs and compensation switches).
Every bench that holds one of them simulates its extraction. The other blocks are simulated on their schematics.

## Key figures

| figure | value | corner | run | from |
|---|---|---|---|---|
| symbol rate, line rate | 1.25 GBd, 2.5 Gb/s | | | |
| supply | 1.8 V ±5 %, one rail | | | |
| temperature | -40 to 105 °C | | | |
| symbol errors, 127 precoded PRBS7 symbols, aggressors at their worst skew pair with the sampling phase chosen at that pair | 0 | five corners | lane | transistors, slicer banks and summers extracted |
| smallest eye at the slicer inputs after the tap | 71.9 mV (97.8 at ss_cold) | ss_hot | lane | transistors, slicer banks and summers extracted |
| energy, clock buffers included | 8.85 pJ/bit (22 mW) | tt | lane | transistors, slicer banks and summers extracted |
| first-tap loop, clock edge to tap settled within 10 % | 449 and 466 ps of the 800 ps UI | ss_cold, ss_hot | timing | transistors, slicer banks and summers extracted |
| slicer offset after trim | at most 3.75 mV | five corners, six mismatch samples | slicer | schematic |
| termination, trimmed | 98.3 to 101.2 ohm | five corners | rx_term | schematic |
| drawn slicer bank, drawn summer with tap DACs | 111.5 x 111.6 um, 20.9 x 87.5 um | | slicer_bank lvs, summer_tap lvs | layout |
| rx_logic, routed on sky130hd | 14,406 cells, 257,392 um2 core, setup slack 0.08 ns at the slow corner | ss_100C_1v60 and ff_n40C_1v95, 5 % derate | flow | OpenROAD-flow-scripts |
| error-free at 1.6 GBd (stretch) | 0 errors in 127 symbols, smallest eye 40.2 mV | tt | lane_1g6 | transistors, slicer banks and summers extracted |
| detector error ratio estimate (stretch) | 9.2e-8 to 0.0014 ppm at the worst skew pair, 1.7e-22 to 8.9e-11 ppm at the lane's skew pair, against 1 ppm | five corners | model, lane | model, 2 mV rms noise, 0.02 UI rms jitter |

## Lane ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5%. They come first in the subcircuit (see the bench notes) |
| rxp, rxn | in | line, through rx_pad |
| ck0, ck180 | in | 625 MHz phases. The even half samples on the rising edge of ck0, the odd half on that of ck180 |
| iref | in | 50 uA into the pin |
| cal | in | 1 during offset calibration: the CTLE input pair is turned off, its current dumped into matched devices, and its outputs shorted |
| boost1, boost0 | in | CTLE boost, 0 lowest |
| lfeq1, lfeq0 | in | CTLE low-frequency shelf below 95 MHz, about 0.5 dB a step, 0 none |
| term2, term1, term0 | in | termination trim, 0 lowest resistance, written at production test |
| tap_e4..0, tap_o4..0 | in | first-tap magnitude of each half's summer, unsigned |
| thr_e0_7..0 .. thr_o3_7..0 | in | two's-complement threshold codes, index 0 to 2 the data slicers (-2/3 dLev, 0, +2/3 dLev), 3 the error slicer |
| div_rst_n | in | synchronous reset of clkdiv4 (clocks running), which fixes word alignment |
| dout_e11..0, dout_o11..0 | out | four symbols a half, symbol k (k = 0 oldest) with its level index on bits 3k+2 (MSB) and 3k+1 and its error bit on 3k. Of each pair k the even symbol is the older one, sent one UI before the odd symbol, so a cycle's line order is e0 o0 e1 o1 e2 o2 e3 o3 |
| clk156 | out | 156.25 MHz. dout_e changes just after its falling edge and dout_o one UI later |

The two clock phases come from the bench, which delays them to the sampling phase that the model finds. There is
no CDR in the slice.

## rx_logic ports

| port | direction | meaning |
|---|---|---|
| clk156 | in | the lane's clk156 |
| rst_n | in | asynchronous reset, active low, released on the second clk156 edge after it rises |
| dout_e[11:0], dout_o[11:0] | in | the lane's dout, taken on the rising edge of clk156 |
| reg_write, reg_addr[3:0], reg_wdata[31:0] | in | register port, synchronous to clk156 |
| reg_rdata[31:0] | out | read data, one cycle after the address |
| cal, boost[1:0], term[2:0] | out | to the lane's cal, boost1..0 and term2..0 |
| lfeq[1:0] | out | to the lane's lfeq1..0 |
| tap_e[4:0], tap_o[4:0] | out | to the lane's tap_e4..0 and tap_o4..0 |
| thr_e0..thr_e3, thr_o0..thr_o3 [7:0] | out | to the lane's threshold codes |

The lane codes (cal, boost, lfeq, term, taps and thresholds) come from one output register, so the lane's DACs
and switches see no combinational glitch, and they reset to boost 0 (BOOST_RESET), lfeq 0 (LFEQ_RESET), trim
code 4 and all codes 0.

## Integration

- Supply and reference: vdd is the lane's one 1.8 V rail, and iref takes 50 uA from a reference that the chip
  trims. The bias cell derives every tail and DAC current from it, and they track the res_high_po loads.
- Input: DC coupled from a transmitter with 50 ohm a side whose common mode lies in 1.25 to 1.40 V. The benches
  drive 1.0 Vppd into 100 ohm through the channel model below.
- Clocks: ck0 and ck180 are 625 MHz phases of the transmit symbol clock, delivered to the slice with the sampling
  phase already set. The slice has no CDR and no phase interpolator. The lane bench samples at the model's phase of
  the least detector error ratio estimate at the aggressors' skew pair in use, searched in 50 ps steps over ±300 ps
  around the phase of the largest smallest eye held over ±48 ps and then in 10 ps steps over ±40 ps (Lane). The
  error-free result and the eye figures hold at that phase. The phase of the largest held eye alone is not
  equivalent, since at the fast corners it lies 260 to 290 ps later, on the falling edge of the pulse (Model).
- Word alignment: div_rst_n is taken low for a few ck0 cycles with the clocks running, then high. This resets
  clkdiv4, so the symbols of each half land in the dout bits in a fixed order.
- Logic clock: clk156 from the lane clocks rx_logic. dout_e changes just after its falling edge and dout_o one UI
  (800 ps) later, and both are taken on the rising edge, which leaves 2.4 ns for the wires from dout_o.

### Bring-up sequence

1. Apply vdd and iref, start ck0 and ck180, and pulse div_rst_n.
2. Release rst_n of rx_logic.
3. If the far end precodes, write PRECODE with tx_precode 1 and rx_decode_en 1.
4. Write CTRL with start set. The logic calibrates the slicer offsets, chooses the boost and then lfeq, adapts
   the tap and the thresholds and, unless CTRL selects the checker off, locks its PRBS7 checker. A setting written
   to BOOST or LFEQ with its override set beforehand replaces that choice.
5. Poll STATUS until ready or fail. On fail, the cause field says which step stopped (table under Bring-up).
   ERRORS then counts bit errors while the checker is locked.

A bring-up takes 22,813 to 23,365 clk156 cycles (146 to 150 us) at five corners (the lane bench's last bring-up in
the clean-clone CI run of 3b71630, rx_logic in Icarus on the model), of which the lfeq choice takes about 10,900.

## Channel of the benches

The benches drive the slice through the project's own channel model, not a measured channel, and no compliance
with a standard is claimed. It is a coupled RLGC ladder of six conductors (aggressor A, victim, aggressor B, each a
pair) in 25 sections of 1.6 mm with skin-effect and dielectric branches. It gives 8.0 dB of differential loss and
-26 dB of far-end crosstalk from each aggressor at 625 MHz, and 2.3 dB of loss at DC. The aggressors run from the
victim's symbol clock with a fixed skew each, as lanes of one switch ASIC do. The plot is drawn by
tools/plot_channel.py from ngspice ac runs of the model at 063690e. Its right panel gives the longer routes of
chained segments, every segment coupled or the coupled part held at 25 segments (channel notes).

![Channel loss and crosstalk](img/channel_loss.png)

## Blocks

| block | design | figure at the slow corners (ss_cold, ss_hot) |
|---|---|---|
| rx_pad | kit ESD diodes (pd2nw and pw2nd wrappers) and 200 fF estimated pad capacitance | 205 to 210 fF a side at 1.3 V |
| rx_term | 237 ohm res_high_po units, four fixed and three switched branches a side, PMOS trim switches at the centre tap, 2 pF MIM centre tap | 101.2 and 98.3 ohm trimmed (98.3 to 101.2 ohm at five corners) |
| ctle | lvt pair 160/0.35 um, 2 x 430 ohm loads a side, Rs 690 ohm, boost by switched MIM from each source to vss, 40:1 tails; lfeq by two binary sections (60.5 ohm with 27.8 pF, 121 ohm with 13.9 pF, zero near 95 MHz) between the Rs halves, bypassed by lvt switches at setting 0 | 10.9 and 10.8 dB peaking at boost 3; lfeq shelf from 50 to 300 MHz 0.42, 0.81, 1.20 dB and 0.39, 0.76, 1.12 dB at settings 1 to 3 |
| summer | lvt pair 40/0.35 um with split-tail degeneration of 0.64 of a load, 400 ohm loads | gain +2.28 and +1.17 dB at tap code 0, +2.96 and +1.72 dB at code 31, output CM 1.32 V (extracted) |
| tap_dac | 5-bit binary units that always conduct, steered on the drain side between iout and icomp | tap 222 and 224 mV at code 31 (extracted) |
| tap_switch | NMOS pair w = 4 um | part of the loop figure |
| strongarm | input and threshold pairs 4/0.15 um with separate clocked tails, neutralisation and a charge return on a delayed clock against kickback | 86 and 105 ps at 20 mV, sampling instant 44 and 37 ps after the clock edge, aperture 41 and 45 ps, offset after trim at most 3.75 mV |
| thr_dac | binary NMOS cells of 0.625 uA into 2.9 kohm loads, 0.5 pF MIM on each output | LSB 3.40 and 3.43 mV, range +432 and +436 mV, settling time constant 1.96 and 2.09 ns |
| sr_latch | input inverters drive the pull-downs, a second inverter the pull-ups, weak keeper | later of q and qb 161 and 154 ps |
| therm2bin | AOI21 and inverter for b0, b1 = t1 | |
| tspc_dff, demux4, clkdiv4 | four-stage shift register on each half's digital clock, output register loaded at 156.25 MHz, the odd half's one UI after the even half's | no word errors and every pair even symbol first at five corners |
| clkbuf | separate inverter chains for the slicers and the digital part | insertion 237 and 246 ps |
| bias | vdd/6 forced across res_high_po by a PMOS-pair loop, PMOS mirror outputs | I·R within ±5.6 % of typical |

Block figures are from the block benches and from the lane bench's block simulations, all with their currents from
the bias cell. The summer and tap DAC figures come from the extracted summer_tap, the others from schematics. Every
block row also held at six crossed corners run outside CI (crossed-corner notes, schematic, before the summer and
tap DACs were drawn). The first-tap loop, clock edge at the slicer to the other summer settled within 10 % at 20 mV
overdrive, takes 449 ps at ss_cold and 466 ps at ss_hot against 720 ps (timing bench, slicer banks and summers
extracted). The project aims at 450 ps, so that a 625 ps UI keeps room in the loop, and misses it by 16 ps at
ss_hot after three recorded attempts (pending list). On the schematics the loop took 291 ps at ss_cold. Near a
trip it slows: at 2 mV of overdrive it takes 662 and 579 ps, at 0.5 mV 864 and 726 ps. The drawn slicers trip
2.3 mV above their DAC threshold after a 0 and 0.4 to 0.6 mV below it after a 1, and the timing bench sets those
decisions from the trips it finds.

## Drawn blocks

Both blocks are drawn by short gdstk scripts (layout/slicer_bank.py, layout/summer_tap.py) and checked by signoff in
their own configurations (signoff/slicer_bank.toml, signoff/summer_tap.toml). `make extracted` extracts them with
Magic (capacitance only) and merges their parallel unit devices into devices with m, as many as the schematics have.

| item | slicer bank | summer_tap | run |
|---|---|---|---|
| outline, area | 111.5 x 111.6 um, 12,450 um2 | 20.9 x 87.5 um, 1,826 um2 | lvs |
| DRC, Magic full rules and the kit's KLayout deck | no error (antenna rules not run) | no error (antenna rules not run) | drc |
| LVS against the schematic | match | match | lvs |
| extraction | 1.36 pF of wiring in 1,173 capacitors | 403 fF of wiring in 509 capacitors | pex, `make extracted` |
| own row | offset at code 0 0.875 mV at five corners (at most 3 mV); clock to the later latch output at 20 mV 370.5 and 377.4 ps at ss_cold and ss_hot (at most 480 ps) | tap gate edge to the output within 10 % at code 31, 140.2 ps at ss_cold, 71.0 ps at ss_hot (at most 180 ps) | bank, settle, extracted |
| wiring on the loop's nets | outp, outn 6.3 fF; s, r 5.4 to 5.6 fF; q, qb 8.8, 11.7 fF; dp, dn 24.2, 24.4 fF | outp, outn 11.7 fF; is0 to is2 3.4 fF | extraction |

Each bank column holds a threshold DAC, a StrongARM, an SR latch and a tap switch pair. The StrongARM and the latch
are drawn mirror-symmetric about the column's centre line, and clk runs between vss shields, so the clock edge
reaches both inputs alike. The latch is drawn as inverter columns with their gates joined between the rows, which
keeps its inner nets short. The DAC's unit array is interleaved about its centre with a ring of dummies.
summer_tap is mirrored about its centre line too, with the loads and input pair at the top, the degeneration
resistor and the interleaved tail mirror below them, and the three tap DACs stacked underneath. Its DAC unit rows
have no dummies and are not common-centroid (summer_tap layout notes).

![Drawn blocks](img/drawn_blocks.png)

## rx_logic

rx_logic runs on clk156 with an asynchronous reset that is released on the second clock edge. It takes dout_e and
dout_o each cycle and completes the 2:1 step to 16-symbol words at 78.125 MHz as a word-valid enable every second
cycle. The decoder works on 16 symbols at once and carries the last symbol of a word into the next. That symbol is
invalid after reset and after any change of rx_decode_en, and a word that uses it never seeds the PRBS7 checker.
The checker reseeds after a set count of errors in one word.

### Implementation

The flow bench takes rx_logic through OpenROAD-flow-scripts on sky130hd to a routed block and times it with one
Liberty loaded at a time, the routed parasitics and a 5 % on-chip-variation derate (`signoff sim
signoff/latrel.toml flow`). The figures below are from the flow bench with the lfeq choice, run on two cores
(33 minutes and 55 CPU minutes).

| figure | slow (ss_100C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| setup slack | 0.08 ns | 1.22 ns |
| hold slack | 0.30 ns | 0.13 ns |

The routed block has 14,406 cells in a core of 257,392 um2, and the router and the antenna check leave no
violation. The worst setup path at the slow corner runs from reg_addr to the read data register. Each cycle of the adaptation, PRBS checker and threshold arithmetic holds at most one short add, and
the logic notes give the latency that this adds to each loop. The kit's Liberty has no slow corner at 1.71 V, so
the logic is timed at 1.60 V and 100 °C, which is slower than the lane's own slow corners.

### Registers

A synchronous port in the clk156 domain (reg_write, reg_addr[3:0], reg_wdata and reg_rdata[31:0]). Read data
appears one cycle after the address.

| address | register | fields |
|---|---|---|
| 0x0 | CTRL | [0] start (pulse, restarts at calibration and clears ERRORS), [1] soft reset (pulse, register values kept), [2] prbs select (0: PRBS7 lock required for ready, 1: checker off, ready after adaptation) |
| 0x1 | STATUS | [3:0] state (0 idle, 1 calibration, 2 boost choice, 3 adaptation, 4 PRBS lock, 5 ready, 6 fail, 7 lfeq choice), [7:4] fail cause, [8] ready, [9] fail, [10] PRBS lock, [11] refused (sticky, write 1 to clear), [14:12] slicer under search when a calibration cause was raised (bit 14 for the odd half) |
| 0x2 | PRECODE | [0] capability, read-only 1; [1] tx_precode, reset 0; [2] rx_decode_en, reset 0, whose next value is the written value AND the written tx_precode. Writing 1 with tx_precode 0 sets refused |
| 0x3 | ERRORS | [23:0] bit errors while locked, saturating at 0xffffff; any write clears it |
| 0x4 | BOOST | [0] override enable (reset 0), [2:1] override setting (reset 0), [5:4] setting in use (read-only) |
| 0x5 | TERM | [2:0] trim code, reset 4 (100.6 ohm at tt) |
| 0x6 | CODES_TAP | [1:0] boost, [12:8] tap_e, [20:16] tap_o |
| 0x7 | CODES_LEVEL | upper and lower level of the even half, then of the odd half, one byte each, in codes from the error slicer's zero code |
| 0x8, 0x9 | CODES_THR_E, CODES_THR_O | threshold codes 0 to 3, one byte each, two's complement |
| 0xA, 0xB | CODES_ZERO_E, CODES_ZERO_O | zero codes 0 to 3 |
| 0xC, 0xD | FIGURES | figure of each setting, 16 bits each from setting 0 in [15:0]: [14:0] count, [15] setting refused. Boost figures, or lfeq figures while LFEQ [3] is set |
| 0xE | LFEQ | [0] override enable (reset 0), [2:1] override setting (reset 0), [3] FIGURES page (reset 0, 1 for the lfeq figures), [5:4] setting in use (read-only) |

ERRORS takes a word's errors three clk156 cycles after the word reaches the PRBS checker, or four when they carry
into its upper 16 bits. It never shows a partly carried count, and a write clears a carry that is still pending.

### Bring-up

A write of start steps the sequencer through offset calibration, boost choice, lfeq choice, adaptation and PRBS
lock to ready.
Every step has a time-out in cycles and a fail cause.

- Offset calibration closes cal, sets both taps to 0 and finds each slicer's zero code by binary search with a
  majority of 64 samples a step. A data slicer is observed through therm2bin while the other slicers of its half
  are forced by extreme codes. The transition is then confirmed at the zero code -3 and +3.
- Boost choice runs adaptation at each setting and keeps the one with the fewest outer samples inside 13/16 of
  their level. A setting whose tap sits at code 0 with a negative first post-cursor correlation is refused, except
  setting 0, which no setting equalizes less than. It runs at lfeq 0, or at the LFEQ override when that is set.
  The BOOST override skips the choice.
- lfeq choice runs adaptation at each lfeq setting at the chosen boost and keeps the one with the fewest outer
  samples inside 13/16 of their level, by that count alone. A first post-cursor that the shelf pulls below zero
  does not refuse a setting. A tie goes to the lower setting. The LFEQ override skips the choice.
- Adaptation runs one loop. The +3 and -3 levels follow the error slicer separately, which stays on one side for
  64 cycles and ignores its samples for 8 cycles after a swap while its threshold DAC settles. Each outer sample
  of that side moves its level toward the sample, and each outer or inner decision of that side moves it toward
  equal counts of the two, so a level that restarts between its inner and outer level still rises to the outer
  one. The first tap follows sign-sign LMS, and the data thresholds are the zero codes plus the scaled levels.

| cause | name | condition |
|---|---|---|
| 1 | calibration rail | a search ends within 3 codes of a rail code |
| 2 | calibration unconfirmed | fewer than 56 ones of 64 at zero - 3, or more than 8 at zero + 3 |
| 3 | calibration unknown count | a vote count is unknown |
| 4 | calibration time-out | 1,024 cycles |
| 5 | no boost setting | no setting kept and none met a rail |
| 6 | boost time-out | 24,576 cycles |
| 7 | level rail | an error slicer code reaches -128 or 127 |
| 8 | threshold rail | a data threshold code reaches -128 or 127 |
| 9 | tap rail | the tap reaches the top of code 31 |
| 10 | adaptation time-out | levels and taps not within 1 code over 512 cycles after 16,384 cycles |
| 11 | lock time-out | no PRBS lock in 4,096 cycles |
| 12 | lfeq time-out | 24,576 cycles |

When every setting of a choice meets a rail, the bring-up fails with the first rail's cause (7 to 9).

The logic bench (bench rtl, cocotb on Icarus) closes these loops around the symbol-level lane model. Its 23 cases
cover bring-up with and without precoding, a slicer that decides at random and one that gives X, an outer level
beyond the threshold DAC's reach, the PRECODE writes, a precoder change mid-stream, CTLE offset, random slicer
offsets, a channel whose best boost is not the reset value, one that every boost over-equalizes, the slow
threshold DAC, a lock time-out and the boost override, and ERRORS around a carry into its upper field, at
saturation and through a relock after injected errors. Three more cover lfeq: a slow corner whose first
post-cursor turns slightly negative at the lfeq that cuts its tail, where the logic must pick lfeq above 0, a
channel whose tail is already below zero at its best boost, where lfeq 0 is best, and the LFEQ override. The last brings the lane up in the dominant-tap mode, with the boost held at 0 through BOOST on the parameters of a 38-segment route from the reach run, where the logic must still choose lfeq and train a tap that matches the first post-cursor. Another has a clean channel whose +1 level lies wholly below the levels' restart value of 24 codes, with the outer level near 57 codes, where every restart at a boost or lfeq change must still end at the right levels. A separate Icarus test checks that no output is unknown
after reset. The training trace below is one bring-up on a case file (logic bench, model).

![Training trace](img/training_trace.png)

## Lane

The lane bench runs at each corner:

1. the block simulations (slicer banks and summers extracted, the rest schematic): pulse and crosstalk responses at both
   summer outputs, each loaded by both slicer banks as in the lane, for every boost at lfeq 0, the CTLE's small-signal transfer at every boost and lfeq, from which
   the model filters the responses at lfeq 1 to 3, the tap contribution against code, each threshold DAC's curve and settling,
   each slicer's offset on the slicer banks with the CTLE in calibration, the StrongARM's trip against its DAC at
   ±40 and ±100 codes, the slicer's sampling instant and aperture on trimmed slicers, and the termination trim code
   from a DC measurement;
2. the model and rx_logic's bring-up on it in Icarus: first at zero aggressor skew, then at the worst skew pair
   for the boost and lfeq chosen, until both repeat or three rounds have run, and then with every boost and lfeq
   sampled at its own least-estimate phase at the last round's skew pair, until it chooses a setting whose phase
   search is complete;
3. the whole transistor lane with the codes, boost and lfeq of that last bring-up, at the last round's skew pair
   and at the sampling phase that the model picks for that setting, with 8 preamble symbols, 127 compared precoded PRBS7 symbols and
   16 drain symbols (302 bits). The transmitters' streams and the precoder start 24 symbols before the first
   symbol sent, so the compared symbols and the aggressor symbols under them are those of a longer run.
   dout is read at the rising edges of clk156 and compared in the order that rx_logic reads it, each pair even
   symbol first, at the latency with the fewest errors.

The model picks the phase of the least detector error ratio estimate, searched in 50 ps steps over ±300 ps
around the phase of the largest smallest eye held over ±48 ps and then in 10 ps steps over ±40 ps. It counts the
slicer's own sampling instant after its clock edge. The eye is measured at that instant on the summer outputs.

The table comes from the lane bench at each corner with the slicer banks and summers extracted, in the clean-clone CI run of 3b71630. The skew pair
is that of aggressors A and B against the victim's symbol clock, and the rounds list each bring-up's skew pair and
the boost and lfeq it chose.

| corner | rounds (skew A, B in ps: boost, lfeq) | boost, lfeq | taps e/o | term code | symbol errors (127, 302 bits) | smallest eye | middle eye, lane / model | timing margin early / late | energy |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0, 0: 0, 1; 500, 200: 2, 1; 50, 475: 0, 2 | 0, 3 | 1/0 | 4 | 0 | 82.2 mV | 99.9 / 99.7 mV | 192 / 393 ps | 8.85 pJ/bit |
| ss_cold | 0, 0: 0, 2; 475, 175: 2, 1; 450, 0: 0, 2 | 0, 2 | 0/0 | 2 | 0 | 97.8 mV | 111.4 / 109.2 mV | 184 / 422 ps | 7.37 pJ/bit |
| ss_hot | 0, 0: 0, 0; 500, 200: 1, 3; 75, 475: 0, 3 | 0, 2 | 0/0 | 0 | 0 | 71.9 mV | 87.1 / 86.8 mV | 211 / 371 ps | 7.01 pJ/bit |
| ff_cold | 0, 0: 0, 1; 500, 225: 2, 1; 100, 475: 0, 3 | 0, 3 | 2/2 | 7 | 0 | 71.9 mV | 88.3 / 88.3 mV | 179 / 384 ps | 11.2 pJ/bit |
| ff_hot | 0, 0: 1, 1; 500, 200: 3, 1; 50, 475: 0, 3 | 0, 3 | 2/1 | 6 | 0 | 60.9 mV | 75.7 / 75.7 mV | 184 / 386 ps | 10.8 pJ/bit |

The timing margins are read from the lane's own waveforms: the shift of every sampling instant at which the
smallest eye closes. Each slicer clock reached its edge 1.3 to 3.3 ps from the model's plan. The model's eye on the
lane's symbols stays within 5.7 to 18.4 % of the lane's own eye over the whole phase scan (project row
scan_agreement). The boost and lfeq column is the choice of the last bring-up, in which every setting is sampled at
its own least-estimate phase. The rounds before it sample each setting at its held-eye phase, and their choice moves
between rounds at every corner (lane notes).

![Eyes at five corners](img/eyes.png)

A run of 302 bits proves no low error rate. It shows that the lane decodes every symbol of two PRBS7 periods.

### At 1.6 GBd (stretch)

The same circuit, with the bench clocks at 800 MHz and clk156 at 200 MHz, ran the whole lane bench at tt once
(lane_1g6 in the clean-clone CI run of 3b71630, slicer banks and summers extracted, 127 compared symbols, 302 bits).

| figure | 1.6 GBd | 1.25 GBd |
|---|---|---|
| symbol errors | 0 of 127 | 0 of 127 |
| rounds (skew A, B in ps: boost, lfeq) | 0, 0: 0, 3; 137, 352: 0, 3 | 0, 0: 0, 1; 500, 200: 2, 1; 50, 475: 0, 2 |
| boost, lfeq, taps e/o | 0, 3, 1/0 | 0, 3, 1/0 |
| smallest eye | 40.2 mV | 82.2 mV |
| middle eye, lane / model | 67.5 / 70.6 mV | 99.9 / 99.7 mV |
| timing margin early / late | 295 / 74 ps | 192 / 393 ps |
| detector error ratio estimate at the lane's pair and phase (model) | 3.9 ppm | 5.8e-18 ppm |
| energy | 7.29 pJ/bit | 8.85 pJ/bit |

The taps settled at codes 1 and 0, so this run says little about the first-tap loop at a 625 ps UI. Its estimate of
3.9 ppm at the lane's pair and phase misses 1 ppm, and 302 bits cannot show that rate. Run outside CI at all five
corners on the logic before the level adaptation's count term (`make lane_1g6_corners` on 7806ea8), the 1.6 GBd lane
made no error at tt, ff_cold and ff_hot and lost 8 and 6 decoded symbols at ss_cold and ss_hot (lane notes, porting
note).

### Dominant-tap mode

With the BOOST register's override holding boost 0, rx_logic chooses lfeq and trains the first tap, and on a route
longer than the specification's channel the tap carries a large share of the interference. The lane bench runs this
mode as lane_tap on a route of 63 segments (101 mm, 18.6 dB at 625 MHz), whose first 25 segments are coupled as in
the specification's channel and whose other 38 run with the pairs apart (channel notes). Precoding is on. The table
comes from `make lane_tap_corners` on 283b249 (slicer banks and summers extracted, 127 compared symbols and 302 bits
a corner). The tap share is the trained tap over the outer cursor at the lane's phase, the smaller half. The
estimate is the model's at the lane's setting, pair and phase, with 2 mV rms noise and 0.02 UI rms jitter.

| corner | lfeq | taps e/o | tap share | line / decoded symbol errors | smallest eye | middle eye, model against lane | estimate |
|---|---|---|---|---|---|---|---|
| tt | 3 | 5/5 | 0.38 | 0 / 0 | 15.2 mV | 1.58 % | 2.1e-3 |
| ss_cold | 3 | 5/6 | 0.29 | 0 / 0 | 24.3 mV | 0.19 % | 6.4e-4 |
| ss_hot | 2 | 4/5 | 0.29 | 1 / 2 | 11.3 mV | 0.96 % | 2.0e-3 |
| ff_cold | 3 | 5/5 | 0.39 | 1 / 2 | 11.7 mV | 2.83 % | 4.3e-3 |
| ff_hot | 3 | 4/4 | 0.38 | 1 / 2 | 10.1 mV | 3.17 % | 4.4e-3 |

Each line error came out of the 1+D decoder as exactly two decoded errors. The tap does not reach half of the
outer cursor on any route on which the lane still brings up with the boost held (0.43 at 69 segments at tt with
one line error, and no PRBS lock from 72 segments on, lane notes), because the interference after the first
post-cursor and the crosstalk close the eye first. The project row lane_tap_share (at least 0.5 at tt) is therefore
on the pending list with its best figure. CI runs lane_tap at tt.

## Model

The model is a peak-distortion budget and a statistical eye built from each corner's block simulations (bench
model, and the first part of the lane bench). It sweeps both aggressor skews over one UI in 25 ps steps at every
boost and lfeq. The responses at lfeq 1 to 3 are the lfeq-0 pulse responses filtered by the CTLE's measured
transfer ratio, which a pulse deck run directly at boost 0 and lfeq 3 matched within 1.25 mV per V (model notes). The table
is the model bench in the clean-clone CI run of 3b71630.

| corner | boost, lfeq used | peak-distortion eye at its worst pair, point / held | events over two decoded errors | estimate at lfeq 0 / 1 / 2 / 3 of the chosen boost (ppm) |
|---|---|---|---|---|
| tt | 0, 3 | 28.3 / 22.2 mV | 0 % | 120 / 1.6 / 4.3e-05 / 9.2e-08 |
| ss_cold | 0, 2 | 29.8 / 15.5 mV | 0 % | 43 / 0.45 / 5.9e-05 / 8.7e-10 |
| ss_hot | 0, 2 | 15.1 / 4.7 mV | 0 % | 40 / 0.11 / 1.4e-03 / 1.5e-05 |
| ff_cold | 0, 3 | 26.4 / 12.0 mV | 0 % | 260 / 4.6 / 0.026 / 3.4e-04 |
| ff_hot | 0, 3 | 17.9 / 7.6 mV | 0 % | 500 / 10 / 2.2 / 2.4e-04 |

The estimate is the detector error ratio of a statistical eye with 2 mV rms noise and 0.02 UI rms jitter, at each
setting's worst skew pair and at the phase of the least estimate (model). It leaves out offsets, kickback and error
propagation. The lfeq that the logic chose meets 1 ppm at every corner. Without lfeq the same corners gave 40 to
500 ppm. The first post-cursor at every boost and lfeq is printed by the model bench (h1_b*_l*_mv). At the slow
corners a shelf that cuts the tail can make it slightly negative, which the unsigned tap leaves, and the estimate
still falls (model notes).

With precoding on, the first post-cursor set to 0.75, 0.85 and 1.0 of the cursor with a matching tap, and noise
set for a raw symbol error ratio of 1e-3, none of the error events in about 2 million symbols gave more than two
decoded errors at any corner (model). The burst counter gives a run ratio of 0.750 at taps 1.0 and 0.7 and no
propagation at 0.4 on a noiseless single-tap channel, agrees with the three-state Markov chain within 0.0033, and
shows at most two decoded errors per event under precoding (bench burst, model).

The plot below scans the estimate, and the smallest held eye, across the sampling phase at the chosen setting with
the tap and thresholds held at the lane's phase (`make bathtub`, the bathtub bench of the sweeps configuration at
five corners on 832ebaa, model). The estimate stays below 1 ppm over 96 to 370 ps of phase and below 1,000 ppm
over 430 to 500 ps. The phase of the largest held eye coincides with the least estimate at tt, ss_cold and ss_hot,
and lies 290 and 260 ps late at ff_cold and ff_hot, on the falling edge of the pulse.

![Estimated error ratio and held eye against sampling phase](img/bathtub.png)

### Dominant-tap mode on longer routes

In the dominant-tap mode the BOOST override holds the CTLE at boost 0 while rx_logic trains lfeq and the first tap
as usual, so that a longer route leaves a first post-cursor for the tap to take. The reach bench of the sweeps
configuration (`make reach`) ran on 3cede58 at five corners. At each corner it runs the block simulations once on the
specification's route, with both drawn blocks extracted, and then only the pulse responses at the four boosts on
every other route, which the model takes in place of the specification's. On each route rx_logic's bring-up runs
as in the lane bench (rounds up to the worst skew pair, then the round at the least-estimate phases), once with the
boost held at 0 and once with the logic's own boost choice. A route chains 25 to 100 segments of 1.6 mm, either
with every segment coupled or with the first 25 coupled and the rest apart.

All figures below are the model's. The estimate is the detector error ratio with 2 mV rms noise and 0.02 UI rms
jitter at the chosen setting's worst skew pair, at the sampling phase of the bring-up's last round. That phase is
searched at the last round's skew pair, and where this pair differs from the worst one the estimate can lie far
above the model bench's figure for the same setting (3.7e-5 here against 3.5e-8 in the model table above, at
ss_cold on the specification's route at boost 0 and lfeq 1). The events column is the share of precoded error
events with more than two decoded errors on each half's own pulse at that phase, with the tap at the trained code
and noise set for a raw symbol error ratio of 1e-3 (about 2 million symbols and 1,100 to 2,250 events in the worse
half). Loss is the victim's at 625 MHz from each route's own ac run.

| route (segments, coupled) | loss at 625 MHz | corner | held: lfeq; taps e / o | tap / cursor | estimate | events over two | own: boost, lfeq; taps e / o | tap / cursor | estimate | events over two |
|---|---|---|---|---|---|---|---|---|---|---|
| 25, 25 | 8.0 dB | tt | 3; 0 / 1 | 0.00 | 9.2e-14 | 0.1 % | 0, 3; 1 / 0 | 0.00 | 5.1e-11 | 0.1 % |
| 25, 25 | 8.0 dB | ss_cold | 3; 0 / 0 | 0.00 | 9.1e-16 | 0.1 % | 0, 1; 0 / 0 | 0.00 | 3.7e-05 | 0.0 % |
| 25, 25 | 8.0 dB | ss_hot | 2; 0 / 0 | 0.00 | 1.4e-09 | 0.0 % | 0, 2; 0 / 0 | 0.00 | 3.6e-07 | 0.0 % |
| 25, 25 | 8.0 dB | ff_cold | 0; 3 / 3 | 0.11 | 2.6e-04 | 0.0 % | 1, 2; 0 / 0 | 0.00 | 1.4e-09 | 0.0 % |
| 25, 25 | 8.0 dB | ff_hot | 1; 2 / 2 | 0.09 | 2.8e-05 | 0.0 % | 0, 3; 1 / 1 | 0.05 | 1.3e-08 | 0.1 % |
| 38, 38 | 11.9 dB | tt | 3; 2 / 2 | 0.10 | 5.1e-03 | 0.0 % | 0, 3; 2 / 2 | 0.10 | 5.0e-03 | 0.0 % |
| 38, 38 | 11.9 dB | ss_cold | 2; 2 / 3 | 0.08 | 5.7e-03 | 0.0 % | failed (no setting repeated at the least-estimate phases) |  |  |  |
| 38, 38 | 11.9 dB | ss_hot | 2; 2 / 2 | 0.10 | 1.4e-02 | 0.0 % | 0, 3; 2 / 1 | 0.05 | 3.9e-03 | 0.0 % |
| 38, 38 | 11.9 dB | ff_cold | 3; 3 / 3 | 0.15 | 6.8e-03 | 0.0 % | 2, 2; 4 / 3 | 0.14 | 3.5e-02 | 0.0 % |
| 38, 38 | 11.9 dB | ff_hot | 1; 3 / 3 | 0.18 | 1.6e-02 | 0.0 % | 1, 3; 1 / 1 | 0.06 | 7.2e-03 | 0.0 % |
| 38, 25 | 11.6 dB | tt | 3; 2 / 2 | 0.10 | 2.0e-05 | 0.0 % | 1, 3; 1 / 1 | 0.04 | 9.1e-05 | 0.0 % |
| 38, 25 | 11.6 dB | ss_cold | 2; 2 / 3 | 0.07 | 5.6e-05 | 0.0 % | 0, 2; 2 / 2 | 0.07 | 6.5e-05 | 0.0 % |
| 38, 25 | 11.6 dB | ss_hot | 2; 1 / 2 | 0.05 | 5.5e-05 | 0.0 % | 0, 3; 2 / 2 | 0.09 | 2.4e-04 | 0.0 % |
| 38, 25 | 11.6 dB | ff_cold | 3; 2 / 3 | 0.10 | 1.9e-04 | 0.0 % | 2, 0; 0 / 0 | 0.00 | 8.8e-04 | 0.4 % |
| 38, 25 | 11.6 dB | ff_hot | 0; 3 / 4 | 0.18 | 5.4e-03 | 0.0 % | 2, 2; 0 / 0 | 0.00 | 1.6e-06 | 0.0 % |
| 50, 50 | 15.7 dB | tt | 1; 4 / 4 | 0.24 | 5.7e-02 | 0.0 % | 1, 1; 3 / 3 | 0.16 | 4.8e-02 | 0.0 % |
| 50, 50 | 15.7 dB | ss_cold | 3; 4 / 4 | 0.19 | 3.5e-02 | 0.0 % | 0, 2; 4 / 4 | 0.19 | 4.0e-02 | 0.0 % |
| 50, 50 | 15.7 dB | ss_hot | failed (lock time-out) |  |  |  | 0, 3; 3 / 2 | 0.12 | 3.6e-02 | 0.0 % |
| 50, 50 | 15.7 dB | ff_cold | failed (lock time-out) |  |  |  | failed (lock time-out at the least-estimate phases) |  |  |  |
| 50, 50 | 15.7 dB | ff_hot | failed (lock time-out) |  |  |  | 3, 2; 0 / 0 | 0.00 | 3.1e-02 | 0.0 % |
| 50, 25 | 14.9 dB | tt | 3; 3 / 4 | 0.18 | 1.7e-04 | 0.0 % | 1, 3; 2 / 2 | 0.10 | 2.8e-06 | 0.0 % |
| 50, 25 | 14.9 dB | ss_cold | 2; 4 / 4 | 0.18 | 2.3e-04 | 0.0 % | 1, 3; 2 / 2 | 0.08 | 4.4e-09 | 0.0 % |
| 50, 25 | 14.9 dB | ss_hot | 2; 2 / 3 | 0.11 | 2.5e-04 | 0.0 % | 1, 3; 1 / 1 | 0.05 | 3.3e-09 | 0.0 % |
| 50, 25 | 14.9 dB | ff_cold | 3; 4 / 4 | 0.24 | 4.6e-04 | 0.0 % | 3, 2; 0 / 1 | 0.00 | 2.0e-07 | 0.0 % |
| 50, 25 | 14.9 dB | ff_hot | 3; 3 / 4 | 0.23 | 5.4e-04 | 0.0 % | 2, 3; 1 / 1 | 0.06 | 4.3e-07 | 0.0 % |
| 63, 63 | 20.1 dB | tt | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 63, 63 | 20.1 dB | ss_cold | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 63, 63 | 20.1 dB | ss_hot | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 63, 63 | 20.1 dB | ff_cold | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 63, 63 | 20.1 dB | ff_hot | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 63, 25 | 18.6 dB | tt | 3; 5 / 5 | 0.38 | 2.1e-03 | 0.0 % | 3, 2; 1 / 2 | 0.05 | 7.8e-09 | 0.0 % |
| 63, 25 | 18.6 dB | ss_cold | 3; 5 / 6 | 0.29 | 6.1e-04 | 0.0 % | 2, 0; 2 / 2 | 0.08 | 4.7e-06 | 0.0 % |
| 63, 25 | 18.6 dB | ss_hot | 2; 4 / 5 | 0.29 | 2.0e-03 | 0.0 % | 2, 0; 2 / 2 | 0.10 | 2.4e-06 | 0.0 % |
| 63, 25 | 18.6 dB | ff_cold | 3; 5 / 5 | 0.39 | 4.3e-03 | 0.0 % | 3, 3; 2 / 2 | 0.11 | 4.5e-07 | 0.0 % |
| 63, 25 | 18.6 dB | ff_hot | 3; 4 / 4 | 0.38 | 4.4e-03 | 0.0 % | 2, 3; 2 / 3 | 0.15 | 3.2e-05 | 0.0 % |
| 75, 75 | 24.4 dB | tt | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 75, 75 | 24.4 dB | ss_cold | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 75, 75 | 24.4 dB | ss_hot | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 75, 75 | 24.4 dB | ff_cold | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 75, 75 | 24.4 dB | ff_hot | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 75, 25 | 22.0 dB | tt | failed (lock time-out) |  |  |  | 2, 3; 4 / 4 | 0.28 | 5.8e-05 | 0.0 % |
| 75, 25 | 22.0 dB | ss_cold | 3; 6 / 6 | 0.44 | 1.5e-02 | 0.0 % | 3, 2; 3 / 3 | 0.14 | 8.8e-07 | 0.0 % |
| 75, 25 | 22.0 dB | ss_hot | 3; 5 / 5 | 0.46 | 1.5e-02 | 0.0 % | 3, 2; 4 / 3 | 0.17 | 4.4e-06 | 0.0 % |
| 75, 25 | 22.0 dB | ff_cold | failed (lock time-out) |  |  |  | 3, 3; 4 / 4 | 0.28 | 1.5e-04 | 0.0 % |
| 75, 25 | 22.0 dB | ff_hot | failed (lock time-out) |  |  |  | 2, 3; 4 / 3 | 0.28 | 1.1e-03 | 0.0 % |
| 88, 88 | 29.3 dB | tt | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 88, 88 | 29.3 dB | ss_cold | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 88, 88 | 29.3 dB | ss_hot | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 88, 88 | 29.3 dB | ff_cold | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 88, 88 | 29.3 dB | ff_hot | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 88, 25 | 25.6 dB | tt | failed (lock time-out) |  |  |  | 3, 3; 4 / 4 | 0.32 | 9.4e-04 | 0.0 % |
| 88, 25 | 25.6 dB | ss_cold | failed (lock time-out) |  |  |  | 3, 3; 5 / 5 | 0.30 | 1.6e-04 | 0.0 % |
| 88, 25 | 25.6 dB | ss_hot | failed (lock time-out) |  |  |  | 3, 3; 5 / 5 | 0.38 | 2.8e-04 | 0.0 % |
| 88, 25 | 25.6 dB | ff_cold | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 88, 25 | 25.6 dB | ff_hot | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 100, 100 | 34.1 dB | tt | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 100, 100 | 34.1 dB | ss_cold | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 100, 100 | 34.1 dB | ss_hot | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 100, 100 | 34.1 dB | ff_cold | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 100, 100 | 34.1 dB | ff_hot | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 100, 25 | 29.0 dB | tt | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 100, 25 | 29.0 dB | ss_cold | failed (lock time-out) |  |  |  | 3, 3; 6 / 6 | 0.45 | 6.1e-03 | 0.0 % |
| 100, 25 | 29.0 dB | ss_hot | failed (lock time-out) |  |  |  | failed (no setting repeated at the least-estimate phases) |  |  |  |
| 100, 25 | 29.0 dB | ff_cold | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |
| 100, 25 | 29.0 dB | ff_hot | failed (lock time-out) |  |  |  | failed (lock time-out) |  |  |  |

The reach is the longest length whose held-boost estimate is at most 1e-6 (bench figures reach_*_segments).

| corner | reach at 1e-6, every segment coupled / 25 coupled | longest length at 1e-12, every segment coupled / 25 coupled |
|---|---|---|
| tt | 25 / 25 | 25 / 25 |
| ss_cold | 25 / 25 | 25 / 25 |
| ss_hot | 25 / 25 | none / none |
| ff_cold | none / none | none / none |
| ff_hot | none / none | none / none |

We draw these conclusions from the run:

- With the boost held at 0 the estimate meets 1e-6 on the specification's route alone, and there only at tt,
  ss_cold and ss_hot. At ff_cold and ff_hot the held boost gives 2.6e-4 and 2.8e-5 on the 8 dB route, where the
  logic's own setting gives 1.4e-9 and 1.3e-8. The mode therefore has no reach at every corner, either way.
- The trained tap grows with length but stays below half of the outer cursor on every route where the held
  bring-up ends ready, at most 0.38 to 0.46 of it (63 segments with 25 coupled at tt, ff_cold and ff_hot, 75 with 25
  coupled at ss_cold and ss_hot). Every held bring-up on a longer route ends in a lock time-out, as do those on the
  fully coupled 50-segment route at ss_hot, ff_cold and ff_hot, and every fully coupled route from 63 segments on
  fails in both modes. No route with 25 coupled segments trains the tap to half of the cursor at every corner, so
  the dominant-tap lane has no channel in this sweep.
- The reach is set by the later post-cursors and by crosstalk, not by the first post-cursor. Where the held
  estimate first exceeds 1e-6 (38 segments with 25 coupled at tt, ss_cold and ss_hot) the first post-cursor left
  after the tap is at most 0.03 of the cursor, while the second post-cursor is 0.036 to 0.043 of it and the two
  aggressors at the worst pair take 69 to 87 mV of a 147 to 177 mV cursor. From 50 segments on, the crosstalk falls
  with the cursor while the ISI left after the tap does not, and at 63 and 75 segments the ISI, mostly the second
  and later post-cursors (the second at 0.10 to 0.17 of the cursor), is about as large as the crosstalk or larger
  (bench figures
  h1_left_over_cursor, h2_over_cursor, isi_mv and crosstalk_mv). On fully coupled routes the crosstalk takes 88 to
  133 mV at 38 and 50 segments.
- Code 31 never falls short at boost 0. The trained codes are 0 to 6 on every ready route, and code 31 covers
  0.96 (ss_cold, specification's route) to 3.2 (ff_hot, 63 segments with 25 coupled) of the largest outer cursor
  at the held setting, so the tap DAC stays as it is.
- At the trained taps at most 0.1 % of the error events gave more than two decoded errors with the boost held, and
  at most 0.44 % with the logic's own setting (ff_cold, 38 segments with 25 coupled).
- With its own boost choice the logic takes boost 0 to 3 on the routes with 25 coupled (2 and 3 from 63 segments
  on), and its estimate meets 1e-6 out to 50 to 75 segments depending on the corner. Those estimates do not fall
  steadily with length, because the setting and the skew pair move from route to route.

The plot shows the held-boost estimate and the trained tap over the outer cursor against length (`make reach` on
3cede58, model, both drawn blocks extracted). The run took 80 minutes and 5.1 CPU hours on a shared 8-core machine,
two corners at a time with up to three ngspice or Icarus processes each, and most of it went to the pulse decks of
the longer routes.

![Dominant-tap reach on the model](img/reach.png)

## Porting note

- Rate: the slice runs at 1.25 GBd. The first-tap loop, clock edge to the other half's summer settled within
  10 %, takes 449 and 466 ps of the 800 ps UI at ss_cold and ss_hot at 20 mV of overdrive, and 662 and 579 ps at
  2 mV (timing bench, slicer banks and summers extracted). The 1.6 GBd lane (625 ps UI) ran at five corners on the
  same circuit as a sweep outside CI: no error at tt, ff_cold and ff_hot, but 8 and 6 decoded errors of 127
  symbols at ss_cold and ss_hot, with every tap at code 0. There the odd bank's slicers trip 15 to 63 mV from where
  the bring-up placed them, a history effect that is not traced yet (lane notes). A faster lane therefore needs that
  effect found first, then a latch that meets 450 ps at ss_hot, and near a trip a faster latch or an unrolled first
  tap. The TSPC demultiplexers hold their state for 3.2 ns at ff_hot, which sets the slowest clk156 that they allow.
- Lane count: one lane a slice. A port of several lanes places one slice a lane. Slices share nothing but the
  iref reference and the clock phases, and each lane needs its own sampling phase, because the slice has no CDR.
  The neighbouring lanes' crosstalk is that of the channel model (two aggressors at -26 dB); coupling between
  slices on the chip was not simulated.
- Tap range: the first tap is unsigned and has 5 bits. Its reach, the tap at code 31 over the outer cursor, is
  0.94 (ss_cold) to 1.55 (ff_hot) of the cursor at boost 0 and 0.55 to 1.02 at boost 3 (model bench, five
  corners). With precoding, first post-cursors of 0.75, 0.85 and 1.0 of the cursor with a matching tap gave no
  error event with more than two decoded errors at a raw symbol error ratio of 1e-3, about 2 million symbols a
  corner (model bench, precoded_events). A channel whose first post-cursor after the CTLE lies between 0 and
  0.94 of the cursor at boost 0 (0.55 at boost 3) is therefore in reach at every corner. A larger one needs a
  wider tap DAC, and a negative one is left to the boost choice, which refuses a setting that over-equalizes.
- FEC: none. Precoding limits a DFE error burst to two decoded errors, which suits a symbol-based FEC in the logic
  after the slice, but no FEC is part of it and none was simulated.
- Decoder size: Yosys maps rx_decoder (16 symbols, its carried symbol and output register) to 619 NAND2
  equivalents on sky130_fd_sc_hd, 366 of them for the logic without the 38 flip-flops (flow bench, area over that
  of nand2_1 at tt). The published figure of 281 NAND2 equivalents for 16 symbols is for a transmitter's
  1/(1+D) mod 4 precoder, which is a prefix chain. The receiver's 1+D decoder adds neighbouring symbols with no
  chain, and its logic count also holds the decode bypass, the Gray step and the register enables.
