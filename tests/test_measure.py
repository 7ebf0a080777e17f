# ---------------------------------------------------------------------------
# test_measure.py     Known-answer tests of tools/measure.py
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F_TONE = 25e3
PERIOD = 1 / F_TONE
OMEGA = 2 * math.pi * F_TONE


def simulator_time(t_stop, step_min, step_max, seed=1, t_first=0.0):
    """Non-uniform time points from t_first to t_stop, as a simulator takes them."""
    rng = np.random.default_rng(seed)
    count = int((t_stop - t_first) / step_min) + 2
    t = t_first + np.concatenate([[0.0], np.cumsum(rng.uniform(step_min, step_max, count))])
    t = t[t < t_stop]
    return np.append(t, t_stop)


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# read_table
# ---------------------------------------------------------------------------

# rc_lowpass_*.txt are ngspice-45 output of tests/cases/rc_lowpass.sp
# (1 kohm and 15.91549 nF, corner 10 kHz).

def rc_response(freq):
    return 1 / (1 + 1j * freq / 10e3)


def test_read_ac_names_both_columns():
    table = measure.read_table(CASES / "rc_lowpass_ac.txt")
    assert list(table) == ["frequency", "v(out)", "v(in)"]
    freq = table["frequency"]
    assert len(freq) == 41 and freq[0] == 100 and freq[-1] == 1e6
    assert np.iscomplexobj(table["v(out)"])
    assert np.max(np.abs(table["v(out)"] / table["v(in)"] - rc_response(freq))) < 1e-5


def test_read_ac_header_names_first_column_only(tmp_path):
    lines = (CASES / "rc_lowpass_ac.txt").read_text().splitlines()
    lines[0] = " frequency v(out) v(in)"
    path = write(tmp_path, "\n".join(lines) + "\n")
    for complex_flag in (None, True):
        table = measure.read_table(path, complex=complex_flag)
        assert np.max(np.abs(table["v(out)"] / table["v(in)"] - rc_response(table["frequency"]))) < 1e-5


def test_read_ac_mixed_real_and_complex(tmp_path):
    path = write(tmp_path,
                 " frequency  db(v(out))  v(out)  v(out)  ph(v(out))\n"
                 " 1.0e+02  -4.3e-04  9.9e-01  -9.9e-03  -9.9e-03\n"
                 " 1.0e+03  -4.3e-02  9.0e-01  -9.8e-02  -9.9e-02\n")
    table = measure.read_table(path)
    assert list(table) == ["frequency", "db(v(out))", "v(out)", "ph(v(out))"]
    assert table["v(out)"][1] == pytest.approx(0.9 - 0.098j)
    assert table["ph(v(out))"][1] == pytest.approx(-0.099)
    assert not np.iscomplexobj(table["db(v(out))"])


def test_read_noise_is_real(tmp_path):
    path = write(tmp_path, " frequency  onoise_spectrum\n 1e2 4.07e-09\n 1e3 4.05e-09\n")
    table = measure.read_table(path)
    assert not np.iscomplexobj(table["onoise_spectrum"])
    assert table["onoise_spectrum"][0] == 4.07e-9


def test_read_tran_requested_names():
    table = measure.read_table(CASES / "rc_lowpass_tran.txt", names=["V(out)", "v(in)"])
    assert list(table) == ["time", "V(out)", "v(in)"]
    assert not np.iscomplexobj(table["V(out)"])
    assert np.all(np.diff(table["time"]) > 0)
    assert table["time"][-1] == pytest.approx(300e-6)


def test_read_tran_gain_and_phase_of_rc():
    table = measure.read_table(CASES / "rc_lowpass_tran.txt")
    result = measure.gain_phase(table["time"], table["v(in)"], table["v(out)"], 10e3, 200e-6)
    assert result.gain == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert result.phase_deg == pytest.approx(135.0, abs=0.1)


GARBLED = {
    "empty": ("", "empty file"),
    "blank": ("  \n\n", "empty file"),
    "header only": (" time v(out)\n", "no data"),
    "no header": (" 0.0 1.0\n 1e-9 2.0\n", "no header"),
    "no scale": (" in v(out)\n 1.0 0.5\n", "not a scale"),
    "scale repeated": (" frequency v(out) frequency v(in)\n 1 2 1 3\n", "wr_singlescale"),
    "garbled field": (" time v(out)\n 0 1.0\n 1e-9 1.0x\n", r":3: non-numeric field '1.0x'"),
    "ragged row": (" time v(out) v(in)\n 0 1 2\n 1e-9 1\n", r":3: 2 columns"),
    "too few names": (" time v(out)\n 0 1 2\n 1e-9 1 2\n", "2 data columns"),
    "nan": (" time v(out)\n 0 1\n 1e-9 nan\n", "non-finite"),
    "time backwards": (" time v(out)\n 0 1\n 2e-9 1\n 1e-9 1\n", "backwards"),
    "same name twice": (" time v(out) v(out)\n 0 1 1\n 1e-9 1 1\n", "twice"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_read_rejects_bad_file(tmp_path, case):
    text, message = GARBLED[case]
    with pytest.raises(ValueError, match=message):
        measure.read_table(write(tmp_path, text))


def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        measure.read_table(tmp_path / "absent.txt")


def test_read_rejects_absent_name():
    with pytest.raises(ValueError, match="no vector 'v\\(outp\\)'"):
        measure.read_table(CASES / "rc_lowpass_tran.txt", names=["v(out)", "v(outp)"])


def test_read_forced_complex_needs_two_columns(tmp_path):
    path = write(tmp_path, " frequency a b\n 1 1 2\n 2 1 2\n")
    assert not np.iscomplexobj(measure.read_table(path)["a"])
    with pytest.raises(ValueError, match="complex needs two"):
        measure.read_table(path, complex=True)


# ---------------------------------------------------------------------------
# sine_fit and gain_phase
# ---------------------------------------------------------------------------

def test_sine_fit_known_tone():
    t = simulator_time(20 * PERIOD, PERIOD / 150, PERIOD / 40)
    t_start = 7.3 * PERIOD
    harmonic = 0.05 * np.cos(2 * OMEGA * (t - t_start))
    y = 0.3 * np.sin(OMEGA * t + math.radians(37)) + harmonic + 0.9 + 40 * t
    fit = measure.sine_fit(t, y, F_TONE, t_start)
    assert fit.amplitude == pytest.approx(0.3, rel=1e-5)
    assert fit.phase_deg == pytest.approx(37, abs=1e-3)
    assert fit.offset == pytest.approx(0.9 + 40 * t_start, abs=1e-5)
    assert fit.slope == pytest.approx(40, rel=1e-3)

    # The harmonic is orthogonal to every term of the fit over whole periods
    # from t_start only, so a window of a wrong length shows.
    assert measure.sine_fit(t, y, F_TONE, t_start, periods=3).amplitude == pytest.approx(0.3, rel=1e-5)
    assert abs(measure.sine_fit(t, y, F_TONE, t_start, periods=1.5).amplitude - 0.3) > 1e-3


@pytest.mark.parametrize("shift_deg, phase_deg", [
    (90, 90), (-120, -120), (179.5, 179.5), (-179.5, -179.5), (181, -179), (200, -160),
])
def test_sine_fit_phase_wraps(shift_deg, phase_deg):
    t = simulator_time(3 * PERIOD, PERIOD / 100, PERIOD / 30, seed=2)
    fit = measure.sine_fit(t, np.sin(OMEGA * t + math.radians(shift_deg)), F_TONE, 1.1 * PERIOD)
    assert fit.phase_deg == pytest.approx(phase_deg, abs=1e-3)


def test_sine_fit_rejects_short_window():
    t = simulator_time(3 * PERIOD, PERIOD / 100, PERIOD / 30, seed=3)
    y = np.sin(OMEGA * t)
    with pytest.raises(ValueError, match="not inside"):
        measure.sine_fit(t, y, F_TONE, 2.5 * PERIOD)
    with pytest.raises(ValueError, match="not inside"):
        measure.sine_fit(t + 1e-6, y, F_TONE, 0.5e-6)
    coarse = simulator_time(3 * PERIOD, PERIOD / 12, PERIOD / 10, seed=3)
    with pytest.raises(ValueError, match="samples"):
        measure.sine_fit(coarse, np.sin(OMEGA * coarse), F_TONE, PERIOD)


def test_record_checks():
    t = simulator_time(3 * PERIOD, PERIOD / 100, PERIOD / 30, seed=7)
    y = np.sin(OMEGA * t)
    repeated = np.insert(t, 50, t[50])
    assert measure.sine_fit(repeated, np.insert(y, 50, y[50]), F_TONE, PERIOD).amplitude == pytest.approx(1, rel=1e-4)
    with pytest.raises(ValueError, match="one length"):
        measure.gain_phase(t, y, y[:-1], F_TONE, PERIOD)
    with pytest.raises(ValueError, match="backwards"):
        measure.sine_fit(t[::-1], y, F_TONE, PERIOD)
    with pytest.raises(ValueError, match="non-finite"):
        measure.sine_fit(t, np.where(t > 2 * PERIOD, np.nan, y), F_TONE, PERIOD)


def test_gain_phase_ideal_inverting():
    t = simulator_time(0.35 + 4 * PERIOD, PERIOD / 120, PERIOD / 35, seed=4, t_first=0.35)
    v_in = 0.03 * np.sin(OMEGA * t + 1.1)
    result = measure.gain_phase(t, v_in, -10 * v_in + 0.8, F_TONE, t[0] + 1.2 * PERIOD)
    assert result.gain == pytest.approx(10, rel=1e-6)
    assert result.phase_deg == pytest.approx(0, abs=1e-4)


def test_gain_phase_lag_sign_and_polarity():
    t = simulator_time(4 * PERIOD, PERIOD / 120, PERIOD / 35, seed=5)
    v_in = 0.03 * np.sin(OMEGA * t)
    lagging = -0.15 * np.sin(OMEGA * t - math.radians(0.6))
    result = measure.gain_phase(t, v_in, lagging, F_TONE, PERIOD)
    assert result.gain == pytest.approx(5, rel=1e-6)
    assert result.phase_deg == pytest.approx(-0.6, abs=1e-3)

    follower = measure.gain_phase(t, v_in, 10 * v_in, F_TONE, PERIOD)
    assert abs(follower.phase_deg) == pytest.approx(180, abs=1e-3)


def test_gain_phase_rejects_silent_input():
    t = simulator_time(3 * PERIOD, PERIOD / 100, PERIOD / 30, seed=6)
    with pytest.raises(ValueError, match="no component"):
        measure.gain_phase(t, np.zeros_like(t), np.sin(OMEGA * t), F_TONE, PERIOD)


# ---------------------------------------------------------------------------
# wake_time
# ---------------------------------------------------------------------------

T_ENABLE = 10e-6


def wake_record(periods, disturbances):
    """Output -10 times the input, except (start, stop, gain, lag_deg) spans in periods from enable."""
    t = simulator_time(T_ENABLE + periods * PERIOD, PERIOD / 150, PERIOD / 60, seed=8)
    cycles = (t - T_ENABLE) / PERIOD
    v_in = 0.02 * np.sin(OMEGA * (t - T_ENABLE))
    gain = np.full_like(t, 10.0)
    lag = np.zeros_like(t)
    for start, stop, span_gain, span_lag in disturbances:
        inside = (cycles >= start) & (cycles < stop)
        gain[inside] = span_gain
        lag[inside] = span_lag
    v_out = -gain * 0.02 * np.sin(OMEGA * (t - T_ENABLE) - np.radians(lag)) + 0.6
    return t, v_in, v_out


def wake(record, **options):
    t, v_in, v_out = record
    return measure.wake_time(t, v_in, v_out, F_TONE, T_ENABLE, 10.0, 0.0, **options)


def test_wake_after_dead_output():
    # windows start every quarter period, the first clean one at 2.5 periods
    record = wake_record(12, [(-1, 2.5, 0.0, 0.0)])
    assert wake(record) == pytest.approx(3.5 * PERIOD, rel=1e-9)


def test_wake_takes_last_failure_not_first_pass():
    record = wake_record(14, [(-1, 1.0, 0.0, 0.0), (6.0, 7.0, 0.0, 0.0)])
    assert wake(record) == pytest.approx(8 * PERIOD, rel=1e-9)
    record = wake_record(14, [(-1, 6.0, 0.0, 0.0), (9.0, 9.5, 0.0, 0.0)])
    assert wake(record) == pytest.approx(10.5 * PERIOD, rel=1e-9)


@pytest.mark.parametrize("gain, lag_deg, settles", [
    (10.09, 0.0, True), (9.91, 0.0, True), (10.0, 0.9, True), (10.0, -0.9, True),
    (10.11, 0.0, False), (9.89, 0.0, False), (10.0, 1.1, False), (10.0, -1.1, False),
])
def test_wake_tolerances(gain, lag_deg, settles):
    record = wake_record(12, [(-1, 2.5, 0.0, 0.0), (2.5, 12.0, gain, lag_deg)])
    if settles:
        assert wake(record) == pytest.approx(3.5 * PERIOD, rel=1e-9)
    else:
        with pytest.raises(ValueError, match="none settled"):
            wake(record)


def test_wake_uses_phase_reference():
    t = simulator_time(T_ENABLE + 10 * PERIOD, PERIOD / 150, PERIOD / 60, seed=9)
    v_in = np.sin(OMEGA * t)
    v_out = -10 * np.sin(OMEGA * t - math.radians(0.7))
    assert measure.wake_time(t, v_in, v_out, F_TONE, T_ENABLE, 10.0, -0.7) == pytest.approx(PERIOD)
    with pytest.raises(ValueError, match="none settled"):
        measure.wake_time(t, v_in, v_out, F_TONE, T_ENABLE, 10.0, 0.7)


def test_wake_rejects_short_record():
    with pytest.raises(ValueError, match="only 3 passing windows"):
        wake(wake_record(12, [(-1, 10.25, 0.0, 0.0)]))
    with pytest.raises(ValueError, match="none settled"):
        wake(wake_record(12, [(-1, 12.0, 0.0, 0.0)]))
    with pytest.raises(ValueError, match="no full period"):
        wake(wake_record(0.9, []))


# ---------------------------------------------------------------------------
# thd_dbc
# ---------------------------------------------------------------------------

def tone(t, harmonics, drift=0.0):
    y = 0.6 * np.sin(OMEGA * t + 0.4) + 0.85 + drift * (t - t[0]) / (t[-1] - t[0])
    for k, amplitude in harmonics.items():
        y += 0.6 * amplitude * np.cos(k * OMEGA * t + 0.3 * k)
    return y


def test_thd_known_harmonics():
    t = simulator_time(25 * PERIOD, PERIOD / 300, PERIOD / 150, seed=10)
    y = tone(t, {2: 0.01, 3: 0.003, 10: 0.02})
    expected = 10 * math.log10(0.01 ** 2 + 0.003 ** 2)
    assert measure.thd_dbc(t, y, F_TONE, 3.3 * PERIOD, 20) == pytest.approx(expected, abs=0.01)
    with_tenth = 10 * math.log10(0.01 ** 2 + 0.003 ** 2 + 0.02 ** 2)
    assert measure.thd_dbc(t, y, F_TONE, 3.3 * PERIOD, 20, harmonics=10) == pytest.approx(with_tenth, abs=0.01)


def test_thd_low_distortion_with_drift():
    # a 10 mV ramp over the record would read near -48 dBc if it were left in
    t = simulator_time(25 * PERIOD, PERIOD / 100, PERIOD / 40, seed=11)
    y = tone(t, {2: 1e-4}, drift=0.01)
    assert measure.thd_dbc(t, y, F_TONE, 2 * PERIOD, 20) == pytest.approx(-80, abs=0.2)
    assert measure.thd_dbc(t, y, F_TONE, 2 * PERIOD, 1) == pytest.approx(-80, abs=0.2)


def test_thd_rejects_bad_window():
    t = simulator_time(10 * PERIOD, PERIOD / 100, PERIOD / 40, seed=12)
    y = tone(t, {2: 0.01})
    with pytest.raises(ValueError, match="not inside"):
        measure.thd_dbc(t, y, F_TONE, 2 * PERIOD, 9)
    with pytest.raises(ValueError, match="whole number"):
        measure.thd_dbc(t, y, F_TONE, 2 * PERIOD, 2.5)


# ---------------------------------------------------------------------------
# phase_margin
# ---------------------------------------------------------------------------

def log_sweep(f_low, f_high, per_decade=50):
    decades = math.log10(f_high / f_low)
    return np.logspace(math.log10(f_low), math.log10(f_high), int(decades * per_decade) + 1)


def two_pole_loop(freq, dc_gain=1000.0, pole_1=1e3, pole_2=2e6):
    return dc_gain / ((1 + 1j * freq / pole_1) * (1 + 1j * freq / pole_2))


def test_phase_margin_two_pole_loop():
    # |T| = 1 solved as a quadratic in f^2
    a, b = 1e3, 2e6
    x = (-(a * a + b * b) + math.sqrt((a * a + b * b) ** 2 - 4 * a * a * b * b * (1 - 1e6))) / 2
    crossover = math.sqrt(x)
    margin = 180 - math.degrees(math.atan(crossover / a) + math.atan(crossover / b))

    freq = log_sweep(10, 1e9)
    result = measure.phase_margin(freq, two_pole_loop(freq))
    assert result.crossover_hz == pytest.approx(crossover, rel=2e-3)
    assert result.margin_deg == pytest.approx(margin, abs=0.05)

    inverted = measure.phase_margin(freq, -two_pole_loop(freq))
    assert inverted.margin_deg == pytest.approx(margin - 180, abs=0.05)


@pytest.mark.parametrize("twist_deg", [0.0, -0.5])
def test_phase_margin_double_integrator(twist_deg):
    # Stabilizer form T = (w1 / s)(1 + wz / s) with k = w1 / wz = 1. A twist
    # of -0.5 deg puts the lowest point just past -180 deg, on the other
    # branch of angle().
    x = math.sqrt((1 + math.sqrt(5)) / 2)
    margin = 90 - math.degrees(math.atan(1 / x)) + twist_deg
    freq = log_sweep(0.05, 5e3)
    s = 2j * math.pi * freq
    w1 = 2 * math.pi * 50
    loop = (w1 / s) * (1 + w1 / s) * np.exp(1j * math.radians(twist_deg))
    result = measure.phase_margin(freq, loop)
    assert result.crossover_hz == pytest.approx(50 * x, rel=2e-3)
    assert result.margin_deg == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("first_deg, second_deg", [(60.0, 30.0), (30.0, 60.0)])
def test_phase_margin_takes_first_crossing(first_deg, second_deg):
    # |T| falls through 1, rises above it, and falls through again
    freq = log_sweep(100, 1e7)
    corners = [2, 3, 4, 5, 6, 7]
    levels = [1, math.log10(0.5), math.log10(0.5), math.log10(3), -1, -2]
    magnitude = 10 ** np.interp(np.log10(freq), corners, levels)
    falls = [2 + 1 / (1 - math.log10(0.5)), 5 + math.log10(3) / (math.log10(3) + 1)]
    phase = first_deg - 180 + (second_deg - first_deg) * (np.log10(freq) - falls[0]) / (falls[1] - falls[0])
    result = measure.phase_margin(freq, magnitude * np.exp(1j * np.radians(phase)))
    assert result.crossover_hz == pytest.approx(10 ** falls[0], rel=1e-6)
    assert result.margin_deg == pytest.approx(first_deg, abs=1e-6)


def test_phase_margin_rejects_bad_loop():
    freq = log_sweep(10, 1e9)
    with pytest.raises(ValueError, match="starts below 1"):
        measure.phase_margin(freq, two_pole_loop(freq, dc_gain=0.5))
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin(freq[:100], two_pole_loop(freq[:100]))
    with pytest.raises(ValueError, match="rising"):
        measure.phase_margin(freq[::-1], two_pole_loop(freq[::-1]))


# ---------------------------------------------------------------------------
# highpass_corner
# ---------------------------------------------------------------------------

def bisect_log(function, f_low, f_high, count=200):
    for _ in range(count):
        middle = math.sqrt(f_low * f_high)
        if (function(middle) > 0) == (function(f_low) > 0):
            f_low = middle
        else:
            f_high = middle
    return math.sqrt(f_low * f_high)


def bandpass(freq, f_high_pass=50.0, f_low_pass=200e3):
    s = 1j * np.asarray(freq)
    return (s / f_high_pass) / (1 + s / f_high_pass) / (1 + s / f_low_pass)


def test_highpass_corner_of_bandpass():
    freq = log_sweep(0.1, 1e7, per_decade=20)
    reference = abs(bandpass(10e3))
    expected = bisect_log(lambda f: abs(bandpass(f)) - reference / math.sqrt(2), 1, 1e3)
    assert 49.5 < expected < 50.0
    assert measure.highpass_corner(freq, bandpass(freq), 10e3) == pytest.approx(expected, rel=5e-3)
    assert measure.highpass_corner(freq, np.abs(bandpass(freq)), 10e3) == pytest.approx(expected, rel=5e-3)


def test_highpass_corner_takes_highest_crossing():
    # a notch at 1 kHz dips under the threshold above the 50 Hz corner
    freq = log_sweep(0.1, 1e6, per_decade=40)

    def response(f):
        s = 1j * np.asarray(f) / 1e3
        return bandpass(f) * (1 + 0.05 * s + s * s) / (1 + 2 * s + s * s)

    reference = abs(response(20e3))
    expected = bisect_log(lambda f: abs(response(f)) - reference / math.sqrt(2), 1.1e3, 10e3)
    assert measure.highpass_corner(freq, response(freq), 20e3) == pytest.approx(expected, rel=5e-3)


def test_highpass_corner_rejects_lowpass():
    freq = log_sweep(0.1, 1e7, per_decade=20)
    lowpass = 1 / (1 + 1j * freq / 200e3)
    with pytest.raises(ValueError, match="within 3 dB"):
        measure.highpass_corner(freq, lowpass, 10e3)
    with pytest.raises(ValueError, match="not inside"):
        measure.highpass_corner(freq, bandpass(freq), 2e7)


# ---------------------------------------------------------------------------
# settle_drift and worst
# ---------------------------------------------------------------------------

def test_settle_drift_picks_largest_recent_change():
    t = simulator_time(0.1, 1e-4, 5e-4, seed=13)
    early_step = np.where(t < 0.05, 0.1, 0.0)
    quiet = 0.5 + early_step + 0.05 * t
    moving = 0.5 + 0.25 * t
    assert measure.settle_drift(t, {"sum_p": quiet, "vs_p": moving}, 0.02) == pytest.approx((5e-3, "vs_p"))
    assert measure.settle_drift(t, {"sum_p": moving, "vs_p": quiet}, 0.02) == pytest.approx((5e-3, "sum_p"))
    assert measure.settle_drift(t, {"sum_p": quiet}, 0.02).change == pytest.approx(1e-3)


def test_settle_drift_rejects_short_record():
    t = simulator_time(0.01, 1e-4, 5e-4, seed=14)
    with pytest.raises(ValueError, match="shorter"):
        measure.settle_drift(t, {"sum_p": np.zeros_like(t)}, 0.02)
    with pytest.raises(ValueError, match="no nodes"):
        measure.settle_drift(t, {}, 0.005)


def test_worst_both_orders():
    assert measure.worst({"tt": 52.0, "slow_cold": 47.5, "fast_hot": 61.0}, "min") == ("slow_cold", 47.5)
    assert measure.worst({"fast_hot": 61.0, "slow_cold": 47.5, "tt": 52.0}, "min") == ("slow_cold", 47.5)
    assert measure.worst({"tt": -0.4, "slow_cold": -0.9}, "max") == ("tt", -0.4)
    assert measure.worst({"slow_cold": -0.9, "tt": -0.4}, "max") == ("tt", -0.4)
    assert measure.worst({"tt": 2.0, "slow_cold": 2.0, "fast_hot": 1.0}, "max") == ("tt", 2.0)


def test_worst_rejects_bad_values():
    with pytest.raises(ValueError, match="no values"):
        measure.worst({}, "min")
    with pytest.raises(ValueError, match="NaN"):
        measure.worst({"tt": 1.0, "fast_hot": float("nan")}, "max")
    with pytest.raises(ValueError, match="direction"):
        measure.worst({"tt": 1.0}, "lowest")


# ---------------------------------------------------------------------------
# settling_time
# ---------------------------------------------------------------------------

def test_settling_time_of_an_exponential():
    t = simulator_time(100e-6, 20e-9, 80e-9)
    y = 0.8 * (1 - np.exp(-np.clip(t - 10e-6, 0, None) / 2e-6))
    # within 1 % after ln(100) time constants from the 10 us start
    assert measure.settling_time(t, y, 10e-6, 0.01, 20e-6) == pytest.approx(2e-6 * math.log(100), rel=0.02)


def test_settling_time_takes_the_last_exit_from_the_band():
    t = simulator_time(100e-6, 20e-9, 80e-9)
    y = np.full_like(t, 1.0)
    y[(t > 5e-6) & (t < 6e-6)] = 0.5
    y[(t > 30e-6) & (t < 31e-6)] = 1.5
    assert measure.settling_time(t, y, 0.0, 0.01, 20e-6) == pytest.approx(31e-6, abs=0.1e-6)
    y = np.full_like(t, 1.0)
    y[(t > 30e-6) & (t < 31e-6)] = 0.5
    y[(t > 5e-6) & (t < 6e-6)] = 1.5
    assert measure.settling_time(t, y, 0.0, 0.01, 20e-6) == pytest.approx(31e-6, abs=0.1e-6)


def test_settling_time_of_a_falling_output():
    t = simulator_time(100e-6, 20e-9, 80e-9)
    y = 0.2 + 1.4 * np.exp(-t / 4e-6)
    assert measure.settling_time(t, y, 0.0, 0.01, 20e-6) == pytest.approx(4e-6 * math.log(1.4 / 0.002), rel=0.02)


def test_settling_time_refuses_an_unsettled_record():
    t = simulator_time(100e-6, 20e-9, 80e-9)
    with pytest.raises(ValueError):
        measure.settling_time(t, 1 - np.exp(-t / 50e-6), 0.0, 0.01, 20e-6)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.zeros_like(t), 0.0, 0.01, 20e-6)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.ones_like(t), 200e-6, 0.01, 20e-6)


# ---------------------------------------------------------------------------
# start_time
# ---------------------------------------------------------------------------

def test_start_time_of_a_core_that_starts():
    t = simulator_time(100e-6, 20e-9, 80e-9)
    core = 0.6 * (1 - np.exp(-np.clip(t - 20e-6, 0, None) / 1e-6))
    # 0.3 V of 0.6 V is crossed ln(2) time constants after the 20 us edge
    assert measure.start_time(t, core, 20e-6, 0.3) == pytest.approx(1e-6 * math.log(2), abs=0.1e-6)
    assert measure.start_time(t, core, 10e-6, 0.3) == pytest.approx(10e-6 + 1e-6 * math.log(2), abs=0.1e-6)


def test_start_time_of_a_core_that_never_runs():
    t = simulator_time(100e-6, 20e-9, 80e-9)
    assert measure.start_time(t, np.full_like(t, 0.006), 0.0, 0.3) is None
    # a core that runs for a while and then stops has not started
    core = np.where((t > 10e-6) & (t < 50e-6), 0.6, 0.0)
    assert measure.start_time(t, core, 0.0, 0.3) is None


def test_start_time_takes_the_last_rise():
    t = simulator_time(100e-6, 20e-9, 80e-9)
    core = np.where((t > 10e-6) & (t < 12e-6), 0.6, 0.0)
    core[t > 40e-6] = 0.6
    assert measure.start_time(t, core, 0.0, 0.3) == pytest.approx(40e-6, abs=0.1e-6)


def test_start_time_refuses_a_garbled_record():
    t = simulator_time(100e-6, 20e-9, 80e-9)
    with pytest.raises(ValueError):
        measure.start_time(t, np.ones(len(t) - 1), 0.0, 0.3)
    with pytest.raises(ValueError):
        measure.start_time(t, np.ones_like(t), 200e-6, 0.3)


# ---------------------------------------------------------------------------
# DC settling, track settling and sparse sine fits
# ---------------------------------------------------------------------------
def test_dc_settling_time_takes_the_slowest_node():
    t = np.linspace(0, 1.0, 20001)
    fast = 0.5 + 0.1 * np.exp(-t / 0.01)
    slow = 0.7 - 0.2 * np.exp(-t / 0.1)
    # 1 mV band: 0.01 ln(100) = 46 ms and 0.1 ln(200) = 530 ms
    for nodes in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        result = measure.dc_settling_time(t, nodes, 0.0, 1e-3, 0.1)
        assert result.name == "slow"
        assert result.value == pytest.approx(0.1 * math.log(200), abs=1e-3)


def test_dc_settling_time_counts_from_the_start():
    t = np.linspace(0, 1.0, 20001)
    node = 0.5 + 0.1 * np.exp(-np.clip(t - 0.2, 0, None) / 0.01)
    result = measure.dc_settling_time(t, {"sum": node}, 0.2, 1e-3, 0.1)
    assert result.value == pytest.approx(0.01 * math.log(100), abs=1e-4)


def test_dc_settling_time_refuses_a_node_still_moving():
    t = np.linspace(0, 1.0, 1001)
    with pytest.raises(ValueError, match="ramp"):
        measure.dc_settling_time(t, {"ramp": 0.4 * t}, 0.0, 1e-3, 0.1)
    with pytest.raises(ValueError):
        measure.dc_settling_time(t, {}, 0.0, 1e-3, 0.1)
    with pytest.raises(ValueError):
        measure.dc_settling_time(t, {"sum": np.full(1001, np.nan)}, 0.0, 1e-3, 0.1)


def test_track_settling_of_an_exponential_kick():
    t = np.linspace(0, 40e-6, 40001)
    starts = [2e-6, 22e-6]
    error = np.zeros_like(t)
    for start, size in zip(starts, (0.1, -0.3)):
        inside = (t >= start) & (t < start + 18e-6)
        error[inside] = size * np.exp(-(t[inside] - start) / 0.5e-6)
    times = measure.track_settling(t, error, starts, 15e-6, 0.22e-3)
    assert times[0] == pytest.approx(0.5e-6 * math.log(0.1 / 0.22e-3), abs=5e-9)
    assert times[1] == pytest.approx(0.5e-6 * math.log(0.3 / 0.22e-3), abs=5e-9)


def test_track_settling_takes_the_last_exit():
    t = np.linspace(0, 10e-6, 10001)
    error = np.where((t > 3e-6) & (t < 3.5e-6), 1e-3, 0.0) + np.where(t < 1e-6, 1e-3, 0.0)
    times = measure.track_settling(t, error, [0.0], 8e-6, 0.22e-3)
    assert times[0] == pytest.approx(3.5e-6, abs=2e-9)


def test_track_settling_refuses_an_unsettled_window():
    t = np.linspace(0, 10e-6, 10001)
    with pytest.raises(ValueError, match="end of the window"):
        measure.track_settling(t, np.full_like(t, 1e-3), [0.0], 8e-6, 0.22e-3)
    with pytest.raises(ValueError):
        measure.track_settling(t, np.zeros_like(t), [5e-6], 8e-6, 0.22e-3)
    with pytest.raises(ValueError):
        measure.track_settling(t, np.zeros_like(t), [], 8e-6, 0.22e-3)


def test_sampled_sine_known_tone():
    times = 80e-6 + np.arange(16) * 14.3e-6
    values = 0.6 * np.sin(OMEGA * times + math.radians(-30)) + 1.0
    fit = measure.sampled_sine(times, values, F_TONE)
    assert fit.amplitude == pytest.approx(0.6, rel=1e-9)
    assert fit.phase_deg == pytest.approx(-30, abs=1e-9)
    assert fit.offset == pytest.approx(1.0, abs=1e-9)
    shuffled = np.random.default_rng(3).permutation(16)
    again = measure.sampled_sine(times[shuffled], values[shuffled], F_TONE)
    assert again.phase_deg == pytest.approx(-30, abs=1e-9)


def test_sampled_sine_refuses_aliased_or_short_samples():
    with pytest.raises(ValueError, match="apart"):
        measure.sampled_sine(np.arange(8) * PERIOD, np.ones(8), F_TONE)
    with pytest.raises(ValueError):
        measure.sampled_sine([0.0, 1e-6, 2e-6], [0.0, 1.0, 0.0], F_TONE)
