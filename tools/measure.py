# ---------------------------------------------------------------------------
# measure.py          Figures from ngspice result vectors
# ---------------------------------------------------------------------------
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

SCALES               = ("time", "frequency", "v-sweep", "i-sweep", "temp-sweep", "res-sweep")
MIN_WINDOW_SAMPLES   = 16
GRID_PER_PERIOD      = 256
WAKE_WINDOWS_AFTER   = 4


class SineFit(NamedTuple):
    amplitude: float
    phase_deg: float
    offset: float
    slope: float


class GainPhase(NamedTuple):
    gain: float
    phase_deg: float


class LoopMargin(NamedTuple):
    margin_deg: float
    crossover_hz: float


class Drift(NamedTuple):
    change: float
    node: str


class Worst(NamedTuple):
    name: str
    value: float


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------

def read_table(path, names=None, complex=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns {vector name: array}, the scale (time, frequency, ...) included.
    A complex vector fills two columns (real, imaginary). ngspice-45 names
    both columns, older releases name the first only. complex=None detects
    this, True and False force it. With names, only the scale and those
    vectors are returned, and a missing one raises.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: file not found")

    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0][1].split()
    if _is_number(header[0]):
        raise ValueError(f"{path}: no header of vector names (set wr_vecnames)")
    scale = header[0].lower()
    if scale not in SCALES:
        raise ValueError(f"{path}: first column is {header[0]!r}, not a scale ({', '.join(SCALES)})")
    if scale in (name.lower() for name in header[1:]):
        raise ValueError(f"{path}: scale {scale!r} repeats (set wr_singlescale)")

    # numeric rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise ValueError(f"{path}:{number}: non-numeric field {bad!r}") from None
        if rows and len(row) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(row)} columns, line {lines[1][0]} has {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: header but no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise ValueError(f"{path}:{lines[1 + row][0]}: non-finite value in column {column + 1}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: {scale} goes backwards (several runs in one file?)")

    # columns to vectors
    table = {header[0]: data[:, 0]}
    for name, column, is_complex in _columns(path, header[1:], data.shape[1] - 1, scale, complex):
        if name in table:
            raise ValueError(f"{path}: vector {name!r} appears twice")
        if is_complex:
            table[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            table[name] = data[:, column]

    if names is None:
        return table
    if isinstance(names, str):
        names = [names]
    by_lower = {name.lower(): name for name in table}
    chosen = {header[0]: table[header[0]]}
    for name in names:
        if name.lower() not in by_lower:
            raise ValueError(f"{path}: no vector {name!r} (has {', '.join(list(table)[1:])})")
        chosen[name] = table[by_lower[name.lower()]]
    return chosen


def _columns(path, names, count, scale, complex):
    """(name, first data column, complex) for each vector of the header."""
    may_be_complex = complex is True or (complex is None and scale == "frequency")
    if count == 2 * len(names) and may_be_complex:
        return [(name, 1 + 2 * i, True) for i, name in enumerate(names)]
    if count != len(names):
        raise ValueError(f"{path}: header names {len(names)} vectors for {count} data columns")

    # ngspice-45 writes a complex vector's name over both of its columns
    columns = []
    i = 0
    while i < count:
        pair = i + 1 < count and names[i] == names[i + 1]
        if complex is True and not pair:
            raise ValueError(f"{path}: vector {names[i]!r} has one column, complex needs two")
        if pair and may_be_complex:
            columns.append((names[i], 1 + i, True))
            i += 2
        else:
            columns.append((names[i], 1 + i, False))
            i += 1
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------------------
# Record checks and resampling
# ---------------------------------------------------------------------------

def _record(t, *signals):
    arrays = [np.asarray(t, dtype=float)] + [np.asarray(y, dtype=float) for y in signals]
    t = arrays[0]
    if any(array.ndim != 1 or len(array) != len(t) for array in arrays):
        raise ValueError(f"time and signals must be 1-D arrays of one length "
                         f"({', '.join(str(array.shape) for array in arrays)})")
    if len(t) < 3:
        raise ValueError(f"record of {len(t)} samples is too short")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("record holds a non-finite value")
    step = np.diff(t)
    if np.any(step < 0):
        raise ValueError("time goes backwards")

    # Merge repeated time points, keeping the later value, so that the
    # interpolation never divides by a zero step.
    if np.any(step == 0):
        keep = np.append(step > 0, True)
        arrays = [array[keep] for array in arrays]
    return arrays


def _positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _check_window(t, t_start, length):
    if not math.isfinite(t_start):
        raise ValueError(f"window start {t_start} is not finite")
    t_stop = t_start + length
    slack = 1e-9 * length
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s is not inside the record "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = np.count_nonzero((t >= t_start - slack) & (t <= t_stop + slack))
    if inside < MIN_WINDOW_SAMPLES:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s holds {inside} samples, "
                         f"at least {MIN_WINDOW_SAMPLES} are needed")


def _resample(t, y, grid):
    """Cubic Hermite interpolation with three-point slopes on a non-uniform record."""
    low = max(np.searchsorted(t, grid[0], "right") - 3, 0)
    high = min(np.searchsorted(t, grid[-1], "left") + 3, len(t))
    t, y = t[low:high], y[low:high]

    # slopes
    h = np.diff(t)
    slope = np.empty_like(y)
    h0, h1 = h[:-1], h[1:]
    slope[1:-1] = (-h1 / (h0 * (h0 + h1)) * y[:-2]
                   + (h1 - h0) / (h0 * h1) * y[1:-1]
                   + h0 / (h1 * (h0 + h1)) * y[2:])
    a, b = h[0], h[1]
    slope[0] = -(2 * a + b) / (a * (a + b)) * y[0] + (a + b) / (a * b) * y[1] - a / (b * (a + b)) * y[2]
    a, b = h[-2], h[-1]
    slope[-1] = b / (a * (a + b)) * y[-3] - (a + b) / (a * b) * y[-2] + (2 * b + a) / (b * (a + b)) * y[-1]

    # Hermite segments
    index = np.clip(np.searchsorted(t, grid, "right") - 1, 0, len(t) - 2)
    width = h[index]
    s = (np.clip(grid, t[0], t[-1]) - t[index]) / width
    s2, s3 = s * s, s * s * s
    return ((2 * s3 - 3 * s2 + 1) * y[index]
            + (s3 - 2 * s2 + s) * width * slope[index]
            + (3 * s2 - 2 * s3) * y[index + 1]
            + (s3 - s2) * width * slope[index + 1])


def _uniform_grid(t_start, length, points):
    return t_start + (np.arange(points) + 0.5) * (length / points)


def _wrap_deg(angle):
    """Wrap to (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


# ---------------------------------------------------------------------------
# Sine fit, gain and phase
# ---------------------------------------------------------------------------

def sine_fit(t, y, freq, t_start, periods=1):
    """Fit a sin + b cos + offset + slope (t - t_start) over periods / freq.

    The phase is that of sin(2 pi freq t) in absolute time, in degrees.
    """
    t, y = _record(t, y)
    freq = _positive(freq, "freq")
    periods = _positive(periods, "periods")
    length = periods / freq
    _check_window(t, t_start, length)

    points = max(GRID_PER_PERIOD, math.ceil(GRID_PER_PERIOD * periods))
    grid = _uniform_grid(t_start, length, points)
    values = _resample(t, y, grid)

    omega = 2 * math.pi * freq
    ramp = (grid - t_start) / length
    basis = np.column_stack([np.sin(omega * grid), np.cos(omega * grid), np.ones(points), ramp])
    (a, b, offset, rise), *_ = np.linalg.lstsq(basis, values, rcond=None)

    phase = _wrap_deg(math.degrees(math.atan2(b, a)))
    return SineFit(float(math.hypot(a, b)), float(phase), float(offset), float(rise / length))


def gain_phase(t, v_in, v_out, freq, t_start, periods=1):
    """Gain and phase of v_out against an ideal inverting copy of v_in.

    An output of exactly -10 v_in gives gain 10 and phase 0. A lagging
    output gives a negative phase.
    """
    t, v_in, v_out = _record(t, v_in, v_out)
    fit_in = sine_fit(t, v_in, freq, t_start, periods)
    fit_out = sine_fit(t, v_out, freq, t_start, periods)
    if fit_in.amplitude == 0:
        raise ValueError(f"input has no component at {freq:.6g} Hz")
    gain = fit_out.amplitude / fit_in.amplitude
    phase = _wrap_deg(fit_out.phase_deg - fit_in.phase_deg - 180.0)
    return GainPhase(gain, phase)


def wake_time(t, v_in, v_out, freq, t_enable, gain_ref, phase_ref_deg,
              amp_tol=0.01, phase_tol_deg=1.0, step_fraction=0.25):
    """Time from t_enable to the end of the first one-period window from
    which every later window is within tolerance of the reference.

    gain_ref and phase_ref_deg use the convention of gain_phase.
    """
    freq = _positive(freq, "freq")
    gain_ref = _positive(gain_ref, "gain_ref")
    step_fraction = _positive(step_fraction, "step_fraction")
    t, v_in, v_out = _record(t, v_in, v_out)
    period = 1.0 / freq
    step = step_fraction * period

    span = t[-1] - t_enable - period
    if t_enable < t[0] or span < 0:
        raise ValueError(f"record {t[0]:.6g} to {t[-1]:.6g} s holds no full period after "
                         f"t_enable = {t_enable:.6g} s")
    count = int(math.floor(span / step + 1e-9)) + 1

    passes = []
    for k in range(count):
        gain, phase = gain_phase(t, v_in, v_out, freq, t_enable + k * step)
        passes.append(abs(gain / gain_ref - 1.0) <= amp_tol
                      and abs(_wrap_deg(phase - phase_ref_deg)) <= phase_tol_deg)

    if not passes[-1]:
        raise ValueError(f"output is not within tolerance at the end of the record "
                         f"({count} windows, none settled)")
    first = count - passes[::-1].index(False) if False in passes else 0
    following = count - first - 1
    if following < WAKE_WINDOWS_AFTER:
        raise ValueError(f"only {following} passing windows follow the first settled one, "
                         f"{WAKE_WINDOWS_AFTER} are needed to judge wake")
    return first * step + period


# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------

def thd_dbc(t, y, freq, t_start, periods, harmonics=9):
    """THD in dBc from harmonics 2 to harmonics, over an integer number of periods."""
    t, y = _record(t, y)
    freq = _positive(freq, "freq")
    if float(periods) != int(periods) or int(periods) < 1:
        raise ValueError(f"periods must be a whole number of at least 1, got {periods}")
    periods = int(periods)
    if int(harmonics) != harmonics or not 2 <= harmonics < GRID_PER_PERIOD // 2:
        raise ValueError(f"harmonics must be a whole number from 2 to {GRID_PER_PERIOD // 2 - 1}")
    harmonics = int(harmonics)
    length = periods / freq
    _check_window(t, t_start, length)

    points = GRID_PER_PERIOD * periods
    grid = _uniform_grid(t_start, length, points)
    values = _resample(t, y, grid)

    # Fit the harmonics together with the offset and slope, because a ramp
    # fitted alone over whole periods takes part of the tone with it.
    omega = 2 * math.pi * freq
    phase = omega * (grid - t_start)
    columns = [np.ones(points), (grid - t_start) / length]
    for k in range(1, harmonics + 1):
        columns += [np.sin(k * phase), np.cos(k * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    values = values - coefficients[0] - coefficients[1] * columns[1]

    # spectrum
    power = np.abs(np.fft.rfft(values)) ** 2
    fundamental = power[periods]
    distortion = sum(power[k * periods] for k in range(2, harmonics + 1))
    if fundamental == 0:
        raise ValueError(f"no tone at {freq:.6g} Hz")
    if distortion == 0:
        raise ValueError("no harmonic power at all, so THD has no finite value")
    return float(10 * math.log10(distortion / fundamental))


# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------

def _sweep(freq, response, name):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if freq.ndim != 1 or response.shape != freq.shape:
        raise ValueError(f"freq and {name} must be 1-D arrays of one length")
    if len(freq) < 2:
        raise ValueError(f"sweep of {len(freq)} points is too short")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ValueError(f"freq or {name} holds a non-finite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and rising")
    return freq, response


def _log_fraction(y0, y1, target):
    return (math.log(target) - math.log(y0)) / (math.log(y1) - math.log(y0))


def _log_between(f0, f1, fraction):
    return math.exp(math.log(f0) + fraction * (math.log(f1) - math.log(f0)))


def phase_margin(freq, loop_gain):
    """Margin and crossover of a loop transmission T, closed loop T / (1 + T).

    The crossover is the first frequency where |T| falls through 1.
    """
    freq, loop_gain = _sweep(freq, loop_gain, "loop_gain")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")
    if magnitude[0] < 1:
        raise ValueError(f"|T| starts below 1 ({magnitude[0]:.4g} at {freq[0]:.4g} Hz)")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ValueError(f"|T| never falls through 1 up to {freq[-1]:.4g} Hz")

    i = below[0] - 1
    fraction = _log_fraction(magnitude[i], magnitude[i + 1], 1.0)
    crossover = _log_between(freq[i], freq[i + 1], fraction)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_at = phase[i] + fraction * (phase[i + 1] - phase[i])

    # The margin is wrapped to (-180, 180], so the branch that angle() picks
    # for a double integrator at the lowest frequency does not matter.
    return LoopMargin(float(_wrap_deg(180.0 + phase_at)), float(crossover))


def double_injection(voltage_ratio, current_ratio):
    """Middlebrook's loop gain from a voltage and a current injection.

    voltage_ratio is -v(driver side) / v(load side) with the series source
    driven, current_ratio is i(into the driver side) / i(into the load side)
    with the shunt source driven, both at the same frequencies.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.ndim != 1 or len(tv) == 0:
        raise ValueError("voltage and current ratios must be equal, non-empty 1-D sweeps")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise ValueError("an injection ratio is not finite")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise ValueError("the injection ratios give no loop gain (Tv + Ti = -2)")
    return (tv * ti - 1) / denominator


def highpass_corner(freq, magnitude, f_ref):
    """Highest frequency below f_ref where |H| falls 3 dB under |H(f_ref)|."""
    freq, magnitude = _sweep(freq, magnitude, "magnitude")
    magnitude = np.abs(magnitude)
    f_ref = _positive(f_ref, "f_ref")
    if not freq[0] < f_ref <= freq[-1]:
        raise ValueError(f"f_ref {f_ref:.6g} Hz is not inside the sweep ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    if np.any(magnitude <= 0):
        raise ValueError("magnitude is zero at some frequency")

    reference = math.exp(np.interp(math.log(f_ref), np.log(freq), np.log(magnitude)))
    threshold = reference / math.sqrt(2)
    lower = freq < f_ref
    f_search = np.append(freq[lower], f_ref)
    m_search = np.append(magnitude[lower], reference)
    below = np.nonzero(m_search < threshold)[0]
    if len(below) == 0:
        raise ValueError(f"|H| stays within 3 dB of {reference:.4g} from {freq[0]:.6g} Hz "
                         f"to {f_ref:.6g} Hz")

    i = below[-1]
    fraction = _log_fraction(m_search[i], m_search[i + 1], threshold)
    return float(_log_between(f_search[i], f_search[i + 1], fraction))


# ---------------------------------------------------------------------------
# Settling and corners
# ---------------------------------------------------------------------------

def settle_drift(t, nodes, window):
    """Largest peak-to-peak change of any node over the last window seconds."""
    window = _positive(window, "window")
    if not nodes:
        raise ValueError("no nodes given")
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2 or t[-1] - t[0] < window:
        raise ValueError(f"record is shorter than the {window:.6g} s window")

    t_from = t[-1] - window
    largest = None
    for name, values in nodes.items():
        try:
            times, values = _record(t, values)
        except ValueError as error:
            raise ValueError(f"node {name}: {error}") from None
        tail = np.append(np.interp(t_from, times, values), values[times > t_from])
        change = float(np.ptp(tail))
        if largest is None or change > largest.change:
            largest = Drift(change, name)
    return largest


def settling_time(t, y, t_start, tolerance, hold):
    """Seconds from t_start until y enters, and stays in, tolerance of its final value.

    The final value is the record's last sample. The record must stay in the
    band for at least hold seconds before it ends, or the answer is unknown.
    """
    tolerance = _positive(tolerance, "tolerance")
    hold = _positive(hold, "hold")
    t, y = _record(t, y)
    final = y[-1]
    if final == 0:
        raise ValueError("final value is zero, so a relative band is undefined")
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"start {t_start:.6g} s is not inside the record")
    outside = np.flatnonzero((np.abs(y - final) > tolerance * abs(final)) & (t >= t_start))
    entered = t_start if len(outside) == 0 else t[outside[-1] + 1]
    if t[-1] - entered < hold:
        raise ValueError(f"in the band for {t[-1] - entered:.6g} s only, {hold:.6g} s needed")
    return float(entered - t_start)


def dc_settling_time(t, nodes, t_start, band, hold):
    """Seconds from t_start until every node is within band volts of its final value for good.

    Each node's final value is its last sample, so the record must hold every
    node in its band for at least hold seconds before it ends.
    """
    band = _positive(band, "band")
    hold = _positive(hold, "hold")
    if not nodes:
        raise ValueError("no nodes given")
    latest = None
    for name, values in nodes.items():
        try:
            times, values = _record(t, values)
        except ValueError as error:
            raise ValueError(f"node {name}: {error}") from None
        if not times[0] <= t_start < times[-1]:
            raise ValueError(f"start {t_start:.6g} s is not inside the record")
        outside = np.flatnonzero((np.abs(values - values[-1]) > band) & (times >= t_start))
        entered = t_start if len(outside) == 0 else times[outside[-1] + 1]
        if times[-1] - entered < hold:
            raise ValueError(f"node {name} is in its band for {times[-1] - entered:.6g} s "
                             f"only, {hold:.6g} s needed")
        if latest is None or entered > latest.value:
            latest = Worst(name, float(entered))
    return Worst(latest.name, latest.value - t_start)


def track_settling(t, error, starts, window, bound):
    """Shortest track time after which |error| stays within bound, for each window.

    Each window runs from one of starts for window seconds. An error still
    outside the bound at a window's end has no answer, so it raises.
    """
    window = _positive(window, "window")
    bound = _positive(bound, "bound")
    t, error = _record(t, error)
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or len(starts) == 0 or not np.all(np.isfinite(starts)):
        raise ValueError("starts must be a non-empty list of finite times")
    times = []
    for start in starts:
        _check_window(t, start, window)
        inside = (t >= start) & (t <= start + window)
        t_in, e_in = t[inside], np.abs(error[inside])
        if e_in[-1] > bound:
            raise ValueError(f"error is {e_in[-1]:.3g} at the end of the window from "
                             f"{start:.6g} s, above {bound:.3g}")
        outside = np.flatnonzero(e_in > bound)
        times.append(0.0 if len(outside) == 0 else float(t_in[outside[-1] + 1] - start))
    return np.array(times)


def sampled_sine(times, values, freq):
    """Fit a sin + b cos + offset to samples at arbitrary times.

    The phase is that of sin(2 pi freq t) in absolute time, in degrees.
    """
    times, values = _record(np.sort(np.asarray(times, dtype=float)),
                            np.asarray(values, dtype=float)[np.argsort(times)])
    freq = _positive(freq, "freq")
    if len(times) < 4:
        raise ValueError(f"{len(times)} samples cannot fix a sine and its offset")
    omega = 2 * math.pi * freq
    basis = np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones(len(times))])
    if np.linalg.matrix_rank(basis) < 3:
        raise ValueError("the sample times do not tell sine, cosine and offset apart")
    (a, b, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    phase = _wrap_deg(math.degrees(math.atan2(b, a)))
    return SineFit(float(math.hypot(a, b)), float(phase), float(offset), 0.0)


def start_time(t, core, t_start, on_level):
    """Seconds from t_start until core rises past on_level and stays there.

    None when the record ends with core below on_level, so a bias core that
    never ran is told apart from one that settled at once.
    """
    t, core = _record(t, core)
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"start {t_start:.6g} s is not inside the record")
    if core[-1] < on_level:
        return None
    below = np.flatnonzero((core < on_level) & (t >= t_start))
    entered = t_start if len(below) == 0 else t[below[-1] + 1]
    return float(entered - t_start)


def worst(values, direction):
    """(name, value) of the lowest value for "min", the highest for "max"."""
    if direction not in ("min", "max"):
        raise ValueError(f"direction must be 'min' or 'max', got {direction!r}")
    if not values:
        raise ValueError("no values given")

    chosen = None
    for name, value in values.items():
        value = float(value)
        if math.isnan(value):
            raise ValueError(f"{name} is NaN")
        if (chosen is None
                or (direction == "min" and value < chosen.value)
                or (direction == "max" and value > chosen.value)):
            chosen = Worst(name, value)
    return chosen
