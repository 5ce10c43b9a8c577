"""Runs a deck whose sequencer is Verilog in d_cosim: Icarus compiles it into the run folder, where the deck
runs with the header and the netlist that signoff gives."""

import argparse
import os
import re
import subprocess
import sys


class CosimError(Exception):
    pass


def parse(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("deck", help="a plain deck whose d_cosim model reads TOP.vvp from its own folder")
    ap.add_argument("--top", required=True, help="top module of the Verilog; it is compiled to TOP.vvp")
    ap.add_argument("sources", nargs="+", help="Verilog and SystemVerilog files, the one with the timescale first")
    return ap.parse_args(argv)


def run(command, folder, log):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with open(log) as fh:
        return done.returncode, fh.read()


def main(argv=None):
    args = parse(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise CosimError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it as a signoff command bench)")

    sources = [os.path.abspath(path) for path in args.sources]
    for path in sources:
        if not os.path.isfile(path):
            raise CosimError(f"no Verilog file {path}")
    code, text = run(["iverilog", "-g2012", "-s", args.top, "-o", f"{args.top}.vvp", *sources], folder,
                     os.path.join(folder, "iverilog.log"))
    if code:
        raise CosimError(f"iverilog failed (exit {code}): {text.strip().splitlines()[-1] if text.strip() else ''}")

    with open(header) as fh:
        header_text = fh.read()
    with open(args.deck) as fh:
        title, _, body = fh.read().partition("\n")
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as fh:
        fh.write(f"{title}\n{header_text}.include {netlist}\n{body}")
    code, text = run(["ngspice", "-b", deck], folder, os.path.join(folder, "run.log"))
    bad = [ln for ln in text.splitlines()
           if re.search(r"^\s*(error|fatal)\b|error:|timestep too small|aborted|time reversal", ln, re.I)]
    if code or bad:
        raise CosimError(f"ngspice failed (exit {code}): {bad[0] if bad else 'see run.log'}; see {folder}/run.log")


if __name__ == "__main__":
    try:
        main()
    except (CosimError, OSError) as err:
        print(f"cosim: {err}", flush=True)
        sys.exit(2)
