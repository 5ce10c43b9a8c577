"""Runs a deck whose sequencer is Verilog in d_cosim: Icarus compiles it into the run folder, where the deck
runs with the header and the netlist that signoff gives."""

import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngspice  # noqa: E402
from netlist import DeckError  # noqa: E402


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
    folder, header, netlist = ngspice.signoff_env()

    sources = [os.path.abspath(path) for path in args.sources]
    for path in sources:
        if not os.path.isfile(path):
            raise CosimError(f"no Verilog file {path}")
    code, text = run(["iverilog", "-g2012", "-s", args.top, "-o", f"{args.top}.vvp", *sources], folder,
                     os.path.join(folder, "iverilog.log"))
    if code:
        raise CosimError(f"iverilog failed (exit {code}): {text.strip().splitlines()[-1] if text.strip() else ''}")

    with open(args.deck) as fh:
        title, _, body = fh.read().partition("\n")
    ngspice.run(folder, title, body, header, netlist)


if __name__ == "__main__":
    try:
        main()
    except (CosimError, DeckError, OSError) as err:
        print(f"cosim: {err}", flush=True)
        sys.exit(2)
