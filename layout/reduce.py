"""Reduces Magic's netlist of tia_core for simulation: fingers back into the schematic's unit
devices, floating metal and coupling under 1 fF left out."""

import argparse
import collections
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from netlist import DeckError, flatten, logical_lines, subcircuits, terminals  # noqa: E402

UNIT = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
AREAS = ("ad", "as", "pd", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SMALLEST = 1e-15


def parse(argv):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("extracted", help="Magic's flat netlist of tia_core (signoff extract)")
    ap.add_argument("schematic", help="the schematic that includes its subcircuits (cells/tia_core.sp)")
    ap.add_argument("out", help="the merged netlist to write")
    return ap.parse_args(argv)


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([pnum]?)", text)
    if not match:
        raise DeckError(f"{text!r} is not a size")
    return float(match[1]) * UNIT[match[2]]


def params(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def signature(nodes, model, values):
    """Parallel devices share it: model, length, gate, bulk, and drain and source in either order."""
    drain, gate, source, bulk = nodes
    return model, round(number(values["l"]) * 1e9), gate, bulk, frozenset((drain, source))


def schematic_units(path):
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
    units = collections.defaultdict(list)
    for words in flatten(subcircuits(text), "tia_core"):
        positions, model = terminals(words)
        if model.startswith("sg13_"):
            values = params(words)
            nodes = [words[i] for i in positions]
            units[signature(nodes, model, values)].append((nodes, values))
    return units


def merge(extracted_lines, units):
    """The netlist with each group of parallel fingers written as the schematic's units of that group,
    or as one device where the schematic has no such group (dummies); sizes and junction areas add."""
    groups, order, out = collections.defaultdict(list), [], []
    for line in extracted_lines:
        words = line.split()
        if words[0][0].lower() == "x":
            positions, model = terminals(words)
            if model.startswith("sg13_"):
                nodes = [words[i] for i in positions]
                key = signature(nodes, model, params(words))
                if key not in groups:
                    order.append(key)
                groups[key].append((nodes, params(words)))
                continue
        out.append(line)
    count = 0
    for key in order:
        fingers = groups[key]
        model, gate, bulk = key[0], key[2], key[3]
        width = sum(number(v["w"]) for _, v in fingers)
        total = {a: 0.0 for a in AREAS}
        drain = fingers[0][0][0]
        for nodes, values in fingers:
            swapped = nodes[0] != drain
            for a in AREAS:
                total[a] += number(values.get(SWAP[a] if swapped else a, "0"))
        planned = units.get(key)
        if planned:
            planned_width = sum(number(v["w"]) for _, v in planned)
            if abs(planned_width - width) > 0.01 * planned_width:
                raise DeckError(f"{model} on gate {gate}: {width * 1e6:.3g} um drawn against {planned_width * 1e6:.3g} um "
                                "in the schematic")
            shares = [(nodes, number(v["w"]), v.get("ng", "1")) for nodes, v in planned]
        else:
            shares = [((drain, gate, next(iter(key[4] - {drain}), drain), bulk), width, str(len(fingers)))]
        for nodes, w, ng in shares:
            part = w / width
            flip = nodes[0] != drain
            sizes = {a: total[SWAP[a] if flip else a] * part for a in AREAS}
            junctions = " ".join(f"{a}={sizes[a] * 1e12:.6g}p" if a[0] == "a" else f"{a}={sizes[a] * 1e6:.6g}u"
                                 for a in AREAS)
            out.append(f"X_u{count} {' '.join(nodes)} {model} w={w * 1e6:.6g}u l={key[1] / 1000:.6g}u ng={ng} {junctions}")
            count += 1
    return out


def prune(lines):
    """Lines without the capacitors under SMALLEST and without metal that no device touches (Magic's
    floating pieces, which only capacitors reach and which leave the operating point to gmin stepping).
    Returns the lines and the capacitance kept and dropped."""
    touched = set()
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "x" or (words[0][0].lower() == "r" and not words[0].lower().startswith("rfloat")):
            touched.update(words[i] for i in terminals(words)[0])
    kept, dropped, out = 0.0, 0.0, []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "r" and words[0].lower().startswith("rfloat"):
            continue
        if kind == "c":
            value = number(words[3])
            nets = words[1:3]
            if value < SMALLEST or any(n not in touched and n != "0" for n in nets):
                dropped += value
                continue
            kept += value
        out.append(line)
    return out, kept, dropped


def main(argv=None):
    args = parse(argv)
    units = schematic_units(args.schematic)
    with open(args.extracted) as fh:
        text = fh.read()
    lines = logical_lines(text)
    start = next((i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt tia_core ")), None)
    end = next((i for i, ln in enumerate(lines) if start is not None and i > start and ln.lower().startswith(".ends")), None)
    if start is None or end is None:
        raise DeckError(f"{args.extracted} holds no whole subcircuit tia_core")
    body, kept, dropped = prune(merge(lines[start + 1:end], units))
    print(f"reduce: {kept * 1e15:.0f} fF of wiring kept, {dropped * 1e15:.0f} fF left out")
    with open(args.out, "w") as fh:
        fh.write("* tia_core, extracted by Magic and reduced by layout/reduce.py\n")
        fh.write("\n".join([lines[start], *body, lines[end]]) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (DeckError, OSError) as err:
        print(f"reduce: {err}", flush=True)
        sys.exit(2)
