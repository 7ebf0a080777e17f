#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sampler.py          Track time for a switched ADC sampler
# ---------------------------------------------------------------------------
"""The ADC's sampler as the channel meets it: a 5 pF hold capacitor on each
output through a 300 ohm switch, closed for a track window, open while the
conversion holds it, then reset before the next track.

The channel runs from its settled point with a full-scale 25 kHz tone. A
second run keeps both switches closed throughout, so its hold capacitors
follow the outputs as a fixed 5 pF load would. The error of a sample taken
after a track time t is the switched run's hold voltage, t into a track
window, less the reference run's at the same time.
"""
import numpy as np

import common
from common import FREQ, measure

# ---------------------------------------------------------------------------
# ADC timing and load
# ---------------------------------------------------------------------------
SWITCH_OHMS = 300
HOLD_FARADS = 5e-12
TRACK       = 12e-6     # longest track window read
HOLD        = 1.3e-6    # conversion
RESET       = 1.0e-6    # reset of the hold capacitor
GAP         = 10e-9     # break before make between track and reset
EDGE        = 1e-9
PERIOD      = TRACK + HOLD + RESET
FIRST       = 80e-6     # first track, two tone periods in
CONVERSIONS = 16
STEP        = 5e-9

FULL_SCALE  = 1.2       # Vpp differential at the outputs
BOUND       = 1.8 / 4096 / 2     # half an LSB of a 12-bit, 1.8 V converter

SWITCH_MODEL = ".model adcsw sw vt=0.5 vh=0 ron={ohms} roff=1e12"


def track_starts():
    return FIRST + PERIOD * np.arange(CONVERSIONS)


def sampler_lines(reset_level, switched=True):
    """Hold capacitors, their switches and the ADC's timing."""
    lines = [SWITCH_MODEL.format(ohms=SWITCH_OHMS)]
    for side in ("p", "n"):
        lines += [f"strack_{side} out{side} hold{side} track 0 adcsw",
                  f"chold_{side} hold{side} 0 {HOLD_FARADS:g}",
                  f"sreset_{side} hold{side} vreset reset 0 adcsw"]
    lines.append(f"vreset vreset 0 {reset_level:.6g}")
    if not switched:
        lines += ["vtrack track 0 1", "vresetctl reset 0 0"]
        return "\n".join(lines)

    # track opens at the end of one window and is closed again at the next start
    low_from = FIRST + TRACK - PERIOD
    low_for = HOLD + RESET - 2 * EDGE
    reset_from = low_from + HOLD + GAP
    reset_for = RESET - 2 * GAP - 2 * EDGE
    lines += [
        f"vtrack track 0 pulse(1 0 {low_from:.9g} {EDGE:g} {EDGE:g} {low_for:.9g} {PERIOD:.9g})",
        f"vresetctl reset 0 pulse(0 1 {reset_from:.9g} {EDGE:g} {EDGE:g} {reset_for:.9g} "
        f"{PERIOD:.9g})",
    ]
    return "\n".join(lines)


def tone_drive(amplitude):
    half = amplitude / 2
    return (f"vdrivep drivep drive_cm dc 0 sin(0 {half:.9g} {FREQ:g} 0)\n"
            f"vdriven drive_cm driven dc 0 sin(0 {half:.9g} {FREQ:g} 0)")


def far_rail(vdd, common_mode):
    """The rail farther from the outputs' common mode."""
    return 0.0 if common_mode >= vdd / 2 else vdd


def on_grid(table, name, times):
    """A record's column at the given times, which it must span with finite values."""
    time, values = table["time"], table[name]
    if np.min(times) < time[0] or np.max(times) > time[-1]:
        raise ValueError(f"{name} is recorded from {time[0]:.6g} to {time[-1]:.6g} s only")
    found = np.interp(times, time, values)
    if not np.all(np.isfinite(found)):
        raise ValueError(f"{name} is not finite")
    return found


def errors(switched, reference, grid):
    """Differential and worst single-ended sample error on a common grid."""
    def on_grid_(table, name):
        return on_grid(table, name, grid)
    error_p = on_grid_(switched, "v(holdp)") - on_grid_(reference, "v(holdp)")
    error_n = on_grid_(switched, "v(holdn)") - on_grid_(reference, "v(holdn)")
    return error_p - error_n, np.maximum(np.abs(error_p), np.abs(error_n))


def sampled_gain_phase(table, track):
    """Gain and phase of the sampled sine against an inverting gain, pins to holds."""
    times = track_starts() + track
    held = on_grid(table, "v(holdp)", times) - on_grid(table, "v(holdn)", times)
    pins = on_grid(table, "v(inp)", times) - on_grid(table, "v(inn)", times)
    fit_out = measure.sampled_sine(times, held, FREQ)
    fit_in = measure.sampled_sine(times, pins, FREQ)
    phase = common.wrap(fit_out.phase_deg - fit_in.phase_deg - 180.0)
    return fit_out.amplitude / fit_in.amplitude, phase


def run(corner, name, finals, reset_level, switched, amplitude):
    stop = FIRST + PERIOD * CONVERSIONS
    analyses = "\n".join([
        f"tran {STEP:g} {stop:.9g} 0 {STEP:g}",
        f"wrdata {name}.txt v(outp) v(outn) v(holdp) v(holdn) v(inp) v(inn)",
    ])
    common.stage_two(corner, name, finals, analyses, sampler=False,
                     drive=tone_drive(amplitude), extra=sampler_lines(reset_level, switched))
    table = measure.read_table(corner.folder / f"{name}.txt",
                               ["v(outp)", "v(outn)", "v(holdp)", "v(holdn)", "v(inp)", "v(inn)"])
    if table["time"][-1] < stop * 0.999:
        raise SystemExit(f"bench: {name} ended at {table['time'][-1]:g} s, before {stop:g} s")
    return table


def main():
    corner = common.Corner()
    finals, drift, node, _ = common.settled_finals(corner)
    common.figure("settle_drift_mv", drift * 1e3)
    print(f"settle_drift_node = {node}")

    # tone for full scale at the nominal gain
    amplitude = FULL_SCALE / 2 / 10
    common_mode = (finals["outp"] + finals["outn"]) / 2
    resets = {"cm": common_mode, "rail": far_rail(corner.vdd, common_mode)}
    common.figure("reset_cm_v", resets["cm"])
    common.figure("reset_rail_v", resets["rail"])

    reference = run(corner, "reference", finals, common_mode, False, amplitude)
    stop = FIRST + PERIOD * CONVERSIONS
    grid = np.arange(FIRST - PERIOD / 2, stop, STEP / 2)
    for label, level in resets.items():
        switched = run(corner, f"switched_{label}", finals, level, True, amplitude)
        try:
            differential, single = errors(switched, reference, grid)
        except ValueError as failure:
            raise SystemExit(f"bench: samples after a {label} reset: {failure}")
        for kind, error in (("diff", differential), ("se", single)):
            try:
                times = measure.track_settling(grid, error, track_starts(), TRACK, BOUND)
            except ValueError as failure:
                raise SystemExit(f"bench: {kind} samples after a {label} reset: {failure}")
            track = float(times.max())
            common.figure(f"track_{kind}_{label}_us", track * 1e6)
            try:
                gain, phase = sampled_gain_phase(switched, track)
            except ValueError as failure:
                raise SystemExit(f"bench: sampled sine after a {label} reset: {failure}")
            common.figure(f"gain_{kind}_{label}", gain)
            common.figure(f"phase_{kind}_{label}_deg", phase)


if __name__ == "__main__":
    main()
