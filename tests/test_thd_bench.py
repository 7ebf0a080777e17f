# ---------------------------------------------------------------------------
# test_thd_bench.py   Drive and tone reading of benches/thd.py
# ---------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import thd  # noqa: E402

FREQ = thd.FREQ
STEP = 50e-9


def tone_table(amplitude, third_dbc, offset=0.0, swap=False, stop=None):
    """outp and outn around 0.9 V carrying a sine and its third harmonic."""
    stop = thd.PERIODS / FREQ if stop is None else stop
    time = np.arange(0.0, stop + STEP / 2, STEP)
    phase = 2 * math.pi * FREQ * time
    third = amplitude * 10 ** (third_dbc / 20)
    differential = offset + amplitude * np.sin(phase) + third * np.sin(3 * phase + 0.4)
    outp = 0.9 + differential / 2
    outn = 0.9 - differential / 2
    if swap:
        outp, outn = outn, outp
    return {"time": time, "v(outp)": outp, "v(outn)": outn}


# ---------------------------------------------------------------------------
# Drive
# ---------------------------------------------------------------------------
def test_drive_for_gain_of_10():
    # 0.6 V peak differential out of a gain of 10, plus the headroom
    assert thd.drive_amplitude(10.0) == pytest.approx(0.06 * thd.HEADROOM, rel=1e-12)


def test_drive_falls_with_gain():
    low, high = thd.drive_amplitude(9.8), thd.drive_amplitude(10.2)
    assert low > high
    assert low / high == pytest.approx(10.2 / 9.8, rel=1e-12)


def test_drive_refuses_garbled_gain():
    for gain in (0.0, -9.9, float("nan"), float("inf")):
        with pytest.raises(SystemExit):
            thd.drive_amplitude(gain)


def test_tone_drive_splits_the_amplitude():
    lines = thd.tone_drive(0.0608).splitlines()
    assert len(lines) == 2
    halves = [float(re.search(r"sin\(0 (\S+) ", line).group(1)) for line in lines]
    assert halves == pytest.approx([0.0304, 0.0304], rel=1e-9)
    # drivep rises above drive_cm and driven falls below it
    assert lines[0].startswith("vdrivep drivep drive_cm")
    assert lines[1].startswith("vdriven drive_cm driven")


# ---------------------------------------------------------------------------
# Tone
# ---------------------------------------------------------------------------
def test_tone_reads_swing_and_thd():
    swing, distortion = thd.measure_tone(tone_table(0.6, -66.0))
    assert swing == pytest.approx(1.2, rel=1e-3)
    assert distortion == pytest.approx(-66.0, abs=0.1)


def test_tone_is_differential_and_ignores_offset():
    plain = thd.measure_tone(tone_table(0.6, -70.0))
    swapped = thd.measure_tone(tone_table(0.6, -70.0, offset=0.025, swap=True))
    assert swapped[0] == pytest.approx(plain[0], rel=1e-3)
    assert swapped[1] == pytest.approx(plain[1], abs=0.1)


def test_tone_orders_distortion():
    clean = thd.measure_tone(tone_table(0.6, -80.0))[1]
    dirty = thd.measure_tone(tone_table(0.6, -62.0))[1]
    assert dirty > clean
    assert dirty - clean == pytest.approx(18.0, abs=0.2)


def test_tone_refuses_short_or_garbled_records():
    with pytest.raises(ValueError):
        thd.measure_tone(tone_table(0.6, -66.0, stop=10 / FREQ))
    table = tone_table(0.6, -66.0)
    table["v(outp)"][100] = float("nan")
    with pytest.raises(ValueError):
        thd.measure_tone(table)
