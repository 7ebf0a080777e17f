# ---------------------------------------------------------------------------
# test_sampler_bench.py Tests of the ADC sampler bench's readings
# ---------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sampler  # noqa: E402


def pulse_level(line, time):
    """Value of an ngspice pulse source line at one time."""
    low, high, delay, rise, fall, width, period = (
        float(value) for value in re.search(r"pulse\(([^)]*)\)", line)[1].split())
    phase = (time - delay) % period if time >= delay else -1.0
    if phase < 0:
        return low
    if phase < rise:
        return low + (high - low) * phase / rise
    if phase < rise + width:
        return high
    if phase < rise + width + fall:
        return high - (high - low) * (phase - rise - width) / fall
    return low


def controls():
    lines = sampler.sampler_lines(0.9).splitlines()
    [track] = [line for line in lines if line.startswith("vtrack")]
    [reset] = [line for line in lines if line.startswith("vresetctl")]
    return track, reset


# ---------------------------------------------------------------------------
# Timing of the switches
# ---------------------------------------------------------------------------
def test_track_is_closed_through_every_window_and_open_in_the_hold():
    track, reset = controls()
    for start in sampler.track_starts():
        for into in np.linspace(0, sampler.TRACK, 25):
            assert pulse_level(track, start + into) > 0.999
            assert pulse_level(reset, start + into) < 1e-3
        assert pulse_level(track, start + sampler.TRACK + sampler.HOLD / 2) == 0.0
        assert pulse_level(reset, start + sampler.TRACK + sampler.HOLD / 2) == 0.0


def test_reset_closes_only_while_track_is_open():
    track, reset = controls()
    start = sampler.track_starts()[3]
    middle = start - sampler.RESET / 2
    assert pulse_level(reset, middle) == 1.0
    assert pulse_level(track, middle) == 0.0
    for time in np.arange(start - sampler.PERIOD, start, 2e-9):
        assert not (pulse_level(reset, time) > 0 and pulse_level(track, time) > 0)


def test_reference_keeps_both_switches_as_a_fixed_load():
    lines = sampler.sampler_lines(0.9, switched=False).splitlines()
    assert "vtrack track 0 1" in lines and "vresetctl reset 0 0" in lines


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------
def test_far_rail_is_the_one_away_from_the_common_mode():
    assert sampler.far_rail(1.8, 0.7) == 1.8
    assert sampler.far_rail(1.8, 1.1) == 0.0


def test_errors_take_the_difference_and_the_worse_side_in_either_order():
    grid = np.linspace(0, 1e-6, 11)
    reference = {"time": grid, "v(holdp)": np.full(11, 1.0), "v(holdn)": np.full(11, 0.6)}
    for error_p, error_n in ((3e-3, -1e-3), (-1e-3, 3e-3)):
        switched = {"time": grid, "v(holdp)": reference["v(holdp)"] + error_p,
                    "v(holdn)": reference["v(holdn)"] + error_n}
        differential, single = sampler.errors(switched, reference, grid)
        assert differential == pytest.approx(np.full(11, error_p - error_n))
        assert single == pytest.approx(np.full(11, 3e-3))


def sampled_table(gain, delay):
    time = np.arange(0, sampler.FIRST + sampler.PERIOD * sampler.CONVERSIONS, 5e-8)
    pins = 0.06 * np.sin(2 * math.pi * sampler.FREQ * time)
    out = -gain * 0.06 * np.sin(2 * math.pi * sampler.FREQ * (time - delay))
    return {"time": time, "v(holdp)": 0.9 + out / 2, "v(holdn)": 0.9 - out / 2,
            "v(inp)": 0.9 + pins / 2, "v(inn)": 0.9 - pins / 2}


def test_sampled_gain_and_phase_against_an_inverting_gain():
    gain, phase = sampler.sampled_gain_phase(sampled_table(9.9, 0.0), 1e-6)
    assert gain == pytest.approx(9.9, rel=1e-4)
    assert phase == pytest.approx(0.0, abs=1e-3)

    # 1.111 us of lag at 25 kHz is -10 deg
    _, phase = sampler.sampled_gain_phase(sampled_table(10.0, 10 / 360 / sampler.FREQ), 1e-6)
    assert phase == pytest.approx(-10.0, abs=1e-2)


def test_sampled_gain_of_garbled_or_short_record_fails():
    table = sampled_table(10.0, 0.0)
    index = np.searchsorted(table["time"], sampler.track_starts()[5] + 1e-6)
    table["v(holdp)"][index - 1:index + 1] = float("nan")
    with pytest.raises(ValueError, match="not finite"):
        sampler.sampled_gain_phase(table, 1e-6)

    table = sampled_table(10.0, 0.0)
    short = table["time"] < sampler.track_starts()[-1]
    table = {name: values[short] for name, values in table.items()}
    with pytest.raises(ValueError, match="recorded from"):
        sampler.sampled_gain_phase(table, 1e-6)
