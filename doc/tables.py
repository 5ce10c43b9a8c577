"""Write the datasheet's electrical table from a sign-off run's records.

Reads spec/values.csv and report.json that `signoff run` left for signoff/humiq.toml and
signoff/tia_core.toml, the rows and limits of both configurations, and rewrites the part of
doc/datasheet.md between the two marker lines. The run is named by --run and printed above the table.
"""

import argparse
import csv
import glob
import json
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "<!-- electrical table: written by doc/tables.py from a sign-off run; not edited by hand -->"
END = "<!-- end of electrical table -->"
CORNERS = ("tt", "slow", "cold", "fast")

# basis of each bench's figures, beside what a bench's text shows
MODEL_BENCHES = {"model": "model against transistors", "model_evm": "model"}
LOGIC_BENCHES = {"seq_tb": "RTL (Icarus)", "seq_flow": "routed netlist (OpenROAD)"}


class TableError(Exception):
    pass


def load_config(path):
    """Rows, benches and goals of a configuration with its includes."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    merged = {"spec": [], "bench": [], "goal": []}
    if "include" in config:
        included = load_config(os.path.join(ROOT, config["include"]))
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def basis(bench, kind, spec_dir):
    """Whether a bench's figure is schematic, extracted or model, from the cells its runs simulated."""
    if bench["name"] in MODEL_BENCHES:
        return MODEL_BENCHES[bench["name"]]
    if bench["name"] in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench["name"]]
    if kind == "analog":
        return "extracted"
    runs = sorted(glob.glob(os.path.join(spec_dir, bench["name"], "*", "cells.spice")))
    if not runs:
        raise TableError(f"no run of bench {bench['name']} under {spec_dir}")
    with open(runs[0]) as handle:
        cells = handle.read()
    return "schematic, tia_core extracted" if "tia_core, extracted" in cells else "schematic"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts)
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    if row.get("unit"):
        text = f"{text} {row['unit']}"
    return text + (" (stretch)" if row.get("stretch") else "")


def fmt(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def read_values(path):
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing: run `signoff run` on the configuration first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) < {"row", "where", "value", "unit"}:
        raise TableError(f"{path} has no records in the columns row, where, value, unit")
    values = {}
    for record in rows:
        try:
            value = float(record["value"])
        except ValueError as error:
            raise TableError(f"{path}: row {record['row']} has no number ({record['value']!r})") from error
        values.setdefault(record["row"], []).append((record["where"], value))
    return values


def worst(row, found):
    """The (where, value) that is worst against the row's bound."""
    if "max" in row and "min" in row:
        centre = 0.5 * (row["max"] + row["min"])
        return max(found, key=lambda item: abs(item[1] - centre))
    if "max" in row:
        return max(found, key=lambda item: item[1])
    return min(found, key=lambda item: item[1])


def status(row, value):
    met = row.get("min", value) <= value <= row.get("max", value)
    if met:
        return "met"
    return "missed (stretch, gates nothing)" if row.get("stretch") else "missed"


def typical(found):
    for where, value in found:
        if where == "tt":
            return fmt(value)
    return ""


def table_lines(configs, build):
    lines = ["| row | parameter | limit | typical (tt) | worst | where | basis | status |",
             "|---|---|---|---|---|---|---|---|"]
    for name, path, kind in configs:
        config = load_config(path)
        benches = {bench["name"]: bench for bench in config["bench"]}
        spec_dir = os.path.join(build, name, "spec")
        values = read_values(os.path.join(spec_dir, "values.csv"))
        for row in config["spec"]:
            bench = benches.get(row["figure"].split(".")[0])
            if bench is None:
                raise TableError(f"row {row['name']}: no bench for figure {row['figure']}")
            unit = (" " + row["unit"]) if row.get("unit") else ""
            found = values.get(row["name"])
            if not found:
                lines.append(f"| {row['name']} | {row['about']} | {limit_text(row)} | | | | | not measured |")
                continue
            where, value = worst(row, found)
            lines.append(f"| {row['name']} | {row['about']} | {limit_text(row)} | {typical(found)} | "
                         f"{fmt(value)}{unit} | {where} | {basis(bench, kind, spec_dir)} | "
                         f"{status(row, value)} |")
        report_path = os.path.join(build, name, "report.json")
        if config["goal"]:
            with open(report_path) as handle:
                figures = json.load(handle)["figures"]
            for goal in config["goal"]:
                value = figures.get(goal["figure"])
                if value is None:
                    raise TableError(f"{report_path} has no figure {goal['figure']}")
                lines.append(f"| {goal['figure']} | worst corner plus three sigma of LO and path mismatch | "
                             f"{limit_text(goal)} | | {fmt(value)} | goal | schematic, tia_core extracted | "
                             f"{status(goal, value)} |")
    return lines


def rewrite(datasheet, lines, run):
    with open(datasheet) as handle:
        text = handle.read()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise TableError(f"{datasheet} has no marker lines for the electrical table")
    block = "\n".join([BEGIN, "", f"Run: {run}.", ""] + lines + ["", END])
    with open(datasheet, "w") as handle:
        handle.write(pattern.sub(lambda _: block, text))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", default=os.path.join(ROOT, "build", "signoff"),
                    help="folder holding the configurations' sign-off output")
    ap.add_argument("--run", required=True, help="the run that made the records, as the table names it")
    ap.add_argument("--datasheet", default=os.path.join(ROOT, "doc", "datasheet.md"))
    args = ap.parse_args(argv)
    configs = [("humiq", os.path.join(ROOT, "signoff", "humiq.toml"), "models"),
               ("tia_core", os.path.join(ROOT, "signoff", "tia_core.toml"), "analog")]
    try:
        rewrite(args.datasheet, table_lines(configs, args.build), args.run)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
