"""Block runs and model runs of the model benches, from the decks, header and netlist that signoff gives."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(1, os.path.join(ROOT, "benches"))
import ngspice  # noqa: E402
from netlist import DeckError  # noqa: E402
from records import MeasureError, read_wrdata  # noqa: E402
import model  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = ([-+0-9.eE]+|nan|inf)\s*$")

# lo_mc's record: two LO periods from the second lo0 pulse at a 4 ps max step, under lo_mc's own
# trapezoidal options, which come with its circuit
LO_RUN = """.control
tran 0.5p 4.1n 1.2n 4p
linearize v(lo0) v(lo90) v(lo180) v(lo270)
set wr_singlescale
set wr_vecnames
wrdata lo.dat v(lo0) v(lo90) v(lo180) v(lo270)
.endc
.end
"""

# self-test noise gain against frequency, from the opened copy of the offset deck
TST_RESPONSE = """alter vgp dc=0
alter vgp acmag=1
ac dec 20 100k 1g
let tst_gain = v(o2p) - v(o2n)
set wr_singlescale
set wr_vecnames
wrdata tst_gain.dat tst_gain
"""

SWITCH_ON_V = 0.7        # VCM plus a switch threshold: the level through which the LO widths are taken


class Corner:
    """The run folder, header and netlist of one corner or sample."""

    def __init__(self):
        self.folder, self.header, self.netlist = ngspice.signoff_env()

    def place(self, name):
        path = os.path.join(self.folder, name)
        os.makedirs(path, exist_ok=True)
        return path

    def simulate(self, name, title, body):
        """Run one deck in its own folder; the figures it printed, or DeckError when ngspice failed."""
        try:
            text = ngspice.run(self.place(name), title, body, self.header, self.netlist)
        except DeckError as err:
            raise DeckError(f"{name}: {err}") from err
        return figures(text)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def deck_parts(path):
    """Title line and body of a plain deck."""
    with open(os.path.join(ROOT, path)) as fh:
        title, _, body = fh.read().partition("\n")
    return title, body


def replaced(body, old, new, path):
    if body.count(old) != 1:
        raise DeckError(f"{path} holds '{old}' {body.count(old)} times; the derived run needs it once")
    return body.replace(old, new)


def path_run(corner):
    """I and Q switch-and-TIA paths (.ac) and the bias nodes."""
    title, body = deck_parts("benches/path_response.sp")
    printed = corner.simulate("path", title, body)
    folder = os.path.join(corner.folder, "path")
    paths = {side: model.path_figures(read_wrdata(os.path.join(folder, f"path_{side}.dat"), min_rows=10))
             for side in ("i", "q")}
    return paths, printed


def lo_run(corner):
    """lo_gen into the mixer, lo_mc's circuit and device order, run for two LO periods."""
    title, body = deck_parts("benches/lo_mc.sp")
    circuit = body[:body.index(".control")]
    corner.simulate("lo", title, circuit + LO_RUN)
    rec = read_wrdata(os.path.join(corner.folder, "lo", "lo.dat"))
    return model.lo_timing(rec, SWITCH_ON_V)


def offset_run(corner):
    """Offsets and self-test noise gain as tia_offset takes them, and the self-test response's pole."""
    title, body = deck_parts("benches/tia_offset.sp")
    folder = corner.place("offset")
    deck = os.path.join(folder, "offset.sp")
    with open(deck, "w") as fh:
        fh.write(f"{title}\n" + replaced(body, ".endc", TST_RESPONSE + ".endc", "benches/tia_offset.sp"))
    env = dict(os.environ, SIGNOFF_DIR=folder)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "opened.py"), deck, "--gate", "xi_inp"],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    if done.returncode:
        raise DeckError(f"offset: {done.stdout.strip() or done.stderr.strip()}")
    printed = figures(done.stdout)
    for name in ("vos_mv", "vos_q_mv", "noise_gain"):
        if name not in printed:
            raise DeckError(f"offset: the run printed no {name}")
    rec = read_wrdata(os.path.join(folder, "tst_gain.dat"), min_rows=10)
    printed["tst_pole_hz"] = model.pole_frequency(rec.scale, abs(rec.get("tst_gain")))
    return printed


def noise_run(corner):
    title, body = deck_parts("benches/noise.sp")
    printed = corner.simulate("noise", title, body)
    if "nf_db" not in printed:
        raise DeckError("noise: the run printed no nf_db")
    return printed


def run_model(corner, name, parameters, envelope, step_ns):
    """rx_model in Icarus, driven by `envelope` (complex available volts, one sample a step); its record."""
    folder = corner.place(name)
    with open(os.path.join(folder, "rx_params.svh"), "w") as fh:
        for key, value in parameters.items():
            fh.write(f"    .{key}({value}),\n" if isinstance(value, int) else f"    .{key}({value:.9e}),\n")
    stimulus = os.path.join(folder, "stimulus.txt")
    with open(stimulus, "w") as fh:
        for v in envelope:
            fh.write(f"{v.real:.9e} {v.imag:.9e}\n")
    binary = os.path.join(folder, "rx_drive.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-I", folder, f"-Prx_drive.STEP_NS={step_ns}", "-o", binary,
                            os.path.join(ROOT, "model", "rx_drive.sv"), os.path.join(ROOT, "model", "rx.sv")],
                           capture_output=True, text=True)
    if build.returncode:
        raise DeckError(f"{name}: iverilog failed: {(build.stdout + build.stderr).strip()}")
    record = os.path.join(folder, "record.txt")
    done = subprocess.run(["vvp", "-n", binary, f"+stimulus={stimulus}", f"+record={record}"],
                          capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "run.log"), "w") as fh:
        fh.write(done.stdout + done.stderr)
    if done.returncode or f"samples = {len(envelope)}" not in done.stdout:
        raise DeckError(f"{name}: the model run failed or stopped early; see {folder}/run.log")
    return model.read_drive(record)


def guard(main):
    try:
        main()
    except (DeckError, MeasureError, OSError) as err:
        print(f"model bench error: {err}", flush=True)
        sys.exit(2)
