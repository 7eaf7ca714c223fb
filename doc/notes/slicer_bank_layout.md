# Slicer bank layout notes

The bank holds three slicer columns at a 37.41 um pitch, built by `make gds`. Each column has its threshold DAC at the bottom. Above it run the lines shared by the three columns: clk between two vss lines, then inp and inn, 1.3 um apart and 1.3 um from a vss line on either side. The StrongARM sits above them in a p+ guard ring, centred on the DAC, whose thp and thn outputs lie 3 um either side of that centre line. The SR latch is centred above the StrongARM, and the two tap switches sit at the latch's right end on a common tap strip. dp and dn run above the latches, and met4 straps at the column edges take vss and vdd from the DAC rails and the rings to met3 rails along the top.

The StrongARM is drawn as its left half and a mirror image of it. The left half holds the xp side (m2, m3, m6, m8, the xp and outp precharge devices, and the neutralisation devices on inp and thn), so every wire of xp, outp, inn and thp has a twin of xn, outn, inp and thn at the same distance from the centre line. The clocked tails are split half a side, and the delay resistor and the clock riser sit on the centre line. Nets that must cross the centre do it in pairs of equal length: the cross-coupled gates by two met3 bridges, the neutralisation gates by two jogs under the shared lines, and the inputs through the shared lines themselves. Every input tap reaches down to both input lines, so each crosses the other line alike, and the threshold lanes run outside the input taps. The latch is mirrored about the same line except for its output buffer in the middle.

The mirror gives up the common centroid that the pairs had before, and the input devices now sit 9 um apart. A gradient large enough to matter there shows up as a fixed offset, which the DAC trims with the rest.

| Figure | Value |
|---|---|
| Outline | 111.5 x 112.7 um |
| Area (signoff lvs figure) | 12572 um2 |
| Devices in the extracted netlist | 1479: 1386 nfet, 75 pfet, 12 res_high_po, 6 MIM |
| Capacitors in the extracted netlist | 1206, 1.38 pF of wiring in all |
| Per StrongARM | 28 transistor fingers and the delay resistor |
| Per SR latch, per tap switch pair | 22 and 4 fingers |
| Per threshold DAC | 378 units of w 0.5 um and l 4 um (106 of them dummies with every terminal on vss), 55 switch and inverter devices, 3 resistors, 2 MIM |

Magic writes every finger and every unit as its own device. `make extracted` merges them again (see below), so the
lane simulates 267 devices for the bank, as many instances as the schematic has.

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
Fix: the StrongARM was redrawn as a half and its mirror image about the DAC's centre line, the latch was mirrored about the same line above it, and clk now runs between vss lines below the inp and inn pair, reaching the StrongARM on its centre line. The extracted bank now gives these figures in every column:

| Pair | C(a) | C(b) | Largest difference to a third net |
|---|---|---|---|
| inp, inn | 23.89 fF | 23.84 fF | 0.17 fF (thp0) |
| outp, outn | 7.34 fF | 7.37 fF | 0.14 fF (vss) |
| xp, xn | 5.49 fF | 5.53 fF | 0.05 fF (vdd) |
| clk to inp, inn | 0.726 fF | 0.722 fF | |

Where the third net is itself one of a pair, it is compared with its mirror (outp with r against outn with s), because outp drives r and outn drives s. The threshold nets split between vss and vdd differently inside the DAC, by about 3.4 fF, and q carries 2.1 fF less than qb because the output buffer hangs on qb and the tap switches sit beside dp and dn in a fixed order, although the q and qb lines now run over the same span. The DAC's MIM capacitors hold both thresholds, so their split does not move the decision.

The bank bench gives these figures for the drawn bank. Its offset search steps by 0.25 mV, and the schematic bank gives -0.125 mV at tt.

| Corner | Offset | Clock to q at 20 mV |
|---|---|---|
| tt | 1.125 mV | 340 ps |
| ss_cold | 1.125 mV | 441 ps |
| ss_hot | 1.125 mV | 444 ps |
| ff_cold | 1.125 mV | 266 ps |
| ff_hot | 1.125 mV | 282 ps |

Every slicer gives the same offset. Averaging the mirrored wire capacitances in a copy of the netlist at tt moved it to 0.375 mV for those of the StrongARM and to -1.125 mV for those of the latch. Near its flip point the StrongARM resolves slowly, so the latch's own imbalance shows in the offset too.

At ss_cold the timing bench decides every 8 mV input right. Its clock_to_tap is 573.1 ps against 290.8 ps on the schematic, and most of the difference is in the latch (299 ps from the StrongARM edge to q against 151 ps).

## Unit devices simulated one by one
Cause: Magic extracts each DAC unit, finger and dummy as a device of its own, 1,479 devices for the bank against the schematic's 267 instances with m. Both halves of the lane would have carried about 2,900 devices in place of about 530, and a lane transient costs roughly in proportion.
Fix: tools/merge_devices.py merges MOS devices with the same terminals, model and size into one with m, summing their junction areas and perimeters, and drops dummies whose four terminals share one net. The merged netlist keeps every capacitor, and both configurations name it as the bank's extraction (`extracted`), so signoff matches it against the schematic before any bench uses it. The lane at tt took 891 s of transient on it, against 867 s on the schematic.

## signoff extract returned the merged netlist
Cause: once signoff/slicer_bank.toml named the merged netlist as its extraction, `signoff extract` on that configuration handed the same file back instead of running Magic, so a layout change did not reach the netlist.
Fix: `make extracted` runs Magic through layout/extract.toml, which holds the bank's cells, schematics and corners with no `extracted` key and lies outside signoff/, and merges its output. signoff/slicer_bank.toml includes that file and adds the merged netlist, its bench, rows and fault.

## Latch slower with its wiring
Cause: the drawn latch nodes carry 4 to 7 fF of wiring each, against none on the schematic, where only q and qb had 10 fF estimates. From the StrongARM edge to the later latch output takes about 299 ps at ss_cold on the extracted bank against 151 ps on the schematic.
Fix: none yet. The loop still fits: the bank's clock to q is 441 and 444 ps at the slow corners against its 480 ps row, and the timing bench's clock to tap is 573 ps at ss_cold against 720 ps.

