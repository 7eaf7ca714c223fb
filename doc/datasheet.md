# Latrel datasheet

Latrel is a PAM4 receiver slice on SKY130 for one 1.25 GBd (2.5 Gb/s) lane of a chip-to-chip attachment from a
switch ASIC. The line is DC coupled into a 100 ohm res_high_po termination whose centre tap is held by a MIM
capacitor, so the transmitter sets the input common mode (1.25 to 1.40 V). A source-degenerated CTLE with four
boost settings drives two half-rate summers. Each half has three data StrongARM slicers at -2/3 dLev, 0 and
+2/3 dLev and an error slicer at dLev, each with an 8-bit signed threshold DAC and an SR latch. The data latches
of one half drive the current-steering first-tap switches of the other half's summer directly, so the first-tap
loop closes in one UI without logic in it. A thermometer-to-binary encoder and TSPC 1:4 demultiplexers give
24 bits at 156.25 MHz.

The far-end transmitter may precode with 1/(1+D) mod 4. The receiver then decodes 1+D mod 4, so a run of DFE
errors leaves one decoded error where it starts and one where it ends.

All figures below are from ngspice on schematics with junction areas and estimated wire loads, from
`signoff run signoff/latrel.toml` unless a row says otherwise. No block is drawn or extracted yet. The logic (rx_logic) is not built yet, so the lane runs with codes that the lane bench
calculates from its own block simulations at each corner (first calculation, described below).

## Lane ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5%. They come first in the subcircuit (see the bench notes) |
| rxp, rxn | in | line, through rx_pad |
| ck0, ck180 | in | 625 MHz phases. The even half samples on the rising edge of ck0, the odd half on that of ck180 |
| iref | in | 50 uA into the pin |
| cal | in | 1 during offset calibration: the CTLE input pair is turned off, its current dumped into matched devices, and its outputs shorted |
| boost1, boost0 | in | CTLE boost, 0 lowest |
| tap_e4..0, tap_o4..0 | in | first-tap magnitude of each half's summer, unsigned |
| thr_e0_7..0 .. thr_o3_7..0 | in | two's-complement threshold codes, index 0 to 2 the data slicers (-2/3 dLev, 0, +2/3 dLev), 3 the error slicer |
| div_rst_n | in | synchronous reset of clkdiv4 (clocks running), which fixes word alignment |
| dout_e11..0, dout_o11..0 | out | four symbols a half, symbol k (k = 0 oldest) with its level index on bits 3k+2 (MSB) and 3k+1 and its error bit on 3k |
| clk156 | out | 156.25 MHz. dout changes on its falling edge |

Within a word the odd half's symbol k was sampled 0.8 ns before the even half's symbol k.

## Blocks

| block | design | figure at the slow corners (ss_cold, ss_hot) |
|---|---|---|
| rx_pad | kit ESD diodes (pd2nw and pw2nd wrappers) and 200 fF estimated pad capacitance | 205 to 210 fF a side at 1.3 V |
| rx_term | 2 x 50 ohm res_high_po (parallel segments, the kit's head resistance is large), 2 pF MIM centre tap | 110 and 116 ohm (83.7 ohm at ff_cold, under its band, see the termination notes) |
| ctle | lvt pair 160/0.35 um, 2 x 430 ohm loads a side, Rs 690 ohm, boost by switched MIM from each source to vss, 40:1 tails | 11.0 and 10.9 dB peaking at boost 3 |
| summer | lvt pair 40/0.35 um with split-tail degeneration, 400 ohm loads | gain +0.5 and -0.5 dB, output CM 1.30 V |
| tap_dac | 5-bit binary units that always conduct, steered on the drain side between iout and icomp | tap 234 and 235 mV at code 31 |
| tap_switch | NMOS pair w = 4 um | part of the loop figure |
| strongarm | input and threshold pairs 4/0.15 um with separate clocked tails, neutralisation and a charge return on a delayed clock against kickback | 82 and 99 ps at 20 mV, kick on the summer 7.3 and 6.5 mV |
| thr_dac | binary NMOS cells of 0.625 uA into 2.9 kohm loads, 0.5 pF MIM on each output | LSB 3.60 and 3.63 mV, range ±457 and ±461 mV |
| sr_latch | input inverters drive the pull-downs, a second inverter the pull-ups, weak keeper | later of q and qb 176 and 169 ps |
| therm2bin | AOI21 and inverter for b0, b1 = t1 | |
| tspc_dff, demux4, clkdiv4 | four-stage shift register on each half's digital clock, output register loaded at 156.25 MHz | no word errors at five corners |
| clkbuf | separate inverter chains for the slicers and the digital part | 56.8 ps edge at ss_hot, skew under 2 ps |
| bias | vdd/6 forced across res_high_po by a PMOS-pair loop, PMOS mirror outputs | I·R within ±5.6 % of typical |

The first-tap loop, clock edge at the slicer to the other summer settled within 10 % at 20 mV overdrive, takes
391 ps at ss_cold and 401 ps at ss_hot against 720 ps (timing bench, signoff run).

## Lane

The lane bench runs at each corner:

1. the threshold DAC curves, the pulse response at both summer outputs (channel, pads, termination, CTLE and
   summers with their real loads, tap at 0, aggressors quiet) and the tap contribution against code;
2. an offset search of every slicer on the transistor lane with the CTLE in calibration while the transmitter
   keeps sending, one decision a step;
3. the first calculation of the codes: the sampling phase in the middle of the pulse response's top (within 5 %
   of its peak), dLev as the outer cursor, the tap code nearest the first post-cursor, and each threshold code
   through its own DAC curve with its offset cancelled;
4. the whole transistor lane with 32 preamble symbols, 127 compared precoded PRBS7 symbols and 16 drain symbols
   (350 bits), both aggressors sending their own data at skews of 200 and 600 ps.

Boost is 0 at every corner. A chip can't choose its boost from a simulation, and at the slow corners the first
post-cursor of this channel turns negative at boost 1 and above, which the unsigned tap can't cancel.

The table comes from the lane bench at each corner on the schematics, run with
`signoff sim signoff/latrel.toml lane --corner CORNER`.

| corner | symbol errors (127 compared, 350 bits) | smallest eye | outer cursor | tap code | energy |
|---|---|---|---|---|---|
| tt | 0 | 43.3 mV | 150 mV | 2 | 8.55 pJ/bit |
| ss_cold | 0 | 48.8 mV | 193 mV | 0 | 7.26 pJ/bit |
| ss_hot | 0 | 50.0 mV | 174 mV | 0 | 6.79 pJ/bit |
| ff_cold | 2 | 13.9 mV | 134 mV | 2 | 10.9 pJ/bit |
| ff_hot | 0 | 23.2 mV | 119 mV | 2 | 10.4 pJ/bit |

Before the kickback change, ss_cold misread one symbol (two decoded errors) with a 42.8 mV eye, because the
StrongARMs kicked the summer output during the decision (see the slicer notes). At ff_cold the even half misreads one symbol,
because far-end crosstalk from aggressor B at its 600 ps bench skew lowers the summer output by up to 30 mV at
the even sampling instant. The fast corners have the smallest outer cursor, from less termination resistance and
less boost capacitance. This row is open until the model sets the worst skew, the boost and the phase.

A run of 350 bits proves no low error rate. It shows that the lane decodes every symbol of two PRBS7 periods.

## Porting note

- Rate: the loop budget (720 ps of an 800 ps UI at ss) and the TSPC demultiplexer set the rate. A faster lane
  needs a faster latch or a loop-unrolled first tap.
- Lane count: one lane. Eight lanes share nothing but the bias reference and the clock phases.
- Tap range: code 31 gives 234 mV of outer-symbol contribution at the slow corners, 0.75 of the largest outer
  cursor at every corner. The tap is unsigned.
- FEC: none. Precoding limits DFE error bursts to two decoded errors an event, which suits a symbol-based FEC
  ahead of the slice, but no FEC is part of it.
- The decoder's gate count beside the published 281 NAND2 equivalents for 16 symbols waits for rx_logic.
