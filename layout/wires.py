"""Wiring resistance in series with the resistors and the tst gate of tia_core, from Magic's netlist
extracted with wire resistance (make rc-check)."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from netlist import DeckError, logical_lines, subcircuits, terminals  # noqa: E402

# the devices in series, in ohm at tt: the resistors' values, and the tst gate's NMOS and PMOS in
# parallel with both ends at 0.3 V
DEVICES = {"R_B": 61.5, "R_F": 1500, "R_Z": 550, "tst gate": 58}
SIDES = {"I": ("xi_", "bbip", "bbin", "outip", "outin"), "Q": ("xq_", "bbqp", "bbqn", "outqp", "outqn")}


def base(node):
    return node.split("__")[0]


def size(words, key):
    for w in words:
        if w.lower().startswith(key + "="):
            return float(re.sub(r"[a-z]+$", "", w.split("=", 1)[1].lower()))
    return None


def devices(body):
    """(model, w, l, nodes) of every device of the kit."""
    found = []
    for line in body:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        positions, model = terminals(words)
        found.append((model, size(words, "w"), size(words, "l"), [words[i].lower() for i in positions]))
    return found


def wires(body):
    return [(w[1].lower(), w[2].lower(), float(w[3])) for w in (ln.split() for ln in body) if w[0][0].lower() == "r"]


def resistance(edges, net, ends_a, ends_b):
    """Resistance between two sets of nodes of one net, each set joined as one node, in ohm."""
    nodes = sorted({n for a, b, _ in edges for n in (a, b) if base(n) == net} | set(ends_a) | set(ends_b))
    index = {n: i for i, n in enumerate(nodes)}
    merged = {n: 0 for n in ends_a} | {n: 1 for n in ends_b}
    order = {0: 0, 1: 1}
    for n in nodes:
        order.setdefault(merged.get(n, n), len(order))
    g = np.zeros((len(order), len(order)))
    for a, b, r in edges:
        if a in index and b in index:
            i, j = order[merged.get(a, a)], order[merged.get(b, b)]
            if i != j:
                g[i, i] += 1 / r
                g[j, j] += 1 / r
                g[i, j] -= 1 / r
                g[j, i] -= 1 / r
    g[1, :] = 0
    g[1, 1] = 1
    current = np.zeros(len(order))
    current[0] = 1.0
    volts = np.linalg.lstsq(g, current, rcond=None)[0]
    return volts[0] - volts[1]


def pick(found, model, w=None, l=None, on=None):
    return [d for d in found if d[0] == model and (w is None or abs(d[1] - w) < 1e-3)
            and (l is None or abs(d[2] - l) < 1e-3) and (on is None or any(base(n) == on for n in d[3]))]


def nodes_on(found, net):
    return [n for d in found for n in d[3] if base(n) == net]


def paths(found, edges, side):
    tia, bbp, bbn, outp, outn = SIDES[side]
    inp, z1, x1 = tia + "inp", tia + "xo_z1", tia + "xo_x1"
    rb = pick(found, "rppd", 10, 2.1, bbp)
    rf = pick(found, "rppd", 1.65, 19, inp)
    rz = pick(found, "rppd", 2, 4, z1)
    cb = pick(found, "cap_cmim", None, 80, inp)
    cb = [d for d in cb if d[1] > 20]
    cc = pick(found, "cap_cmim", 25.8, 25.8, z1)
    tst = pick(found, "sg13_lv_nmos", 5, 0.13, bbp) + pick(found, "sg13_lv_pmos", 5, 0.13, bbp)
    drivers = pick(found, "sg13_lv_nmos", None, 0.3, outp) + pick(found, "sg13_lv_pmos", None, 0.25, outp)
    if not (len(rb) == 1 and len(rf) == 2 and len(rz) == 1 and len(cb) == 2 and len(cc) == 1 and tst and drivers):
        raise DeckError(f"{side}: the devices of R_B, R_F, R_Z, C_BB2, C_C, the tst gate or the output stage "
                        "were not found as drawn")

    def on(devs, net):
        return [n for d in devs for n in d[3] if base(n) == net]

    loads = pick(found, "sg13_lv_nmos", 6.5, 2, x1)
    return [
        ("R_B", "port bb to its head", resistance(edges, bbp, [bbp], on(rb, bbp))),
        ("R_B", "its head to the C_BB2 plates", resistance(edges, inp, on(rb, inp), on(cb, inp))),
        ("R_F", "its heads to R_B's head", resistance(edges, inp, on(rf, inp), on(rb, inp))),
        ("R_F", "its heads to port out", resistance(edges, outn, on(rf, outn), [outn])),
        ("R_Z", "its head to the output stage's drains", resistance(edges, outp, on(rz, outp), on(drivers, outp))),
        ("R_Z", "its head to the C_C plate", resistance(edges, z1, on(rz, z1), on(cc, z1))),
        ("R_Z", "the C_C plate to the first stage's loads", resistance(edges, x1, on(cc, x1), on(loads, x1))),
        ("tst gate", "port bbp to its drains", resistance(edges, bbp, [bbp], on(tst, bbp))),
        ("tst gate", "port bbn to its sources", resistance(edges, bbn, [bbn], on(tst, bbn))),
    ]


def table(path):
    """Lines of a table: each path and, for each device, the sum of its paths against its value."""
    with open(path) as fh:
        cells = subcircuits(fh.read())
    if "tia_core" not in cells:
        raise DeckError(f"{path} holds no subcircuit tia_core")
    body = logical_lines("\n".join(cells["tia_core"][1]))
    found, edges = devices(body), wires(body)
    if not edges:
        raise DeckError(f"{path} has no wire resistance")
    rows = {side: paths(found, edges, side) for side in SIDES}
    lines = ["| in series with | path | I (ohm) | Q (ohm) |", "|---|---|---|---|"]
    for device in DEVICES:
        total = {side: 0.0 for side in SIDES}
        for (name, what, r_i), (_, _, r_q) in zip(rows["I"], rows["Q"]):
            if name == device:
                lines.append(f"| {device} | {what} | {r_i:.2f} | {r_q:.2f} |")
                total["I"] += r_i
                total["Q"] += r_q
        share = 100 * max(total.values()) / DEVICES[device]
        lines.append(f"| {device} ({DEVICES[device]:g} ohm) | sum | {total['I']:.2f} | {total['Q']:.2f} "
                     f"({share:.1f} %) |")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("netlist", help="Magic's netlist of tia_core with wire resistance")
    args = ap.parse_args(argv)
    print("\n".join(table(args.netlist)))


if __name__ == "__main__":
    try:
        main()
    except (DeckError, OSError) as err:
        print(f"wires: {err}", flush=True)
        sys.exit(2)
