"""One batch run of ngspice on a deck that signoff's header and netlist complete."""

import os
import re
import subprocess

from netlist import DeckError

FAILED = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|timestep too small|aborted|interrupted due to error|"
                    r"no such command|cannot alter|unable to open|undefined parameter|too (few|many) parameters|"
                    r"time reversal", re.I)


def signoff_env():
    """The run folder, header and netlist that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    values = [os.environ.get(name) for name in names]
    if not all(values):
        raise DeckError(f"{', '.join(names)} must be set (run it as a signoff command bench)")
    return values


def run(folder, title, body, header, netlist, includes=()):
    """Write run.sp in folder (title, the header's text, the netlist and includes, then body), run it, and
    return the log's text; DeckError when ngspice exits non-zero or the log shows a failure."""
    with open(header) as fh:
        header_text = fh.read()
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as fh:
        fh.write(f"{title}\n{header_text}.include {netlist}\n")
        fh.writelines(f".include {path}\n" for path in includes)
        fh.write(body)
    log = os.path.join(folder, "run.log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with open(log) as fh:
        text = fh.read()
    bad = [line.strip() for line in text.splitlines() if FAILED.search(line)]
    if done.returncode or bad:
        raise DeckError(f"ngspice failed (exit {done.returncode}): {bad[0] if bad else 'no error line'}; see {log}")
    return text
