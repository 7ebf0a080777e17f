# ---------------------------------------------------------------------------
# test_pin_levels.py  Tests of the pin levels and pin bias noise group
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import common  # noqa: E402


def record(inp, inn, stop=0.1, points=1001):
    time = np.linspace(0.0, stop, points)
    return {"time": time, "v(inp)": inp(time), "v(inn)": inn(time)}


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_levels_and_drift_of_a_ramp(capsys):
    # inp climbs 0.1 V/s to 0.51 V, so it moves 2 mV over the 20 ms window
    table = record(lambda t: 0.50 + 0.1 * t, lambda t: 0.49 + 0 * t)
    nodeset = common.pin_levels(table)
    values = printed(capsys.readouterr().out)
    assert values["pin_cm_v"] == pytest.approx(0.50, abs=1e-9)
    assert values["pin_diff_mv"] == pytest.approx(20.0, abs=1e-6)
    assert values["pin_drift_mv"] == pytest.approx(2.0, rel=1e-6)
    assert nodeset == ".nodeset v(inp)=0.51 v(inn)=0.49"


def test_difference_keeps_its_sign_and_drift_its_worst_pin(capsys):
    # the same ramp on inn instead, at twice the rate
    table = record(lambda t: 0.49 + 0 * t, lambda t: 0.50 + 0.2 * t)
    common.pin_levels(table)
    values = printed(capsys.readouterr().out)
    assert values["pin_diff_mv"] == pytest.approx(-30.0, abs=1e-6)
    assert values["pin_drift_mv"] == pytest.approx(4.0, rel=1e-6)

    table = record(lambda t: 0.50 + 0.2 * t, lambda t: 0.50 - 0.1 * t)
    common.pin_levels(table)
    values = printed(capsys.readouterr().out)
    assert values["pin_drift_mv"] == pytest.approx(4.0, rel=1e-6)


def test_missing_or_garbled_record_fails():
    table = record(lambda t: 0.5 + 0 * t, lambda t: 0.5 + 0 * t)
    del table["v(inn)"]
    with pytest.raises(SystemExit):
        common.pin_levels(table)

    table = record(lambda t: 0.5 + 0 * t, lambda t: 0.5 + 0 * t)
    table["v(inp)"][500] = np.nan
    with pytest.raises(SystemExit):
        common.pin_levels(table)

    # shorter than the drift window
    table = record(lambda t: 0.5 + 0 * t, lambda t: 0.5 + 0 * t, stop=5e-3)
    with pytest.raises(SystemExit):
        common.pin_levels(table)


def test_long_settle_reads_drift_over_its_own_span(capsys):
    # 10 uV/s on inp moves 1 mV over the 100 s span of the 3000 s settle
    table = record(lambda t: 0.5 + 1e-5 * t, lambda t: 0.5 + 0 * t, stop=3000.0, points=6001)
    common.pin_levels(table)
    values = printed(capsys.readouterr().out)
    assert values["pin_drift_mv"] == pytest.approx(1.0, rel=1e-6)


def test_pin_bias_has_its_own_noise_group():
    import noise
    assert noise.group_of("xchan.xin.xm23") == "input bias"
    assert noise.group_of("xchan.xin.xm30") == "input bias"
    assert noise.group_of("xchan.xin.xm1") == "input switches"
    assert noise.group_of("xchan.xres_p.xm23") == "pseudo_res"
