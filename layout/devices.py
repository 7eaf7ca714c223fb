import os
from dataclasses import dataclass, field

import gdstk

# SKY130 GDS LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

METALS = ["li", "m1", "m2", "m3", "m4"]
DRAWN = {"li": LI, "m1": M1, "m2": M2, "m3": M3, "m4": M4}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

GRID = 0.005

# contact and via rules: cut size, cut spacing, enclosure below (min, end), enclosure above (min, end)
CUTS = {
    "li": dict(layer=MCON, size=0.17, space=0.19, below=(0.0, 0.0), above=(0.03, 0.06)),
    "m1": dict(layer=VIA1, size=0.15, space=0.17, below=(0.055, 0.085), above=(0.055, 0.085)),
    "m2": dict(layer=VIA2, size=0.20, space=0.20, below=(0.04, 0.085), above=(0.065, 0.065)),
    "m3": dict(layer=VIA3, size=0.20, space=0.20, below=(0.06, 0.09), above=(0.065, 0.065)),
}
MIN_AREA = {"li": 0.0561, "m1": 0.083, "m2": 0.0676, "m3": 0.24, "m4": 0.24}
MIN_WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.30, "m4": 0.30}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float
    layer: str = ""

    @property
    def cx(self):
        return snap((self.x0 + self.x1) / 2)

    @property
    def cy(self):
        return snap((self.y0 + self.y1) / 2)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def rect(cell, layer, x0, y0, x1, y1):
    if isinstance(layer, str):
        layer = DRAWN[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return Box(x0, y0, x1, y1)


def wire(cell, metal, points, width):
    """Manhattan path of rectangles, each segment extended by half the width at its ends."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, metal, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def label(cell, metal, text, x, y):
    layer = LABEL[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def cut_array(cell, layer, size, space, x0, y0, x1, y1):
    """Fill a window with as many centred cuts as fit; returns the count."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
    sy = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
    return nx * ny


def _pad(metal, x, y, wx, wy):
    wx = max(wx, MIN_WIDTH[metal])
    wy = max(wy, MIN_WIDTH[metal])
    if wx * wy < MIN_AREA[metal]:
        if wx >= wy:
            wx = MIN_AREA[metal] / wy + GRID
        else:
            wy = MIN_AREA[metal] / wx + GRID
    return x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2


def via_stack(cell, x, y, bottom, top, nx=1, ny=1):
    """Stack of cut arrays centred at (x, y) from metal `bottom` up to `top`
    (li, m1 .. m4). Every level gets a pad that meets the enclosure and area
    rules; the pad on `top` is returned."""
    lo, hi = METALS.index(bottom), METALS.index(top)
    pads = {}
    for level in range(lo, hi):
        metal = METALS[level]
        rule = CUTS[metal]
        size, space = rule["size"], rule["space"]
        pitch = size + space
        ax = (nx - 1) * pitch + size
        ay = (ny - 1) * pitch + size
        sx, sy = snap(x - ax / 2), snap(y - ay / 2)
        for i in range(nx):
            for j in range(ny):
                rect(cell, rule["layer"], sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
        # the larger (end) enclosure on all four sides
        for here, enclosure in ((metal, rule["below"][1]), (METALS[level + 1], rule["above"][1])):
            box = _pad(here, x, y, ax + 2 * enclosure, ay + 2 * enclosure)
            if here in pads:
                old = pads[here]
                box = (min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3]))
            pads[here] = box
    boxes = {metal: rect(cell, metal, *box) for metal, box in pads.items()}
    return boxes[top]


# TRANSISTORS

SD = 0.29          # source and drain strip between gates, licon 0.17 with 0.06 each side
LICON_PITCH = 0.34
POLY_END = 0.13
GC = 0.235         # gate contact above the diffusion, licon.9 with the psdm enclosure of a pfet


@dataclass
class Mos:
    """Terminals of a drawn transistor, all on met1 except where noted."""
    gate: Box
    source: Box
    drain: Box
    diff: Box
    columns: list = field(default_factory=list)   # x centres of the source/drain strips
    bbox: Box = None


def _mos(cell, x, y, w, l, nf, kind, tied, well, implant, flip):
    """Fingers run vertically: sources strapped in li1 to a met1 bus below the
    diffusion, drains by mcon to a met1 bar over the diffusion, gates joined by
    a poly bar above with its met1 bar. With flip the drawing is mirrored in y
    (gate below, source bus above). (x, y) is the lower-left corner of the
    diffusion."""
    w, l = snap(w), snap(l)
    top = y + w

    def r(layer, x0, y0, x1, y1):
        if flip:
            y0, y1 = 2 * y + w - y1, 2 * y + w - y0
        return rect(cell, layer, x0, y0, x1, y1)

    width = snap(nf * l + (nf + 1) * SD)
    diff = r(DIFF, x, y, x + width, top)

    # source/drain strips
    columns = []
    nlicon = max(1, int((w - 0.12 - 0.17) / LICON_PITCH + 1e-6) + 1)
    for i in range(nf + 1):
        cx = snap(x + i * (SD + l) + SD / 2)
        columns.append(cx)
        ly0 = snap(y + w / 2 - ((nlicon - 1) * LICON_PITCH + 0.17) / 2)
        for j in range(nlicon):
            r(LICON, cx - 0.085, ly0 + j * LICON_PITCH, cx + 0.085, ly0 + j * LICON_PITCH + 0.17)
        is_source = i % 2 == 0
        if is_source or tied:
            r(LI, cx - 0.085, y - 0.36, cx + 0.085, top + 0.02)
        else:
            r(LI, cx - 0.085, y - 0.02, cx + 0.085, top + 0.02)
        if not is_source or tied:
            nm = max(1, int((w - 0.04 - 0.06 - 0.17) / 0.36 + 1e-6) + 1)
            my0 = snap(y + w / 2 - ((nm - 1) * 0.36 + 0.17) / 2)
            for j in range(nm):
                r(MCON, cx - 0.085, my0 + j * 0.36, cx + 0.085, my0 + j * 0.36 + 0.17)
        if is_source:
            r(MCON, cx - 0.085, y - 0.36, cx + 0.085, y - 0.19)

    # source bus in li1 and met1
    r(LI, columns[0] - 0.085, y - 0.36, columns[-1] + 0.085 if nf > 1 else columns[0] + 0.085, y - 0.19)
    source = r(M1, min(x, columns[0] - 0.145), y - 0.39, max(x + width, columns[-1] + 0.145), y - 0.16)

    # drain bar over the diffusion
    if nf == 1 and not tied:
        d0, d1 = columns[1] - 0.145, columns[1] + 0.145
        if (d1 - d0) * (w - 0.04) < 0.083:
            d0, d1 = columns[1] - 0.2, columns[1] + 0.2
    else:
        d0, d1 = columns[0] - 0.145, columns[-1] + 0.145
        if not tied:
            d0, d1 = columns[1] - 0.145, columns[-2 if nf % 2 == 0 else -1] + 0.145
    drain = r(M1, d0, y + 0.02, d1, top - 0.02)

    # gates
    for i in range(nf):
        gx = x + SD + i * (SD + l)
        r(POLY, gx, y - POLY_END, gx + l, top + 0.155)
    g0 = x + SD
    g1 = x + SD + nf * l + (nf - 1) * SD
    if g1 - g0 < 0.35:
        mid = (g0 + g1) / 2
        g0, g1 = mid - 0.175, mid + 0.175
    r(POLY, g0, top + 0.155, g1, top + 0.485)
    n = max(1, int((g1 - g0 - 0.1 - 0.17) / LICON_PITCH + 1e-6) + 1)
    lx0 = snap((g0 + g1) / 2 - ((n - 1) * LICON_PITCH + 0.17) / 2)
    for j in range(n):
        r(LICON, lx0 + j * LICON_PITCH, top + GC, lx0 + j * LICON_PITCH + 0.17, top + GC + 0.17)
    r(NPC, min(g0, lx0 - 0.1), top + GC - 0.1, max(g1, lx0 + (n - 1) * LICON_PITCH + 0.27), top + GC + 0.27)
    li0 = lx0 - 0.08
    li1 = lx0 + (n - 1) * LICON_PITCH + 0.17 + 0.08
    r(LI, li0, top + GC, li1, top + GC + 0.17)
    nm = max(1, int((li1 - li0 - 0.17) / 0.36 + 1e-6) + 1)
    mx0 = snap((li0 + li1) / 2 - ((nm - 1) * 0.36 + 0.17) / 2)
    for j in range(nm):
        r(MCON, mx0 + j * 0.36, top + GC, mx0 + j * 0.36 + 0.17, top + GC + 0.17)
    gate = r(M1, min(x, li0 - 0.06), top + GC - 0.03, max(x + width, li1 + 0.06), top + GC + 0.2)

    # implant and well
    sd_layer = NSDM if kind == "n" else PSDM
    if implant:
        r(sd_layer, x - 0.125, y - 0.125, x + width + 0.125, top + 0.125)
    if kind == "p" and well:
        r(NWELL, x - 0.18, y - 0.18, x + width + 0.18, top + 0.18)
    bottom_edge = y - 0.39
    top_edge = top + GC + 0.27
    if flip:
        bottom_edge, top_edge = 2 * y + w - top_edge, 2 * y + w - bottom_edge
    bbox = Box(snap(min(x, source.x0, gate.x0)), snap(bottom_edge), snap(max(x + width, source.x1, gate.x1)), snap(top_edge))
    return Mos(gate=gate, source=source, drain=drain, diff=diff, columns=columns, bbox=bbox)


def nfet(cell, x, y, w, l=0.15, nf=1, tied=False, implant=True, flip=False):
    """nfet_01v8 of nf fingers of width w; (x, y) is the lower-left of its diffusion.
    tied=True joins every source/drain strip to both the drain bar and the source bus."""
    return _mos(cell, x, y, w, l, nf, "n", tied, False, implant, flip)


def pfet(cell, x, y, w, l=0.15, nf=1, tied=False, well=True, implant=True, flip=False):
    """pfet_01v8 as nfet, with its own n-well (0.18 um around the diffusion) unless well=False."""
    return _mos(cell, x, y, w, l, nf, "p", tied, well, implant, flip)


def mos_width(l, nf):
    """Diffusion length in x of a device drawn by nfet or pfet."""
    return snap(nf * snap(l) + (nf + 1) * SD)


@dataclass
class Array:
    """Terminals of a drawn transistor array: met1 Boxes by net."""
    pins: dict
    diff: Box
    bbox: Box
    top: str = None
    bottom: str = None

    def pin(self, net):
        return self.pins[net][0]


TRACK = 0.26       # met1 track over the strips, tall enough for a via1 landing
TRACK_PITCH = 0.41


def mos_array(cell, x, y, w, l, kind, gates, strips, slots=None, gate_below=False, well=True, implant=True):
    """One diffusion with len(gates) vertical fingers of width w.

    gates names the gate net of every finger and strips the net of every
    source/drain strip (one more than the fingers). Every strip rises in
    mcon to a full-width met1 track of its net; tracks are stacked from the
    top of the diffusion down in the order of slots, so arrays side by side
    with the same slots line their tracks up. The first gate net is
    contacted by a poly bar above the diffusion, a second one by a bar
    below; gate_below puts a single gate net below. (x, y) is the lower-left
    corner of the diffusion.
    """
    w, l = snap(w), snap(l)
    nf = len(gates)
    assert len(strips) == nf + 1
    top = snap(y + w)
    width = mos_width(l, nf)
    nets = list(dict.fromkeys(gates))
    assert len(nets) <= 2, "at most two gate nets, one above and one below"
    up = nets[0]
    down = nets[1] if len(nets) > 1 else None
    if gate_below:
        assert down is None
        up, down = None, up
    slots = slots or list(dict.fromkeys(strips))
    pins = {}
    diff = rect(cell, DIFF, x, y, x + width, top)

    # tracks
    track_box = {}
    for k, net in enumerate(slots):
        if net not in strips:
            continue
        t1 = snap(top + 0.04 - k * TRACK_PITCH)
        t0 = snap(t1 - TRACK)
        if down is not None:
            assert t0 >= y - 0.05, "tracks do not fit between the gate bars; widen the fingers"
        track_box[net] = rect(cell, M1, x, t0, x + width, t1)
        pins.setdefault(net, []).append(track_box[net])

    # strips
    nlicon = max(1, int((w - 0.12 - 0.17) / LICON_PITCH + 1e-6) + 1)
    ly0 = snap(y + w / 2 - ((nlicon - 1) * LICON_PITCH + 0.17) / 2)
    for i, net in enumerate(strips):
        cx = snap(x + i * (SD + l) + SD / 2)
        for j in range(nlicon):
            rect(cell, LICON, cx - 0.085, ly0 + j * LICON_PITCH, cx + 0.085, ly0 + j * LICON_PITCH + 0.17)
        t = track_box[net]
        m0 = snap(t.cy - 0.085)
        rect(cell, MCON, cx - 0.085, m0, cx + 0.085, m0 + 0.17)
        rect(cell, LI, cx - 0.085, min(y - 0.02, m0), cx + 0.085, max(top + 0.02, m0 + 0.17))

    # fingers
    finger_x = [snap(x + SD + i * (SD + l)) for i in range(nf)]
    for i, net in enumerate(gates):
        g1 = top + 0.155 if net == up else top + POLY_END
        g0 = y - 0.155 if net == down else y - POLY_END
        rect(cell, POLY, finger_x[i], g0, finger_x[i] + l, g1)

    # gate contacts
    for net, side in ((up, 1), (down, -1)):
        if net is None:
            continue

        def ry(a, b):
            return (top + a, top + b) if side > 0 else (y - b, y - a)

        groups = []
        for i, g in enumerate(gates):
            if g == net and groups and groups[-1][1] == i - 1:
                groups[-1][1] = i
            elif g == net:
                groups.append([i, i])
        licon_x = []
        for first, last in groups:
            s0, s1 = finger_x[first], finger_x[last] + l
            if s1 - s0 < 0.27:
                mid = (s0 + s1) / 2
                s0, s1 = mid - 0.135, mid + 0.135
            p0, p1 = ry(0.155, 0.485)
            rect(cell, POLY, s0, p0, s1, p1)
            n = max(1, int((s1 - s0 - 0.1 - 0.17) / LICON_PITCH + 1e-6) + 1)
            c0 = snap((s0 + s1) / 2 - ((n - 1) * LICON_PITCH + 0.17) / 2)
            for j in range(n):
                rect(cell, LICON, c0 + j * LICON_PITCH, ry(GC, GC + 0.17)[0], c0 + j * LICON_PITCH + 0.17, ry(GC, GC + 0.17)[1])
            a0, a1 = c0 - 0.08, c0 + (n - 1) * LICON_PITCH + 0.25
            if a1 - a0 < 0.35:
                a0, a1 = (a0 + a1) / 2 - 0.175, (a0 + a1) / 2 + 0.175
            rect(cell, LI, a0, ry(GC, GC + 0.17)[0], a1, ry(GC, GC + 0.17)[1])
            cut_array(cell, MCON, 0.17, 0.19, a0, ry(GC, GC + 0.17)[0], a1, ry(GC, GC + 0.17)[1])
            licon_x += [c0, c0 + (n - 1) * LICON_PITCH + 0.17]
        rect(cell, NPC, min(licon_x) - 0.1, ry(GC - 0.1, GC + 0.27)[0], max(licon_x) + 0.1, ry(GC - 0.1, GC + 0.27)[1])
        bar = rect(cell, M1, min(x, min(licon_x) - 0.14), ry(GC - 0.045, GC + 0.215)[0],
                   max(x + width, max(licon_x) + 0.14), ry(GC - 0.045, GC + 0.215)[1])
        pins.setdefault(net, []).append(bar)

    if implant:
        rect(cell, NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, x + width + 0.125, top + 0.125)
    if kind == "p" and well:
        rect(cell, NWELL, x - 0.18, y - 0.18, x + width + 0.18, top + 0.18)

    lows = [y - 0.18] + [b.y0 for bs in pins.values() for b in bs]
    highs = [top + 0.18] + [b.y1 for bs in pins.values() for b in bs]
    if down is not None:
        lows.append(y - 0.505)
    if up is not None:
        highs.append(top + 0.505)
    bbox = Box(snap(x - 0.18), snap(min(lows)), snap(x + width + 0.18), snap(max(highs)))
    return Array(pins=pins, diff=diff, bbox=bbox, top=up, bottom=down)


def mos_array_flipped(cell, x, y, w, l, kind, gates, strips, slots=None, well=True, implant=True):
    """mos_array mirrored in y: tracks stacked from the bottom of the diffusion up
    in the order of slots, gate bars below. (x, y) is the lower-left corner of the
    diffusion, as for mos_array."""
    scratch = gdstk.Cell("flipped")
    drawn = mos_array(scratch, x, y, w, l, kind, gates, strips, slots=slots, well=well, implant=implant)
    axis = y + snap(w) / 2
    for polygon in scratch.polygons:
        polygon.mirror((x, axis), (x + 1, axis))
        cell.add(polygon)

    def flip(b):
        return Box(b.x0, snap(2 * axis - b.y1), b.x1, snap(2 * axis - b.y0), b.layer)

    pins = {net: [flip(b) for b in boxes] for net, boxes in drawn.pins.items()}
    return Array(pins=pins, diff=flip(drawn.diff), bbox=flip(drawn.bbox), top=drawn.bottom, bottom=drawn.top)


def array_height(w, ntracks, two_gates):
    """Outline height of mos_array below and above the diffusion (below, above)."""
    below = 0.505 if two_gates else max(0.18, ntracks * TRACK_PITCH - 0.15 - 0.04 - w)
    return snap(below), 0.505


# TAPS

def _tap(cell, x0, y0, x1, y1, implant_layer, metal=True):
    """Tap strip with licon along its long side, li1 over it, and met1 with
    mcons when metal is set. Returns the met1 box (or the li1 box)."""
    horizontal = (x1 - x0) >= (y1 - y0)
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, implant_layer, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if horizontal:
        cut_array(cell, LICON, 0.17, 0.17, x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06)
        cy = (y0 + y1) / 2
        li = rect(cell, LI, x0 + 0.04, cy - 0.085, x1 - 0.04, cy + 0.085)
        if not metal:
            return li
        cut_array(cell, MCON, 0.17, 0.19, x0 + 0.1, cy - 0.085, x1 - 0.1, cy + 0.085)
        return rect(cell, M1, x0 + 0.04, cy - 0.115, x1 - 0.04, cy + 0.115)
    cut_array(cell, LICON, 0.17, 0.17, x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12)
    cx = (x0 + x1) / 2
    li = rect(cell, LI, cx - 0.085, y0 + 0.04, cx + 0.085, y1 - 0.04)
    if not metal:
        return li
    cut_array(cell, MCON, 0.17, 0.19, cx - 0.085, y0 + 0.1, cx + 0.085, y1 - 0.1)
    return rect(cell, M1, cx - 0.115, y0 + 0.04, cx + 0.115, y1 - 0.04)


def ptap(cell, x0, y0, x1, y1, metal=True):
    """Substrate tap strip (p+ tap). Draw it at least 0.29 um across and 0.27 um from any n diffusion."""
    return _tap(cell, x0, y0, x1, y1, PSDM, metal)


def ntap(cell, x0, y0, x1, y1, metal=True, well=True):
    """N-well tap strip (n+ tap), with 0.18 um of n-well around it unless well=False."""
    if well:
        rect(cell, NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    return _tap(cell, x0, y0, x1, y1, NSDM, metal)


def guard_ring(cell, x0, y0, x1, y1, kind="p", width=0.29):
    """Closed ring of tap, li1 and met1 whose outer edge is (x0, y0, x1, y1).
    Returns the met1 sides (bottom, top, left, right)."""
    implant = PSDM if kind == "p" else NSDM
    if kind == "n":
        rect(cell, NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    bottom = _tap(cell, x0, y0, x1, y0 + width, implant)
    top = _tap(cell, x0, y1 - width, x1, y1, implant)
    sides = [bottom, top]
    # vertical sides keep their cuts clear of the corners; li1 and met1 overlap the horizontal strips
    for sx in (x0, x1 - width):
        rect(cell, TAP, sx, y0, sx + width, y1)
        rect(cell, implant, sx - 0.125, y0 - 0.125, sx + width + 0.125, y1 + 0.125)
        cx = sx + width / 2
        inner0, inner1 = y0 + width + 0.2, y1 - width - 0.2
        cut_array(cell, LICON, 0.17, 0.17, sx + 0.06, inner0, sx + width - 0.06, inner1)
        rect(cell, LI, cx - 0.085, y0 + width / 2 - 0.085, cx + 0.085, y1 - width / 2 + 0.085)
        cut_array(cell, MCON, 0.17, 0.19, cx - 0.085, inner0 + 0.05, cx + 0.085, inner1 - 0.05)
        sides.append(rect(cell, M1, cx - 0.115, bottom.y0, cx + 0.115, top.y1))
    return sides


# POLY RESISTOR

def res_high_po(cell, x, y, l, w=0.69):
    """sky130_fd_pr__res_high_po, vertical, body l between the heads. (x, y) is the
    lower-left of the poly. Returns (bottom, top) met1 boxes of the two heads.
    Keep poly and diffusion 0.48 um from the body and its heads, and nsdm off
    the rpm, which extends 0.29 um beside the poly and 0.2 um past its ends."""
    head = 2.0
    x0, x1 = x, x + w
    y_body0 = y + 0.08 + head
    y_body1 = y_body0 + l
    y_top = y_body1 + head + 0.08
    cx = (x0 + x1) / 2
    rect(cell, POLY, x0, y, x1, y_top)
    rect(cell, POLYRES, x0, y_body0, x1, y_body1)
    rect(cell, RPM, x0 - 0.29, y - 0.2, x1 + 0.29, y_top + 0.2)
    rect(cell, PSDM, x0 - 0.11, y - 0.11, x1 + 0.11, y_top + 0.11)
    rect(cell, NPC, x0 - 0.095, y - 0.095, x1 + 0.095, y_top + 0.095)
    heads = []
    for h0 in (y + 0.08, y_body1):
        rect(cell, LICON, cx - 0.095, h0, cx + 0.095, h0 + head)
        rect(cell, LI, x0, h0 - 0.08, x1, h0 + head + 0.08)
        cut_array(cell, MCON, 0.17, 0.19, x0 + 0.08, h0, x1 - 0.08, h0 + head)
        heads.append(rect(cell, M1, cx - 0.295, h0 - 0.055, cx + 0.295, h0 + head + 0.05))
    return heads[0], heads[1]


def res_size(l, w=0.69):
    """Outline (width, height) of res_high_po with its rpm."""
    return snap(w + 0.58), snap(l + 4.16 + 0.4)


def res_high_po_wide(cell, x, y, l, w, across=False):
    """sky130_fd_pr__res_high_po of any width, with a row of 0.19 x 2.0 um head slots
    at a 0.71 um pitch. (x, y) is the lower-left of the poly. The body runs up, or to
    the right with across. Returns the met1 boxes of the two heads (bottom or left first)."""
    head = 2.0
    length = snap(0.08 + head + l + head + 0.08)

    def place(a0, b0, a1, b1):
        return (x + b0, y + a0, x + b1, y + a1) if across else (x + a0, y + b0, x + a1, y + b1)

    def r(layer, a0, b0, a1, b1):
        return rect(cell, layer, *place(a0, b0, a1, b1))

    r(POLY, 0, 0, w, length)
    r(POLYRES, 0, 0.08 + head, w, 0.08 + head + l)
    r(RPM, -0.29, -0.2, w + 0.29, length + 0.2)
    r(PSDM, -0.11, -0.11, w + 0.11, length + 0.11)
    r(NPC, -0.095, -0.095, w + 0.095, length + 0.095)
    slots = int((w - 0.16 - 0.19) / 0.71 + 1e-6) + 1
    a_first = snap((w - (slots - 1) * 0.71 - 0.19) / 2)
    heads = []
    for h0 in (0.08, snap(0.08 + head + l)):
        for i in range(slots):
            r(LICON, a_first + i * 0.71, h0, a_first + i * 0.71 + 0.19, h0 + head)
        r(LI, 0, h0 - 0.08, w, h0 + head + 0.08)
        cut_array(cell, MCON, 0.17, 0.19, *place(0.08, h0, w - 0.08, h0 + head))
        heads.append(r(M1, 0.02, h0 - 0.06, w - 0.02, h0 + head + 0.06))
    return heads[0], heads[1]


# MIM CAPACITOR

def mim(cell, x, y, w, l, tab=1.2):
    """sky130_fd_pr__cap_mim_m3_1 of w x l um; (x, y) is the lower-left of the capm.
    The top plate (first terminal) is the returned met4 box, the bottom plate the
    met3 box, which runs `tab` um past the right edge of the capm for its
    connection. Keep unrelated met3 1.34 um and via2 0.1 um from the capm."""
    capm = rect(cell, CAPM, x, y, x + w, y + l)
    bottom = rect(cell, M3, x - 0.2, y - 0.2, x + w + tab, y + l + 0.2)
    cut_array(cell, VIA3, 0.2, 0.2, x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3)
    top = rect(cell, M4, x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    return top, bottom


# FINISHING

def close_layer(cell, layer, gap):
    """Merge the shapes of one layer and fill gaps narrower than `gap`, which
    removes implant and well spacing errors between neighbouring devices.

    The shrink is done as a grow of the complement, because gdstk returns
    holes as keyhole polygons and a negative offset would open their seams."""
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
    if not shapes:
        return []
    d = gap / 2
    grown = gdstk.offset(shapes, d, join="miter", use_union=True)
    x0 = min(p.bounding_box()[0][0] for p in grown) - 1
    y0 = min(p.bounding_box()[0][1] for p in grown) - 1
    x1 = max(p.bounding_box()[1][0] for p in grown) + 1
    y1 = max(p.bounding_box()[1][1] for p in grown) + 1
    frame = gdstk.rectangle((x0, y0), (x1, y1))
    outside = gdstk.boolean(frame, grown, "not")
    outside = gdstk.offset(outside, d, join="miter", use_union=True)
    merged = gdstk.boolean(frame, outside, "not", layer=layer[0], datatype=layer[1])
    cell.remove(*shapes)
    cell.add(*merged)
    return merged


def finish(cell):
    """Flatten and merge implants and wells; nsdm gives way to psdm where they meet."""
    cell.flatten()
    close_layer(cell, NWELL, 1.27)
    nsdm = close_layer(cell, NSDM, 0.38)
    psdm = close_layer(cell, PSDM, 0.38)
    if nsdm and psdm:
        trimmed = gdstk.boolean(nsdm, psdm, "not", layer=NSDM[0], datatype=NSDM[1])
        cell.remove(*nsdm)
        cell.add(*trimmed)
    return cell


def write_layout(lib, cell, labels, path):
    """Label every pin of cell, finish it and write lib to path."""
    for net, box in labels.items():
        label(cell, box.layer, net, box.cx, box.cy)
    finish(cell)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    lib.write_gds(path)
