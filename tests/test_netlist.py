"""benches/netlist.py and benches/opened.py on small netlists with known answers."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from netlist import DeckError, flatten, subcircuits  # noqa: E402
from opened import opened_core  # noqa: E402

SCHEMATIC = """
.subckt ota inp inn op vdd vss
XM5 op x1 vss vss sg13_lv_nmos w=10u l=0.3u ng=2
XM1 x1 inp ts ts sg13_lv_pmos w=20u l=0.2u ng=4
XM2 x2 inn ts ts sg13_lv_pmos w=20u l=0.2u ng=4
.ends ota
.subckt tia_core bbp outip vdd vss
Xo inp inn outip vdd vss ota
XRF inn outip vss rppd w=3u l=19u
XRB bbp inp vss rppd w=10u l=2u
XRS1 outip mid vss rppd w=1u l=77u
XRS2 mid ocm vss rppd w=1u l=77u
.ends tia_core
"""


def flat_lines(text):
    return [" ".join(w) for w in flatten(subcircuits(text), "tia_core")]


def test_flatten_names_inner_nets_as_the_extraction():
    lines = flat_lines(SCHEMATIC)
    assert "X_xo_xm5 outip xo_x1 vss vss sg13_lv_nmos w=10u l=0.3u ng=2" in lines
    assert any(line.startswith("X_xo_xm1 xo_x1 inp xo_ts xo_ts ") for line in lines)


def test_flatten_refuses_a_wrong_node_count():
    with pytest.raises(DeckError, match="gives 4 nodes"):
        flatten(subcircuits(SCHEMATIC.replace("Xo inp inn outip vdd vss ota", "Xo inp inn outip vdd ota")),
                "tia_core")


def core(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()[1:-1]}


def test_output_opened_between_the_ota_and_the_whole_feedback_network():
    # the I TIA's nets carry the prefix xi_ in the core; the sense resistor runs in two segments
    text = SCHEMATIC.replace("Xo inp inn outip", "Xo xi_inp xi_inn outip").replace("XRF inn", "XRF xi_inn")
    text = text.replace("XRB bbp inp", "XRB bbp xi_inp").replace("mid ocm", "mid xi_ocm")
    devices = core(opened_core(text, ["outip"], []))
    assert devices["X_xo_xm5"][0] == "outip_ota"
    assert devices["X_xrf"][1] == "outip"
    assert devices["X_xrs1"][0] == "outip"
    assert opened_core(text, ["outip"], []).splitlines()[0].endswith("outip_ota")


def test_gate_opened_at_the_pair_alone():
    devices = core(opened_core(SCHEMATIC, [], ["inp"]))
    assert devices["X_xo_xm1"][1] == "inp_ota"
    assert devices["X_xrb"][1] == "inp"
    with pytest.raises(DeckError, match="no transistor"):
        opened_core(SCHEMATIC, [], ["bbp"])


# Magic's netlist with wire resistance: flat, each net in pieces NET__* joined by wire resistors, supplies too
WIRED = """
.subckt tia_core bbp outip vdd vss
X1 outip__t0 xi_x1 vss__t1 vss__t1 sg13_lv_nmos w=5u l=0.3u
X2 outip__t1 xi_x1 vss__t2 vss__t2 sg13_lv_nmos w=5u l=0.3u
X3 xi_x1 xi_inp__t0 xi_ts xi_ts sg13_lv_pmos w=5u l=0.2u
X4 xi_x2 xi_inp__t1 xi_ts xi_ts sg13_lv_pmos w=5u l=0.2u
X5 xi_inn outip__t2 vss__t0 rppd w=3u l=19u
X6 bbp xi_inp__t2 vss__t0 rppd w=10u l=2u
Rw0 outip outip__t2 0.3
Rw1 outip outip__t0 0.5
Rw2 outip__t0 outip__t1 0.2
Rw3 xi_inp xi_inp__t0 1.0
Rw4 xi_inp xi_inp__t1 1.0
Rw5 xi_inp xi_inp__t2 0.1
Rw6 vss vss__t0 0.1
Rw7 vss__t0 vss__t1 0.1
Rw8 vss__t1 vss__t2 0.1
C0 outip__t1 vss__t2 2f
.ends tia_core
"""


def test_output_opened_in_a_netlist_with_wire_resistance():
    devices = core(opened_core(WIRED, ["outip"], []))
    assert devices["X_x1"][0] == devices["X_x2"][0] == "outip_ota"
    assert devices["X_x5"][1] == "outip__t2"
    assert devices["R_rw0"] == ["outip", "outip__t2", "0.3"]
    assert devices["C_c0"][0] == "outip_ota"


def test_gate_opened_on_every_piece_of_the_net():
    devices = core(opened_core(WIRED, [], ["xi_inp"]))
    assert devices["X_x3"][1] == devices["X_x4"][1] == "xi_inp_ota"
    assert devices["X_x6"][1] == "xi_inp__t2"
    with pytest.raises(DeckError, match="no node named"):
        opened_core(WIRED, [], ["xi_inq"])

