"""logic/flow.py's reading of the stock flow's reports, on report text with known slacks and counts."""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("flow", os.path.join(ROOT, "logic", "flow.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def finish_report(setup, hold):
    def paths(slacks):
        return "".join(f"Startpoint: a\nCorner: slow\n{'':>33}{s:.2f}   slack ({'MET' if s >= 0 else 'VIOLATED'})\n\n"
                       for s in slacks)
    rule = "=" * 74
    line = "-" * 74
    return (f"{rule}\nfinish report_checks -path_delay min\n{line}\n{paths(hold)}"
            f"{rule}\nfinish report_checks -path_delay max\n{line}\n{paths(setup)}"
            f"{rule}\nfinish report_checks -unconstrained\n{line}\n{paths([-9.0])}")


@pytest.mark.parametrize("slacks", [(19.54, 0.11), (0.11, 19.54)])
def test_hold_is_the_worst_group_in_either_order(slacks):
    report = finish_report([77.75], slacks)
    assert flow.worst_slack(report, "report_checks -path_delay min") == pytest.approx(0.11)


def test_setup_reads_its_own_section_and_a_violation():
    report = finish_report([78.81, -0.25], [0.3])
    assert flow.worst_slack(report, "report_checks -path_delay max") == pytest.approx(-0.25)


def test_missing_section_fails():
    report = finish_report([1.0], [1.0]).replace("-path_delay min", "-path_delay typ")
    with pytest.raises(SystemExit):
        flow.worst_slack(report, "report_checks -path_delay min")


def test_section_without_slack_fails():
    report = finish_report([], [1.0])
    with pytest.raises(SystemExit):
        flow.worst_slack(report, "report_checks -path_delay max")


def test_last_count_of_the_route_log():
    log = ("[INFO DRT-0199]   Number of violations = 41.\n"
           "[INFO DRT-0199]   Number of violations = 2.\n")
    assert flow.last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", "DRC") == 2


def test_log_without_count_fails():
    with pytest.raises(SystemExit):
        flow.last_count("[INFO DRT-0165] Start pin access.\n", r"Found (\d+) net violations", "antenna")


def test_missing_report_fails(tmp_path):
    with pytest.raises(SystemExit):
        flow.read(tmp_path / "6_finish.rpt")
