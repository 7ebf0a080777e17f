#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# channel.py          Wake, gain and supply current of the whole channel
# ---------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np

import common
from common import FREQ, T_ENABLE, measure

AMPLITUDE    = 0.06          # volts peak, differential at the drive: 1.2 Vpp out
WAKE_CYCLES  = 11            # tone from t = 0, through wake
TONE_CYCLES  = 6             # tone after the settle
T_SIGNAL_OFF = WAKE_CYCLES / FREQ
LOW_FREQ     = 8e3
LOW_CYCLES   = 4             # 500 us of 8 kHz
PHASES       = (120.0, 240.0)
T_RELEASE    = T_ENABLE + 85e-6   # 2 + 32 + 48 cycles at 1 MHz, and a little
FULL_SCALE   = 0.6           # volts peak, differential at the output
# With the series-capacitor sensor, release at 112 us falls near a peak of a
# tone that starts at t = 0 with either sign.
SERIES_PHASES = (0.0, 180.0)


class Reference(NamedTuple):
    """Settled 25 kHz response from the pins and from the sensor's drive."""
    pins: measure.GainPhase
    drive: measure.GainPhase


def wake_of(table, freq, gain_ref, phase_ref):
    time = table["time"]
    vin = table["v(inp)"] - table["v(inn)"]
    vout = table["v(outp)"] - table["v(outn)"]
    return measure.wake_time(time, vin, vout, freq, T_ENABLE, gain_ref, phase_ref,
                             step_fraction=0.1)


def release_offset(table, freq):
    """Largest differential output offset of one-period fits after release."""
    time = table["time"]
    vout = table["v(outp)"] - table["v(outn)"]
    starts = np.arange(T_RELEASE, time[-1] - 1 / freq, 0.1 / freq)
    if len(starts) == 0:
        raise SystemExit("channel: no whole period after release")
    return max(abs(measure.sine_fit(time, vout, freq, start).offset) for start in starts)


DRIVE = ("drivep", "driven")


def series_reference(corner):
    """Settle with the signal off, then the settled .ac response at 25 kHz."""
    finals, drift, node, table = common.settled_finals(corner)
    common.figure("settle_drift_mv", drift * 1e3)
    print(f"settle_drift_node = {node}")
    pin_nodeset = common.pin_levels(table)
    lines = [common.op_check(finals)] + common.tone_lines("pins", FREQ) + \
        common.tone_lines("drive", FREQ, DRIVE)
    log = common.stage_two(corner, "reference", finals, "\n".join(lines), extra=pin_nodeset)
    values = common.printed(log, ["gain_pins", "phase_pins", "gain_drive", "phase_drive",
                                  "op_match_mv"])
    common.figure("op_match_mv", values["op_match_mv"])
    reference = Reference(
        measure.GainPhase(values["gain_pins"], common.wrap(values["phase_pins"] - 180.0)),
        measure.GainPhase(values["gain_drive"], common.wrap(values["phase_drive"] - 180.0)))
    for side, found in reference._asdict().items():
        common.figure(f"ac_gain_25k_{side}", found.gain)
        common.figure(f"ac_phase_25k_{side}_deg", found.phase_deg)
    return reference


def series_wake(record, reference):
    """Wake of one record, the later of the pins' and the drive's reading."""
    missing = [key for key in ("time", "v(inp)", "v(inn)", "v(drivep)", "v(driven)", "v(outp)",
                               "v(outn)") if key not in record]
    if missing:
        raise SystemExit(f"channel: the wake record has no {' '.join(missing)}")
    time = record["time"]
    vout = record["v(outp)"] - record["v(outn)"]
    inputs = {"pins": (record["v(inp)"] - record["v(inn)"], reference.pins),
              "drive": (record["v(drivep)"] - record["v(driven)"], reference.drive)}
    wakes = {side: measure.wake_time(time, vin, vout, FREQ, T_ENABLE, found.gain,
                                     found.phase_deg, step_fraction=0.1)
             for side, (vin, found) in inputs.items()}
    return wakes, measure.worst(wakes, "max")


def series_wakes(corner, reference, phases=SERIES_PHASES, clock=common.CLOCK, label=""):
    """Full-scale wakes through the series-capacitor sensor; returns the worst and each offset."""
    amplitude = FULL_SCALE / reference.drive.gain
    common.figure("series_amplitude_mv", amplitude * 1e3)
    wakes, offsets = {}, {}
    for phase in phases:
        name = f"wake{label}_{phase:g}"
        _, record = common.stage_one(corner, name, stop=T_SIGNAL_OFF, amplitude=amplitude,
                                     windows=[(0.0, WAKE_CYCLES, phase)], clock=clock,
                                     extra_saves=["v(drivep)", "v(driven)"])
        offsets[name] = release_offset(record, FREQ)
        common.figure(f"{name}_release_offset_mv", offsets[name] * 1e3)
        try:
            sides, worst = series_wake(record, reference)
        except ValueError as error:
            raise SystemExit(f"channel: {name} does not wake: {error}") from None
        for side, value in sides.items():
            common.figure(f"{name}_{side}_us", value * 1e6)
        wakes[name] = worst.value
    return measure.worst(wakes, "max"), measure.worst(offsets, "max")


def main_series(corner):
    reference = series_reference(corner)
    wake, offset = series_wakes(corner, reference)
    print(f"wake_phase = {wake.name}")
    common.figure("wake_us", wake.value * 1e6)
    common.figure("release_offset_mv", offset.value * 1e3)


def main():
    corner = common.Corner()
    if common.choose_sensor() == "series":
        main_series(corner)
        return

    # wake with the tone on, settle, tone again
    t_tone = T_SIGNAL_OFF + common.T_SETTLE
    stop = t_tone + TONE_CYCLES / FREQ
    windows = [(0.0, WAKE_CYCLES), (t_tone, TONE_CYCLES)]
    _, table = common.stage_one(corner, "wake", stop=stop, amplitude=AMPLITUDE, windows=windows)
    time = table["time"]
    finals = common.values_at(table, t_tone)
    settled = time <= t_tone
    drift, node = common.settle_drift({key: value[settled] for key, value in table.items()},
                                      t_tone)
    common.figure("settle_drift_mv", drift * 1e3)
    print(f"settle_drift_node = {node}")

    # settled .ac reference at both tones
    lines = [common.op_check(finals)]
    for label, freq in (("low", LOW_FREQ), ("ref", FREQ)):
        lines += common.tone_lines(label, freq)
    log_ac = common.stage_two(corner, "reference", finals, "\n".join(lines))
    reference = common.printed(log_ac, ["gain_ref", "phase_ref", "gain_low", "phase_low",
                                        "op_match_mv"])
    gain_ref = reference["gain_ref"]
    phase_ref = common.wrap(reference["phase_ref"] - 180.0)
    common.figure("ac_gain_25k", gain_ref)
    common.figure("ac_phase_25k_deg", phase_ref)
    common.figure("op_match_mv", reference["op_match_mv"])

    # gain and current on the settled tone, last two periods
    start = stop - 2 / FREQ
    vin = table["v(inp)"] - table["v(inn)"]
    vout = table["v(outp)"] - table["v(outn)"]
    gain, phase = measure.gain_phase(time, vin, vout, FREQ, start, periods=2)
    common.figure("gain_25k", gain)
    common.figure("phase_25k_tran_deg", phase)
    window = (time >= start) & (time <= stop)
    span = time[window][-1] - time[window][0]
    supply = -np.trapezoid(table["i(vsup)"][window], time[window]) / span
    common.figure("idd_ma", supply * 1e3)

    # wake at three release phases of a full-scale 25 kHz tone, worst one judged
    records = {"phase 0": {key: value[time <= T_SIGNAL_OFF] for key, value in table.items()}}
    for phase in PHASES:
        records[f"phase {phase:g}"] = common.stage_one(
            corner, f"wake_{phase:g}", stop=T_SIGNAL_OFF, amplitude=AMPLITUDE,
            windows=[(0.0, WAKE_CYCLES, phase)])[1]
    wakes = {name: wake_of(record, FREQ, gain_ref, phase_ref) for name, record in records.items()}
    for name, value in wakes.items():
        common.figure(f"wake_{name.replace(' ', '')}_us", value * 1e6)
    common.figure("wake_us", measure.worst(wakes, "max").value * 1e6)
    offsets = {name: release_offset(record, FREQ) for name, record in records.items()}
    common.figure("release_offset_mv", measure.worst(offsets, "max").value * 1e3)

    # full-scale 8 kHz tone: one fit period is 125 us, so this wake cannot read
    # below about 210 us; printed with the offset that release leaves
    _, low = common.stage_one(corner, "wake_8k", stop=LOW_CYCLES / LOW_FREQ,
                              amplitude=AMPLITUDE, windows=[(0.0, LOW_CYCLES)], freq=LOW_FREQ)
    common.figure("release_offset_8k_mv", release_offset(low, LOW_FREQ) * 1e3)
    try:
        common.figure("wake_8k_us", wake_of(low, LOW_FREQ, reference["gain_low"],
                                            common.wrap(reference["phase_low"] - 180.0)) * 1e6)
    except ValueError as error:
        print(f"wake_8k = not reached within the {LOW_CYCLES / LOW_FREQ * 1e6:g} us record: {error}")

    # wake with summing and shunt nodes started at vdd, leakage on both sides
    # and on one side only
    for name, ileakn in (("wake_high_20_20", corner.ileakn), ("wake_high_20_0", 0.0)):
        _, high = common.stage_one(corner, name, stop=T_SIGNAL_OFF, amplitude=AMPLITUDE,
                                   windows=[(0.0, WAKE_CYCLES)], ileakn=ileakn, start_high=True)
        common.figure(f"{name}_us", wake_of(high, FREQ, gain_ref, phase_ref) * 1e6)


if __name__ == "__main__":
    main()
