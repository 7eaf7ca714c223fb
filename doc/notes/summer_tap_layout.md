# Summer and tap DAC layout notes

One half's summer with its three tap DACs and compensation switches is drawn as cell summer_tap by layout/summer_tap.py and built by `make gds`. The summer sits at the top inside a p+ guard ring, and the three DAC bands are stacked below it, DAC 0 nearest the summer.

The summer is drawn as its left half and a mirror image of it about the centre line. The left half holds the outn load, the input device on inp with its source sp, and the outn halves of the three compensation switches, so every wire of outn, inp and sp has a twin of outp, inn and sn at the same distance from the centre. The loads stand side by side at the top with their vdd heads joined across the centre. The input devices (nfet_01v8_lvt, four fingers of 10 um, each strip strapped in met1 over its full length) sit under the loads, and their drain bars meet the loads' bottom heads directly. The compensation switches are stacked on the centre line between the input devices, and their drains reach the drain bars on a short met2 riser per side. The degeneration resistor lies across the centre line below the pair, with the sp head on the left and the sn head on the right.

The tail mirror is four rows of w 2 um, l 0.5 um units below the resistor, 76 units with sp and sn interleaved, a dummy at each row end and the reference device at the centre of the bottom row. Each row's right half mirrors its left half with sp and sn swapped, so every row holds as many sp units as sn units, and the unit order is chosen so that both have the same centroid in x over the four rows. The order of the sp and sn tracks alternates from row to row.

Each DAC band holds, from the bottom: a substrate tap strip, the five bit inverters (nmos, then pmos in their own n-well with an n-tap), the ten steering switches, and four rows of w 0.5 um, l 0.5 um unit sources under one ib gate bar. Bit b has its own column with the tap riser, the unit drain riser and the complement riser, and is (iout) is one met1 track over the switch row with its pin on it. The tap bit lanes run down the left edge, and the vss, vdd and icomp lanes down the right edge. The icomp risers of the three compensation switches leave the summer on the centre line, all from the same height, and turn right below the tails.

| Pin | Where |
|---|---|
| inp, inn | met1 gate pads at the outer ends of the input devices' gate bars |
| outp, outn | met1 drain bars of the input devices |
| is0, is1, is2 | met1 iout track over each band's switch row |
| ib_sum | met2 riser of the tail mirror gate |
| ib_tap0 to ib_tap2 | met2 riser of each band's unit gates |
| tap0 to tap4 | met2 lanes on the left edge |
| vdd, vss | met1 bar over the load heads, bottom side of the guard ring |

## Figures

Figures are from the extracted layout of commit ccf01b4, as `make extracted` and `signoff run signoff/summer_tap.toml` made them. Capacitances are Magic's wiring capacitance of the net to every other net, without device junctions.

| Figure | Value |
|---|---|
| Outline | 20.87 x 87.48 um |
| Area (signoff lvs figure) | 1826 um2 |
| Devices in the extracted netlist | 364: 338 nfet, 8 nfet lvt, 15 pfet, 3 res_high_po |
| Devices after merging | 92: 72 nfet, 2 nfet lvt, 15 pfet, 3 res_high_po, as many as the schematic's instances |
| Capacitors in the extracted netlist | 509, 403 fF of wiring in all |
| outp, outn | 11.68 fF, 11.68 fF |
| is0, is1, is2 | 3.37 fF, 3.37 fF, 3.37 fF |
| icomp0, icomp1, icomp2 | 16.85 fF, 21.59 fF, 19.54 fF |
| sp, sn | 35.90 fF, 35.27 fF |
| inp, inn | 3.52 fF, 3.52 fF |
| Largest mirrored-pair difference to a third net | 0.17 fF, outp to icomp2 against outn to icomp0 |

The icomp lanes lie 0.42 um either side of the centre, so outp sees icomp2 and outn sees icomp0 a little more. The three icomp nets add up to the same 2.66 fF on each output, and they move only when the code changes. sp carries 0.63 fF more than sn because the tail gate riser runs on the sp side.

Magic DRC with the full rule set and the kit's KLayout deck report no errors, and netgen matches the layout against cells/summer_tap.spice.

The settling row drives the other half's three tap switches from sr_latch instances, loads the outputs with four StrongARMs in precharge and a 20 fF wire estimate a side, takes the currents from the bias cell and drives the inputs from the CTLE at boost 0. It was run at every corner without mismatch.

| Corner | Settling at code 31 |
|---|---|
| tt | 59.0 ps |
| ss_cold | 140.2 ps |
| ss_hot | 71.0 ps |
| ff_cold | 48.6 ps |
| ff_hot | 53.0 ps |

The whole configuration (DRC, LVS, extraction and the five runs of the bench) took 7 s of wall time and 27 s of CPU time on 8 cores.

## Reference row left devices off their nets
Cause: the bottom tail row is split at the centre so that the reference device can end its left part. The sp and sn risers each reach only their own side, and the tail gate riser only the left part, so the sn units of the left part, the sp units of the right part and every gate of the right part were left on nets of their own. LVS found 74 nfet groups against 72.
Fix: the vss, sp and sn tracks and the gate bar of the split row bridge the gap at the centre in met1.
