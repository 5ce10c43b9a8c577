"""layout/reduce.py on the small netlists of tests/cases (reduce_*), with answers worked by hand."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCHEMATIC = os.path.join(CASES, "reduce_core.sp")


def run(tmp_path, case, *extra, text=None):
    """Exit code, output and the written netlist's capacitors {(a, b): fF} (None when nothing was written)."""
    source = os.path.join(CASES, case)
    if text is not None:
        source = tmp_path / case
        source.write_text(text)
    out = tmp_path / "out.spice"
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "reduce.py"), str(source), SCHEMATIC,
                           str(out), "--cell", "core", *extra], capture_output=True, text=True, timeout=60)
    assert not list(tmp_path.glob("*.tmp"))
    if not out.exists():
        return proc.returncode, proc.stdout + proc.stderr, None
    caps = {tuple(sorted(w[1:3])): float(w[3]) * 1e15 for w in (ln.split() for ln in out.read_text().splitlines())
            if w and w[0].startswith("Cw")}
    return proc.returncode, proc.stdout + proc.stderr, (caps, out.read_text())


def case_text(case):
    with open(os.path.join(CASES, case)) as fh:
        return fh.read()


def test_one_floating_node_meshes_into_known_capacitors(tmp_path):
    # net_1: 2 fF to a, 3 fF to b, 5 fF to ground, 10 fF in all
    # a-b 2*3/10 = 0.6, a-0 2*5/10 = 1.0, b-0 3*5/10 = 1.5 fF; a-g 0.2 fF is kept as it is
    code, text, (caps, _) = run(tmp_path, "reduce_star.spice")
    assert code == 0, text
    assert caps == pytest.approx({("a", "b"): 0.6, ("0", "a"): 1.0, ("0", "b"): 1.5, ("a", "g"): 0.2})

    # net_2 hangs from a alone: its 4 fF carry no charge and go exactly, not as lost
    assert "lost 0.000 fF" in text
    assert "6.9 fF in series through eliminated nodes, 4.0 fF on 1 floating nodes" in text
    assert "Magic's total 14.2 fF, written 3.3 fF" in text


def test_a_chain_of_two_floating_nodes(tmp_path):
    # net_1 first: a 1, ground 1, net_2 2 fF (sum 4) give a-0 0.25, a-net_2 0.5, net_2-0 0.5 fF;
    # then net_2: a 0.5, ground 2.5, b 2 fF (sum 5) give a-0 0.25 more, a-b 0.2, b-0 1.0 fF
    code, text, (caps, _) = run(tmp_path, "reduce_chain.spice")
    assert code == 0, text
    assert caps == pytest.approx({("0", "a"): 0.5, ("a", "b"): 0.2, ("0", "b"): 1.0})


def test_fingers_go_back_into_the_schematic_units_with_their_areas(tmp_path):
    code, text, (_, netlist) = run(tmp_path, "reduce_star.spice")
    assert code == 0, text
    units = [ln for ln in netlist.splitlines() if "sg13_lv_pmos" in ln]
    assert len(units) == 3
    # ad: three fingers of 1p and the swapped one's 3p, split in two
    assert sum(" a g vdd vdd sg13_lv_pmos w=20u l=0.2u ng=2 ad=3p as=5p pd=5u ps=7u" in u for u in units) == 2
    # the shorted dummy has no counterpart and stays one device
    assert any(u.split()[1:6] == ["vdd", "vdd", "vdd", "vdd", "sg13_lv_pmos"] and " w=10u " in u for u in units)
    assert "X5 a b vdd rppd l=10u w=1u b=0" in netlist
    assert "Rfloat" not in netlist


def test_drawn_fingers_unlike_the_schematic_fail(tmp_path):
    code, text, written = run(tmp_path, "reduce_wide_finger.spice")
    assert code != 0 and written is None
    assert "sg13_lv_pmos l=0.2u on gate g, bulk vdd, between a and vdd" in text
    assert "drawn 2 fingers of 20 um, the schematic 4 fingers of 10 um" in text


def test_a_finger_one_percent_off_fails(tmp_path):
    text = case_text("reduce_chain.spice").replace("X3 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u",
                                                   "X3 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10.2u")
    code, out, written = run(tmp_path, "off.spice", text=text)
    assert code != 0 and written is None
    assert "10/10.2 um" in out


def test_a_schematic_group_that_is_not_drawn_fails(tmp_path):
    text = case_text("reduce_chain.spice").replace(" a g vdd vdd sg13_lv_pmos", " a b vdd vdd sg13_lv_pmos")
    code, out, written = run(tmp_path, "moved.spice", text=text)
    assert code != 0 and written is None
    assert "on gate g, bulk vdd, between a and vdd: in the schematic, not drawn" in out


def test_a_garbled_line_fails_quoted(tmp_path):
    code, text, written = run(tmp_path, "reduce_garbled.spice")
    assert code != 0 and written is None
    assert "X2 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=1#.0u l=0.2u pre_layout=0" in text


@pytest.mark.parametrize("line", [
    "M9 a g vdd vdd sg13_lv_pmos w=10u l=0.2u",
    "X9 a g vdd vdd sg13_lv_pmos w=10u l=0.2u m=2",
    "X9 a g vdd sg13_lv_pmos w=10u l=0.2u",
    "X9 a b vdd rpoly w=1u l=2u",
    "Cw9 a b",
    "Cw9 a b 1e-15x",
    "Cw9 a b nan",
    "Cw9 a b -1e-15",
    "Rw9 a b",
    ".param x=1",
])
def test_every_line_it_cannot_read_fails_quoted(tmp_path, line):
    text = case_text("reduce_chain.spice").replace("Cw0 a net_1 1e-15", f"Cw0 a net_1 1e-15\n{line}")
    code, out, written = run(tmp_path, "bad.spice", text=text)
    assert code != 0 and written is None
    assert repr(line) in out


def test_more_than_one_percent_lost_fails(tmp_path):
    # net_1's 1.5 aF to a and to b mesh into 0.75 aF, under the 1 aF kept: 0.75 of 18 aF is lost
    code, text, written = run(tmp_path, "reduce_lossy.spice")
    assert code != 0 and written is None
    assert "lost 0.001 fF (4.167 % of Magic's)" in text
    assert "more than 1 %" in text

    # the same 0.75 aF against 1 fF more to ground is 0.074 %, and passes
    code, text, written = run(tmp_path, "lossy.spice", text=case_text("reduce_lossy.spice").replace("1.5e-17", "1e-15"))
    assert code == 0 and ("a", "b") not in written[0]


def test_bad_arguments_fail_and_write_nothing(tmp_path):
    code, text, written = run(tmp_path, "missing.spice")
    assert code != 0 and written is None and "missing.spice" in text
    code, text, written = run(tmp_path, "reduce_star.spice", "--cell", "tia_core")
    assert code != 0 and written is None and "no subcircuit tia_core" in text
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "reduce.py"), SCHEMATIC],
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode != 0 and "usage" in proc.stderr


def test_a_failed_run_leaves_an_earlier_output_alone(tmp_path):
    out = tmp_path / "out.spice"
    out.write_text("earlier\n")
    code, _, written = run(tmp_path, "reduce_garbled.spice")
    assert code != 0 and written[1] == "earlier\n"

