# ---------------------------------------------------------------------------
# test_stage_two.py   The second try at the .op built on a settle
# ---------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402

CORNER = SimpleNamespace(name="tt", vdd=1.8, ileakp=2e-11, ileakn=2e-11,
                         header=Path("header.spice"), netlist=Path("cells.spice"))
FINALS = {"sump": 0.5, "outp": 1.0}


def run(monkeypatch, matches, check_op=True):
    """stage_two against a fake ngspice whose .op lands matches[i] mV away on try i."""
    decks = []

    def fake(corner, name, deck):
        decks.append((name, deck))
        return f"op_match_mv = {matches[len(decks) - 1]}\n"
    monkeypatch.setattr(common, "ngspice", fake)
    log = common.stage_two(CORNER, "settled", FINALS, common.op_check(FINALS),
                           check_op=check_op)
    return log, decks


def steps_line(deck):
    return [line for line in deck.splitlines() if line.startswith(".options")]


def test_op_on_the_settle_runs_once_with_the_configurations_steps(monkeypatch):
    log, decks = run(monkeypatch, [0.004])
    assert [name for name, _ in decks] == ["settled"]
    assert steps_line(decks[0][1]) == []
    assert "0.004" in log


def test_op_away_from_the_settle_with_the_series_sensor_runs_again_with_more_steps(monkeypatch):
    monkeypatch.setattr(common, "SENSOR", common.SENSORS["series"])
    log, decks = run(monkeypatch, [879.2, 0.003])
    assert [name for name, _ in decks] == ["settled", "settled_newton"]
    assert steps_line(decks[1][1]) == [f".options itl1={common.OP_NEWTON_STEPS}"]
    assert "0.003" in log


def test_op_away_from_the_settle_with_the_resistive_fixture_runs_again_with_a_shunt(monkeypatch):
    monkeypatch.setattr(common, "SENSOR", common.SENSORS["resistive"])
    log, decks = run(monkeypatch, [878.2, 0.002])
    assert [name for name, _ in decks] == ["settled", "settled_shunt"]
    assert steps_line(decks[1][1]) == [".options rshunt=1e+15"]
    assert "0.002" in log


def test_op_away_on_both_tries_fails(monkeypatch):
    with pytest.raises(SystemExit, match="not the settled point"):
        run(monkeypatch, [879.2, 881.0])


def test_op_away_on_both_tries_is_returned_when_the_caller_judges(monkeypatch):
    log, decks = run(monkeypatch, [879.2, 6.0], check_op=False)
    assert len(decks) == 2 and "6.0" in log


def test_just_inside_the_match_runs_once(monkeypatch):
    _, decks = run(monkeypatch, [common.OP_MATCH_MAX])
    assert len(decks) == 1
