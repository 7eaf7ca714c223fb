import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (DIFF, LI, LICON, LVTN, M1, MCON, NPC, NSDM, NWELL, POLY, SD, Box, guard_ring,
                     mos_array, mos_width, ntap, ptap, rect, res_high_po_wide, snap, write_layout)
from slicer_bank import Router, mirror_box, mirrored, span

LOAD_W, LOAD_L = 5.73, 5.77
DEGEN_L = 3.25


def pad1(cell, router, net, x, y):
    """Via1 onto a met1 strap narrower than the via's enclosure, with its own met1 pad."""
    rect(cell, M1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    router.via1(net, x, y)


def strapped(cell, x, y, w, l, strips, reach=(0.0, 0.0), lvt=False):
    """Vertical fingers of one gate net with a met1 strap over every source and drain strip.
    The gates meet in a poly bar below the diffusion with li over its whole length, and the
    bar runs reach[0] and reach[1] um past the outer fingers to met1 gate pads.
    (x, y) is the lower-left corner of the diffusion."""
    nf = len(strips) - 1
    width = mos_width(l, nf)
    top = snap(y + w)
    diff = rect(cell, DIFF, x, y, x + width, top)
    rect(cell, NSDM, x - 0.125, y - 0.125, x + width + 0.125, top + 0.125)
    if lvt:
        rect(cell, LVTN, x - 0.125, y - 0.18, x + width + 0.125, top + 0.18)

    # strips
    nlicon = int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    ly0 = snap(y + w / 2 - ((nlicon - 1) * 0.34 + 0.17) / 2)
    nmcon = int((w - 0.12 - 0.17) / 0.36 + 1e-6) + 1
    my0 = snap(y + w / 2 - ((nmcon - 1) * 0.36 + 0.17) / 2)
    straps = []
    for i in range(nf + 1):
        cx = snap(x + i * (SD + l) + SD / 2)
        for j in range(nlicon):
            rect(cell, LICON, cx - 0.085, ly0 + j * 0.34, cx + 0.085, ly0 + j * 0.34 + 0.17)
        rect(cell, LI, cx - 0.085, ly0 - 0.08, cx + 0.085, ly0 + (nlicon - 1) * 0.34 + 0.25)
        for j in range(nmcon):
            rect(cell, MCON, cx - 0.085, my0 + j * 0.36, cx + 0.085, my0 + j * 0.36 + 0.17)
        straps.append(rect(cell, M1, cx - 0.115, my0 - 0.06, cx + 0.115, my0 + (nmcon - 1) * 0.36 + 0.23))

    # gates and their bar
    for i in range(nf):
        gx = x + SD + i * (SD + l)
        rect(cell, POLY, gx, y - 0.485, gx + l, top + 0.13)
    b0, b1 = snap(x + SD - reach[0]), snap(x + width - SD + reach[1])
    rect(cell, POLY, b0, y - 0.485, b1, y - 0.155)
    n = int((b1 - b0 - 0.1 - 0.17) / 0.34 + 1e-6) + 1
    c0 = snap((b0 + b1) / 2 - ((n - 1) * 0.34 + 0.17) / 2)
    for j in range(n):
        rect(cell, LICON, c0 + j * 0.34, y - 0.405, c0 + j * 0.34 + 0.17, y - 0.235)
    c1 = c0 + (n - 1) * 0.34 + 0.17
    rect(cell, NPC, c0 - 0.1, y - 0.505, c1 + 0.1, y - 0.135)
    rect(cell, LI, c0 - 0.08, y - 0.405, c1 + 0.08, y - 0.235)
    pads = []
    for side, end in ((0, c0 + 0.085), (1, c1 - 0.085)):
        if reach[side] < 0.6:
            continue
        rect(cell, MCON, end - 0.085, y - 0.405, end + 0.085, y - 0.235)
        pads.append(rect(cell, M1, end - 0.16, y - 0.48, end + 0.16, y - 0.16))
    return dict(straps=straps, pads=pads, diff=diff, top=top)


def under(pins, x):
    """The met1 boxes among pins that a via1 at x can land on."""
    return [p for p in pins if p.x0 + 0.16 - 1e-6 <= x <= p.x1 - 0.16 + 1e-6]


def join(cell, straps, y0, y1):
    """met1 bar between y0 and y1 across the given straps, each strap drawn out to it."""
    for s in straps:
        rect(cell, M1, s.x0, min(s.y0, y0), s.x1, max(s.y1, y1))
    return rect(cell, M1, min(s.x0 for s in straps), y0, max(s.x1 for s in straps), y1)


# SUMMER CORE
# Left half: the outn load, the input device on inp with its source sp, and the outn halves of the
# three compensation switches. The right half is its mirror image.

PAIR_X = -6.2               # diffusion of the left input device, 2.85 um wide
COMP_X = -1.75              # diffusion of the left compensation half, 1.17 um wide
COMP_Y = (0.8, 4.0, 7.2)    # compensation switches 0, 1 and 2
LOAD_X, LOAD_Y = -7.0, 11.0
DEGEN_TOP = -1.4
TAIL_TOP = -8.3
TAIL_PITCH = 3.31
RING_BOTTOM = -21.4
DAC_TOP = -21.7
LANE = {"sp": 2.6, "comp_vdd": 2.35, "comp_out": 1.165, "ib": 1.0, "icomp": (-0.42, 0.0, 0.42)}
ICOMP_JOG = (-19.0, -19.64, -20.28)
SWAP = {"inp": "inn", "inn": "inp", "outp": "outn", "outn": "outp", "sp": "sn", "sn": "sp"}


def summer_half(cell, router):
    R = router

    # input device
    pair = strapped(cell, PAIR_X, 0.0, 10, 0.35, ["sp", "outn", "sp", "outn", "sp"], reach=(1.0, 0.0), lvt=True)
    straps = pair["straps"]
    drain_bar = join(cell, [straps[1], straps[3]], 10.3, 10.6)
    rect(cell, M1, drain_bar.x0, 10.3, -LANE["comp_out"] + 0.2, 10.6)
    source_bar = join(cell, [straps[0], straps[2], straps[4]], -1.05, -0.75)

    # load, vdd at the top head
    low, high = res_high_po_wide(cell, LOAD_X, LOAD_Y, LOAD_L, LOAD_W)
    rect(cell, M1, drain_bar.x0, 10.3, drain_bar.x1, low.y0 + 0.5)

    # compensation halves: icomp on the outer strips, outn in the middle, gates on vdd
    comps = []
    for k, cy in enumerate(COMP_Y):
        sw = strapped(cell, COMP_X, cy, 2, 0.15, ["icomp", "outn", "icomp"], reach=(0.75, 0.0))
        join(cell, [sw["straps"][0], sw["straps"][2]], cy - 1.05, cy - 0.75)
        comps.append(sw)
    R.riser("vdd", -LANE["comp_vdd"], reach=[comps[0]["pads"][0].cy, high.cy])
    for sw in comps:
        pad1(cell, R, "vdd", -LANE["comp_vdd"], sw["pads"][0].cy)
    pad1(cell, R, "vdd", -LANE["comp_vdd"], high.cy)
    for sw in comps:
        pad1(cell, R, "outn", -LANE["comp_out"], sw["straps"][1].cy)
    R.riser("outn", -LANE["comp_out"], reach=[comps[0]["straps"][1].cy, 10.45])
    R.via1("outn", -LANE["comp_out"], 10.45)

    # source to the degeneration head below
    rect(cell, M1, source_bar.x1 - 0.33, DEGEN_TOP - 0.1, source_bar.x1, source_bar.y1)
    return dict(inp=pair["pads"][0], outn=drain_bar, vdd=high, comps=comps)


def tail_row(cell, router, y, pattern, ref=False, flip=False):
    """One row of the tail mirror, diffusion bottom at y. pattern lists the left half's
    two-finger units from the centre out (a for sp, b for sn); the right half mirrors it
    with the nets swapped. Dummies end the row. With ref the row splits at the centre and
    the reference device takes the inner end of its left part. flip swaps the sp and sn tracks."""
    units = {"a": "sp", "b": "sn"}
    left = [units[u] for u in reversed(pattern)]
    right = [SWAP[n] for n in reversed(left)]
    slots = ["vss", "sn", "sp", "ib"] if flip else ["vss", "sp", "sn", "ib"]
    arrays = []
    if ref:
        gates = ["vss"] + ["ib"] * (2 * len(left)) + ["ib"]
        strips = ["vss", "vss"] + [s for n in left for s in (n, "vss")] + ["ib"]
        width = mos_width(0.5, len(gates))
        arrays.append(mos_array(cell, -8.835, y, 2, 0.5, "n", gates, strips, slots=slots))
        gates = ["vss"] + ["ib"] * (2 * len(right)) + ["vss"]
        strips = ["vss", "vss"] + [s for n in right for s in (n, "vss")] + ["vss"]
        arrays.append(mos_array(cell, 8.835 - width, y, 2, 0.5, "n", gates, strips, slots=slots))
    else:
        gates = ["vss"] + ["ib"] * (2 * (len(left) + len(right))) + ["vss"]
        strips = ["vss", "vss"] + [s for n in left + right for s in (n, "vss")] + ["vss"]
        arrays.append(mos_array(cell, -8.835, y, 2, 0.5, "n", gates, strips, slots=slots))
    return arrays


# Units from the centre out in each row's left half. Over the four rows the sp and sn units
# have the same centroid in x, and every row holds as many of one as of the other.
TAIL_ROWS = ["abbaa", "baabb", "aabba", "baab"]


def summer(cell, router):
    R = router
    half = mirrored(cell, R, 0.0, SWAP, lambda scratch: summer_half(scratch, R))

    # degeneration across the centre, sp head left
    degen_y = snap(DEGEN_TOP - LOAD_W)
    sp_head, sn_head = res_high_po_wide(cell, -(DEGEN_L / 2 + 2.16), degen_y, DEGEN_L, LOAD_W, across=True)

    # loads' top heads joined on vdd
    vdd_bar = rect(cell, M1, half["vdd"].x0, half["vdd"].cy - 0.5, -half["vdd"].x0, half["vdd"].cy + 0.5)

    # tail mirror rows
    rows = []
    for k, pattern in enumerate(TAIL_ROWS):
        y = snap(TAIL_TOP - 2 - k * TAIL_PITCH)
        rows += tail_row(cell, R, y, pattern, ref=(k == len(TAIL_ROWS) - 1), flip=(k % 2 == 1))
    for net, x, head in (("sp", -LANE["sp"], sp_head), ("sn", LANE["sp"], sn_head)):
        R.riser(net, x, under([a.pin(net) for a in rows if net in a.pins], x) + [Box(head.x0, head.y1 - 0.6, head.x1, head.y1)])
    # the reference row is split at the centre; its tracks and gate bar bridge the gap
    for net in ("vss", "sp", "sn", "ib"):
        bar = rows[-2].pins[net][-1]
        rect(cell, M1, bar.x1 - 0.1, bar.y0, -bar.x1 + 0.1, bar.y1)
    R.riser("ib", -LANE["ib"], under([p for a in rows for p in a.pins["ib"]], -LANE["ib"]))

    # guard ring, vss on both sides of the tails
    ring = guard_ring(cell, -9.6, RING_BOTTOM, 9.6, snap(LOAD_Y + LOAD_L + 4.36 + 0.6), "p")
    for x in (-RIGHT_LANE["vss"], RIGHT_LANE["vss"]):
        R.riser("vss", x, under([p for a in rows for p in a.pins["vss"]], x), reach=[ring[0].cy])
        pad1(cell, R, "vss", x, ring[0].cy)

    # vdd down the right side from the loads' top heads. The left twin keeps the two loads' bottom
    # heads, outp and outn, equally coupled to vdd.
    for side in (-1, 1):
        end = Box(vdd_bar.x1, vdd_bar.y0, RIGHT_LANE["vdd"] + 0.3, vdd_bar.y1)
        if side < 0:
            end = mirror_box(end, 0.0)
        rect(cell, M1, end.x0, end.y0, end.x1, end.y1)
        R.riser("vdd", side * RIGHT_LANE["vdd"], [end], reach=[DAC_TOP if side > 0 else RING_BOTTOM + 1.0])

    # compensation sources joined across the centre and taken down to their DACs
    for k, comp in enumerate(half["comps"]):
        bar_y = snap(COMP_Y[k] - 0.9)
        rect(cell, M1, -0.7, bar_y - 0.15, 0.7, bar_y + 0.15)
        x = LANE["icomp"][k]
        R.riser(f"icomp{k}", x, [Box(-0.7, bar_y - 0.15, 0.7, bar_y + 0.15)], to=[ICOMP_JOG[k]],
                reach=[snap(COMP_Y[-1] - 0.9)])
        R.line(f"icomp{k}", ICOMP_JOG[k], x, RIGHT_LANE[f"icomp{k}"])
    return dict(half=half, rows=rows, ring=ring, vdd_bar=vdd_bar)


# TAP DACS
# Each DAC is a band: substrate tap, the bit inverters with their pmos in an n-well, the steering switches and
# four rows of unit sources. Bit b has a column with its tap riser, its unit drain riser and its
# complement riser. The bands share the tap bit lanes on the left and the supply and icomp lanes on the right.

BAND_PITCH = 14.6
COLUMN_X, COLUMN_PITCH = -8.4, 2.2
TAP_LANE = -9.3             # tap0 lane, tap1 .. tap4 further out at 0.42 um each
RIGHT_LANE = {"vss": 6.76, "vdd": 7.18, "icomp0": 7.6, "icomp1": 8.02, "icomp2": 8.44}
SWITCH_W = {0: 0.42, 1: 0.42, 2: 0.42, 3: 0.84, 4: 1.68}
# unit rows from the bottom: (bit per two-finger unit, or "r" for the reference)
UNIT_ROWS = [[0, "r"], [3] * 4 + [2] * 4 + [1] * 2, [4] * 6 + [3] * 4, [4] * 10]
UNIT_TOPS = [8.72, 10.76, 12.39, 13.72]
IB_X = -6.4


def column_x(bit):
    return snap(COLUMN_X + bit * COLUMN_PITCH)


def tap_dac(cell, router, y0, k):
    R = router
    d = lambda bit: f"d{bit}_{k}"
    bn = lambda bit: f"b{bit}n_{k}"
    iout, icomp, ib = f"is{k}", f"icomp{k}", f"ib_tap{k}"
    Y = lambda v: snap(y0 + v)
    strip = ptap(cell, -8.835, Y(0), 8.835, Y(0.29))

    # inverters, pmos in their own well
    nmos_vss, pmos_vdd = [], []
    columns = {}
    for bit in range(5):
        x = column_x(bit)
        na = mos_array(cell, x + 0.56, Y(1.2), 0.42, 0.15, "n", [f"tap{bit}"], ["vss", bn(bit)], slots=["vss", bn(bit)])
        pa = mos_array(cell, x + 0.56, Y(2.9), 0.84, 0.15, "p", [f"tap{bit}"], ["vdd", bn(bit)], slots=["vdd", bn(bit)],
                       well=False)
        nmos_vss.append(na.pin("vss"))
        pmos_vdd.append(pa.pin("vdd"))
        gates = [span(cell, [a.pins[f"tap{bit}"][-1]], x0=x + 0.14) for a in (na, pa)]
        drains = [span(cell, [a.pin(bn(bit))], x1=x + 1.66) for a in (na, pa)]
        columns[bit] = dict(gates=gates, drains=drains)
    vss_span = span(cell, nmos_vss, x1=RIGHT_LANE["vss"] + 0.3)
    vdd_span = span(cell, pmos_vdd, x1=RIGHT_LANE["vdd"] + 0.3)
    rect(cell, NWELL, -9.015, Y(2.72), 9.015, Y(5.07))
    well_tap = ntap(cell, -8.835, Y(4.6), 8.835, Y(4.89), well=False)

    # steering switches, tops aligned so that their tracks line up
    top = Y(7.09)
    iout_tracks, icomp_tracks = [], []
    for bit in range(5):
        x = column_x(bit)
        w = SWITCH_W[bit]
        so = mos_array(cell, x, top - w, w, 0.15, "n", [f"tap{bit}"], [iout, d(bit)], slots=[iout, d(bit), icomp])
        sc = mos_array(cell, x + 1.13, top - w, w, 0.15, "n", [bn(bit)], [d(bit), icomp], slots=[iout, d(bit), icomp])
        iout_tracks.append(so.pin(iout))
        icomp_tracks.append(sc.pin(icomp))
        columns[bit]["d"] = span(cell, [so.pin(d(bit)), sc.pin(d(bit))])
        columns[bit]["so_gate"] = so.pins[f"tap{bit}"][-1]
        columns[bit]["sc_gate"] = sc.pins[bn(bit)][-1]
    iout_span = span(cell, iout_tracks)
    icomp_span = span(cell, icomp_tracks, x1=RIGHT_LANE[icomp] + 0.3)

    # unit rows, gates on ib above
    rows = []
    for units, row_top in zip(UNIT_ROWS, UNIT_TOPS):
        gates, strips = [], ["vss"]
        for unit in units:
            if unit == "r":
                gates += [ib] * 3
                strips += [ib, "vss", ib]
            else:
                gates += [ib] * 2
                strips += [d(unit), "vss"]
        nets = list(dict.fromkeys(["vss"] + [n for n in strips if n != "vss"]))
        a = mos_array(cell, COLUMN_X, Y(row_top) - 0.5, 0.5, 0.5, "n", gates, strips, slots=nets)
        rows.append(a)
    short_vss = span(cell, [rows[0].pin("vss")], x1=RIGHT_LANE["vss"] + 0.3)

    # risers in the bit columns
    line_y = [Y(0.6 + 0.64 * bit) for bit in range(5)]
    for bit in range(5):
        x = column_x(bit)
        c = columns[bit]
        R.riser(f"tap{bit}", x + 0.3, c["gates"] + [c["so_gate"]], to=[line_y[bit]])
        R.riser(bn(bit), x + 1.5, c["drains"] + [c["sc_gate"]])
        R.riser(d(bit), x + 0.9, [c["d"]] + under([a.pin(d(bit)) for a in rows if d(bit) in a.pins], x + 0.9))
        R.line(f"tap{bit}", line_y[bit], TAP_LANE - 0.42 * bit, x + 0.3)
    R.riser(ib, IB_X, [a.pins[ib][-1] for a in rows] + [rows[0].pins[ib][0]])

    # supply and icomp lanes
    above = Y(BAND_PITCH + 0.5)
    R.riser("vss", RIGHT_LANE["vss"], [vss_span, short_vss] + [a.pin("vss") for a in rows[1:]], reach=[strip.cy, above])
    pad1(cell, R, "vss", RIGHT_LANE["vss"], strip.cy)
    R.riser("vdd", RIGHT_LANE["vdd"], [vdd_span], reach=[strip.cy, above])
    pad1(cell, R, "vdd", RIGHT_LANE["vdd"], well_tap.cy)
    R.riser(icomp, RIGHT_LANE[icomp], [icomp_span], to=[ICOMP_JOG[k]])
    return dict(iout=iout_span, ib=Box(IB_X - 0.14, rows[-1].pins[ib][-1].cy - 0.16, IB_X + 0.14,
                                        rows[-1].pins[ib][-1].cy + 0.16, "m2"),
                icomp_y=icomp_span.cy, tap_y=line_y, bottom=strip)


def main(path):
    lib = gdstk.Library()
    cell = lib.new_cell("summer_tap")
    R = Router(cell)
    core = summer(cell, R)
    dacs = [tap_dac(cell, R, snap(DAC_TOP - (k + 1) * BAND_PITCH), k) for k in range(3)]
    for bit in range(5):
        R.riser(f"tap{bit}", TAP_LANE - 0.42 * bit, to=[dac["tap_y"][bit] for dac in dacs])

    # PINS
    half = core["half"]
    pins = {"inp": half["inp"], "inn": mirror_box(half["inp"], 0.0), "outn": half["outn"],
            "outp": mirror_box(half["outn"], 0.0), "vss": core["ring"][0], "vdd": core["vdd_bar"]}
    pins["outp"].layer = pins["outn"].layer = pins["inp"].layer = pins["inn"].layer = "m1"
    pins["vss"].layer = pins["vdd"].layer = "m1"
    ib = [b for m, n, b in R.shapes if n == "ib" and m == "m2"][0]
    pins["ib_sum"] = Box(ib.x0, ib.y0, ib.x1, ib.y1, "m2")
    for k, dac in enumerate(dacs):
        pins[f"is{k}"] = Box(*[getattr(dac["iout"], a) for a in ("x0", "y0", "x1", "y1")], "m1")
        pins[f"ib_tap{k}"] = dac["ib"]
    for bit in range(5):
        x = TAP_LANE - 0.42 * bit
        y = dacs[-1]["tap_y"][bit]
        pins[f"tap{bit}"] = Box(x - 0.1, y - 0.1, x + 0.1, y + 0.1, "m2")
    write_layout(lib, cell, pins, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/summer_tap.gds")
