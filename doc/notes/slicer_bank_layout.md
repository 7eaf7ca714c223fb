# Slicer bank layout notes

The bank holds three slicer columns at a 37.41 um pitch, built by `make gds`. Each column has its threshold DAC at the bottom. Above it run the lines shared by the three columns: clk between two vss lines, then inp and inn, 1.3 um apart and 1.3 um from a vss line on either side. The StrongARM sits above them in a p+ guard ring, centred on the DAC, whose thp and thn outputs lie 3 um either side of that centre line. The SR latch sits 0.5 um above the StrongARM's ring on the same centre line, and the two tap switches sit at the latch's right end on a common tap strip. Above the latches run, on met3, a vss rail, dp and dn, and a vdd rail. Met4 straps at the column edges take vss and vdd from the DAC rails and the rings to these rails.

The StrongARM is drawn as its left half and a mirror image of it. The left half holds the xp side (m2, m3, m6, m8, the xp and outp precharge devices, and the neutralisation devices on inp and thn), so every wire of xp, outp, inn and thp has a twin of xn, outn, inp and thn at the same distance from the centre line. The clocked tails are split half a side, and the delay resistor and the clock riser sit on the centre line. Nets that must cross the centre do it in pairs of equal length: the cross-coupled gates by two met3 bridges, the neutralisation gates by two jogs under the shared lines, and the inputs through the shared lines themselves. Every input tap reaches down to both input lines, so each crosses the other line alike, and the threshold lanes run outside the input taps. The latch is mirrored about the same line except for its keepers and output buffer, which sit at its right end.

The mirror gives up the common centroid that the pairs had before, and the input devices now sit 9 um apart. A gradient large enough to matter there shows up as a fixed offset, which the DAC trims with the rest.

| Figure | Value |
|---|---|
| Outline | 111.5 x 111.6 um |
| Area (signoff lvs figure) | 12450 um2 |
| Devices in the extracted netlist | 1503: 1398 nfet, 87 pfet, 12 res_high_po, 6 MIM |
| Capacitors in the extracted netlist | 1173, 1.36 pF of wiring in all |
| Per StrongARM | 28 transistor fingers and the delay resistor |
| Per SR latch, per tap switch pair | 30 and 4 fingers |
| Per threshold DAC | 378 units of w 0.5 um and l 4 um (106 of them dummies with every terminal on vss), 55 switch and inverter devices, 3 resistors, 2 MIM |

Magic writes every finger and every unit as its own device. `make extracted` merges them again (see below), so the
lane simulates 267 devices for the bank, as many instances as the schematic has.

## SR latch

Each latch column is drawn like a standard cell. The nmos row stands on the latch's p-tap and the pmos row above it, and both rows turn their gate bars towards the 1.92 um gap between them. An inverter's two gate bars are joined in poly across the gap, so its input needs no met2. The source tracks lie next to the gate bars and the drain tracks on their far side, and one met2 riser per column joins the two drains. The StrongARM's outp and outn risers go straight up into the gate bars of inv_r and inv_s, which stand either side of the centre line.

| Column, left to right | nmos w / l / fingers | pmos w / l / fingers | Gate | Drain |
|---|---|---|---|---|
| inv_jr | 0.75 / 0.15 / 2 | 1.5 / 0.15 / 2 | r | rd |
| drv_qb | 1.25 / 0.15 / 2 | 2.5 / 0.15 / 2 | s (n), rd (p) | qb |
| inv_r | 0.63 / 0.15 / 2 | 1.26 / 0.15 / 2 | outp | r |
| inv_s | as inv_r | as inv_r | outn | s |
| drv_q | as drv_qb | as drv_qb | r (n), sd (p) | q |
| inv_js | as inv_jr | as inv_jr | s | sd |
| keep_q | 0.42 / 0.5 / 1 | 0.42 / 0.5 / 1 | qb | q |
| keep_qb | 0.42 / 0.5 / 1 | 0.42 / 0.5 / 1 | q | qb |
| buf | 0.84 / 0.15 / 1 | 1.68 / 0.15 / 1 | qb | qo (t) |

r, rd and sd, and s run on met3 tracks in the gap, r over the nmos gate bars and s over the pmos gate bars, so r and s lie 1.28 um apart with rd and sd between them. rd and sd only reach the next column. q and qb run on met3 over the pmos row, 1 um apart, from the drivers to the tap switches. The vss rail above them shields dp and dn, which keep 0.86 um from each other, because their coupling loads the other half's summer on both sides.

The input and pull-up inverters are 1.5 times the widths of the fanout-2 sizing, in the layout and in the schematic. On the schematic the sr_latch bench gives latch_later 160.6 ps at ss_cold and 153.6 ps at ss_hot (174.2 and 167.4 ps before), and strongarm_decision 85.7 and 104.6 ps (82.1 and 99.1 ps before), because the larger inverters load the StrongARM.

## First-tap loop

The loop runs from the clock edge to the other half's summer output settled within 10 %. The timing bench splits it at the StrongARM output and at the later latch output. At ss_cold it gives these figures, those of the redrawn latch from the copy of its deck described under Attempts.

| Part | Schematic | Extracted, 4eaa268 | Extracted, redrawn latch | Nets that set it |
|---|---|---|---|---|
| Clock to StrongARM output | 91 ps | 145 ps | 145 ps | outp, outn |
| StrongARM edge to later latch output | 156 ps | 303 ps | 233 ps | s, r, sd, rd, q, qb |
| Later latch output to tap settled | 44 ps | 124 ps | 64 ps | q, qb, dp, dn |
| Clock to tap settled | 291 ps | 572.5 ps | 441.8 ps | |

With summer_tap drawn as well and both blocks extracted, the timing bench of 7806ea8 (which takes the settled level before the latch's release, slicer notes) gives 145.6, 377.7 and 449.2 ps at ss_cold and 170.0, 386.4 and 465.7 ps at ss_hot for the clock to the StrongARM output, to the later latch output and to the tap settled. The loop meets 450 ps at ss_cold and misses it by 16 ps at ss_hot, where the StrongARM is 25 ps slower.

On 4eaa268 the latch nets carried s 6.5 fF, r 6.6, sd 3.7, rd 3.7, q 11.9 and qb 14.0 fF of wiring, 4.9 fF of it from q to qb, and outp and outn 7.3 fF each. Most of it was the met2 riser pairs of every inverter, gate and drain 0.42 um apart over the full height between the rows, and the met3 lines at 0.64 um pitch. The last part of the loop is set by the summer's overshoot after the tap switches change. Both tap gates are low for about 55 ps, the tap current node collapses, and the summer output overshoots by 8 to 10 % of its step, at the edge of the 10 % band, so a few mV decide whether the band is left again. The q and qb lines also coupled into dp and dn. We measured the following on copies of the merged extracted netlist of 4eaa268 with the bank bench at ss_cold (clock to the later latch output, 440.5 ps as drawn):

| Change in the copy | Clock to q |
|---|---|
| no wiring on s, r, sd, rd, q, qb | 310.6 ps |
| no wiring on s, r, sd, rd | 335.5 ps |
| no wiring on q, qb | 398.9 ps |
| no q to qb coupling | 423.2 ps |
| no wiring on outp, outn | 352.7 ps |
| inv_s, inv_r, inv_js, inv_jr 1.5 times wider | 407.7 ps |
| the same, with half the wiring on s, r, sd, rd and 0.3 of the q to qb coupling | 354.4 ps |
| the same, with 0.7 of the outp and outn wiring | 330.2 ps |

Reordering the old latch's columns so that each input inverter sat between the two gates it drives changed nothing (441.2 ps), because s and r fell to 5.5 fF while sd and rd rose to 5.6 fF.

### Attempts

Every attempt passed DRC and LVS (`signoff run signoff/slicer_bank.toml --only drc,lvs`). Bank figures come from the bank bench deck at ss_cold and loop figures from the timing bench deck at ss_cold and ss_hot, both run by ngspice as signoff runs them, on the merged extracted netlist of the attempt and the new sr_latch schematic for the error slicer. The timing bench as written fails its drift check on every attempt (see below), so its loop figures come from a copy of the deck in which that check only reports.

| Attempt | Change | Clock to q | StrongARM at 20 mV | Latch later | Offset | Loop at ss_cold (split) | Loop at ss_hot (split) |
|---|---|---|---|---|---|---|---|
| 4eaa268 | as drawn before | 440.5 ps | 123.8 ps | 317.7 ps | 1.125 mV | 572.5 ps (145 / 303 / 124) | 515.8 ps (169 / 284 / 63) |
| 1 | inverter columns with joined gates, lines in the gap, StrongARM outputs straight up, keepers at the ends, buffer at the right end, vss rail under dp and dn, 1.5 times the input and pull-up inverters | 388.5 ps | 126.2 ps | 263.4 ps | 0.875 mV | 465.4 ps (147 / 248 / 70) | not run |
| 2 | source tracks next to the gate bars, no met1 between joined gate bars, r and s 1.28 um apart, dp and dn 0.86 um apart | 373.4 ps | 124.4 ps | 250.0 ps | 0.875 mV | 447.3 ps (145 / 236 / 66) | 465.3 ps (170 / 219 / 76) |
| 3 | keepers beside the buffer, q and qb over the pmos row, rails and bus 2.15 um lower | 370.5 ps | 124.4 ps | 247.1 ps | 0.875 mV | 441.8 ps (145 / 233 / 64) | 459.4 ps (170 / 217 / 73) |

The ss_hot figure of 4eaa268 comes from the same copy of the timing deck and passes its drift check.

| Net | 4eaa268 | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| s, r | 6.47, 6.55 fF | 5.85, 5.79 fF | 5.44, 5.45 fF | 5.57, 5.43 fF |
| sd, rd | 3.72, 3.66 fF | 2.96, 2.91 fF | 3.05, 3.03 fF | 3.08, 3.00 fF |
| q, qb | 11.87, 14.00 fF | 11.58, 13.37 fF | 11.02, 12.74 fF | 8.81, 11.74 fF |
| q to qb | 4.94 fF | 3.65 fF | 2.67 fF | 2.40 fF |
| outp, outn | 7.34, 7.37 fF | 6.62, 6.62 fF | 6.25, 6.26 fF | 6.25, 6.26 fF |
| dp, dn | 27.98, 29.67 fF | 31.53, 30.80 fF | 25.54, 25.48 fF | 24.17, 24.39 fF |
| dp to dn | 14.19 fF | 15.00 fF | 9.84 fF | 9.10 fF |

Attempt 3 is the one drawn. It meets 450 ps at ss_cold and misses it by 9 ps at ss_hot. What-ifs on copies of its netlist at ss_hot show where the rest lies. With 0.6 of the q and qb wiring the loop takes 445.7 ps, while making the input and pull-up inverters another 1.33 times wider gives 458.1 ps, because the StrongARM slows by 7 ps. On attempt 2 at ss_hot, half the q and qb wiring gave 445.3 ps and 0.2 of the dp to dn coupling 457.7 ps. Sizing the drivers 1.3 or 0.8 times moved the bank's clock to q by less than 5 ps.

## Redrawn bank

`signoff run signoff/slicer_bank.toml` on the drawn bank passes DRC, LVS, the bank rows at five corners and the layout fault (SIGNOFF PASS). Its bank bench gives, from the extracted layout:

| Corner | Offset | Clock to q at 20 mV | StrongARM at 20 mV | Latch later |
|---|---|---|---|---|
| tt | 0.875 mV | 289.2 ps | 109.0 ps | 181.1 ps |
| ss_cold | 0.875 mV | 370.5 ps | 124.4 ps | 247.1 ps |
| ss_hot | 0.875 mV | 377.4 ps | 153.8 ps | 224.9 ps |
| ff_cold | 0.875 mV | 225.1 ps | 77.9 ps | 147.7 ps |
| ff_hot | 0.875 mV | 237.8 ps | 95.6 ps | 142.9 ps |

Every column gives the same wiring, and every slicer the same offset:

| Pair | C(a) | C(b) | Largest difference to a third net |
|---|---|---|---|
| outp, outn | 6.25 fF | 6.26 fF | 0.06 fF (r against s) |
| r, s | 5.43 fF | 5.57 fF | 0.35 fF (qb against q) |
| rd, sd | 3.00 fF | 3.08 fF | 0.13 fF (vss) |
| q, qb | 8.81 fF | 11.74 fF | 1.63 fF (vss) |

q and qb run over the whole s half of the latch but only over inv_r and part of drv_qb in the r half, which gives s and sd their small excess. qb carries the buffer, the longer risers and the line next to the n-tap and the vss rail, so it holds 2.9 fF more than q. The q to qb coupling is 2.40 fF.

## Threshold DAC drain runs had no room for their tracks
Cause: the first routing gave every run of one bit in the paired drain rows of the unit array its own met2 track up to the bus. The 55 runs needed more places than the 31 um wide array offers at a 0.42 um track pitch, and the script found none left for a bit 6 run.
Fix: each paired row has a met1 line per bit over the gate stripe above it, reached from every run by a short met2 jumper, and one met2 spine per bit joins the three lines and goes up to the bus. Only the single units of the top drain row keep a track each.

## Threshold DAC switch sources had no room for their drops
Cause: the spines and single-unit tracks ended under the one-finger switches of bits 4 to 0. Their sources leave 0.41 um for the drop to the bus, and a drop must keep a track pitch from every track that ends above its bus line.
Fix: the dummies and small bits of the top drain row moved to its left end and the spines into the gaps beside them, so every track ends under the eight- and four-finger switches of bits 7 and 6. The bias mirror moved to the right end, next to its gate contacts.

## Threshold DAC comb contacts too close to the dummy diffusion
Cause: the poly contacts on the right dummy comb took the left comb's offset and sat 0.18 um from the dummy column (licon.14).
Fix: the right comb's contacts are mirrored from the left ones.

## Threshold DAC bias drains contacted past the end of the gate line
Cause: the mcon that joins the bias drains of the top drain row to the li gate line of the right contact column sat beyond the end of that line (ct.4, li.3, li.6).
Fix: both gate lines run up through the top drain row.

## Threshold DAC dummies with floating drains
Cause: the eight dummies at the left end of the top drain row had their drains on a met1 run that crossed the dummy column's li without a contact, and LVS found one extra nfet.
Fix: an mcon joins that run to the dummy column, which is on vss.

## Ring-shaped implants lost a strip of nsdm
Cause: the implant merge grew and shrank each layer with gdstk offsets. gdstk returns a ring as a keyhole polygon, and the shrink opened the keyhole seam into a 0.38 um gap, which left an n-tap contact without nsdm (licon.1 in Magic).
Fix: the shrink is a grow of the complement, which never opens a seam.

## Pmos gate contacts too close to the diffusion
Cause: the gate contacts sat 0.19 um from the diffusion, which holds for nmos but not for a pfet, whose psdm must stay 0.11 um from a poly contact (licon.9 with psdm.5a, 0.235 um).
Fix: every gate contact sits 0.235 um from its diffusion.

## Delay resistor too close to the charge-return devices
Cause: the StrongARM's res_high_po sat 0.26 um of rpm from the n+ diffusion of the charge-return devices, and the rule asks 0.525 um (rpm.3, rpm.6, nsd.5a).
Fix: the resistor moved 0.3 um out, and the guard ring with it.

## vdd via stack shorted the clock strap
Cause: the met1 to met4 stack that takes the StrongARM's n ring to the vdd strap had its met3 pad on the met3 strap from the clock riser to the delay resistor, and LVS found clk and vdd shorted. The script's own spacing check covered risers and lines, not stacks.
Fix: stacks are checked against every registered net too, and this one moved below the strap.

## vdd strap on the DAC's threshold riser
Cause: the first vdd strap landed on the DAC's n-tap rail 0.145 um inside its right edge, where a DAC met2 riser of thp runs, and LVS merged thp with vdd.
Fix: the strap lands on the rail just past the DAC's right edge, 0.14 um clear of that riser.

## DAC guard ring joined to vss only through the substrate
Cause: the DAC's array guard ring meets its vss rails in no metal. Alone the DAC matched because both pieces carry a vss label, but the bank copies the DAC without its labels, and LVS reported a device whose net ran only through the substrate.
Fix: the column's vss strap also drops a stack onto the ring side.

## Latch well left floating
Cause: narrowing the latch pulled its n-tap strip back from the fixed x of the vdd stack, and LVS found the latch's n-well as a separate net.
Fix: the stack takes its x from the latch outline.

## Tap strips of latch and switches too close
Cause: the tap switches' strip started where the latch's ended, and the two li1 and met1 strips stopped 0.08 um apart (li.3, m1.2).
Fix: a li1 and met1 bridge joins them across the seam.

## Drawn slicers offset by the clock line
Cause: the first bank ran the shared clk line on met3 0.42 um from the inn line over the whole bank and 3 um from inp, and drew the StrongARM with its risers and the latch pick-up on one side. The extracted bank coupled clk 11.0 fF to inn and 0.3 fF to inp, so the clock edge kicked inn alone at the sampling instant. Inside each StrongARM outp carried 10.15 fF against 8.99 fF on outn and xp 8.06 fF against 7.45 fF on xn. With that bank slicer 2 of the bank bench at ss_cold misses its decisions even at 20 mV.
Fix: the StrongARM was redrawn as a half and its mirror image about the DAC's centre line, the latch was mirrored about the same line above it, and clk now runs between vss lines below the inp and inn pair, reaching the StrongARM on its centre line. The extracted bank then gave these figures in every column:

| Pair | C(a) | C(b) | Largest difference to a third net |
|---|---|---|---|
| inp, inn | 23.89 fF | 23.84 fF | 0.17 fF (thp0) |
| outp, outn | 7.34 fF | 7.37 fF | 0.14 fF (vss) |
| xp, xn | 5.49 fF | 5.53 fF | 0.05 fF (vdd) |
| clk to inp, inn | 0.726 fF | 0.722 fF | |

Where the third net is itself one of a pair, it is compared with its mirror (outp with r against outn with s), because outp drives r and outn drives s. The threshold nets split between vss and vdd differently inside the DAC, by about 3.4 fF, and q carries 2.1 fF less than qb because the output buffer hangs on qb and the tap switches sit beside dp and dn in a fixed order, although the q and qb lines then ran over the same span. The DAC's MIM capacitors hold both thresholds, so their split does not move the decision.

The bank bench gave these figures for that bank, before the latch was redrawn. Its offset search steps by 0.25 mV, and the schematic bank gives -0.125 mV at tt.

| Corner | Offset | Clock to q at 20 mV |
|---|---|---|
| tt | 1.125 mV | 340 ps |
| ss_cold | 1.125 mV | 441 ps |
| ss_hot | 1.125 mV | 444 ps |
| ff_cold | 1.125 mV | 266 ps |
| ff_hot | 1.125 mV | 282 ps |

Every slicer gave the same offset. Averaging the mirrored wire capacitances in a copy of the netlist at tt moved it to 0.375 mV for those of the StrongARM and to -1.125 mV for those of the latch. Near its flip point the StrongARM resolves slowly, so the latch's own imbalance shows in the offset too.

At ss_cold the timing bench decided every 8 mV input right. Its clock_to_tap was 573.1 ps against 290.8 ps on the schematic, and most of the difference was in the latch (299 ps from the StrongARM edge to q against 151 ps).

## Unit devices simulated one by one
Cause: Magic extracts each DAC unit, finger and dummy as a device of its own, 1,479 devices for the bank against the schematic's 267 instances with m. Both halves of the lane would have carried about 2,900 devices in place of about 530, and a lane transient costs roughly in proportion.
Fix: tools/merge_devices.py merges MOS devices with the same terminals, model and size into one with m, summing their junction areas and perimeters, and drops dummies whose four terminals share one net. The merged netlist keeps every capacitor, and both configurations name it as the bank's extraction (`extracted`), so signoff matches it against the schematic before any bench uses it. The lane at tt took 891 s of transient on it, against 867 s on the schematic.

## signoff extract returned the merged netlist
Cause: once signoff/slicer_bank.toml named the merged netlist as its extraction, `signoff extract` on that configuration handed the same file back instead of running Magic, so a layout change did not reach the netlist.
Fix: `make extracted` runs Magic through layout/extract.toml, which holds the bank's cells, schematics and corners with no `extracted` key and lies outside signoff/, and merges its output. signoff/slicer_bank.toml includes that file and adds the merged netlist, its bench, rows and fault.

## Latch slower with its wiring
Cause: the drawn latch nodes carried 4 to 7 fF of wiring each, against none on the schematic, where only q and qb had 10 fF estimates. From the StrongARM edge to the later latch output took about 299 ps at ss_cold on the extracted bank against 151 ps on the schematic.
Fix: the latch was redrawn in inverter columns with joined gates, and its input and pull-up inverters made 1.5 times wider (see SR latch and First-tap loop). The StrongARM edge to the later latch output now takes 233 ps at ss_cold, and the loop 441.8 ps at ss_cold and 459.4 ps at ss_hot.

## r and s coupled through their tracks and inverters
Cause: in the first redrawn latch r and s ran on neighbouring met3 tracks 0.3 um apart, and every column's drain tracks lay 0.15 um from its own gate bars with a met1 pad over the gap. s coupled 0.90 fF to r and 0.97 fF to sd, and r 0.92 fF to outp.
Fix: the source tracks moved next to the gate bars and the met1 pads went, since the via lands on the nmos gate bar. r and s lie 1.28 um apart with rd and sd between them. s now couples 0.78 fF to r, 0.69 fF to sd and 0.38 fF to outn.

## dp and dn heavier beside the vss rail
Cause: moving the vss rail between the q and qb lines and the bus put it 0.48 um from dp, while dp and dn stayed 0.3 um apart. dp grew from 28.0 to 31.5 fF, 15.0 fF of it to dn, and the other half's summer carries that coupling on both outputs.
Fix: dp and dn keep 0.86 um from each other. They now carry 24.2 and 24.4 fF, 9.1 fF of it between them.

## q and qb spanned the whole latch
Cause: with the keepers at the latch's two ends, q and qb ran from its left end to the tap switches, and the driver risers climbed above the n-tap to reach them. q carried 11.0 fF and qb 12.7 fF.
Fix: the keepers sit beside the buffer at the right end, and q and qb run over the pmos row from the drivers. q now carries 8.8 fF and qb 11.7 fF.

## Timing bench drift check tripped on the latch release
Cause: with the redrawn latch the timing bench stopped on its drift check at both slow corners (1.9 to 4.5 % of the step against 2 %). Written out at ss_cold, the waveforms showed the deciding StrongARM output precharging back through the latch's input inverter about 1.2 ns after the clock edge. The q driver then lets go of the tap gate, which is kicked about 0.15 V above the supply, and the tap current follows it for nanoseconds. The check's window, 1.25 to 1.35 ns after the edge, lay on that release. On 4eaa268 the kick was smaller and came later.
Fix: the timing bench takes the settled level and the drift check before the release, since the other half samples before it (slicer notes, Latch release moved the tap level). The loop figures of the attempts above come from the old deck with the check only reporting, and those with both blocks extracted from the bench as changed.

