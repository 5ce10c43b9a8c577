import os

import pya

# drawn units of cells/tia.sp and cells/tia_core.sp: w and l (um), fingers, and units (a side, a TIA or
# in the bank); parallel units of one size are merged by LVS. A key names the first device of its size.
# Keep the schematic's finger width: the kit's model gives a 20 um finger 23 mV more Vsg than two of
# 10 um, which moved every mirror on the bank line.
MOS = {
    "M1": (200, 0.2, 40, 10),
    "MT": (40, 1, 4, 26),       # 13 of 80u/1u a TIA, halved: an odd count has no common centroid
    "MB0": (10, 1, 1, 2),
    "M3a": (6.5, 2, 1, 10),     # 5 of 13u/2u with 2 fingers, drawn finger by finger for ABBA
    "M3s": (3.2, 0.5, 2, 6),
    "MNBp": (10, 1, 1, 1),
    "MNB": (2.16, 2, 1, 1),
    "M5": (120, 0.3, 20, 1),
    "ML5": (90, 0.25, 18, 1),
    "M7": (20, 0.5, 4, 1),
    "M9": (32, 1, 4, 1),
    "M10": (3.2, 0.5, 2, 1),
    "MDT": (0.5, 4, 1, 1),
    "MPU": (0.5, 1, 1, 1),
    "MJ": (12, 0.13, 2, 1),
    "TN": (20, 0.13, 4, 1),
    "TP": (20, 0.13, 4, 1),
    "IN": (1, 0.13, 1, 1),
    "IP": (2, 0.13, 1, 1),
}
# w and l (um), pieces in parallel, segments in series
RES = {
    "RB": (10, 2.1, 1, 1),
    "RF": (3.3, 19, 2, 1),
    "RZ": (2, 4, 1, 1),
    "RDG": (1, 3.7, 1, 1),
    "RS": (1, 154, 1, 8),
    "RIB": (1, 7.6, 1, 1),
}
# the schematic's w and l (um), and pieces in parallel: one MIM may hold at most 5625 um2 (MIM.g)
CAP = {"CB": (81.6, 2), "CF": (40.8, 2), "CS": (14, 1), "CC": (25.8, 1), "CVB": (18.3, 1)}
# C_BB2 and C_F pieces are drawn this tall, so that their row is as wide as the input pair's
CAP_ROW = 80.0
PAIR_ROWS = 5
UP, DOWN = 1, -1


def centroid(outer, centre=None):
    """A mirror-symmetric order: the outer kinds in turn from both ends, the centre kind in the middle."""
    left, count = [], {kind: n // 2 for kind, n in outer}
    assert all(n % 2 == 0 for _, n in outer), "split the units: an odd count has no common centroid"
    while any(count.values()):
        for kind, _ in outer:
            if count[kind]:
                left.append(kind)
                count[kind] -= 1
    middle = []
    if centre:
        left += [centre[0]] * (centre[1] // 2)
        middle = [centre[0]] * (centre[1] % 2)
    return left + middle + left[::-1]


def fold(order, rows):
    """Rows of a mirror-symmetric order, each left to right: the array is symmetric about its centre."""
    n = len(order) // rows
    assert n * rows == len(order)
    return [order[i * n:(i + 1) * n] for i in range(rows)]


def units(kind, size, d, g, s, to=UP):
    return [(kind, size, d, g, s, to)] * MOS[size][3]


def matched(kind, size, a, b):
    """Two sides of one size, common-centroid when their counts are even, else interdigitated."""
    n = MOS[size][3]
    order = centroid([("a", n), ("b", n)]) if n % 2 == 0 else ["a", "b"] * n
    return [(kind, size, *(a if u == "a" else b)) for u in order]


def loads():
    """The fixed first-stage loads, finger by finger in ABBA order."""
    side = {"a": ("x1", "vnb", "vss"), "b": ("x2", "vnb", "vss")}
    return [("n", "M3a", *side[u]) for u in ["a", "b", "b", "a"] * (MOS["M3a"][3] // 2)]


def pair():
    """The input pair's rows, each ABBA or BAAB in the tail's well with a dummy at both ends."""
    side = {"a": ("x1", "inp", "ts"), "b": ("x2", "inn", "ts")}
    dummy = ("p", "M1", "ts", "ts", "ts")
    per_row = MOS["M1"][3] * 2 // PAIR_ROWS
    rows = []
    for k in range(PAIR_ROWS):
        quad = ["a", "b", "b", "a"] if k % 2 == 0 else ["b", "a", "a", "b"]
        members = quad * (per_row // 4)
        rows.append([("ts", [dummy, *(("p", "M1", *side[u]) for u in members), dummy])])
    return rows


def feedback():
    piece = {"P": ("inp", "outn"), "N": ("inn", "outp")}
    return [("r", "RF", *piece[u], UP, UP) for u in centroid([("P", RES["RF"][2]), ("N", RES["RF"][2])])]


def shunts():
    """C_BB2 and C_F, each split in two and cross-coupled: ABBA along the row."""
    cb = {"a": ("c", "CB", "inp", "vss", DOWN), "b": ("c", "CB", "inn", "vss", DOWN)}
    cf = {"a": ("c", "CF", "inp", "outn", DOWN), "b": ("c", "CF", "inn", "outp", DOWN)}
    order = ["a", "b", "b", "a"]
    return [cb[u] for u in order] + [cf[u] for u in order]


# one TIA, rows from the bank outwards; a row is groups under one tie strip (the well's net, vss, or None)
# mos: kind, size, drain, gate, source[, side]; r: bottom, top[, sides]; c: top plate, bottom plate, side
# A side says where the pins are wired: UP into the channel above the row, DOWN into the one below.
PAIR = pair()
ROWS = [
    [("vdd", [*matched("p", "ML5", ("outp", "ibias", "vdd"), ("outn", "ibias", "vdd")),
              *matched("p", "M9", ("s7", "ibias", "vdd"), ("s8", "ibias", "vdd")),
              *units("p", "MNBp", "vnb", "ibias", "vdd"), *units("p", "MPU", "rdet", "ibias", "vdd"),
              *matched("p", "MJ", ("x1", "rdet", "vdd"), ("x2", "rdet", "vdd"))])],
    *PAIR[:-1],
    [*PAIR[-1],
     ("s7", units("p", "M7", "vcmfb", "ocm", "s7")),
     ("s8", units("p", "M7", "d8", "vcm", "s8"))],
    # the output stage next to the spine and under C_C and R_Z
    [("vss", [*matched("n", "M5", ("outp", "x1", "vss"), ("outn", "x2", "vss")),
              *loads(),
              *matched("n", "M3s", ("x1", "vcmfb", "vss"), ("x2", "vcmfb", "vss")),
              *units("n", "MNB", "vnb", "vnb", "vss"),
              *units("n", "M10", "vcmfb", "vcmfb", "vss"), *units("n", "M10", "d8", "d8", "vss"),
              *units("n", "MDT", "rdet", "ocm", "vss")])],
    # resistors at the edges of their channels: bb and z below, in and out above
    [(None, [("c", "CC", "x1", "z1", DOWN), ("r", "RZ", "z1", "outp", DOWN, UP),
             ("r", "RZ", "z2", "outn", DOWN, UP), ("c", "CC", "x2", "z2", DOWN)]),
     ("vss", [*units("n", "TN", "bbp", "tst", "bbn", DOWN), *units("n", "IN", "tstb", "tst", "vss", DOWN)]),
     (None, [("r", "RB", "bbp", "inp", DOWN, UP), ("r", "RB", "bbn", "inn", DOWN, UP)]),
     ("vdd", [*units("p", "TP", "bbp", "tstb", "bbn", DOWN), *units("p", "IP", "tstb", "tst", "vdd", DOWN)]),
     (None, [*feedback(), ("r", "RDG", "s7", "s8", DOWN, DOWN),
             ("r", "RS", "outp", "ocm", DOWN, DOWN), ("r", "RS", "outn", "ocm", DOWN, DOWN),
             ("c", "CS", "outp", "ocm", DOWN), ("c", "CS", "outn", "ocm", DOWN)])],
    [(None, shunts())],
]
RESISTORS = len(ROWS) - 2
SHUNTS = len(ROWS) - 1

# wide tracks (layer, width um) by channel; the channel below a row has the row's index. In the
# channel under the resistors bb lies on top, next to R_B and the tst gate, and z below it; in the one
# above them in lies on top, so that C_BB2's plates reach it on TopMetal1 alone, and out below it.
WIDE = {
    RESISTORS: {"bbp": ("m3", 4.0), "bbn": ("m3", 4.0), "z1": ("top1", 5.0), "z2": ("top1", 5.0),
                "outp": ("m3", 2.0), "outn": ("m3", 2.0), "x1": ("m3", 2.0), "x2": ("m3", 2.0)},
    SHUNTS: {"inp": ("top1", 8.0), "inn": ("top1", 8.0), "outn": ("top1", 3.0), "outp": ("top1", 3.0)},
}
# from the row below upwards; listed nets come after the others, in this order
LAST = {RESISTORS: ["z2", "z1", "bbn", "bbp"], SHUNTS: ["outp", "outn", "inn", "inp"]}
# pins that come down to these nets on Metal2; every other pin that comes down does so on Metal4, above
# the Metal2 stubs of the row below
STRAIGHT = {"bbp", "bbn"}
OUTPUTS = {"outp", "outn"}
HALF_PORTS = {"bbp": RESISTORS, "bbn": RESISTORS, "outp": SHUNTS, "outn": SHUNTS}
SHARED = ["vdd", "vss", "ibias", "vcm", "tst"]
PORTS = {"I": {"bbp": "bbip", "bbn": "bbin", "outp": "outip", "outn": "outin"},
         "Q": {"bbp": "bbqp", "bbn": "bbqn", "outp": "outqp", "outn": "outqn"},
         "": {"vdd": "vdd", "vss": "vss", "ibias": "vbias", "vcm": "vcm", "tst": "tst"}}
# spine columns, each pair between two of vss so that both members see the same neighbours
PAIRS = [("inp", "inn"), ("outp", "outn"), ("x1", "x2"), ("s7", "s8")]
COLUMN = {"vdd": 4.0, "vss": 4.0, "outp": 4.0, "outn": 4.0, "inp": 1.0, "inn": 1.0, "x1": 1.0, "x2": 1.0}
TRACK_WIDTH = {"vdd": 2.0, "vss": 2.0, "ts": 2.0, "outp": 1.0, "outn": 1.0}

LAYER = {"poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
         "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
         "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
         "topvia1": (125, 0), "top1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "top1"]
CUTS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5"),
        "topvia1": ("m5", "top1")}
TRACK = 0.5       # narrow tracks and spine columns
GAP = 1.0         # devices in a group
WELL_GAP = 3.0    # groups in their own wells
PAD = 2.0         # Metal1 beyond a resistor head, for its via array
WIDE_PAD = 4.0    # and at least this wide where no stub crosses the body

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
lib = "SG13_dev"


def snap(v):
    return round(v / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*LAYER[layer])).insert(
        pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def track_width(net):
    return TRACK_WIDTH.get(net, TRACK)


def lanes(specs, start, gap=0.5):
    """Centres of tracks laid from start upwards; TopMetal1 neighbours keep its wider spacing."""
    found, last = {}, None
    for net, layer, w in specs:
        if last is not None:
            start += 1.7 if last == layer == "top1" else gap
        found[net] = (start + w / 2, layer, w)
        start += w
        last = layer
    return found, start


def cuts(cell, name, x1, y1, x2, y2):
    """A via array filling a box, with both metals drawn over it (large-array spacing, V*.b1)."""
    size, space, inner = (0.42, 0.42, 0.42) if name == "topvia1" else (0.19, 0.29, 0.05)
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    need = size + 2 * inner
    if x2 - x1 < need:
        x1, x2 = (x1 + x2 - need) / 2, (x1 + x2 + need) / 2
    if y2 - y1 < need:
        y1, y2 = (y1 + y2 - need) / 2, (y1 + y2 + need) / 2
    pitch = size + space
    nx = int((x2 - x1 - need) / pitch + 1e-6) + 1
    ny = int((y2 - y1 - need) / pitch + 1e-6) + 1
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    for i in range(nx):
        for j in range(ny):
            x = cx + (i - (nx - 1) / 2) * pitch
            y = cy + (j - (ny - 1) / 2) * pitch
            box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal in CUTS[name]:
        box(cell, metal, x1, y1, x2, y2)
    return nx * ny


def stack(cell, lower, upper, x1, y1, x2, y2):
    """Via arrays from one metal to another over a box."""
    low, high = METALS.index(lower), METALS.index(upper)
    names = list(CUTS)
    for k in range(min(low, high), max(low, high)):
        cuts(cell, names[k], x1, y1, x2, y2)


def via(cell, name, x, y, size=0.19, pad=0.05):
    lower, upper = CUTS[name]
    h = size / 2
    box(cell, name, x - h, y - h, x + h, y + h)
    for metal in (lower, upper):
        box(cell, metal, x - h - pad, y - h - pad, x + h + pad, y + h + pad)


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, lib, {k: str(v) for k, v in params.items()})
    return pcells[key]


def shapes(cell, layer):
    return [it.shape().dbbox().transformed(it.dtrans()) for it in cell.begin_shapes_rec(ly.layer(*LAYER[layer])).each()
            if not it.shape().is_text()]


def place(cell, sub, x, y):
    cell.insert(pya.DCellInstArray(sub.cell_index(), pya.DTrans(snap(x), snap(y))))


# devices: each draws itself from (x, y) and gives its pins, right and top edges, and the box that a
# well must cover. A pin is (x, y, net, metal, width, side): its stub runs from (x, y) on that metal,
# that wide, to the net's track in the channel on that side.

def mos(cell, kind, size, d, g, s, x, y, to=UP):
    w, l, ng, _ = MOS[size]
    dev = pcell("pmos" if kind == "p" else "nmos", w=f"{w}u", l=f"{l}u", ng=ng)
    finger = w / ng
    bb = dev.dbbox()
    x -= bb.left
    place(cell, dev, x, y)
    strips = sorted({round(b.center().x, 3) for b in shapes(dev, "m1") if abs(b.height() - finger) < 1e-3})
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes(dev, "poly")})
    pins = []
    for i, sx in enumerate(strips):
        net = (s, d)[i % 2]
        sx += x
        if to == DOWN or d in OUTPUTS:
            # a via column along the whole finger where the wiring is in series with a switch or
            # with R_Z; elsewhere one via, which adds less capacitance
            box(cell, "m1", sx - 0.105, y, sx + 0.105, y + finger)
            count = max(1, int((finger - 0.29) / 0.48) + 1)
            for j in range(count):
                via(cell, "via1", sx, y + finger / 2 + (j - (count - 1) / 2) * 0.48, pad=0.0)
            box(cell, "m2", sx - 0.1, y, sx + 0.1, y + finger)
        else:
            box(cell, "m1", sx - 0.105, y + finger / 2 - 0.145, sx + 0.105, y + finger / 2 + 0.145)
            via(cell, "via1", sx, y + finger / 2, pad=0.0)
            box(cell, "m2", sx - 0.1, y + finger / 2 - 0.145, sx + 0.1, y + finger / 2 + 0.145)
        pins.append((sx, y + (0.0 if to == DOWN and net in STRAIGHT else finger / 2), net, "m2", 0.2, to))

    # gate strap above the fingers, contacted on every finger
    gy = y + finger + 0.18
    gx = x + strips[-1] + 0.6
    box(cell, "poly", x + gates[0][0] - 0.1, gy, gx + 0.25, gy + 0.4)
    for left, right in gates:
        cx = x + (left + right) / 2
        box(cell, "cont", cx - 0.08, gy + 0.12, cx + 0.08, gy + 0.28)
    box(cell, "m1", x + (gates[0][0] + gates[0][1]) / 2 - 0.13, gy + 0.09, gx + 0.15, gy + 0.31)
    via(cell, "via1", gx, gy + 0.2, pad=0.0)
    box(cell, "m2", gx - 0.1, gy + 0.2 - 0.145, gx + 0.1, gy + 0.2 + 0.145)
    pins.append((gx, gy + 0.2, g, "m2", 0.2, to))
    return pins, max(x + bb.right, gx + 0.35), gy + 0.4, (x + bb.left, y + bb.bottom, x + bb.right, y + bb.top)


def tap(cell, net, x, low, high, length, well, to=UP):
    """Tie strips below and above a group, joined at their left end and wired there."""
    dev = pcell("ntap1" if well else "ptap1", w=f"{round(length, 2)}u", l="1u")
    bb = dev.dbbox()
    place(cell, dev, x, low - 1.0)
    place(cell, dev, x, high)
    box(cell, "m1", x + 0.1, low - 0.9, x + 0.6, high + 0.9)
    py = high + 0.5 if to == UP else low - 0.5
    via(cell, "via1", x + 0.5, py, pad=0.0)
    box(cell, "m2", x + 0.4, py - 0.145, x + 0.6, py + 0.145)
    extent = (x + bb.left, low - 1.0 + bb.bottom, x + bb.right, high + bb.top)
    return [(x + 0.5, py, net, "m2", 0.2, to)], high + bb.top, extent


def res(cell, size, bottom, top, x, y, low=UP, high=UP):
    """A resistor whose heads get a Metal1 pad beyond the body with a via array, so that no single via
    is in series with it; a stub that must cross the body takes one half of the width."""
    w, l, pieces, segments = RES[size]
    w /= pieces
    dev = pcell("rppd", w=f"{w}u", l=f"{l / segments}u", NumberOfSegments=segments)
    bb = dev.dbbox()
    overhang = max(0.0, (WIDE_PAD - w) / 2) if segments == 1 else 0.0
    x -= bb.left - overhang
    place(cell, dev, x, y)
    ends = sorted([b for b in shapes(dev, "m1") if b.width() <= w + 1e-3 and b.height() < 0.5],
                  key=lambda b: (b.left, b.bottom))
    first = ends[0]
    last = [b for b in ends if b.left == ends[-1].left]
    last = last[-1] if segments % 2 else last[0]
    middle = y + (bb.top + bb.bottom) / 2
    heads = [(first, bottom, low), (last, top, high)]
    crossing = [(y + e.center().y > middle) != (side == UP) for e, _, side in heads]
    pins, top_edge = [], y + bb.top
    for k, (end, net, side) in enumerate(heads):
        left, right = x + end.left, x + end.right
        if any(crossing):
            mid = (left + right) / 2
            left, right = (left, mid - 0.15) if crossing[k] else (mid + 0.15, right)
        else:
            left, right = left - overhang, right + overhang
        outward = UP if y + end.center().y > middle else DOWN
        edge = y + (end.top if outward == UP else end.bottom)
        far = edge + outward * PAD
        box(cell, "m1", left, edge - outward * 0.2, right, far)
        cuts(cell, "via1", left, edge, right, far)
        if crossing[k]:
            start = y + (bb.top + PAD if side == UP else bb.bottom - PAD)
            box(cell, "m2", left, far, right, start)
        else:
            start = far
        pins.append(((left + right) / 2, start, net, "m2", right - left, side))
        top_edge = max(top_edge, start, far)
    return pins, x + bb.right + (0.0 if any(crossing) else overhang), top_edge, None


BLOCKED = []


def clear(start, stop, width):
    """The first tab centre from start towards stop whose tab keeps clear of BLOCKED."""
    step = 0.5 if stop >= start else -0.5
    x = start
    while (x - stop) * step <= 0:
        if all(x + width / 2 < lo or x - width / 2 > hi for lo, hi in BLOCKED):
            return x
        x += step
    raise ValueError(f"no room for a {width} um tab between {start:.1f} and {stop:.1f}")


def cap(cell, size, top, bottom, x, y, to=DOWN, height=None):
    """A MIM cap with a TopMetal1 tab off its top plate and a Metal5 tab off its bottom plate, both
    on one side. CB pieces give no bottom tab: their bottom plates lie on the vss plane."""
    side, pieces = CAP[size]
    area = side * side / pieces
    if height:
        h = height
        w = round(area / h, 2)
    else:
        w = h = round(area ** 0.5, 2)
    dev = pcell("cmim", w=f"{w}u", l=f"{h}u")
    x0, y0 = x + 0.6, y + (3.6 if to == DOWN else 0.6)
    place(cell, dev, x0, y0)
    edge = y0 if to == DOWN else y0 + h
    tab = min(10.0, max(2.0, (w - 3.0) / 2))
    pins = []
    tx = clear(x0 + w - 1.0 - tab / 2, x0 + 1.0 + tab / 2, tab)
    box(cell, "top1", tx - tab / 2, edge - to * 1.0, tx + tab / 2, edge + to * 3.0)
    pins.append((tx, edge + to * 3.0, top, "top1", tab, to))
    if size != "CB":
        bx = clear(x0 + 1.0 + tab / 2, tx - tab - 1.0, tab)
        box(cell, "m5", bx - tab / 2, edge - to * 0.3, bx + tab / 2, edge + to * 3.0)
        pins.append((bx, edge + to * 3.0, bottom, "m5", tab, to))
    upper = y0 + h + (0.6 if to == DOWN else 3.0)
    return pins, x + w + 1.2, upper, (x0, y0, x0 + w, y0 + h)


def draw(cell, item, x, y, height=None):
    if item[0] in "pn":
        return mos(cell, *item[:5], x, y, *item[5:])
    if item[0] == "r":
        return res(cell, *item[1:4], x, y, *item[4:])
    return cap(cell, *item[1:4], x, y, *item[4:], height=height)


def row(cell, groups, x, y, height=None):
    """Places the groups left to right, each between its tie strips; gives the pins, the top edge and
    the MIM boxes."""
    pins, top, mims = [], y, []
    for tie, items in groups:
        start, high, extents = x, y, []
        x += 1.5 if tie else 0
        for item in items:
            got, right, up, extent = draw(cell, item, x, y, height)
            pins += got
            high = max(high, up)
            if extent and item[0] == "c":
                mims.append((item, extent))
            elif extent:
                extents.append(extent)
            x = right + GAP
        top = max(top, high)
        if tie:
            # every diffusion within 20 um of a tie (LU.a, LU.b), also under 20 um fingers
            well = items[0][0] == "p"
            to = items[0][5] if len(items[0]) > 5 else UP
            got, top_strip, extent = tap(cell, tie, start, y - 0.8, high + 0.6, x - GAP - start, well, to)
            pins += got
            extents.append(extent)
            top = max(top, top_strip)
            if well:
                box(cell, "nwell", min(e[0] for e in extents), min(e[1] for e in extents),
                    max(e[2] for e in extents), max(e[3] for e in extents))
        x += WELL_GAP - GAP
    return pins, top, mims


def item_nets(item):
    """(net, side) of an item's pins."""
    if item[0] in "pn":
        to = item[5] if len(item) > 5 else UP
        return [(n, to) for n in item[2:5]]
    if item[0] == "r":
        return [(item[2], item[4]), (item[3], item[5])]
    nets = [(item[2], item[4])]
    if item[1] != "CB":
        nets.append((item[3], item[4]))
    return nets


def nets_of(groups):
    up, down = [], []
    for tie, items in groups:
        for item in items:
            for net, side in item_nets(item):
                (up if side == UP else down).append(net)
        if tie:
            to = items[0][5] if len(items[0]) > 5 else UP
            (up if to == UP else down).append(tie)
    return list(dict.fromkeys(up)), list(dict.fromkeys(down))


def channels():
    """Track specs of each channel (the row below wires up, the row above down) and the spine's nets."""
    ups = [[]] + [nets_of(g)[0] for g in ROWS]
    downs = [nets_of(g)[1] for g in ROWS] + [[]]
    found = []
    for k in range(len(ROWS) + 1):
        nets = list(dict.fromkeys(ups[k] + downs[k]))
        last = LAST.get(k, [])
        nets = [n for n in nets if n not in last] + [n for n in last if n in nets]
        wide = WIDE.get(k, {})
        found.append([(n, *wide.get(n, ("m3", track_width(n)))) for n in nets])
    count = {}
    for specs in found:
        for net, _, _ in specs:
            count[net] = count.get(net, 0) + 1
    spine = {n for n, c in count.items() if c > 1 and n != "ts"} | set(SHARED)
    return found, spine


def spine_order(nets):
    """Columns left to right: single nets, then each pair between columns of vss."""
    paired = [n for p in PAIRS for n in p if n in nets]
    singles = [n for n in sorted(nets) if n not in paired and n != "vss"]
    order = singles + ["vss"]
    for p, n in PAIRS:
        if p in nets:
            order += [p, n, "vss"]
    columns, x = [], 0.5
    for net in order:
        w = COLUMN.get(net, TRACK)
        columns.append((net, x + w / 2, w))
        x += w + 0.5
    return columns, x


def join(cell, layer, x1, y1, x2, y2):
    """Via arrays where a column on Metal4 meets a track."""
    if layer == "m3":
        cuts(cell, "via3", x1, y1, x2, y2)
    else:
        stack(cell, "m4", "top1", x1, y1, x2, y2)


def wire(cell, pin, track, between=()):
    """A pin's stub to its track, with via arrays over the whole crossing."""
    px, py, net, layer, w, to = pin
    ty, tlayer, th = track
    x1, x2 = px - w / 2, px + w / 2
    y1, y2 = ty - th / 2, ty + th / 2
    end = y2 if to == UP else y1
    if layer == "m2" and to == DOWN and net not in STRAIGHT:
        # over the Metal2 stubs of the row below; a narrow pin's pads are long enough for M3.d
        reach = PAD if w > 0.5 else 0.75
        stack(cell, "m2", "m4", x1, py, x2, py + reach)
        layer = "m4"
    if layer == "top1":
        if tlayer == "top1" and not between:
            box(cell, "top1", x1, py, x2, end)
            return
        drop = py + to * 3.0
        box(cell, "top1", x1, py, x2, drop)
        cuts(cell, "topvia1", x1, py, x2, drop)
        py, layer = drop - to * 0.5, "m5"
    box(cell, layer, x1, py, x2, end)
    lower = "m3" if tlayer == "m3" else "top1"
    stack(cell, layer, lower, x1, y1, x2, y2)


def feeds(plane):
    """Spans of the Metal5 strips that tie the vss plane to the spine, each narrow enough to need no
    slits (Slt.c)."""
    count = int((plane[3] - plane[1] + 3.0) / 23.0)
    pitch = (plane[3] - plane[1] + 3.0) / count
    return [(plane[1] + j * pitch, plane[1] + (j + 1) * pitch - 3.0) for j in range(count)]


def half(cell, x0):
    """One TIA; gives its spine columns, the x of its tail strap, the tracks of each channel and the x
    of its bb ports."""
    specs, nets = channels()
    columns, _ = spine_order(nets)
    tracks, wired, y = [], [[] for _ in range(len(ROWS) + 1)], 0.0
    pending, pair_x, plane, port_x = [], None, None, {}
    for k, spec in enumerate(specs):
        track, y = lanes(spec, y + 0.5)
        tracks.append(track)
        if k == len(ROWS):
            break
        base = y + (5.0 if k == SHUNTS else 3.0)
        pins, top, mims = row(cell, ROWS[k], x0, base, CAP_ROW if k == SHUNTS else None)
        BLOCKED.clear()
        if k == RESISTORS:
            # the cap tabs that come down past these stacks keep clear of them
            BLOCKED.extend((p[0] - p[4] / 2 - 0.6, p[0] + p[4] / 2 + 0.6) for p in pins if p[5] == UP)
            for net in HALF_PORTS:
                widest = max((p for p in pins if p[2] == net), key=lambda p: p[4], default=None)
                if widest:
                    port_x[net] = widest[0]
        if k == 1:
            strips = [p[0] for p in pins if p[2] == "ts" and p[4] == 0.2 and p[3] == "m2"]
            pair_x = (min(strips) + max(strips)) / 2
        if k == SHUNTS:
            cb = [e for item, e in mims if item[1] == "CB"]
            plane = (min(e[0] for e in cb) - 0.6, min(e[1] for e in cb) - 0.6,
                     max(e[2] for e in cb) + 0.6, max(e[3] for e in cb) + 0.6)
        for p in pins:
            if p[5] == DOWN:
                pending.append((k, p))
            else:
                pending.append((k + 1, p))
        y = top + 1.0

    for k, p in pending:
        track = tracks[k][p[2]]
        between = [t for n, t in tracks[k].items() if t[1] == "top1" and n != p[2]
                   and min(p[1], track[0]) < t[0] < max(p[1], track[0])]
        wire(cell, p, track, between)
        wired[k].append((p[0], p[2]))

    # tracks span their stubs and the spine; spine columns join the tracks of one net
    for k, track in enumerate(tracks):
        for net, (ty, layer, w) in track.items():
            xs = [x for x, n in wired[k] if n == net]
            if net == "ts":
                xs.append(pair_x)
                cuts(cell, "via3", pair_x - 1.0, ty - w / 2, pair_x + 1.0, ty + w / 2)
            for cnet, cx, cw in columns:
                if cnet == net:
                    xs.append(cx)
                    join(cell, layer, cx - cw / 2, ty - w / 2, cx + cw / 2, ty + w / 2)
            box(cell, layer, min(xs) - 0.1, ty - w / 2, max(xs) + 0.1, ty + w / 2)
    for net, cx, cw in columns:
        ys = [t[net][0] for t in tracks if net in t] + ([0.0] if net in SHARED else [])
        if net == "vss":
            ys.append(plane[3])
            for low, high in feeds(plane):
                cuts(cell, "via4", cx - cw / 2, low, cx + cw / 2, high)
        box(cell, "m4", cx - cw / 2, min(ys) - 0.25, cx + cw / 2, max(ys) + 0.25)

    # the CB pieces' bottom plates are one vss plane, tied to every vss column
    left = min(cx - cw / 2 for n, cx, cw in columns if n == "vss")
    box(cell, "m5", plane[0], plane[1], plane[2], plane[3])
    for low, high in feeds(plane):
        box(cell, "m5", left, low, plane[0] + 1.0, high)

    # the pair's tail strap, fed from the bank at the array's centre
    ts_top = max(t["ts"][0] for t in tracks if "ts" in t)
    box(cell, "m4", pair_x - 1.0, 0.0, pair_x + 1.0, ts_top + 1.0)
    return columns, pair_x, tracks, port_x


def label(cell, net, layer, x, y, w=0.5, h=0.5):
    number = LAYER[layer][0]
    box(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    cell.shapes(ly.layer(number, 2)).insert(pya.DBox(snap(x - w / 2), snap(y - h / 2), snap(x + w / 2), snap(y + h / 2)))
    cell.shapes(ly.layer(number, 25)).insert(pya.DText(net, snap(x), snap(y)))


def core():
    top = ly.create_cell("tia_core")
    tia = ly.create_cell("tia_half")
    x0 = spine_order(channels()[1])[1] + 3.0

    # the bank: the diode and the tails of both TIAs as one common-centroid array of two rows, with
    # dummies at the ends; each row wires into its own channel between them
    unit = {"I": ("p", "MT", "I:ts", "ibias", "vdd"), "Q": ("p", "MT", "Q:ts", "ibias", "vdd"),
            "D": ("p", "MB0", "ibias", "ibias", "vdd")}
    dummy = ("p", "MB0", "vdd", "vdd", "vdd")
    lower, upper = fold(centroid([("I", MOS["MT"][3]), ("Q", MOS["MT"][3])], ("D", MOS["MB0"][3])), 2)
    up, high, _ = row(top, [("vdd", [dummy, *(unit[u] for u in lower), dummy])], x0 - 1.5, 0.0)
    x = max(p[0] for p in up) + 1.0 + WELL_GAP
    (ib, vbias), right, _, _ = res(top, "RIB", "ib", "ibias", x, 0.0)
    got, _, cap_top, _ = cap(top, "CVB", "vdd", "ibias", right + 2.0, -0.6, to=UP)
    up += [vbias, *got]
    nets = [(n, "m3", TRACK_WIDTH["ts"] if n.endswith("ts") else track_width(n))
            for n in ["Q:ts", "vdd", "ibias", "I:ts"]]
    below, y = lanes(nets, max(high, cap_top) + 0.5)
    above, y = lanes(nets, y + 0.5)
    down, high, _ = row(top, [("vdd", [dummy, *(unit[u] for u in upper), dummy])], x0 - 1.5, y + 3.0)
    for p in up:
        wire(top, p, below[p[2]], {})
    for p in down:
        wire(top, p, above[p[2]], {})

    # I above the bank, Q its mirror image below
    spine, ts, tracks, port_x = half(tia, x0)
    yi, yq = high + 1.0, -3.0
    top.insert(pya.DCellInstArray(tia.cell_index(), pya.DTrans(pya.DTrans.R0, pya.DVector(0, snap(yi)))))
    top.insert(pya.DCellInstArray(tia.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(0, snap(yq)))))

    # shared nets cross the bank on the spine; each half's ts comes from its own channel at the
    # array's centre, and a spine place that is free in the bank joins the two channels' Q:ts
    free = next(cx for n, cx, _ in spine if n == "inp")
    for net, cx, cw in spine:
        if net in SHARED:
            box(top, "m4", cx - cw / 2, yq, cx + cw / 2, yi)
    box(top, "m4", ts - 1.0, below["I:ts"][0], ts + 1.0, yi)
    box(top, "m4", ts - 1.0, yq, ts + 1.0, below["Q:ts"][0])
    box(top, "m4", free - 0.25, below["Q:ts"][0], free + 0.25, above["Q:ts"][0])
    columns = {"vdd": [(cx, cw) for n, cx, cw in spine if n == "vdd"],
               "ibias": [(cx, cw) for n, cx, cw in spine if n == "ibias"],
               "I:ts": [(ts, 2.0)], "Q:ts": [(ts, 2.0), (free, 0.5)]}
    for tracks_, pins, places in ((below, up, columns), (above, down, {**columns, "Q:ts": [(free, 0.5)]})):
        for net, (ty, layer, w) in tracks_.items():
            for cx, cw in places[net]:
                cuts(top, "via3", cx - cw / 2, ty - w / 2, cx + cw / 2, ty + w / 2)
            xs = [cx for cx, _ in places[net]] + [p[0] for p in pins if p[2] == net]
            box(top, "m3", min(xs) - 1.0, ty - w / 2, max(xs) + 1.0, ty + w / 2)

    # every port is labelled here: the supplies and bias at the bank, between the halves, so that
    # neither TIA's supply current crosses the other's half; bb and out on their straps
    middle = (yq + yi) / 2
    done = set()
    for net, cx, cw in spine:
        if net in SHARED and net not in done:
            label(top, PORTS[""][net], "m4", cx, middle, min(cw, 1.0), 1.0)
            done.add(net)
    for net, channel in HALF_PORTS.items():
        ty, layer, w = tracks[channel][net]
        xs = [cx for n, cx, _ in spine if n == net]
        lx = xs[0] if xs else port_x[net]
        label(top, PORTS["I"][net], layer, lx, yi + ty, 1.0, min(w, 2.0))
        label(top, PORTS["Q"][net], layer, lx, yq - ty, 1.0, min(w, 2.0))
    label(top, "ib", "m2", ib[0], ib[1] - 0.25, 0.2, 0.8)
    return top


def main():
    top = core()
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
    os.makedirs(out, exist_ok=True)
    ly.write(os.path.join(out, "tia_core.gds"))
    bb = top.dbbox()
    print(f"tia_core: {bb.width():.1f} x {bb.height():.1f} um")


main()
