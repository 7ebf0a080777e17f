# ---------------------------------------------------------------------------
# test_flow_reports.py  Tests of the flow report reader, benches/flow.py
# ---------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"

# Slack in the case reports, ns
SLOW = {"setup": 796.603, "recovery": 497.448, "hold": 0.580, "removal": 0.464}
FAST = {"setup": 798.789, "recovery": 498.972, "hold": 0.107, "removal": 0.161}


@pytest.fixture
def reports(tmp_path):
    for corner in flow.CORNERS:
        shutil.copy(CASES / f"{corner}.rpt", tmp_path / f"{corner}.rpt")
    shutil.copy(CASES / "route.json", tmp_path / "route.json")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def figures(folder):
    return flow.figures(timing=folder, route=folder / "route.json")


# ---------------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------------
def test_known_answer(reports):
    assert flow.read_timing(reports / "slow.rpt", "slow") == SLOW
    assert flow.read_timing(reports / "fast.rpt", "fast") == FAST
    # setup counts recovery and hold counts removal, each over both corners
    assert figures(reports) == {
        "setup_slack_ns":    497.448,
        "hold_slack_ns":     0.107,
        "recovery_slack_ns": 497.448,
        "removal_slack_ns":  0.161,
        "route_violations":  0,
    }


def test_route_count_is_read(reports):
    edit(reports / "route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 7')
    assert figures(reports)["route_violations"] == 7


# ---------------------------------------------------------------------------
# Worse corner
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("slow_hold, fast_hold", [("0.250", "0.400"), ("0.400", "0.250")])
def test_worse_hold_corner_in_both_orders(reports, slow_hold, fast_hold):
    edit(reports / "slow.rpt", "0.580   slack", f"{slow_hold}   slack")
    edit(reports / "fast.rpt", "0.107   slack", f"{fast_hold}   slack")
    edit(reports / "slow.rpt", "0.464   slack", "9.000   slack")
    edit(reports / "fast.rpt", "0.161   slack", "9.000   slack")
    assert figures(reports)["hold_slack_ns"] == 0.25


@pytest.mark.parametrize("slow_setup, fast_setup", [("12.500", "30.000"), ("30.000", "12.500")])
def test_worse_setup_corner_in_both_orders(reports, slow_setup, fast_setup):
    edit(reports / "slow.rpt", "796.603   slack", f"{slow_setup}   slack")
    edit(reports / "fast.rpt", "798.789   slack", f"{fast_setup}   slack")
    assert figures(reports)["setup_slack_ns"] == 12.5


# ---------------------------------------------------------------------------
# Negative slack
# ---------------------------------------------------------------------------
def test_negative_slack_keeps_its_sign(reports):
    edit(reports / "fast.rpt", "  0.107   slack (MET)", " -0.250   slack (VIOLATED)")
    assert flow.read_timing(reports / "fast.rpt", "fast")["hold"] == -0.25
    assert figures(reports)["hold_slack_ns"] == -0.25


def test_sign_against_verdict_fails(reports):
    edit(reports / "fast.rpt", "0.107   slack (MET)", "0.107   slack (VIOLATED)")
    with pytest.raises(SystemExit, match="sign and verdict"):
        figures(reports)


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------
def test_missing_report_fails(reports):
    (reports / "slow.rpt").unlink()
    with pytest.raises(SystemExit, match="no timing report"):
        figures(reports)


def test_missing_corner_fails(reports):
    # the fast report stands in the slow one's place
    shutil.copy(reports / "fast.rpt", reports / "slow.rpt")
    with pytest.raises(SystemExit, match="not the slow corner"):
        figures(reports)


@pytest.mark.parametrize("section", flow.SECTIONS)
def test_missing_section_fails(reports, section):
    path = reports / "slow.rpt"
    text = path.read_text()
    start = text.index(f"section {section}\n")
    end = text.find("section ", start + 1)
    path.write_text(text[:start] + (text[end:] if end > 0 else ""))
    with pytest.raises(SystemExit, match=f"no {section} slack"):
        figures(reports)


def test_section_with_no_path_fails(reports):
    edit(reports / "fast.rpt", "            0.161   slack (MET)", "No paths found.")
    with pytest.raises(SystemExit, match="no removal slack"):
        figures(reports)


def test_garbled_slack_line_fails(reports):
    edit(reports / "slow.rpt", "497.448   slack (MET)", "497.4x8   slack (MET)")
    with pytest.raises(SystemExit, match="cannot read"):
        figures(reports)


def test_missing_route_metrics_fail(reports):
    (reports / "route.json").unlink()
    with pytest.raises(SystemExit, match="no route metrics"):
        figures(reports)


def test_garbled_route_count_fails(reports):
    edit(reports / "route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "none"')
    with pytest.raises(SystemExit, match="drc_errors"):
        figures(reports)


def test_route_count_missing_fails(reports):
    edit(reports / "route.json", '"detailedroute__route__drc_errors": 0,', "")
    with pytest.raises(SystemExit, match="no detailedroute__route__drc_errors"):
        figures(reports)
