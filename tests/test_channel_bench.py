# ---------------------------------------------------------------------------
# test_channel_bench.py  Known-answer tests of the series-sensor wake reading
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402

FREQ = channel.FREQ
PERIOD = 1 / FREQ
COUPLING = 0.22
REFERENCE = channel.Reference(channel.measure.GainPhase(10.0, 0.0),
                              channel.measure.GainPhase(10.0 * COUPLING, 0.0))


def record(coupling_until=0.0, coupling=1.0, gain_until=0.0, gain=1.0, dead_until=110e-6):
    """Pins at COUPLING of the drive, output -10 times the pins, with the
    coupling and the gain scaled until the given times and no output before
    dead_until."""
    time = np.arange(0.0, channel.T_SIGNAL_OFF, 20e-9)
    drive = 0.27 * np.sin(2 * math.pi * FREQ * time)
    pins = COUPLING * drive * np.where(time < coupling_until, coupling, 1.0)
    out = -10.0 * pins * np.where(time < gain_until, gain, 1.0) * (time >= dead_until)
    return {"time": time, "v(inp)": pins / 2 + 0.5, "v(inn)": -pins / 2 + 0.5,
            "v(drivep)": drive / 2 + 0.9, "v(driven)": -drive / 2 + 0.9,
            "v(outp)": out / 2 + 1.0, "v(outn)": -out / 2 + 1.0}


def test_both_readings_settle_at_release():
    wakes, worst = channel.series_wake(record(), REFERENCE)
    # windows every tenth of a period from 30 us, the first clean one at 110 us
    assert wakes["pins"] == pytest.approx(120e-6, abs=1e-9)
    assert wakes["drive"] == pytest.approx(120e-6, abs=1e-9)
    assert worst.value == pytest.approx(120e-6, abs=1e-9)


# Halving the pins until 200 us fails every window that reaches past 198 us,
# so the first clean window starts at 202 us and ends 212 us after enable.
def test_pins_loaded_until_200_us_show_on_the_drive_only():
    wakes, worst = channel.series_wake(record(coupling_until=200e-6, coupling=0.5), REFERENCE)
    assert wakes["pins"] == pytest.approx(120e-6, abs=1e-9)
    assert wakes["drive"] == pytest.approx(212e-6, abs=1e-9)
    assert (worst.name, worst.value) == ("drive", pytest.approx(212e-6, abs=1e-9))


def test_gain_error_hidden_from_the_drive_shows_on_the_pins():
    found = record(coupling_until=200e-6, coupling=2.0, gain_until=200e-6, gain=0.5)
    wakes, worst = channel.series_wake(found, REFERENCE)
    assert wakes["drive"] == pytest.approx(120e-6, abs=1e-9)
    assert wakes["pins"] == pytest.approx(212e-6, abs=1e-9)
    assert (worst.name, worst.value) == ("pins", pytest.approx(212e-6, abs=1e-9))


def test_a_gain_off_by_2_percent_never_wakes():
    with pytest.raises(ValueError, match="none settled"):
        channel.series_wake(record(gain_until=1.0, gain=1.02), REFERENCE)


def test_record_without_the_drive_fails():
    found = record()
    del found["v(driven)"]
    with pytest.raises(SystemExit, match="no v\\(driven\\)"):
        channel.series_wake(found, REFERENCE)


@pytest.mark.parametrize("offset", [0.586, -0.02])
def test_release_offset_reads_a_stored_step(offset):
    found = record()
    time = found["time"]
    step = offset * (time >= channel.T_RELEASE)
    found["v(outp)"] = found["v(outp)"] + step / 2
    found["v(outn)"] = found["v(outn)"] - step / 2
    assert channel.release_offset(found, FREQ) == pytest.approx(abs(offset), rel=1e-3)
