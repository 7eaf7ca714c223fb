import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (LI, M1, M3, NWELL, POLY, SD, VIA1, VIA2, VIA3, Box, guard_ring, mos_array,
                     mos_array_flipped, mos_width, ntap, ptap, rect, res_high_po, snap, via_stack,
                     write_layout)

RISER = 0.28        # met2 riser, wide enough for via2 (0.2 + 2 x 0.04)
LINE = 0.34         # met3 line
SPACE = {"m1": 0.14, "m2": 0.14, "m3": 0.3}


class Router:
    """Risers on met2, lines on met3, each registered with its net so that a
    wrong crossing fails here instead of in LVS."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []

    def add(self, metal, net, x0, y0, x1, y1):
        box = Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)), metal)
        self.check(metal, net, box)
        return rect(self.cell, metal, box.x0, box.y0, box.x1, box.y1)

    def check(self, metal, net, box):
        gap = SPACE[metal] - 1e-6
        for other_metal, other_net, o in self.shapes:
            if other_metal != metal or other_net == net:
                continue
            if box.x0 < o.x1 + gap and o.x0 < box.x1 + gap and box.y0 < o.y1 + gap and o.y0 < box.y1 + gap:
                raise ValueError(f"{metal} {net} {box} too close to {other_net} {o}")
        self.shapes.append((metal, net, box))

    def via1(self, net, x, y, pin=None):
        if pin is not None:
            assert pin.x0 + 0.16 - 1e-6 <= x <= pin.x1 - 0.16 + 1e-6, (net, x, pin)
            assert pin.y0 + 0.055 - 1e-6 <= y - 0.075 and y + 0.075 <= pin.y1 - 0.055 + 1e-6, (net, y, pin)
        rect(self.cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.add("m2", net, x - RISER / 2, y - 0.16, x + RISER / 2, y + 0.16)

    def via2(self, net, x, y):
        rect(self.cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.add("m2", net, x - RISER / 2, y - 0.185, x + RISER / 2, y + 0.185)
        self.add("m3", net, x - 0.165, y - LINE / 2, x + 0.165, y + LINE / 2)

    def riser(self, net, x, pins=(), to=(), reach=()):
        """met2 at x through every pin (met1 boxes, via1), every y in `to` (via2)
        and every y in `reach` (bare met2 end)."""
        ys = [p.cy for p in pins] + list(to) + list(reach)
        for p in pins:
            self.via1(net, x, p.cy, p)
        for y in to:
            self.via2(net, x, y)
        self.add("m2", net, x - RISER / 2, min(ys) - 0.16, x + RISER / 2, max(ys) + 0.16)

    def line(self, net, y, x0, x1):
        self.add("m3", net, x0 - 0.165, y - LINE / 2, x1 + 0.165, y + LINE / 2)

    def stack(self, net, x, y, top="m3"):
        """met1 to `top` at one point, pads registered."""
        self.check("m2", net, Box(x - 0.185, y - 0.185, x + 0.185, y + 0.185))
        self.check("m3", net, Box(x - 0.245, y - 0.245, x + 0.245, y + 0.245))
        return via_stack(self.cell, x, y, "m1", top)


def span(cell, boxes, x0=None, x1=None):
    """One met1 box over the given collinear boxes, drawn across their gaps."""
    b = Box(min(p.x0 for p in boxes), max(p.y0 for p in boxes), max(p.x1 for p in boxes), min(p.y1 for p in boxes))
    if x0 is not None:
        b.x0 = min(b.x0, x0)
    if x1 is not None:
        b.x1 = max(b.x1, x1)
    return rect(cell, M1, b.x0, b.y0, b.x1, b.y1)


# MIRRORING

def mirror_box(box, axis):
    return Box(snap(2 * axis - box.x1), box.y0, snap(2 * axis - box.x0), box.y1, box.layer)


def mirrored(cell, router, axis, swap, draw):
    """Run draw(scratch) for the left half, then add its drawing twice, as drawn
    and reflected about x = axis. Router shapes of the reflection get their nets
    through swap, so the right half is checked like the left."""
    scratch = gdstk.Cell("half")
    start = len(router.shapes)
    home, router.cell = router.cell, scratch
    result = draw(scratch)
    router.cell = home
    for polygon in scratch.polygons:
        image = polygon.copy()
        image.mirror((axis, 0), (axis, 1))
        cell.add(polygon.copy(), image)
    for metal, net, box in list(router.shapes[start:]):
        router.check(metal, swap.get(net, net), mirror_box(box, axis))
    return result


# STRONGARM

# rows of the StrongARM above its p ring, bottom edge of each diffusion
ROW_INPUT, ROW_TAIL, ROW_THRESHOLD, ROW_REGEN, ROW_PMOS = 1.3, 4.1, 7.4, 10.6, 16.35
BRIDGE_OUTN, BRIDGE_OUTP = 13.6, 14.24
SA_TOP = 19.2

# riser lanes of the left half, distance from the centre line
# The threshold lanes run outside the input taps, each at least 1.64 um from the input taps.
LANE = {"thp": 6.8, "thn_neut": 6.14, "inn_main": 4.5, "xp": 3.72, "inp_neut": 3.2, "dac": 3.0, "tail": 1.9,
        "inn": 1.6, "outp": 1.5, "taila": 1.48, "outn_gate": 0.75}


def strongarm(cell, router, xc, y, tag, lines, jogs, dac=None):
    """StrongARM drawn mirror-symmetric about x = xc above the p ring edge y.
    The left half holds the xp side (m2, m3, m6, m8 and their precharge), the right
    half is its reflection. lines gives the y of the shared inp, inn and clk lines
    below, jogs the y of the thp and thn crossings under them."""
    c = cell
    R = router
    n = lambda net: net if net in ("vdd", "vss", "clk", "inp", "inn") else f"{net}{tag}"
    swap = {}
    for a, b in (("xp", "xn"), ("outp", "outn"), ("thp", "thn")):
        swap[n(a)], swap[n(b)] = n(b), n(a)
    swap["inp"], swap["inn"] = "inn", "inp"
    X = lambda u: snap(xc + u)
    Y = lambda v: snap(y + v)
    ring_left = -7.6

    def half(h):
        pins = {}

        # input row: charge return, input device and neutralisation, gates below
        r = Y(ROW_INPUT)
        slots = ["xp", "tail", "clkd"]
        md2 = mos_array(h, X(-2.47), r, 2, 0.15, "n", ["inn"] * 2, ["clkd"] * 3, slots=slots, gate_below=True)
        mn1 = mos_array(h, X(-3.55), r, 2, 0.15, "n", ["inp"], ["xp", "xp"], slots=slots, gate_below=True)
        m2 = mos_array(h, X(-5.07), r, 2, 0.15, "n", ["inn"] * 2, ["tail", "xp", "tail"], slots=slots, gate_below=True)
        pins["inn"] = md2.pin("inn")
        pins["inn_main"] = m2.pin("inn")
        pins["inp"] = mn1.pin("inp")
        input_xp = span(h, [m2.pin("xp"), mn1.pin("xp")])
        input_tail = span(h, [m2.pin("tail")], x1=X(-1.6))
        span(h, [md2.pin("clkd")], x1=X(0))

        # clocked tails, half of each device a side
        tails = mos_array(h, X(-2.47), Y(ROW_TAIL), 2, 0.15, "n", ["clk"] * 2, ["tail", "vss", "taila"],
                          slots=["tail", "vss", "taila"])
        pins["tail_clk"] = span(h, [tails.pin("clk")], x1=X(0))
        span(h, [tails.pin("tail")], x1=X(0))
        span(h, [tails.pin("taila")], x1=X(0))
        span(h, [tails.pin("vss")], x0=X(ring_left))

        # threshold row, thp below and thn above, both bars out to their lanes
        r = Y(ROW_THRESHOLD)
        m3 = mos_array(h, X(-5.07), r, 2, 0.15, "n", ["thp"] * 2, ["taila", "xp", "taila"], slots=["xp", "taila"],
                       gate_below=True)
        mn4 = mos_array(h, X(-3.55), r, 2, 0.15, "n", ["thn"], ["xp", "xp"], slots=["xp", "taila"])
        pins["thp"] = span(h, [m3.pin("thp")], x0=X(-6.96))
        pins["thn"] = span(h, [mn4.pin("thn")], x0=X(-6.3))
        threshold_xp = span(h, [m3.pin("xp"), mn4.pin("xp")])
        threshold_taila = span(h, [m3.pin("taila")], x1=X(-1.32))

        # regeneration nmos
        m6 = mos_array(h, X(-2.03), Y(ROW_REGEN), 2, 0.15, "n", ["outn"], ["xp", "outp"], slots=["outp", "xp"],
                       gate_below=True)
        regen_xp = span(h, [m6.pin("xp")], x0=X(-3.88))
        regen_gate = span(h, [m6.pin("outn")], x1=X(-0.55))

        # pmos: xp and outp precharge, then the cross-coupled device
        pmos = mos_array(h, X(-1.91), Y(ROW_PMOS), 1, 0.15, "p", ["clk", "clk", "outn"], ["xp", "vdd", "outp", "vdd"],
                         slots=["xp", "vdd", "outp"])
        pmos_xp = span(h, [pmos.pin("xp")], x0=X(-3.88))
        span(h, [pmos.pin("vdd")], x0=X(-4.37))
        pins["pmos_clk"] = span(h, [pmos.pin("clk")], x1=X(0))

        # risers inside the half
        R.riser(n("xp"), X(-LANE["xp"]), [input_xp, threshold_xp, regen_xp, pmos_xp])
        R.riser(n("tail"), X(-LANE["tail"]), [input_tail, tails.pin("tail")])
        R.riser(n("taila"), X(-LANE["taila"]), [tails.pin("taila"), threshold_taila])
        R.riser(n("outp"), X(-LANE["outp"]), [m6.pin("outp"), pmos.pin("outp")], reach=[Y(SA_TOP)])
        R.riser(n("outn"), X(-LANE["outn_gate"]), [regen_gate, pmos.pins["outn"][0]])
        return pins

    left = mirrored(c, R, xc, swap, half)
    right = {key: mirror_box(box, xc) for key, box in left.items()}

    # rings, p around everything and n around the pmos
    p_ring = guard_ring(c, X(ring_left), y, X(-ring_left), Y(SA_TOP), "p")
    n_ring = guard_ring(c, X(-4.4), Y(15.3), X(4.4), Y(18.45), "n")
    rect(c, NWELL, X(-4.58), Y(15.12), X(4.58), Y(18.63))

    # clock delay resistor on the centre line, clkd head at the bottom
    rd_clkd, rd_clk = res_high_po(c, X(-0.345), Y(0.8), 6)

    # clock on the centre line
    tail_bar = Box(left["tail_clk"].x0, left["tail_clk"].y0, right["tail_clk"].x1, left["tail_clk"].y1)
    pmos_bar = Box(left["pmos_clk"].x0, left["pmos_clk"].y0, right["pmos_clk"].x1, left["pmos_clk"].y1)
    R.riser("clk", X(0), [tail_bar, pmos_bar], to=[lines["clk"]])
    R.via1("clk", X(0), Y(9.9), rd_clk)

    # input taps; all four reach both lines so that each crosses the other alike
    low = min(lines["inp"], lines["inn"])
    for key in ("inn", "inn_main"):
        R.riser("inn", X(-LANE[key]), [left[key]], to=[lines["inn"]], reach=[low])
        R.riser("inp", X(LANE[key]), [right[key]], to=[lines["inp"]], reach=[low])
    R.riser("inp", X(-LANE["inp_neut"]), [left["inp"]], to=[lines["inp"]], reach=[low])
    R.riser("inn", X(LANE["inp_neut"]), [right["inp"]], to=[lines["inn"]], reach=[low])

    # thresholds: up from the DAC to the jogs, across on them and up the outer lanes
    thp, thn = n("thp"), n("thn")
    if dac:
        R.riser(thp, X(-LANE["dac"]), to=[jogs["thp"]], reach=[dac["thp"].y0 + 0.2])
        R.riser(thn, X(LANE["dac"]), to=[jogs["thn"]], reach=[dac["thn"].y0 + 0.2])
    R.riser(thp, X(-LANE["thp"]), [left["thp"]], to=[jogs["thp"]])
    R.riser(thn, X(LANE["thp"]), [right["thp"]], to=[jogs["thn"]])
    R.riser(thp, X(LANE["thn_neut"]), [right["thn"]], to=[jogs["thp"]])
    R.riser(thn, X(-LANE["thn_neut"]), [left["thn"]], to=[jogs["thn"]])
    R.line(thp, jogs["thp"], X(-LANE["thp"]), X(LANE["thn_neut"]))
    R.line(thn, jogs["thn"], X(-LANE["thn_neut"]), X(LANE["thp"]))

    # cross-coupled gates over the centre, one bridge a side
    outp, outn = n("outp"), n("outn")
    for net, y_bridge, drain, gate in ((outn, BRIDGE_OUTN, X(LANE["outp"]), X(-LANE["outn_gate"])),
                                       (outp, BRIDGE_OUTP, X(-LANE["outp"]), X(LANE["outn_gate"]))):
        R.via2(net, drain, Y(y_bridge))
        R.via2(net, gate, Y(y_bridge))
        R.line(net, Y(y_bridge), min(drain, gate), max(drain, gate))

    top = Y(SA_TOP)
    return dict(
        thp=Box(X(-LANE["dac"]) - 0.165, jogs["thp"] - 0.17, X(-LANE["dac"]) + 0.165, jogs["thp"] + 0.17, "m3"),
        thn=Box(X(LANE["dac"]) - 0.165, jogs["thn"] - 0.17, X(LANE["dac"]) + 0.165, jogs["thn"] + 0.17, "m3"),
        outp=Box(X(-LANE["outp"]) - 0.14, top - 0.5, X(-LANE["outp"]) + 0.14, top - 0.3, "m2"),
        outn=Box(X(LANE["outp"]) - 0.14, top - 0.5, X(LANE["outp"]) + 0.14, top - 0.3, "m2"),
        vss=p_ring[0], vss_left=p_ring[2], vdd_right=n_ring[3],
        bbox=Box(X(ring_left), y, X(-ring_left), top),
    )


# SR LATCH

# name, nmos (w, l, nf), pmos (w, l, nf), nmos gate, pmos gate, drain
# Columns of the left half from its outer end to the centre line. The left half holds the r side
# and its mirror image the s side, so outp and outn, r and s, rd and sd see equal routes.
LATCH = [
    ("inv_jr", (0.75, 0.15, 2), (1.5, 0.15, 2), "r", "r", "rd"),
    ("drv_qb", (1.25, 0.15, 2), (2.5, 0.15, 2), "s", "rd", "qb"),
    ("inv_r", (0.63, 0.15, 2), (1.26, 0.15, 2), "rn", "rn", "r"),
]
# right end, beside the tap switches, so that q and qb span no more than the drivers and the switches
LATCH_END_COLUMNS = [
    ("keep_q", (0.42, 0.5, 1), (0.42, 0.5, 1), "qb", "qb", "q"),
    ("keep_qb", (0.42, 0.5, 1), (0.42, 0.5, 1), "q", "q", "qb"),
    ("buf", (0.84, 0.15, 1), (1.68, 0.15, 1), "qb", "qb", "qo"),
]

# y above the latch's p-tap: nmos tops, pmos bottoms, n-tap and met3 lines
# r, s and rd/sd run in the gap between the rows, r over the nmos gate bars and s over the pmos
# gate bars, so that rd/sd lie between them. q and qb run over the pmos row, 1 um apart.
LATCH_N_TOP, LATCH_P_BOTTOM, LATCH_NTAP = 2.1, 4.02, 6.92
LATCH_LINES = {"r": 2.42, "rd": 3.06, "sd": 3.06, "s": 3.7, "q": 5.22, "qb": 6.56}
LATCH_GAP = 0.6     # between columns, 0.2 um of met1 for via landings on either side
LATCH_END = 0.7     # room for the rail drops at both ends


def latch_columns():
    """Left x of every column of the left half and of the right end's columns
    relative to the centre line, and the latch's left and right edges."""
    width = lambda entry: mos_width(entry[1][1], entry[1][2])
    # inv_r's outer strip lies under the StrongARM's outp riser
    xs = [snap(-LANE["outp"] - SD / 2)]
    for entry in reversed(LATCH[:-1]):
        xs.insert(0, snap(xs[0] - LATCH_GAP - width(entry)))
    end_xs = [snap(-xs[0] + LATCH_GAP)]
    for entry in LATCH_END_COLUMNS[:-1]:
        end_xs.append(snap(end_xs[-1] + width(entry) + LATCH_GAP))
    right = snap(end_xs[-1] + width(LATCH_END_COLUMNS[-1]) + LATCH_END)
    return xs, end_xs, snap(xs[0] - LATCH_END), right


def latch_width():
    _, _, left, right = latch_columns()
    return snap(right - left)


def latch_column(cell, x, y, entry):
    """One inverter column at x: nmos below with its gate bar on top, pmos above with its
    gate bar below. Gates of one net are joined in poly between the rows. Returns the
    met1 boxes by role and the x of the outer strips and the drain strip."""
    name, (wn, ln, nfn), (wp, lp, nfp), gate_n, gate_p, drain = entry
    assert (ln, nfn) == (lp, nfp)
    strips = ["vss", drain] if nfn == 1 else ["vss", drain, "vss"]
    n_top, p_bottom = snap(y + LATCH_N_TOP), snap(y + LATCH_P_BOTTOM)
    # source tracks next to the gate bars, which keeps the drain tracks off the gates
    na = mos_array(cell, x, snap(n_top - wn), wn, ln, "n", [gate_n] * nfn, strips, slots=["vss", drain])
    pa = mos_array_flipped(cell, x, p_bottom, wp, lp, "p", [gate_p] * nfp,
                           [s.replace("vss", "vdd") for s in strips], slots=["vdd", drain], well=False)
    width = mos_width(ln, nfn)
    x0, x1 = snap(x - 0.2), snap(x + width + 0.2)
    pins = {"nd": span(cell, [na.pin(drain)], x0, x1), "pd": span(cell, [pa.pin(drain)], x0, x1),
            "ng": span(cell, [na.pin(gate_n)], x0, x1), "pg": span(cell, [pa.pin(gate_p)], x0, x1)}
    if gate_n == gate_p:
        g0, g1 = snap(x + SD), snap(x + SD + nfn * ln + (nfn - 1) * SD)
        mid = (g0 + g1) / 2
        rect(cell, POLY, snap(mid - 0.15), n_top + 0.155, snap(mid + 0.15), p_bottom - 0.155)
    strip_x = [snap(x + i * (SD + ln) + SD / 2) for i in range(nfn + 1)]
    return pins, dict(outer=strip_x[0], inner=strip_x[-1], drain=strip_x[strips.index(drain)])


def sr_latch(cell, router, x, y, tag, sn, rn):
    """Latch with its left edge at x above the p-tap at y. sn and rn are the
    StrongARM output risers (net, x, top y), which rise straight into the gates
    of the input inverters. Returns the met3 lines of q and qb, the qo riser box
    and the rails."""
    c = cell
    R = router
    names = {"sn": sn[0], "rn": rn[0]}
    n = lambda net: names.get(net, f"{net}{tag}")
    Y = lambda v: snap(y + v)
    lines = {net: Y(v) for net, v in LATCH_LINES.items()}
    xs, end_xs, left, right = latch_columns()
    xc = snap(x - left)
    X = lambda u: snap(xc + u)
    swap = {}
    for a, b in (("r", "s"), ("rd", "sd"), ("q", "qb"), ("rn", "sn")):
        swap[n(a)], swap[n(b)] = n(b), n(a)

    def half(h):
        at_x = {}
        for entry, u in zip(LATCH, xs):
            name, _, _, gate_n, gate_p, drain = entry
            pins, strip = latch_column(h, X(u), y, entry)
            at_x[name] = strip

            # gates, each reaching both the r and the s track
            if gate_n == "rn":
                R.riser(n("rn"), strip["outer"], [pins["ng"]], reach=[rn[2]])
            else:
                R.riser(n(gate_n), strip["inner"], [pins["ng"]], reach=[lines["s"]])
            if gate_p != gate_n:
                R.riser(n(gate_p), strip["outer"], [pins["pg"]], to=[lines[gate_p]])

            # drains, q and qb up to both lines
            reach = [lines["q"], lines["qb"]] if drain in ("q", "qb") else []
            to = [lines[drain]] if drain == "rd" else []
            R.riser(n(drain), strip["drain"], [pins["nd"], pins["pd"]], to=to, reach=reach)
        R.line(n("rd"), lines["rd"], at_x["inv_jr"]["drain"], at_x["drv_qb"]["outer"])
        return at_x

    at_x = mirrored(c, R, xc, swap, half)
    mirror = lambda u: snap(2 * xc - u)

    # r and s on their own tracks
    r_taps = [at_x["inv_jr"]["inner"], at_x["inv_r"]["drain"], mirror(at_x["drv_qb"]["inner"])]
    for u in r_taps:
        R.via2(n("r"), u, lines["r"])
        R.via2(n("s"), mirror(u), lines["s"])
    R.line(n("r"), lines["r"], min(r_taps), max(r_taps))
    R.line(n("s"), lines["s"], min(map(mirror, r_taps)), max(map(mirror, r_taps)))

    # keepers and output buffer at the right end
    taps = {"q": [mirror(at_x["drv_qb"]["drain"])], "qb": [at_x["drv_qb"]["drain"]]}
    for entry, u in zip(LATCH_END_COLUMNS, end_xs):
        _, _, _, gate, _, drain = entry
        pins, strip = latch_column(c, X(u), y, entry)
        R.riser(n(gate), strip["outer"], [pins["ng"]], to=[lines[gate]])
        taps[gate].append(strip["outer"])
        if drain in lines:
            R.riser(n(drain), strip["drain"], [pins["nd"], pins["pd"]], to=[lines[drain]])
            taps[drain].append(strip["drain"])
        else:
            R.riser(n(drain), strip["drain"], [pins["nd"], pins["pd"]])
            qo = Box(strip["drain"] - 0.14, pins["pd"].cy - 0.16, strip["drain"] + 0.14, pins["pd"].cy + 0.16, "m2")
    R.via2(n("q"), taps["q"][0], lines["q"])
    R.via2(n("qb"), taps["qb"][0], lines["qb"])
    for net in ("q", "qb"):
        R.line(n(net), lines[net], min(taps[net]), max(taps[net]))

    # rails: source tracks across the rows, dropped to the tap strips at both ends
    x_left, x_right = X(left), X(right)
    n_top, p_bottom = Y(LATCH_N_TOP), Y(LATCH_P_BOTTOM)
    vss_rail = rect(c, M1, x_left, n_top - 0.22, x_right, n_top + 0.04)
    vdd_rail = rect(c, M1, x_left, p_bottom - 0.04, x_right, p_bottom + 0.22)
    tap_n = ptap(c, x_left, Y(0.0), x_right, Y(0.29))
    tap_p = ntap(c, x_left, Y(LATCH_NTAP), x_right, Y(LATCH_NTAP + 0.29), well=False)
    rect(c, NWELL, x_left - 0.18, p_bottom - 0.3, x_right + 0.18, tap_p.y1 + 0.22)
    for edge in (x_left, x_right - 0.3):
        rect(c, M1, edge, tap_n.y0, edge + 0.3, vss_rail.y1)
        rect(c, M1, edge, vdd_rail.y0, edge + 0.3, tap_p.y1)
    return dict(lines=lines, qo=qo, vss=tap_n, vdd=tap_p, bbox=Box(x_left, Y(0.0), x_right, tap_p.y1))


# TAP SWITCHES

def tap_switch(cell, router, x, y, tag, q_line, qb_line, bus):
    """Both tap switches in one diffusion, q fingers then qb fingers around a
    common source. bus maps dp and dn to the y of their shared met3 lines,
    which lie above like the q and qb lines."""
    c = cell
    R = router
    n = lambda net: net if net in ("dp", "dn") else f"{net}{tag}"
    a = mos_array(c, x + 0.9, y + 1.0, 2, 0.15, "n", ["q", "q", "qb", "qb"], ["is", "dp", "is", "dn", "is"],
                  slots=["dp", "is", "dn"])
    tap = ptap(c, x, y, x + 3.85, y + 0.29)
    R.riser(n("q"), x + 1.08, [a.pin("q")], to=[q_line])
    R.riser("dp", x + 1.5, [a.pin("dp")], to=[bus["dp"]])
    R.riser("dn", x + 1.92, [a.pin("dn")], to=[bus["dn"]])
    top = a.pin("q").y1 + 0.9
    R.riser(n("is"), x + 2.34, [a.pin("is")], reach=[top])
    R.riser(n("qb"), x + 2.76, [a.pins["qb"][-1]], to=[qb_line])
    return dict(tap=tap, is_=Box(x + 2.2, top - 0.4, x + 2.48, top, "m2"), bbox=Box(x, y, x + 3.85, top))


# COLUMN AND BANK

LATCH_Y = SA_TOP + 0.5
# The vss rail shields the dp and dn bus from the latches' q and qb lines. dp and dn keep
# 0.86 um from each other, because their coupling loads the other half's summer twice.
RAIL_VSS, RAIL_VDD = LATCH_Y + 8.0, LATCH_Y + 11.3
BUS_DP, BUS_DN = LATCH_Y + 9.05, LATCH_Y + 10.25

# shared lines under the StrongARMs, bottom up, from the DAC top
JOG_THN, JOG_THP = 1.06, 1.7
# inp and inn keep 1.3 um from each other and from their shields, which holds their load near that of the schematic
CHANNEL = [("vss", 2.4), ("clk", 3.04), ("vss", 3.68), ("inp", 5.32), ("inn", 6.96), ("vss", 8.6)]
SA_BASE = 9.3


def extent(router, net, y):
    xs = [b.cx for m, nn, b in router.shapes if m == "m3" and nn == net and abs(b.cy - y) < 1e-6]
    return min(xs), max(xs)


def column(cell, router, x, y, k, width, dac=None):
    """Slicer k above the DAC top y: StrongARM centred over the DAC, latch centred
    above it, tap switches at the latch's right end."""
    R = router
    tag = str(k)
    xc = snap(x + width / 2)
    base = snap(y + SA_BASE)
    lines = {net: snap(y + dy) for net, dy in CHANNEL if net != "vss"}
    jogs = {"thp": snap(y + JOG_THP), "thn": snap(y + JOG_THN)}
    sa = strongarm(cell, R, xc, base, tag, lines, jogs, dac)

    latch_y = snap(base + LATCH_Y)
    latch_x = snap(xc + latch_columns()[2])
    latch = sr_latch(cell, R, latch_x, latch_y, tag,
                     (f"outn{k}", sa["outn"].cx, sa["outn"].cy), (f"outp{k}", sa["outp"].cx, sa["outp"].cy))
    # the switch's tap strip continues the latch's
    ts = tap_switch(cell, R, snap(latch["bbox"].x1), latch_y, tag, latch["lines"]["q"], latch["lines"]["qb"],
                    {"dp": base + BUS_DP, "dn": base + BUS_DN})
    # q and qb run over the same span, so both cross the switch risers
    spans = [extent(R, f"{net}{k}", latch["lines"][net]) for net in ("q", "qb")]
    lo, hi = min(a for a, _ in spans), max(b for _, b in spans)
    for net in ("q", "qb"):
        R.line(f"{net}{k}", latch["lines"][net], lo, hi)
    joint = ts["tap"].x0
    rect(cell, LI, joint - 0.2, latch["vss"].cy - 0.085, joint + 0.2, latch["vss"].cy + 0.085)
    rect(cell, M1, joint - 0.2, latch["vss"].y0, joint + 0.2, latch["vss"].y1)

    # power straps on met4 at the column edges, vss left and vdd right
    # the vdd strap lands on the DAC n-tap rail just past its right edge, clear of the DAC's own met2
    vss_x, vdd_x = snap(x + 0.145), snap(x + width + 0.11)
    ring_x, ring_y = sa["vss_left"].cx, snap(base + 3.6)
    R.stack("vss", ring_x, ring_y, "m4")
    rect(cell, "m4", vss_x - 0.25, ring_y - 0.25, ring_x + 0.25, ring_y + 0.25)
    n_ring_x, n_ring_y = sa["vdd_right"].cx, snap(base + 16.9)
    R.stack("vdd", n_ring_x, n_ring_y, "m4")
    rect(cell, "m4", n_ring_x - 0.25, n_ring_y - 0.25, vdd_x + 0.25, n_ring_y + 0.25)
    # vss stacks at both ends of the latch, so that its two inputs pass alike
    latch_left, latch_right = snap(latch["bbox"].x0 + 0.15), snap(latch["bbox"].x1 - 0.15)
    R.stack("vdd", latch_left, latch["vdd"].cy, "m4")
    for end in (latch_left, latch_right):
        R.stack("vss", end, latch["vss"].cy, "m4")
    rect(cell, "m4", latch_left - 0.25, latch["vdd"].cy - 0.25, vdd_x + 0.25, latch["vdd"].cy + 0.25)
    rect(cell, "m4", vss_x - 0.25, latch["vss"].cy - 0.25, latch_left + 0.25, latch["vss"].cy + 0.25)
    strap_low = {"vss": ring_y - 0.25, "vdd": n_ring_y - 0.25}

    # shields of the shared lines tie to the vss strap
    for net, dy in CHANNEL:
        if net == "vss":
            rect(cell, VIA3, vss_x - 0.1, snap(y + dy) - 0.1, vss_x + 0.1, snap(y + dy) + 0.1)
            strap_low["vss"] = min(strap_low["vss"], snap(y + dy) - 0.25)

    labels = {
        f"thp{k}": sa["thp"], f"thn{k}": sa["thn"], f"outp{k}": sa["outp"], f"outn{k}": sa["outn"],
        f"t{k}": latch["qo"], f"is{k}": ts["is_"],
        f"q{k}": Box(ts["bbox"].x0 + 0.9, latch["lines"]["q"] - 0.1, ts["bbox"].x0 + 1.1, latch["lines"]["q"] + 0.1, "m3"),
        f"qb{k}": Box(ts["bbox"].x0 + 2.6, latch["lines"]["qb"] - 0.1, ts["bbox"].x0 + 2.8, latch["lines"]["qb"] + 0.1, "m3"),
    }

    # DAC below: rails by the straps, thresholds straight up into the StrongARM
    if dac is not None:
        for net, sx in (("vss", vss_x), ("vdd", vdd_x)):
            R.stack(net, sx, dac[net].cy, "m4")
            strap_low[net] = dac[net].cy - 0.25

        # the DAC's guard ring meets its vss rail only through the substrate, so the strap picks it up too
        ring_y = dac["bbox"].y0 + 21.6
        R.stack("vss", snap(dac["bbox"].x0 + 0.275), ring_y, "m4")
        strap_low["vss"] = ring_y - 0.25
        for bit in range(8):
            labels[f"c{k}_{bit}"] = dac[f"d{bit}"]
        labels[f"ib{k}"] = dac["ib"]
    return dict(labels=labels, vss_x=vss_x, vdd_x=vdd_x, strap_low=strap_low, strongarm=sa, base=base)


def draw_dac(cell, x, y):
    """One thr_dac drawn flat at (x, y); its own labels are left out."""
    from thr_dac import draw_thr_dac
    scratch = gdstk.Cell("dac")
    ports = draw_thr_dac(scratch, x, y)
    cell.add(*scratch.polygons)
    return ports


def bank(cell, x=0.0, y=0.0, dac=True):
    R = Router(cell)
    if dac:
        probe = draw_dac(gdstk.Cell("probe"), 0, 0)
        width = probe["bbox"].x1 - probe["bbox"].x0
        top = snap(y + probe["bbox"].y1 - probe["bbox"].y0)
    else:
        width, top = 25.2, y
    pitch = snap(width + 1.5)      # DAC n-wells stay 1.27 um apart
    columns = []
    for k in range(3):
        cx = snap(x + k * pitch)
        ports = draw_dac(cell, cx, y) if dac else None
        columns.append(column(cell, R, cx, top, k, width, ports))
    x1 = snap(x + 2 * pitch + width + 0.4)
    base = columns[0]["base"]

    # Every StrongARM taps clk, inp and inn at the same place in its column, so the
    # three see equal local routes. The met3 adds about 10 ohm from the first column to the last.
    # inp and inn run as a pair and clk between vss lines, so the clock reaches both inputs alike.
    for net, dy in CHANNEL:
        if net == "vss":
            rect(cell, M3, x - 0.165, snap(top + dy) - LINE / 2, x1 + 0.165, snap(top + dy) + LINE / 2)
        else:
            R.line(net, snap(top + dy), x, x1)
    R.line("dp", base + BUS_DP, x, x1)
    R.line("dn", base + BUS_DN, x, x1)
    rect(cell, M3, x, base + RAIL_VSS - 0.25, x1, base + RAIL_VSS + 0.25)
    rect(cell, M3, x, base + RAIL_VDD - 0.25, x1, base + RAIL_VDD + 0.25)
    for col in columns:
        for net, rail in (("vss", RAIL_VSS), ("vdd", RAIL_VDD)):
            sx = col[f"{net}_x"]
            rect(cell, "m4", sx - 0.25, col["strap_low"][net], sx + 0.25, base + rail + 0.25)
            via_stack(cell, sx, base + rail, "m3", "m4")
    labels = {}
    for col in columns:
        labels.update(col["labels"])
    named = [(net, snap(top + dy)) for net, dy in CHANNEL if net != "vss"]
    for net, line_y in named + [("dp", base + BUS_DP), ("dn", base + BUS_DN),
                                ("vss", base + RAIL_VSS), ("vdd", base + RAIL_VDD)]:
        labels[net] = Box(x, line_y - 0.1, x + 0.2, line_y + 0.1, "m3")
    return labels, R


def main(path):
    lib = gdstk.Library()
    cell = lib.new_cell("slicer_bank")
    labels, _ = bank(cell)
    write_layout(lib, cell, labels, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/slicer_bank.gds")
