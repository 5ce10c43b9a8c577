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
    "M3a": (13, 2, 2, 5),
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
# square side (um), and pieces in parallel: one MIM may hold at most 5625 um2 (MIM.g)
CAP = {"CB": (81.6, 2), "CF": (40.8, 1), "CS": (14, 1), "CC": (25.8, 1), "CVB": (18.3, 1)}
# rows of the input pair's array
PAIR_ROWS = 4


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


def units(kind, size, d, g, s):
    return [(kind, size, d, g, s)] * MOS[size][3]


def matched(kind, size, a, b):
    """Two sides of one size, common-centroid when their counts are even, else interdigitated."""
    n = MOS[size][3]
    order = centroid([("a", n), ("b", n)]) if n % 2 == 0 else ["a", "b"] * n
    return [(kind, size, *(a if u == "a" else b)) for u in order]


def pair():
    """The input pair's rows, each a group in the tail's well with a dummy at both ends."""
    side = {"a": ("x1", "inp", "ts"), "b": ("x2", "inn", "ts")}
    dummy = ("p", "M1", "ts", "ts", "ts")
    n = MOS["M1"][3]
    rows = fold(centroid([("a", n), ("b", n)]), PAIR_ROWS)
    return [[("ts", [dummy, *(("p", "M1", *side[u]) for u in members), dummy])] for members in rows]


def feedback():
    piece = {"P": ("inp", "outn"), "N": ("inn", "outp")}
    return [("r", "RF", *piece[u]) for u in centroid([("P", RES["RF"][2]), ("N", RES["RF"][2])])]


# one TIA, rows from the bank outwards; a row is groups under one tie strip (the well's net, vss, or None)
# mos: kind, size, drain, gate, source; r: bottom, top; c: top plate, bottom plate
PAIR = pair()
ROWS = [
    [("vdd", [*matched("p", "ML5", ("outp", "ibias", "vdd"), ("outn", "ibias", "vdd")),
              *matched("p", "M9", ("s7", "ibias", "vdd"), ("s8", "ibias", "vdd")),
              *units("p", "MNBp", "vnb", "ibias", "vdd"), *units("p", "MPU", "rdet", "ibias", "vdd"),
              *matched("p", "MJ", ("x1", "rdet", "vdd"), ("x2", "rdet", "vdd")),
              *units("p", "IP", "tstb", "tst", "vdd"), *units("p", "TP", "bbp", "tstb", "bbn")])],
    *PAIR[:-1],
    [*PAIR[-1],
     ("s7", units("p", "M7", "vcmfb", "ocm", "s7")),
     ("s8", units("p", "M7", "d8", "vcm", "s8"))],
    [("vss", [*matched("n", "M3a", ("x1", "vnb", "vss"), ("x2", "vnb", "vss")),
              *matched("n", "M3s", ("x1", "vcmfb", "vss"), ("x2", "vcmfb", "vss")),
              *units("n", "MNB", "vnb", "vnb", "vss"),
              *matched("n", "M5", ("outp", "x1", "vss"), ("outn", "x2", "vss")),
              *units("n", "M10", "vcmfb", "vcmfb", "vss"), *units("n", "M10", "d8", "d8", "vss"),
              *units("n", "MDT", "rdet", "ocm", "vss"), *units("n", "TN", "bbp", "tst", "bbn"),
              *units("n", "IN", "tstb", "tst", "vss")])],
    [(None, [("r", "RB", "bbp", "inp"), ("r", "RB", "bbn", "inn"), *feedback(),
             ("r", "RZ", "z1", "outp"), ("r", "RZ", "z2", "outn"), ("r", "RDG", "s7", "s8"),
             ("r", "RS", "outp", "ocm"), ("r", "RS", "outn", "ocm"),
             ("c", "CS", "outp", "ocm"), ("c", "CS", "outn", "ocm"),
             ("c", "CC", "x1", "z1"), ("c", "CC", "x2", "z2")])],
    # C_BB2 pieces cross-coupled over two rows
    [(None, [("c", "CB", "inp", "vss"), ("c", "CB", "inn", "vss"), ("c", "CF", "inp", "outn")])],
    [(None, [("c", "CB", "inn", "vss"), ("c", "CB", "inp", "vss"), ("c", "CF", "inn", "outp")])],
]
HALF_PORTS = ["bbp", "bbn", "outp", "outn"]
SHARED = ["vdd", "vss", "ibias", "vcm", "tst"]
BANK = ["ts"]      # each half's own, down to its tails in the bank
PORTS = {"I": {"bbp": "bbip", "bbn": "bbin", "outp": "outip", "outn": "outin"},
         "Q": {"bbp": "bbqp", "bbn": "bbqn", "outp": "outqp", "outn": "outqn"},
         "": {"vdd": "vdd", "vss": "vss", "ibias": "vbias", "vcm": "vcm", "tst": "tst"}}

LAYER = {"poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
         "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
         "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
         "topvia1": (125, 0), "top1": (126, 0)}
TRACK = 0.5       # channel tracks and spine columns, 0.5 um apart
SUPPLY = 2.0      # vdd and vss carry the TIAs' 4 mA
GAP = 1.0         # devices in a group
WELL_GAP = 3.0    # groups in their own wells

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
lib = "SG13_dev"


def snap(v):
    return round(v / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*LAYER[layer])).insert(
        pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def width(net):
    return SUPPLY if net in ("vdd", "vss") else TRACK


def lanes(nets, start):
    """Centres of tracks or columns laid side by side from start."""
    found = {}
    for net in nets:
        found[net] = start + width(net) / 2
        start += width(net) + 0.5
    return found, start


def vias(cell, name, x, y, w, h):
    """As many vias as fit in a w x h crossing, spaced for large arrays (V3.b1)."""
    nx, ny = max(1, int((w - 0.1) / 0.5)), max(1, int((h - 0.1) / 0.5))
    for i in range(nx):
        for j in range(ny):
            via(cell, name, x + (i - (nx - 1) / 2) * 0.5, y + (j - (ny - 1) / 2) * 0.5)


def via(cell, name, x, y, size=0.19, pad=0.05):
    lower, upper = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"),
                    "via4": ("m4", "m5")}[name]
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
# well must cover; a pin is (x, y, net, metal of its stub), and stubs run to the net's channel track

def mos(cell, kind, size, d, g, s, x, y):
    w, l, ng, _ = MOS[size]
    dev = pcell("pmos" if kind == "p" else "nmos", w=f"{w}u", l=f"{l}u", ng=ng)
    finger = w / ng
    bb = dev.dbbox()
    x -= bb.left
    place(cell, dev, x, y)
    strips = sorted({round(b.center().x, 3) for b in shapes(dev, "m1") if abs(b.height() - finger) < 1e-3})
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes(dev, "poly")})
    pins = [(x + sx, y + finger / 2, (s, d)[i % 2], "m2") for i, sx in enumerate(strips)]
    for sx, _, _, _ in pins:
        box(cell, "m1", sx - 0.105, y + finger / 2 - 0.145, sx + 0.105, y + finger / 2 + 0.145)
        via(cell, "via1", sx, y + finger / 2, pad=0.0)
        box(cell, "m2", sx - 0.1, y + finger / 2 - 0.145, sx + 0.1, y + finger / 2 + 0.145)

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
    pins.append((gx, gy + 0.2, g, "m2"))
    return pins, max(x + bb.right, gx + 0.35), gy + 0.4, (x + bb.left, y + bb.bottom, x + bb.right, y + bb.top)


def tap(cell, net, x, low, high, length, well):
    """Tie strips below and above a group, joined at their left end and wired there."""
    dev = pcell("ntap1" if well else "ptap1", w=f"{round(length, 2)}u", l="1u")
    bb = dev.dbbox()
    place(cell, dev, x, low - 1.0)
    place(cell, dev, x, high)
    box(cell, "m1", x + 0.1, low - 0.9, x + 0.6, high + 0.9)
    via(cell, "via1", x + 0.5, high + 0.5, pad=0.0)
    box(cell, "m2", x + 0.4, high + 0.5 - 0.145, x + 0.6, high + 0.5 + 0.145)
    extent = (x + bb.left, low - 1.0 + bb.bottom, x + bb.right, high + bb.top)
    return [(x + 0.5, high + 0.5, net, "m2")], high + bb.top, extent


def res(cell, size, bottom, top, x, y):
    w, l, pieces, segments = RES[size]
    w /= pieces
    dev = pcell("rppd", w=f"{w}u", l=f"{l / segments}u", NumberOfSegments=segments)
    bb = dev.dbbox()
    x -= bb.left
    place(cell, dev, x, y)
    ends = sorted([b for b in shapes(dev, "m1") if b.width() <= w + 1e-3 and b.height() < 0.5],
                  key=lambda b: (b.left, b.bottom))
    first = ends[0]
    last = [b for b in ends if b.left == ends[-1].left]
    last = last[-1] if segments % 2 else last[0]
    pins = []
    for end, net, frac in ((first, bottom, 0.25), (last, top, 0.75)):
        px = x + end.left + max(0.2, min(frac * end.width(), end.width() - 0.2))
        py = y + end.center().y
        via(cell, "via1", px, py, pad=0.0)
        box(cell, "m2", px - 0.1, py - 0.145, px + 0.1, py + 0.145)
        pins.append((px, py, net, "m2"))
    return pins, x + bb.right, y + bb.top, None


def cap(cell, size, top, bottom, x, y, up=False):
    side, pieces = CAP[size]
    side = round(side / pieces ** 0.5, 2)
    dev = pcell("cmim", w=f"{side}u", l=f"{side}u")
    x0, y0 = x + 0.6, y + (0.6 if up else 3.3)
    place(cell, dev, x0, y0)
    edge, sign = (y0, -1) if not up else (y0 + side, 1)
    bx, tx = x0 + 0.25 * side, x0 + 0.7 * side
    by = edge + sign * 0.35
    via(cell, "via4", bx, by)
    # top plate: a TopMetal1 tab down to a Metal5 island; it starts 1 um inside the plate because the
    # PCell's TopMetal1 ends inside the MIM edge at some sizes
    box(cell, "top1", tx - 1.0, edge - sign * 1.0, tx + 1.0, edge + sign * 3.0)
    box(cell, "m5", tx - 0.5, edge + sign * 1.3, tx + 0.5, edge + sign * 2.7)
    box(cell, "topvia1", tx - 0.21, edge + sign * 1.79, tx + 0.21, edge + sign * 2.21)
    via(cell, "via4", tx, edge + sign * 2.5)
    pins = [(tx, edge + sign * 2.5, top, "m4"), (bx, by, bottom, "m4")]
    return pins, x + side + 1.2, y + side + 3.9, None


def draw(cell, item, x, y):
    if item[0] in "pn":
        return mos(cell, *item, x, y)
    if item[0] == "r":
        return res(cell, *item[1:], x, y)
    return cap(cell, *item[1:], x, y)


def row(cell, groups, x, y):
    """Places the groups left to right, each between its tie strips; gives the pins and the top edge."""
    pins, top = [], y
    for tie, items in groups:
        start, high, extents = x, y, []
        x += 1.5 if tie else 0
        for item in items:
            got, right, up, extent = draw(cell, item, x, y)
            pins += got
            high = max(high, up)
            if extent:
                extents.append(extent)
            x = right + GAP
        top = max(top, high)
        if tie:
            # every diffusion within 20 um of a tie (LU.a, LU.b), also under 20 um fingers
            well = items[0][0] == "p"
            got, top_strip, extent = tap(cell, tie, start, y - 0.8, high + 0.6, x - GAP - start, well)
            pins += got
            extents.append(extent)
            top = max(top, top_strip)
            if well:
                box(cell, "nwell", min(e[0] for e in extents), min(e[1] for e in extents),
                    max(e[2] for e in extents), max(e[3] for e in extents))
        x += WELL_GAP - GAP
    return pins, top


def nets_of(groups):
    up, down = [], []
    for tie, items in groups:
        for item in items:
            (down if item[0] == "c" else up).extend(item[2:])
        if tie:
            up.append(tie)
    return list(dict.fromkeys(up)), list(dict.fromkeys(down))


def stub(cell, pin, ty):
    px, py, net, layer = pin
    if layer == "m2":
        box(cell, "m2", px - 0.1, py, px + 0.1, ty)
        via(cell, "via2", px, ty)
    else:
        box(cell, "m4", px - 0.25, py, px + 0.25, ty)
        via(cell, "via3", px, ty)


def channels():
    """Nets of each channel (the row below wires up, caps above wire down) and the spine's nets."""
    ups = [[]] + [nets_of(g)[0] for g in ROWS]
    downs = [nets_of(g)[1] for g in ROWS] + [[]]
    found = [list(dict.fromkeys(ups[k] + downs[k])) for k in range(len(ROWS) + 1)]
    count = {}
    for nets in found:
        for net in nets:
            count[net] = count.get(net, 0) + 1
    spine = [n for n in dict.fromkeys(sum(found, [])) if count[n] > 1 or n in HALF_PORTS + SHARED + BANK]
    return found, spine


def half(cell, x0):
    """One TIA; gives its spine {net: (x, bottom)}. The spine's supplies and ts reach down to the bank."""
    nets, spine = channels()
    column, _ = lanes(spine, 0.5)
    tracks, wired, later, y = [], [[]], [], 0.0
    for k, names in enumerate(nets):
        track, y = lanes(names, y + 0.5)
        tracks.append(track)
        if k == len(ROWS):
            break
        pins, top = row(cell, ROWS[k], x0, y + 3.0)
        for p in pins:
            if p[3] == "m4":
                stub(cell, p, track[p[2]])
                wired[k].append((p[0], p[2]))
            else:
                later.append((k + 1, p))
        wired.append([(p[0], p[2]) for p in pins if p[3] == "m2"])
        y = top + 1.0
    for k, p in later:
        stub(cell, p, tracks[k][p[2]])

    # tracks span their stubs and the spine; spine columns join the tracks of one net
    for k, track in enumerate(tracks):
        for net, ty in track.items():
            xs = [x for x, n in wired[k] if n == net]
            w = width(net)
            if net in column:
                xs.append(column[net])
                vias(cell, "via3", column[net], ty, w, w)
            box(cell, "m3", min(xs) - w / 2, ty - w / 2, max(xs) + w / 2, ty + w / 2)
    spans = {}
    for net, cx in column.items():
        ys = [t[net] for t in tracks if net in t] + ([0.0] if net in SHARED + BANK else [])
        w = width(net)
        box(cell, "m4", cx - w / 2, min(ys) - w / 2, cx + w / 2, max(ys) + w / 2)
        spans[net] = (cx, min(ys))
    return spans


def label(cell, net, layer, x, y, w=0.5, h=0.5):
    number = LAYER[layer][0]
    box(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    cell.shapes(ly.layer(number, 2)).insert(pya.DBox(snap(x - w / 2), snap(y - h / 2), snap(x + w / 2), snap(y + h / 2)))
    cell.shapes(ly.layer(number, 25)).insert(pya.DText(net, snap(x), snap(y)))


def core():
    top = ly.create_cell("tia_core")
    tia = ly.create_cell("tia_half")
    x0 = lanes(channels()[1], 0.5)[1] + 3.0

    # the bank: the diode and the tails of both TIAs as one common-centroid array of two rows, with
    # dummies at the ends; each row wires into its own channel between them
    unit = {"I": ("p", "MT", "I:ts", "ibias", "vdd"), "Q": ("p", "MT", "Q:ts", "ibias", "vdd"),
            "D": ("p", "MB0", "ibias", "ibias", "vdd")}
    dummy = ("p", "MB0", "vdd", "vdd", "vdd")
    lower, upper = fold(centroid([("I", MOS["MT"][3]), ("Q", MOS["MT"][3])], ("D", MOS["MB0"][3])), 2)
    up, high = row(top, [("vdd", [dummy, *(unit[u] for u in lower), dummy])], x0 - 1.5, 0.0)
    x = max(p[0] for p in up) + 1.0 + WELL_GAP
    (ib, vbias), right, _, _ = res(top, "RIB", "ib", "ibias", x, 0.0)
    got, _, cap_top, _ = cap(top, "CVB", "vdd", "ibias", right + 2.0, -0.6, up=True)
    up += [vbias, *got]
    nets = ["Q:ts", "vdd", "ibias", "I:ts"]
    below, y = lanes(nets, max(high, cap_top) + 0.5)
    above, y = lanes(nets, y)
    down, high = row(top, [("vdd", [dummy, *(unit[u] for u in upper), dummy])], x0 - 1.5, y + 3.0)
    for p in up:
        stub(top, p, below[p[2]])
    for p in down:
        stub(top, p, above[p[2]])

    # I above the bank, Q its mirror image below
    spine = half(tia, x0)
    yi, yq = high + 1.0, -3.0
    top.insert(pya.DCellInstArray(tia.cell_index(), pya.DTrans(pya.DTrans.R0, pya.DVector(0, snap(yi)))))
    top.insert(pya.DCellInstArray(tia.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(0, snap(yq)))))

    # shared nets cross the bank on the spine; ts comes down from each half into the lower channel,
    # and a spine place that is free in the bank joins the two channels' Q:ts
    ts, free = spine["ts"][0], spine["outp"][0]
    for net in SHARED:
        cx = spine[net][0]
        box(top, "m4", cx - width(net) / 2, yq, cx + width(net) / 2, yi)
    box(top, "m4", ts - TRACK / 2, below["I:ts"], ts + TRACK / 2, yi)
    box(top, "m4", ts - TRACK / 2, yq, ts + TRACK / 2, below["Q:ts"])
    box(top, "m4", free - TRACK / 2, below["Q:ts"], free + TRACK / 2, above["Q:ts"])
    joins = {"vdd": [spine["vdd"][0]], "ibias": [spine["ibias"][0]], "I:ts": [ts], "Q:ts": [ts, free]}
    for tracks, pins, places in ((below, up, joins), (above, down, {**joins, "Q:ts": [free]})):
        for net, ty in tracks.items():
            w = width(net)
            for cx in places[net]:
                vias(top, "via3", cx, ty, w, w)
            xs = places[net] + [p[0] for p in pins if p[2] == net]
            box(top, "m3", min(xs) - w / 2, ty - w / 2, max(xs) + w / 2, ty + w / 2)

    # every port is labelled here
    for net in SHARED:
        label(top, PORTS[""][net], "m4", spine[net][0], yq + 1.0)
    for net in HALF_PORTS:
        cx, bottom = spine[net]
        label(top, PORTS["I"][net], "m4", cx, yi + bottom)
        label(top, PORTS["Q"][net], "m4", cx, yq - bottom)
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
