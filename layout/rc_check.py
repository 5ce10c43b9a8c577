"""Writes doc/rc_check.md from the runs of make rc-check: the receiver's rows with tia_core's capacitance-only
netlist against Magic's netlist with wire resistance, and the wiring in series with the core's resistors.
Exits 1 when a gap is a layout fault: above 0.2 dB of gain or 1 dB of S11."""

import argparse
import csv
import datetime
import os
import subprocess
import sys
import textwrap

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wires  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# row, what it is, unit, the gap that is a layout fault, and the worst of a corner's values (the margins
# have one value for each of three loadings)
ROWS = [
    ("conv_gain", "conversion gain", "dB", 0.2, min),
    ("s11", "S11", "dB", 1.0, max),
    ("noise_figure", "DSB noise figure (estimate)", "dB", None, max),
    ("tia_pm_dm", "TIA differential loop phase margin, worst loading", "deg", None, min),
    ("tia_pm_cm", "TIA common-mode loop phase margin, worst loading", "deg", None, min),
]


class CheckError(Exception):
    pass


def values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise CheckError(f"{path} is missing: the run did not finish")
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                found.setdefault((record["row"], record["where"].split()[0].rstrip(",")), []).append(float(record["value"]))
            except ValueError as error:
                raise CheckError(f"{path}: row {record['row']} has no number ({record['value']!r})") from error
    return found


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("netlist", help="Magic's netlist of tia_core with wire resistance")
    ap.add_argument("c_run", help="folder of the run with the capacitance-only netlist")
    ap.add_argument("rc_run", help="folder of the run with the rc netlist")
    ap.add_argument("--corners", default="tt,slow,fast")
    ap.add_argument("--command", action="append", default=[], help="a command of the run, for the record")
    args = ap.parse_args(argv)
    corners = args.corners.split(",")
    c, rc = values(args.c_run), values(args.rc_run)
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    ended = [datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(run, "spec", "values.csv")),
                                             datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
             for run in (args.c_run, args.rc_run)]

    faults, table = [], ["| row | corner | capacitance only | with wire resistance | difference |",
                         "|---|---|---|---|---|"]
    for row, about, unit, bound, worst in ROWS:
        for corner in corners:
            if (row, corner) not in c or (row, corner) not in rc:
                raise CheckError(f"row {row} at {corner} is missing from a run")
            a, b = worst(c[(row, corner)]), worst(rc[(row, corner)])
            table.append(f"| {about} | {corner} | {a:.2f} {unit} | {b:.2f} {unit} | {b - a:+.2f} {unit} |")
            if bound is not None and abs(b - a) > bound:
                faults.append(f"{about} at {corner} moves {b - a:+.2f} {unit} (more than {bound} {unit})")

    text = [
        "The sign-off simulates tia_core as Magic extracts it with capacitance only, reduced to the "
        "schematic's unit devices by layout/reduce.py. This check extracts the core once more with wire "
        "resistance and simulates Magic's netlist as it is, finger by finger and with every wire piece, "
        "because the reduction merges the fingers of one net. Every other block is its schematic in both "
        "runs. A gap above 0.2 dB of gain or 1 dB of S11 is a layout fault.",
        "For tia_loop, benches/opened.py opens each output in the rc netlist as in the other: the output "
        "stage and R_Z, whose pieces of the output net become the one node outip_ota, against the feedback "
        "network, the port and the wire pieces between them. The wiring between the output stage's drains "
        "and R_Z is therefore left out of the loop runs alone.",
    ]
    out = ["# Wire resistance check of tia_core", ""]
    for paragraph in text:
        out += textwrap.wrap(paragraph, 110) + [""]
    out += ["## Run", ""]
    out += textwrap.wrap(f"Commit {commit}, ngspice with the kit's models, corners {', '.join(corners)}; the "
                         f"runs ended {ended[0]} (capacitance only) and {ended[1]} (wire resistance). "
                         "Commands:", 110) + [""]
    out += ["    " + command for command in args.command] + [""]
    out += ["## Receiver rows", ""] + table + [""]
    out += ["## Wiring in series with the core's resistors and the tst gate", ""]
    out += textwrap.wrap(
        "Resistance between the named terminals in Magic's network of each net, each set of terminals joined "
        "as one node (layout/wires.py). Magic also counts the contact row of each resistor head as wiring, "
        "at 15 ohm a contact: about 0.5 ohm a head of R_B, 2.5 ohm of R_Z and 3 ohm of an R_F piece, which "
        "the kit's rppd model already holds in its head resistance. The tst gate is its NMOS and PMOS in "
        "parallel, about 58 ohm at tt with both ends at 0.3 V.", 110) + [""]
    out += wires.table(args.netlist) + [""]
    if faults:
        out += ["## Layout faults", ""] + [f"- {fault}" for fault in faults] + [""]
    print("\n".join(out))
    return 1 if faults else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CheckError, wires.DeckError, OSError, subprocess.CalledProcessError) as err:
        print(f"rc_check: {err}", file=sys.stderr)
        sys.exit(2)
