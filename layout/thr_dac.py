import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (  # noqa: E402
    DIFF, LI, LICON, M1, M2, M3, M4, MCON, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA1,
    Box, finish, guard_ring, label, mim, nfet, ntap, pfet, ptap, rect, res_high_po, snap, via_stack,
)

# Port places on the cell edge, in um from its lower-left corner (cell 35.91 x 71.09)
#   bottom: d7 .. d0 on met3 stubs 0.3 wide centred at x = 4.86, 12.35, 17.2, 20.73, 23.82, 26.91, 30.0, 33.09
#           ib on a met2 stub 0.26 wide centred at x = 33.735
#   top:    thp and thn on met2 stubs 0.26 wide centred at x = 14.955 and 20.955
#   left and right: vss on met1 rails at y = 47.32..47.55 and 70.375..70.605 (and the guard ring sides),
#           vdd on a met1 rail at y = 51.22..51.45

# UNIT ARRAY
# Units are w=0.5 l=4 with the gate length vertical, and 40 diffusion columns
# cross seven gate stripes g1..g7. Between the stripes the sources (S) and
# drains (D) alternate, so D1, D3 and D5 each hold two units of one bit per
# column and D7, under the last stripe only, holds single units.
UNIT_W = 0.5
UNIT_L = 4.0
SD = 0.29                  # source or drain row between stripes
COLUMNS = 40
COLUMN_GAP = 0.27
WIDE_GAP = 0.5             # room for the g7 poly cut, mirrored on the left
WIDE_AFTER = (8, 32)
TAP_GAP = 0.27
TAP_W = 0.29
CONTACT_GAP = 0.8          # active diffusion to dummy diffusion across the gate contacts
RING_W = 0.29

# Bits 7 to 4 fill the paired rows. D3 is a palindrome and D5 is D1 turned
# through 180 degrees, so each of these bits has its centroid exactly at the
# centre of the array. The error-diffusion order interleaves bit 7 with the
# others in two-column blocks, which spreads the large bits over the whole
# array and keeps the number of drain runs small.
PAIRED = {"D1": {7: 10, 6: 6, 5: 3, 4: 1}, "D3": {7: 6, 6: 2, 5: 1, 4: 1}}
# D7 holds eight dummies under a vss piece of g7 at the left end, the small
# bits with bit 3 centred in x, and the bias mirror next to its gate contacts.
# These sit 18 um above the centre, which a gradient of 5 % per 100 um turns
# into less than 0.1 LSB on bit 3 and about 1 % of gain error from the mirror.
SINGLES = ["vss"] * 8 + ["cellh", "cell0"] + ["cell1"] * 2 + ["cell2"] * 4 + ["cell3"] * 8 + ["ib"] * 16

# SWITCH ROW
GROUP_GAP = 0.3
SWITCH_FINGERS = {7: 8, 6: 4, 5: 2, 4: 1, 3: 1, 2: 1, 1: 1, 0: 1}
BUS_ORDER = ["cellh", "cell0", "cell1", "cell2", "cell3", "cell4", "cell5", "cell6", "cell7"]
BUS_W = 0.26
BUS_PITCH = 0.42
TRACK_W = 0.26
TRACK_SPACE = 0.16
SPINE_AFTER = (2, 4, 6, 8)


def spread(counts, slots):
    """Error-diffusion order of bits over slots."""
    order, placed = [], {bit: 0 for bit in counts}
    for slot in range(slots):
        want = {bit: counts[bit] * (slot + 1) / slots - placed[bit] for bit in counts}
        bit = max(counts, key=lambda b: (want[b], b))
        placed[bit] += 1
        order.append(bit)
    return order


def bit_rows():
    d1 = [f"cell{b}" for b in spread(PAIRED["D1"], 20) for _ in range(2)]
    half = [f"cell{b}" for b in spread(PAIRED["D3"], 10) for _ in range(2)]
    d3 = half[::-1] + half
    return {"D1": d1, "D3": d3, "D5": d1[::-1], "D7": SINGLES}


def runs(names):
    """(first, last, name) of each run of equal names, columns counted from 1."""
    found, start = [], 0
    for i in range(1, len(names) + 1):
        if i == len(names) or names[i] != names[start]:
            found.append((start + 1, i, names[start]))
            start = i
    return found


def via1(cell, x, y, along="x"):
    """Via1 whose pads run along a met1 line in x and a met2 line in y."""
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, M1, x - 0.16, y - 0.13, x + 0.16, y + 0.13) if along == "x" else rect(cell, M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, M2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def draw_array(cell, x0, y0):
    """Unit array with its dummy ring, gate contacts, tap rows and guard ring;
    (x0, y0) is the outer lower-left corner of the guard ring."""
    # columns
    left = x0 + RING_W + 0.3 + 0.34 + 0.1 + UNIT_W + CONTACT_GAP
    xs, x = [], left
    for c in range(1, COLUMNS + 1):
        xs.append(snap(x))
        x += UNIT_W + (WIDE_GAP if c in WIDE_AFTER else COLUMN_GAP)
    right = xs[-1] + UNIT_W
    dummy_left = left - CONTACT_GAP - UNIT_W
    dummy_right = right + CONTACT_GAP
    columns = [dummy_left] + xs + [dummy_right]
    bar_left = (dummy_left - 0.1 - 0.34, dummy_left - 0.1)
    bar_right = (dummy_right + UNIT_W + 0.1, dummy_right + UNIT_W + 0.1 + 0.34)
    ring_x0, ring_x1 = x0, bar_right[1] + 0.3 + RING_W

    # rows, bottom to top
    y = y0 + RING_W + 0.33
    rows, stripes, segments = {}, {}, []

    def region(name):
        nonlocal y
        rows[name] = (snap(y), snap(y + SD))
        y += SD

    def stripe(name):
        nonlocal y
        stripes[name] = (snap(y), snap(y + UNIT_L))
        y += UNIT_L

    start = y
    region("Rb"); stripe("Db"); region("S0"); stripe("g1"); region("D1"); stripe("g2"); region("S2")
    segments.append((start, y))
    y += TAP_GAP
    tap_rows = [(snap(y), snap(y + TAP_W))]
    y += TAP_W + TAP_GAP
    start = y
    region("S2t"); stripe("g3"); region("D3"); stripe("g4"); region("S4")
    segments.append((start, y))
    y += TAP_GAP
    tap_rows.append((snap(y), snap(y + TAP_W)))
    y += TAP_W + TAP_GAP
    start = y
    region("S4t"); stripe("g5"); region("D5"); stripe("g6"); region("S6"); stripe("g7"); region("D7")
    segments.append((start, y))
    y += 0.27
    start = y
    region("Rt1"); stripe("Dt"); region("Rt2")
    segments.append((start, y))
    ring_y1 = y + 0.33 + RING_W

    # diffusion, implant, contacts
    for s0, s1 in segments:
        for cx in columns:
            rect(cell, DIFF, cx, s0, cx + UNIT_W, s1)
        rect(cell, NSDM, columns[0] - 0.125, s0 - 0.125, columns[-1] + UNIT_W + 0.125, s1 + 0.125)
    for name, (r0, r1) in rows.items():
        cy = (r0 + r1) / 2
        for i, cx in enumerate(columns):
            mx = cx + UNIT_W / 2
            rect(cell, LICON, mx - 0.085, cy - 0.085, mx + 0.085, cy + 0.085)
            rect(cell, LI, mx - 0.085, cy - 0.175, mx + 0.085, cy + 0.175)
            dummy = i in (0, len(columns) - 1) or name in ("Rt1",)
            if not dummy:
                rect(cell, MCON, mx - 0.085, cy - 0.085, mx + 0.085, cy + 0.085)
    # dummy columns joined in li along their length, top dummy pieces likewise
    for cx in (columns[0], columns[-1]):
        mx = cx + UNIT_W / 2
        rect(cell, LI, mx - 0.085, rows["Rb"][0] + 0.06, mx + 0.085, rows["Rt2"][1] - 0.06)
        for name in ("Rb", "S0", "S2", "S2t", "S4", "S4t", "S6", "Rt2"):
            cy = sum(rows[name]) / 2
            rect(cell, MCON, mx - 0.085, cy - 0.085, mx + 0.085, cy + 0.085)
    for cx in xs:
        mx = cx + UNIT_W / 2
        rect(cell, LI, mx - 0.085, rows["Rt1"][0] + 0.06, mx + 0.085, rows["Rt2"][1] - 0.06)

    # gate stripes end in the contact columns (g7 on the right only)
    # and the dummy poly forms a ring with a comb on each side
    contact_left = (left - 0.2 - 0.17, left - 0.2)
    contact_right = (right + 0.2, right + 0.2 + 0.17)
    g7_cut = (xs[7] + UNIT_W + 0.13, xs[8] - 0.13)
    for name, (s0, s1) in stripes.items():
        if name in ("Db", "Dt"):
            rect(cell, POLY, bar_left[0], s0, bar_right[1], s1)
            continue
        rect(cell, POLY, bar_left[0], s0, dummy_left + UNIT_W + 0.13, s1)
        rect(cell, POLY, dummy_right - 0.13, s0, bar_right[1], s1)
        if name == "g7":
            rect(cell, POLY, dummy_left, s0, g7_cut[0], s1)
            rect(cell, POLY, g7_cut[1], s0, contact_right[1] + 0.08, s1)
        else:
            rect(cell, POLY, contact_left[0] - 0.08, s0, contact_right[1] + 0.08, s1)
        n = int((UNIT_L - 0.2 - 0.17) / 0.34) + 1
        ly = s0 + (UNIT_L - (n - 1) * 0.34 - 0.17) / 2
        for side, (c0, c1) in (("left", contact_left), ("right", contact_right)):
            if name == "g7" and side == "left":
                continue
            for j in range(n):
                rect(cell, LICON, c0, ly + j * 0.34, c1, ly + j * 0.34 + 0.17)
    for bar in (bar_left, bar_right):
        rect(cell, POLY, bar[0], stripes["Db"][0], bar[1], stripes["Dt"][1])
    for c0, c1 in (contact_left, contact_right):
        rect(cell, NPC, c0 - 0.1, stripes["g1"][0], c1 + 0.1, stripes["g7"][1])
        rect(cell, LI, c0, stripes["Db"][0] + 0.5, c1, rows["D7"][1])
    # comb contacts to vss, li along each bar, mcons where the vss rows cross
    vss_rows = ("Rb", "S0", "S2", "S2t", "S4", "S4t", "S6", "Rt2")
    for b0, b1 in (bar_left, bar_right):
        c0, c1 = (b0 + 0.08, b0 + 0.25) if b0 < left else (b1 - 0.25, b1 - 0.08)
        rect(cell, LI, c0, rows["Rb"][0], c1, rows["Rt2"][1])
        for name, (s0, s1) in stripes.items():
            cy = (s0 + s1) / 2
            rect(cell, LICON, c0, cy - 0.085, c1, cy + 0.085)
            rect(cell, NPC, c0 - 0.1, cy - 0.185, c1 + 0.1, cy + 0.185)
        for name in vss_rows:
            cy = sum(rows[name]) / 2
            rect(cell, MCON, c0, cy - 0.085, c1, cy + 0.085)

    # tap rows between the segments
    for t0, t1 in tap_rows:
        rect(cell, TAP, left, t0, right, t1)
        rect(cell, PSDM, left - 0.125, t0 - 0.125, right + 0.125, t1 + 0.125)
        n = int((right - left - 0.24 - 0.17) / 0.34) + 1
        lx = left + (right - left - (n - 1) * 0.34 - 0.17) / 2
        cy = (t0 + t1) / 2
        for j in range(n):
            rect(cell, LICON, lx + j * 0.34, cy - 0.085, lx + j * 0.34 + 0.17, cy + 0.085)
        rect(cell, LI, left + 0.04, cy - 0.085, right - 0.04, cy + 0.085)
        n = int((right - left - 0.2 - 0.17) / 0.36) + 1
        lx = left + (right - left - (n - 1) * 0.36 - 0.17) / 2
        for j in range(n):
            rect(cell, MCON, lx + j * 0.36, cy - 0.085, lx + j * 0.36 + 0.17, cy + 0.085)

    # guard ring
    ring = guard_ring(cell, ring_x0, y0, ring_x1, ring_y1, "p")

    # vss rows in met1 across the ring, tap rows merged with their neighbours
    inner0, inner1 = ring[2].x0, ring[3].x1
    for name in ("Rb", "S0", "S6", "Rt2"):
        cy = sum(rows[name]) / 2
        rect(cell, M1, inner0, cy - 0.16, inner1, cy + 0.16)
    for lower, upper in (("S2", "S2t"), ("S4", "S4t")):
        rect(cell, M1, inner0, sum(rows[lower]) / 2 - 0.16, inner1, sum(rows[upper]) / 2 + 0.16)

    # drain rows, one met1 segment per run
    names = bit_rows()
    segs = []
    for row, order in names.items():
        cy = sum(rows[row]) / 2
        for first, last, net in runs(order):
            a, b = xs[first - 1], xs[last - 1] + UNIT_W
            if row == "D7" and net == "ib":
                b = contact_right[1] + 0.03
                rect(cell, MCON, contact_right[0], cy - 0.085, contact_right[1], cy + 0.085)
            if row == "D7" and net == "vss":
                a = dummy_left + UNIT_W / 2 - 0.115
                rect(cell, MCON, a + 0.03, cy - 0.085, a + 0.2, cy + 0.085)
            rect(cell, M1, a, cy - 0.16, b, cy + 0.16)
            segs.append((row, net, a, b, cy))

    return dict(xs=xs, rows=rows, stripes=stripes, segs=segs, left=left, right=right,
                contact_left=contact_left, contact_right=contact_right, ring=ring,
                bbox=Box(ring_x0, y0, ring_x1, ring_y1))


def free_x(lo, hi, taken, pitch):
    """The x in [lo, hi] nearest its middle that keeps a pitch from every taken x."""
    best, x = None, lo
    while x <= hi + 1e-9:
        if all(abs(x - t) >= pitch - 1e-9 for t in taken):
            if best is None or abs(x - (lo + hi) / 2) < abs(best - (lo + hi) / 2):
                best = x
        x += 0.01
    return None if best is None else snap(best)


def route_drains(cell, array):
    """Paired rows: each bit has a met1 line over the gate stripe above its
    row, reached from every segment by a met2 jumper, and one met2 spine that
    joins its three lines and runs up to the bus. Single units in D7 each get
    their own met2 track. Returns (net, x, bottom) of every track to the bus."""
    pitch = TRACK_W + TRACK_SPACE
    rows, xs = array["rows"], array["xs"]
    by_row = {}
    for row, net, a, b, cy in array["segs"]:
        by_row.setdefault(row, []).append((net, a, b, cy))

    # spines in block gaps at the left, where D7 holds only dummies, then the D7 tracks
    spines = {}
    for bit, column in zip(PAIRED["D1"], SPINE_AFTER):
        spines[f"cell{bit}"] = snap((xs[column - 1] + UNIT_W + xs[column]) / 2)
    tracks, taken = [], list(spines.values())
    for net, a, b, cy in sorted(by_row["D7"], key=lambda s: s[2] - s[1]):
        if net in ("ib", "vss"):
            continue
        x = free_x(a + 0.16, b - 0.16, taken, pitch)
        via1(cell, x, cy, "x")
        taken.append(x)
        tracks.append((net, x, cy))
    lines = {}
    for row in ("D1", "D3", "D5"):
        top = rows[row][1]
        for i, bit in enumerate(PAIRED["D1"]):
            lines[row, f"cell{bit}"] = snap(top + 0.5 + i * BUS_PITCH)
    reach = {key: [spines[key[1]]] for key in lines}
    for row in ("D1", "D3", "D5"):
        for net, a, b, cy in by_row[row]:
            x = free_x(a + 0.16, b - 0.16, list(spines.values()), pitch)
            ly = lines[row, net]
            via1(cell, x, cy, "x")
            rect(cell, M2, x - TRACK_W / 2, cy, x + TRACK_W / 2, ly)
            via1(cell, x, ly, "x")
            reach[row, net].append(x)
    for (row, net), y in lines.items():
        rect(cell, M1, min(reach[row, net]) - 0.16, y - BUS_W / 2, max(reach[row, net]) + 0.16, y + BUS_W / 2)
        via1(cell, spines[net], y, "x")
    for net, x in spines.items():
        tracks.append((net, x, lines["D1", net]))
    return tracks


def draw_switches(cell, x0, y_n):
    """Steering switches and code inverters. Each bit is a group of switch a,
    inverter and switch b; y_n is the bottom of the nfet diffusions."""
    y_p = y_n + 2.0
    groups, x = {}, x0
    for bit in (7, 6, 5, 4, 3, 2, 1, 0):
        nf = SWITCH_FINGERS[bit]
        a = nfet(cell, x, y_n, 0.42, nf=nf)
        x = a.bbox.x1 + GROUP_GAP
        inv_n = nfet(cell, x, y_n, 0.42)
        inv_p = pfet(cell, x, y_p, 0.42, flip=True, well=False)
        x = inv_n.bbox.x1 + GROUP_GAP
        b = nfet(cell, x, y_n, 0.42, nf=nf)
        x = b.bbox.x1 + GROUP_GAP
        groups[bit] = (a, inv_n, inv_p, b)
    half = nfet(cell, x, y_n, 0.42)
    x_end = half.bbox.x1
    gate_y = (half.gate.y0 + half.gate.y1) / 2
    drain_y = (half.drain.y0 + half.drain.y1) / 2
    source_y = (half.source.y0 + half.source.y1) / 2

    # vss rail with the substrate taps below the row, vdd rail on the n-tap above
    vss_rail = ptap(cell, x0, y_n - 0.95, x_end, y_n - 0.66)
    rect(cell, NWELL, x0 - 0.2, y_p - 0.3, x_end + 0.2, y_p + 1.5)
    vdd_rail = ntap(cell, x0, y_p + 0.95, x_end, y_p + 1.24, well=False)
    rect(cell, M1, x0, y_p + 0.58, x_end, vdd_rail.y1)

    sources, risers, codes = [], [], {}
    for bit, (a, inv_n, inv_p, b) in groups.items():
        net = f"cell{bit}"
        high, low = ("thp", "thn") if bit == 7 else ("thn", "thp")
        # inverter gates joined through the channel, output in met2 to switch b
        rect(cell, M1, inv_n.gate.x0, inv_n.gate.y0, inv_n.gate.x1, inv_p.gate.y1)
        rect(cell, M1, inv_n.source.x0, vss_rail.y0, inv_n.source.x1, inv_n.source.y1)
        out_x = inv_n.columns[1]
        via1(cell, out_x, drain_y, "y")
        via1(cell, out_x, (inv_p.drain.y0 + inv_p.drain.y1) / 2, "y")
        rect(cell, M2, out_x - 0.07, drain_y, out_x + 0.07, (inv_p.drain.y0 + inv_p.drain.y1) / 2)
        land = b.bbox.x0 + 0.16
        rect(cell, M2, out_x - 0.07, gate_y - 0.13, land, gate_y + 0.13)
        via1(cell, land, gate_y, "x")
        # code input in the channel, switch a's gate bridged in met1
        rect(cell, M1, a.gate.x1 - 0.01, a.gate.y0, inv_n.gate.x0 + 0.01, a.gate.y1)
        code_x = inv_n.bbox.x0 + 0.17
        code_y = (inv_n.gate.y1 + inv_p.gate.y0) / 2
        codes[bit] = (code_x, code_y)
        for device, drain_net in ((a, high), (b, low)):
            risers.append((drain_net, device.columns[1], drain_y))
            sources.append((net, device))
    risers.append(("thp", half.columns[1], drain_y))
    sources.append(("cellh", half))
    return dict(groups=groups, half=half, sources=sources, risers=risers, codes=codes,
                vss_rail=vss_rail, vdd_rail=vdd_rail, x_end=x_end, gate_y=gate_y, source_y=source_y)


def draw_body(cell):
    ports = {}

    # UNIT ARRAY
    # set in by 0.13 um to keep the guard ring's psdm inside the outline
    array = draw_array(cell, 0.13, 0.13)
    width = snap(array["bbox"].x1 + 0.13)

    # SWITCH ROW
    bus_y0 = array["bbox"].y1 + 0.3
    bus_y = {net: snap(bus_y0 + BUS_W / 2 + i * BUS_PITCH) for i, net in enumerate(BUS_ORDER)}
    y_n = snap(bus_y0 + (len(BUS_ORDER) - 1) * BUS_PITCH + BUS_W + 0.3 + 0.95)
    sw = draw_switches(cell, 0.58, y_n)

    # drain tracks from the array up to the bus
    tracks = route_drains(cell, array)
    for net, tx, bottom in tracks:
        rect(cell, M2, tx - TRACK_W / 2, bottom, tx + TRACK_W / 2, bus_y[net] + 0.16)
        via1(cell, tx, bus_y[net], "x")

    # source drops from the switches to the bus, clear of every track that ends above their line
    pitch = TRACK_W + TRACK_SPACE
    ends = [(tx, bus_y[net]) for net, tx, _ in tracks]
    spans = {net: [] for net in BUS_ORDER}
    for net, tx, _ in tracks:
        spans[net].append(tx)
    for net, device in sw["sources"]:
        x = device.source.x0 + 0.16
        while any(abs(x - tx) < pitch and bus_y[net] < top + 0.5 for tx, top in ends):
            x += 0.01
            if x > device.source.x1 - 0.16:
                raise RuntimeError(f"no room for the {net} drop")
        x = snap(x)
        via1(cell, x, sw["source_y"], "x")
        rect(cell, M2, x - TRACK_W / 2, bus_y[net] - 0.16, x + TRACK_W / 2, sw["source_y"] + 0.16)
        via1(cell, x, bus_y[net], "x")
        ends.append((x, 99.0))
        spans[net].append(x)
    for net, y in bus_y.items():
        rect(cell, M1, min(spans[net]) - 0.16, y - BUS_W / 2, max(spans[net]) + 0.16, y + BUS_W / 2)

    # thp and thn lines above the vdd rail
    line_y = {"thn": snap(sw["vdd_rail"].y1 + 0.3 + 0.13), "thp": snap(sw["vdd_rail"].y1 + 0.3 + 0.13 + BUS_PITCH)}
    for net, rx, ry in sw["risers"]:
        via1(cell, rx, ry, "y")
        rect(cell, M2, rx - TRACK_W / 2, ry, rx + TRACK_W / 2, line_y[net] + 0.16)
        via1(cell, rx, line_y[net], "x")
    for net, y in line_y.items():
        rect(cell, M1, 0.58, y - BUS_W / 2, sw["x_end"], y + BUS_W / 2)

    # half switch gate on vdd
    half = sw["half"]
    gx = half.bbox.x0 + 0.16
    via1(cell, gx, sw["gate_y"], "x")
    rect(cell, M2, gx - 0.13, sw["gate_y"], gx + 0.13, sw["vdd_rail"].cy)
    via1(cell, gx, sw["vdd_rail"].cy, "x")

    # codes in met3 from the bottom edge
    for bit, (x, y) in sw["codes"].items():
        via_stack(cell, x, y, "m1", "m3")
        rect(cell, M3, x - 0.15, 0.0, x + 0.15, y)
        ports[f"d{bit}"] = Box(x - 0.15, 0.0, x + 0.15, 0.6, "m3")

    # IB
    # The gates are joined in li along both contact columns and in met2 over
    # the bottom dummy stripe. The bias drains in D7 reach the port through
    # met2 over the right contact column, not through the li.
    rows, stripes = array["rows"], array["stripes"]
    ib_y = sum(stripes["Db"]) / 2
    ib_x = [sum(array["contact_left"]) / 2, sum(array["contact_right"]) / 2]
    for x in ib_x:
        via_stack(cell, x, ib_y, "li", "m2")
    rect(cell, M2, ib_x[0] - 0.13, ib_y - 0.13, ib_x[1] + 0.13, ib_y + 0.13)
    d7_y = sum(rows["D7"]) / 2
    via1(cell, ib_x[1], d7_y, "x")
    rect(cell, M2, ib_x[1] - 0.13, ib_y, ib_x[1] + 0.13, d7_y)
    rect(cell, M2, ib_x[1] - 0.13, 0.0, ib_x[1] + 0.13, ib_y)
    ports["ib"] = Box(ib_x[1] - 0.13, 0.0, ib_x[1] + 0.13, 0.6, "m2")

    # LOADS AND DECOUPLING
    # The three resistors sit under the shared bottom plate of the two MIMs.
    band = snap(line_y["thp"] + 0.19 + 1.4)
    capm_x = snap((width - 33.0) / 2)
    res_x = snap(width / 2 - 1.2 - 0.345)
    heads = {}
    for i, (name, l) in enumerate((("xrp", 5.1), ("xrc", 1.75), ("xrn", 5.1))):
        heads[name] = res_high_po(cell, res_x + i * 1.2, band + 0.5 + (5.1 - l), l)
    top_heads = [heads[name][1] for name in ("xrp", "xrc", "xrn")]
    cm_y = top_heads[0].cy
    rect(cell, M1, top_heads[0].x0, cm_y - 0.3, top_heads[-1].x1, cm_y + 0.3)

    # thp, thn and vdd up to the bottom heads in met2
    feeds = {"xrp": ("thp", line_y["thp"]), "xrn": ("thn", line_y["thn"]), "xrc": ("vdd", sw["vdd_rail"].cy)}
    for name, (net, y) in feeds.items():
        head = heads[name][0]
        x = head.cx
        via1(cell, x, y, "x")
        rect(cell, M2, x - 0.13, y, x + 0.13, head.y0 + 0.3)
        via1(cell, x, head.y0 + 0.3, "y")

    # MIMs on one bottom plate, top plates brought down by met4 tabs to their lines
    for x in (capm_x, capm_x + 17.0):
        mim(cell, x, band, 16.0, 16.0, tab=0.2)
    top_rail_y = snap(band + 16.0 + 0.6)
    rect(cell, M3, capm_x - 0.2, band - 0.2, capm_x + 33.2, top_rail_y + 0.3)
    for net, x in (("thp", capm_x + 1.5), ("thn", capm_x + 31.5)):
        y = line_y[net]
        via1(cell, x, y, "x")
        via_stack(cell, x, y, "m2", "m4")
        rect(cell, M4, x - 0.2, y - 0.2, x + 0.2, band + 1.0)

    # top vss rail with taps, under the bottom plate's vias
    top_rail = ptap(cell, 0.3, top_rail_y - 0.145, width - 0.3, top_rail_y + 0.145)
    for x in (capm_x + 4.0, capm_x + 12.0, capm_x + 21.0, capm_x + 29.0):
        via_stack(cell, x, top_rail_y, "m1", "m3")

    # thp and thn to the top edge
    height = snap(top_rail_y + 0.6)
    stubs = {"thp": snap(width / 2 - 3.0), "thn": snap(width / 2 + 3.0)}
    for net, x in stubs.items():
        via1(cell, x, line_y[net], "x")
        rect(cell, M2, x - 0.13, line_y[net], x + 0.13, height)
        ports[net] = Box(x - 0.13, height - 0.6, x + 0.13, height, "m2")

    # RAILS TO THE EDGES
    vss_rail, vdd_rail = sw["vss_rail"], sw["vdd_rail"]
    for rail in (vss_rail, vdd_rail, top_rail):
        rect(cell, M1, 0.0, rail.y0, width, rail.y1)
    ring_left = array["ring"][2]
    ports["vss"] = Box(0.0, vss_rail.y0, width, vss_rail.y1, "m1")
    ports["vdd"] = Box(0.0, vdd_rail.y0, width, vdd_rail.y1, "m1")

    for name, box in ports.items():
        label(cell, box.layer, name, box.cx, box.cy)
    label(cell, "m1", "vss", ring_left.cx, ring_left.cy)
    ports["bbox"] = Box(0.0, 0.0, width, height)
    return ports


def draw_thr_dac(target, x=0.0, y=0.0):
    """With a gdstk.Library: adds and returns the finished cell thr_dac.
    With a gdstk.Cell: draws the DAC flat into it at (x, y) and returns its
    bbox and port boxes."""
    body = gdstk.Cell("thr_dac_body")
    ports = draw_body(body)
    if isinstance(target, gdstk.Library):
        cell = gdstk.Cell("thr_dac")
        for polygon in body.polygons:
            cell.add(polygon)
        for text in body.labels:
            cell.add(text)
        finish(cell)
        target.add(cell)
        return cell
    # flat copies carry no labels, since the bank names these nets itself
    for polygon in body.polygons:
        target.add(polygon.copy().translate(x, y))
    return {name: Box(b.x0 + x, b.y0 + y, b.x1 + x, b.y1 + y, b.layer) for name, b in ports.items()}


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/thr_dac.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library()
    draw_thr_dac(library)
    library.write_gds(out)
