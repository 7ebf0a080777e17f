# ---------------------------------------------------------------------------
# test_model_records.py Tests of the model records' clock search and fits
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_records  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def step_wake(clock_mhz):
    """Release 82.5 clocks after en, then the first window of a 4 us grid and 40 us."""
    release = 82.5 / clock_mhz
    return (math.ceil(release / 4 - 1e-9) * 4 + 40) * 1e-6


@pytest.fixture
def wake_of_clock(monkeypatch):
    calls = []

    def fake(params, reference, clock_mhz):
        calls.append(clock_mhz)
        return step_wake(clock_mhz)
    monkeypatch.setattr(model_records, "wake_at", fake)
    return calls


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_clock_within_200_us(wake_of_clock, order):
    rows = [(clock, step_wake(clock)) for clock in model_records.CLOCKS_MHZ][::order]
    found = model_records.slowest_clock(None, None, rows)
    assert found == pytest.approx(82.5 / 160, abs=0.5 / 2 ** model_records.CLOCK_BISECTIONS)
    assert step_wake(found) <= 200e-6
    assert len(wake_of_clock) == model_records.CLOCK_BISECTIONS


def test_a_wake_of_200_us_in_floating_point_meets_the_limit():
    period = 1 / 25e3
    step = 0.1 * period
    assert 40 * step + period > 200e-6
    assert model_records.within_limit(40 * step + period)
    assert not model_records.within_limit(204e-6)


def test_slowest_clock_needs_a_failing_clock(wake_of_clock):
    rows = [(clock, step_wake(clock)) for clock in (0.6, 1.0, 2.0)]
    with pytest.raises(SystemExit, match="every clock"):
        model_records.slowest_clock(None, None, rows)


def test_slowest_clock_needs_a_passing_clock(wake_of_clock):
    rows = [(clock, step_wake(clock)) for clock in (0.25, 0.3, 0.4)]
    with pytest.raises(SystemExit, match="no clock"):
        model_records.slowest_clock(None, None, rows)


def fake_run(tmp_path, header):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text("* cells\n")
    return SimpleNamespace(folder=folder)


def test_fit_corner_moves_the_temperature_only(tmp_path):
    header = (CASES / "header_slow_cold.spice").read_text()
    corner = model_records.FitCorner(fake_run(tmp_path, header), 60.0, tmp_path / "fit")
    text = corner.header.read_text()
    assert ".temp 60\n" in text and ".temp -40" not in text
    assert text.replace(".temp 60", ".temp -40") == header
    assert corner.vdd == pytest.approx(1.62)
    assert corner.netlist.is_absolute()


@pytest.mark.parametrize("old, new", [(".temp -40\n", ""), (".param vdd=1.62\n", ""),
                                      (".temp -40\n", ".temp -40\n.temp 27\n")])
def test_fit_corner_with_a_garbled_header_fails(tmp_path, old, new):
    header = (CASES / "header_slow_cold.spice").read_text()
    assert header.count(old) == 1
    with pytest.raises(SystemExit, match="single .temp and vdd"):
        model_records.FitCorner(fake_run(tmp_path, header.replace(old, new)), 60.0, tmp_path / "fit")


def test_rewrite_from_records_needs_every_record(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "RECORDS", tmp_path)
    (tmp_path / "empty.csv").write_text("clock_mhz,wake_us,step_ns\n")
    with pytest.raises(SystemExit, match="is missing"):
        model_records.read_csv(tmp_path / "response.csv")
    with pytest.raises(SystemExit, match="holds no records"):
        model_records.read_csv(tmp_path / "empty.csv")
