"""Reduces Magic's netlist of a drawn cell for simulation: fingers back into the schematic's unit
devices, and nodes that only capacitors reach eliminated exactly (star-mesh)."""

import argparse
import collections
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from netlist import DeckError, flatten, logical_lines, subcircuits, terminals  # noqa: E402

UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
AREAS = ("ad", "as", "pd", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MODELS = {**{m: (4, {"w", "l", "ng", "pre_layout", *AREAS}) for m in MOS},
          **{r: (3, {"w", "l", "b"}) for r in ("rppd", "rsil", "rhigh")},
          "cap_cmim": (2, {"w", "l"})}
FINGER_TOLERANCE = 0.01
LOST_LIMIT = 0.01

# mesh capacitors under this are left out and counted as lost
SMALLEST_MESH = 1e-18


def parse(argv):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("extracted", help="Magic's flat netlist of the cell (signoff extract)")
    ap.add_argument("schematic", help="the cell's schematic, which includes its subcircuits")
    ap.add_argument("out", help="the reduced netlist to write")
    ap.add_argument("--cell", default="tia_core", help="the subcircuit to reduce (default tia_core)")
    return ap.parse_args(argv)


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)", text)
    if not match:
        raise DeckError(f"{text!r} is not a number")
    return float(match[1]) * UNIT[match[2]]


def sizes(words, allowed):
    values = {}
    for word in words:
        key, _, text = word.partition("=")
        if key.lower() not in allowed:
            raise DeckError(f"unknown parameter {key!r}")
        values[key.lower()] = number(text)
    if "w" not in values or "l" not in values:
        raise DeckError("no w or l")
    return values


def signature(nodes, model, values):
    """Parallel devices share it: model, length, gate, bulk, and drain and source in either order."""
    drain, gate, source, bulk = nodes
    return model, round(values["l"] * 1e9), gate, bulk, frozenset((drain, source))


def describe(key):
    model, length, gate, bulk, pair = key
    return f"{model} l={length / 1000:g}u on gate {gate}, bulk {bulk}, between {' and '.join(sorted(pair))}"


def device(words):
    positions, model = terminals(words)
    if model not in MODELS:
        raise DeckError(f"unknown model {model!r}")
    count, allowed = MODELS[model]
    nodes = [words[i].lower() for i in positions]
    if len(nodes) != count or any("=" in n for n in nodes):
        raise DeckError(f"{model} takes {count} nodes")
    values = sizes(words[positions[-1] + 2:], allowed)
    if model in MOS:
        ng = values.setdefault("ng", 1.0)
        if ng < 1 or ng != int(ng):
            raise DeckError(f"ng={ng:g} is no finger count")
    return nodes, model, values


def quoted(line, read):
    try:
        return read(line.split())
    except DeckError as err:
        raise DeckError(f"{err} in {line!r}") from None


def schematic_units(path, cell):
    with open(path) as fh:
        text = fh.read()
    folder = os.path.dirname(path)
    for name in re.findall(r"(?im)^\.include\s+(\S+)", text):
        candidates = [name, os.path.join(folder, os.path.basename(name))]
        found = next((c for c in candidates if os.path.isfile(c)), None)
        if found is None:
            raise DeckError(f"{path} includes {name}, which is not there")
        with open(found) as fh:
            text += "\n" + fh.read()
    cells = subcircuits(text)
    if cell not in cells:
        raise DeckError(f"{path} holds no subcircuit {cell}")
    units = collections.defaultdict(list)
    for words in flatten(cells, cell):
        if terminals(words)[1] in MOS:
            nodes, model, values = quoted(" ".join(words), device)
            units[signature(nodes, model, values)].append((nodes, values))
    return units


def read_body(lines):
    """The cell's lines sorted into transistors, other devices and resistors kept as written, Magic's
    capacitors, and the ties that give floating metal a DC path (Rfloat, 1e15 ohm to ground)."""
    mos, kept, capacitors, ties = [], [], [], []
    for line in lines:
        kind = line[0].lower()
        if kind == "x":
            nodes, model, values = quoted(line, device)
            if model in MOS:
                mos.append((nodes, model, values))
            else:
                kept.append((line, nodes))
        elif kind in "cr":
            nodes, value = quoted(line, two_ended)
            if kind == "c":
                capacitors.append((*nodes, value))
            elif line.lower().startswith("rfloat") and nodes[1] == "0":
                ties.append((line, nodes[0]))
            else:
                kept.append((line, nodes))
        else:
            raise DeckError(f"unknown element in {line!r}")
    return mos, kept, capacitors, ties


def two_ended(words):
    if len(words) != 4:
        raise DeckError("not two nodes and a value")
    nodes, value = [w.lower() for w in words[1:3]], number(words[3])
    if not 0 < value < math.inf:
        raise DeckError("not a positive value")
    if nodes[0] == nodes[1]:
        raise DeckError("both ends on one node")
    return nodes, value


def fingers(devices):
    return sorted(v["w"] / v["ng"] for _, v in devices for _ in range(int(v["ng"])))


def widths(fingers):
    return "/".join(sorted({f"{w * 1e6:.4g}" for w in fingers}))


def merge(mos, units):
    """Each group of parallel fingers written as the schematic's units of that group, or as one device
    where the schematic has no such group (shorted dummies); junction areas add."""
    groups = collections.defaultdict(list)
    for nodes, model, values in mos:
        groups[signature(nodes, model, values)].append((nodes, values))
    for key in units:
        if key not in groups:
            raise DeckError(f"{describe(key)}: in the schematic, not drawn")
    out, count = [], 0
    for key, drawn in groups.items():
        model, gate, bulk = key[0], key[2], key[3]
        drain = drawn[0][0][0]
        total = {a: 0.0 for a in AREAS}
        for nodes, values in drawn:
            swapped = nodes[0] != drain
            for a in AREAS:
                total[a] += values.get(SWAP[a] if swapped else a, 0.0)
        planned = units.get(key)
        if planned:
            have, want = fingers(drawn), fingers(planned)
            if len(have) != len(want) or any(abs(h - w) > FINGER_TOLERANCE * w for h, w in zip(have, want)):
                raise DeckError(f"{describe(key)}: drawn {len(have)} fingers of {widths(have)} um, "
                                f"the schematic {len(want)} fingers of {widths(want)} um")
            shares = [(nodes, v["w"], int(v["ng"])) for nodes, v in planned]
        else:
            shares = [((drain, gate, next(iter(key[4] - {drain}), drain), bulk),
                       sum(v["w"] for _, v in drawn), sum(int(v["ng"]) for _, v in drawn))]
        width = sum(w for _, w, _ in shares)
        for nodes, w, ng in shares:
            flip = nodes[0] != drain
            part = {a: total[SWAP[a] if flip else a] * w / width for a in AREAS}
            junctions = " ".join(f"{a}={part[a] * 1e12:.6g}p" if a[0] == "a" else f"{a}={part[a] * 1e6:.6g}u"
                                 for a in AREAS)
            out.append(f"X_u{count} {' '.join(nodes)} {model} w={w * 1e6:.6g}u l={key[1] / 1000:.6g}u ng={ng} {junctions}")
            count += 1
    return out


def eliminate(capacitors, survivors):
    """Magic's capacitors with every node outside `survivors` eliminated by star-mesh, one node at a time.
    Returns {(a, b): farads} between survivors, and the nodes and farads of floating pieces whose
    capacitors all end on one survivor: those carry no charge and go without an equivalent."""
    links = collections.defaultdict(lambda: collections.defaultdict(float))
    for a, b, farads in capacitors:
        links[a][b] += farads
        links[b][a] += farads
    floating = set(links) - survivors
    dangling, dangling_farads = 0, 0.0
    while floating:
        piece, todo = set(), [floating.pop()]
        while todo:
            node = todo.pop()
            piece.add(node)
            todo += [n for n in links[node] if n in floating]
            floating -= set(links[node])
        border = {n for node in piece for n in links[node]} - piece
        if len(border) < 2:
            dangling += len(piece)
            dangling_farads += sum(c for a, b, c in capacitors if a in piece or b in piece)
        while piece:
            node = min(piece, key=lambda n: len(links[n]))
            piece.remove(node)
            star = links.pop(node)
            whole = sum(star.values())
            for n in star:
                del links[n][node]
            ends = sorted(star)
            for i, a in enumerate(ends):
                for b in ends[i + 1:]:
                    mesh = star[a] * star[b] / whole
                    links[a][b] += mesh
                    links[b][a] += mesh
    pairs = {(a, b): c for a in links for b, c in links[a].items() if a < b}
    return pairs, dangling, dangling_farads


def reduce(body, ports, units):
    """The reduced lines, and the capacitance at each surviving net and in total, Magic's and written."""
    mos, kept_lines, capacitors, ties = read_body(body)
    devices = merge(mos, units)
    survivors = {"0", *ports, *(n for nodes, _, _ in mos for n in nodes)}
    survivors.update(n for _, nodes in kept_lines for n in nodes)
    magic = {(min(a, b), max(a, b)): 0.0 for a, b, _ in capacitors}
    for a, b, farads in capacitors:
        magic[min(a, b), max(a, b)] += farads
    pairs, dangling, dangling_farads = eliminate(capacitors, survivors)
    written, lost = {}, 0.0
    for pair, farads in pairs.items():
        if pair not in magic and farads < SMALLEST_MESH:
            lost += farads
        else:
            written[pair] = farads

    at_net = collections.defaultdict(lambda: [0.0, 0.0])
    for (a, b), farads in magic.items():
        for n in (a, b):
            if n in survivors:
                at_net[n][0] += farads
    for (a, b), farads in written.items():
        at_net[a][1] += farads
        at_net[b][1] += farads
    lines = [line for line, _ in kept_lines] + devices
    lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(written.items()))]
    lines += [line for line, node in ties if node in survivors]
    totals = {"magic": sum(magic.values()), "written": sum(written.values()), "lost": lost,
              "dangling": dangling, "dangling_farads": dangling_farads,
              "counts": (*count(body), *count(lines))}
    return lines, at_net, totals


def count(lines):
    """Devices, nodes and capacitors of element lines."""
    nodes, devices, capacitors = set(), 0, 0
    for line in lines:
        words = line.split()
        nodes.update(words[i].lower() for i in terminals(words)[0])
        capacitors += words[0][0].lower() == "c"
        devices += words[0][0].lower() == "x"
    return devices, len(nodes), capacitors


def report(at_net, totals):
    print(f"{'net':<24} {'Magic fF':>10} {'written fF':>10}")
    for net in sorted(at_net):
        print(f"{net:<24} {at_net[net][0] * 1e15:>10.3f} {at_net[net][1] * 1e15:>10.3f}")
    magic, written, lost = totals["magic"], totals["written"], totals["lost"]
    exact = magic - written - lost - totals["dangling_farads"]
    print(f"Magic's total {magic * 1e15:.1f} fF, written {written * 1e15:.1f} fF, lost {lost * 1e15:.3f} fF "
          f"({lost / magic * 100 if magic else 0:.3f} % of Magic's)")
    print(f"removed exactly: {exact * 1e15:.1f} fF in series through eliminated nodes, "
          f"{totals['dangling_farads'] * 1e15:.1f} fF on {totals['dangling']} floating nodes whose capacitors "
          "all end on one net (no charge path)")
    counts = totals["counts"]
    print(f"Magic's netlist {counts[0]} devices, {counts[1]} nodes, {counts[2]} capacitors; "
          f"written {counts[3]} devices, {counts[4]} nodes, {counts[5]} capacitors")


def sections(lines, cell):
    """The cell's .subckt line, its body and the cards outside it (only .global may stand there)."""
    start = next((i for i, ln in enumerate(lines) if ln.lower().split()[:2] == [".subckt", cell]), None)
    end = next((i for i, ln in enumerate(lines) if start is not None and i > start and ln.lower().startswith(".ends")),
               None)
    if start is None or end is None:
        raise DeckError(f"no whole subcircuit {cell}")
    outside = lines[:start] + lines[end + 1:]
    for line in outside:
        if line.split()[0].lower() not in (".global", ".end"):
            raise DeckError(f"a line outside subcircuit {cell}: {line!r}")
    return lines[start], lines[start + 1:end], lines[end], [ln for ln in outside if ln.lower().startswith(".global")]


def main(argv=None):
    args = parse(argv)
    if os.path.realpath(args.out) in (os.path.realpath(args.extracted), os.path.realpath(args.schematic)):
        raise DeckError(f"{args.out} would overwrite an input")
    units = schematic_units(args.schematic, args.cell)
    with open(args.extracted) as fh:
        head, body, end, cards = sections(logical_lines(fh.read()), args.cell)
    lines, at_net, totals = reduce(body, [p.lower() for p in head.split()[2:]], units)
    report(at_net, totals)
    if totals["lost"] > LOST_LIMIT * totals["magic"]:
        raise DeckError(f"{totals['lost'] * 1e15:.3f} fF of {totals['magic'] * 1e15:.1f} fF would be lost, "
                        f"more than {LOST_LIMIT * 100:g} %")

    # written beside the output and renamed, so that a failed run leaves no partial netlist
    partial = args.out + ".tmp"
    try:
        with open(partial, "w") as fh:
            fh.write(f"* {args.cell}, extracted by Magic and reduced by layout/reduce.py\n")
            fh.write("\n".join([*cards, head, *lines, end]) + "\n")
        os.replace(partial, args.out)
    finally:
        if os.path.exists(partial):
            os.remove(partial)


if __name__ == "__main__":
    try:
        main()
    except (DeckError, OSError) as err:
        print(f"reduce: {err}", file=sys.stderr, flush=True)
        sys.exit(2)
