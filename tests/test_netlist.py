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

