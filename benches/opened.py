"""Runs a deck on tia_core with nets opened, as tia_core_open, from the netlist that signoff gives."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngspice  # noqa: E402
from netlist import PASSIVES, SUPPLIES, DeckError, flatten, subcircuits, terminals  # noqa: E402


def parse(argv):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("deck", help="a plain deck that instantiates tia_core_open")
    ap.add_argument("--output", action="append", default=[], metavar="NET",
                    help="an output of tia_core: its OTA side becomes port NET_ota")
    ap.add_argument("--gate", action="append", default=[], metavar="NET",
                    help="an OTA input of tia_core: the gates on it become port NET_ota, the rest port NET")
    return ap.parse_args(argv)


def base(node):
    """The net of a node: Magic names the pieces of a net that wire resistance splits NET__*."""
    return node.split("__")[0]


def passive_components(elements, cut):
    """Net -> component id over the resistors and capacitors of the kit and the wire resistors, not
    through `cut` or a supply."""
    parent = {}

    def root(n):
        while parent.setdefault(n, n) != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for words in elements:
        positions, model = terminals(words)
        if words[0][0].lower() == "r" or (words[0][0].lower() == "x" and model in PASSIVES):
            a, b = words[positions[0]], words[positions[1]]
            if cut not in (base(a), base(b)) and not {base(a), base(b)} & SUPPLIES:
                parent[root(a)] = root(b)
    return root


def open_output(elements, net, feedback_nets):
    """The OTA side of an output: every element on `net` whose other nodes do not reach the feedback
    network (the TIA's OTA inputs and sensed common mode) through resistors and capacitors. In a
    netlist with wire resistance the OTA side's pieces of `net` become one node, and the wires of
    `net` stay with the feedback side and the port."""
    root = passive_components(elements, net)
    nodes = {words[i] for words in elements for i in terminals(words)[0]}
    targets = {root(n) for n in nodes if base(n) in feedback_nets}
    moved = 0
    for words in elements:
        positions = terminals(words)[0]
        on = [i for i in positions if base(words[i]) == net]
        if not on or (words[0][0].lower() == "r" and len(on) == len(positions)):
            continue
        others = [words[i] for i in positions if base(words[i]) != net and base(words[i]) not in SUPPLIES]
        if not any(root(n) in targets for n in others):
            for i in on:
                words[i] = net + "_ota"
            moved += 1
    return moved


def open_gate(elements, net):
    """The OTA side of an OTA input: the transistors whose gate is on `net` or one of its pieces."""
    moved = 0
    for words in elements:
        positions, model = terminals(words)
        if model.startswith("sg13_") and base(words[positions[1]]) == net:
            words[positions[1]] = net + "_ota"
            moved += 1
    return moved


def opened_core(netlist, outputs, gates):
    cells = subcircuits(netlist)
    if "tia_core" not in cells:
        raise DeckError("the netlist holds no subcircuit tia_core")
    elements = flatten(cells, "tia_core")
    nodes = {words[i] for words in elements for i in terminals(words)[0]}
    for net in outputs + gates:
        if net not in nodes:
            raise DeckError(f"tia_core has no node named {net}")
    for net in outputs:
        tia = "xi_" if net in ("outip", "outin") else "xq_"
        if open_output(elements, net, [tia + "inp", tia + "inn", tia + "ocm"]) == 0:
            raise DeckError(f"nothing of tia_core drives {net}")
    for net in gates:
        if open_gate(elements, net) == 0:
            raise DeckError(f"no transistor of tia_core has its gate on {net}")
    ports = cells["tia_core"][0] + [n + "_ota" for n in outputs] + [p for n in gates for p in (n, n + "_ota")]
    lines = [".subckt tia_core_open " + " ".join(ports)] + [" ".join(w) for w in elements] + [".ends tia_core_open"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    args = parse(argv)
    folder, header, netlist = ngspice.signoff_env()
    with open(netlist) as fh:
        netlist_text = fh.read()
    with open(args.deck) as fh:
        title, _, body = fh.read().partition("\n")
    core = opened_core(netlist_text, [n.lower() for n in args.output], [n.lower() for n in args.gate])
    with open(os.path.join(folder, "opened.spice"), "w") as fh:
        fh.write(core)
    text = ngspice.run(folder, title, body, header, netlist, includes=["opened.spice"])
    for line in text.splitlines():
        if re.match(r"^\w+ = [-+0-9.eE]+$", line.strip()):
            print(line.strip())


if __name__ == "__main__":
    try:
        main()
    except (DeckError, OSError) as err:
        print(f"opened: {err}", flush=True)
        sys.exit(2)
