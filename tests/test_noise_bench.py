# ---------------------------------------------------------------------------
# test_noise_bench.py Tests of the leakage shot noise in benches/noise.py
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise  # noqa: E402


def density(current, temp_c):
    gain = noise.shot_gain(current, temp_c)
    return gain * math.sqrt(4 * noise.BOLTZMANN * (temp_c + 273.15) / 1.0)


def test_shot_noise_of_20_pa():
    # 2 q I at 20 pA is 2.53 fA/rtHz at any temperature
    for temp in (-40.0, 27.0, 85.0):
        assert density(20e-12, temp) == pytest.approx(2.531e-15, rel=1e-3)


def test_shot_noise_follows_the_root_of_the_current():
    assert density(80e-12, 27) == pytest.approx(2 * density(20e-12, 27), rel=1e-9)
    assert density(-20e-12, 27) == pytest.approx(density(20e-12, 27), rel=1e-9)
    assert noise.shot_gain(0.0, 27) == 0.0


def test_shot_noise_refuses_garbled_input():
    for current, temp in ((float("nan"), 27), (20e-12, float("inf")), (20e-12, -300)):
        with pytest.raises(SystemExit):
            noise.shot_gain(current, temp)


def test_shot_group_and_sources():
    assert noise.group_of("rshotp") == "leakage shot noise"
    assert noise.group_of("xchan.xota.xm1") == "ota input pair"

    class Corner:
        ileakp, ileakn, temp = 20e-12, -100e-12, 85.0
    lines = noise.shot_sources(Corner()).splitlines()
    fp = next(line for line in lines if line.startswith("fshotp"))
    fn = next(line for line in lines if line.startswith("fshotn"))
    assert fp.split()[1:4] == ["0", "xchan.sump", "vshotp"]
    assert fn.split()[1:4] == ["0", "xchan.sumn", "vshotn"]
    assert float(fn.split()[4]) == pytest.approx(math.sqrt(5) * float(fp.split()[4]), rel=1e-5)
