"""Reading SPICE subcircuits and flattening them as the extraction names their nets."""

SUPPLIES = {"0", "vdd", "vss", "gnd"}
PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim"}


class DeckError(Exception):
    pass


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise DeckError(f"a continuation line opens the netlist: {raw!r}")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in the netlist, by lower-case name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:]], [])
        elif key == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def terminals(words):
    """(node positions, model) of one element line."""
    kind = words[0][0].lower()
    if kind == "x":
        last = max(i for i, w in enumerate(words) if "=" not in w)
        return list(range(1, last)), words[last].lower()
    if kind in "rcl":
        return [1, 2], kind
    if kind == "m":
        return [1, 2, 3, 4], words[5].lower()
    raise DeckError(f"element {words[0]} of a kind this flattening does not take")


def flatten(cells, name, prefix="", mapping=None):
    """Element lines of subcircuit `name` with every subcircuit of the netlist expanded; inner nets are
    named as the extraction names them (instance x1's net n becomes x1_n)."""
    ports, body = cells[name]
    if any("=" in p for p in ports):
        raise DeckError(f"subcircuit {name} has parameters, which this flattening does not take")
    mapping = mapping or {p: p for p in ports}
    out = []
    for line in body:
        words = line.split()
        positions, model = terminals(words)
        nets = [mapping.get(words[i].lower(), words[i].lower() if words[i] == "0" or not prefix
                            else f"{prefix}{words[i].lower()}") for i in positions]
        instance = f"{prefix}{words[0].lower()}"
        if words[0][0].lower() == "x" and model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(nets):
                raise DeckError(f"{words[0]} gives {len(nets)} nodes to {model}, which has {len(inner_ports)}")
            out += flatten(cells, model, instance + "_", dict(zip(inner_ports, nets)))
            continue
        for i, net in zip(positions, nets):
            words[i] = net
        words[0] = f"{words[0][0]}_{instance}"
        out.append(words)
    return out
