#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# channel.py          Wake, gain and supply current of the whole channel
# ---------------------------------------------------------------------------
import numpy as np

import common
from common import FREQ, T_ENABLE, measure

AMPLITUDE   = 0.06           # volts peak, differential at the drive: 1.2 Vpp out
WAKE_CYCLES = 11             # tone from t = 0, through wake
TONE_CYCLES = 6              # tone after the settle
T_SIGNAL_OFF     = WAKE_CYCLES / FREQ


def wake_of(table, gain_ref, phase_ref):
    time = table["time"]
    vin = table["v(inp)"] - table["v(inn)"]
    vout = table["v(outp)"] - table["v(outn)"]
    return measure.wake_time(time, vin, vout, FREQ, T_ENABLE, gain_ref, phase_ref,
                             step_fraction=0.1)


def main():
    corner = common.Corner()

    # wake with the tone on, settle, tone again
    t_tone = T_SIGNAL_OFF + common.T_SETTLE
    stop = t_tone + TONE_CYCLES / FREQ
    windows = [(0.0, WAKE_CYCLES), (t_tone, TONE_CYCLES)]
    log, path = common.stage_one(corner, "wake", stop=stop, amplitude=AMPLITUDE,
                                 windows=windows)
    table = measure.read_table(path)
    time = table["time"]
    finals = common.values_at(table, t_tone)
    settled = time <= t_tone
    drift, node = common.settle_drift({key: value[settled] for key, value in table.items()},
                                      t_tone)
    common.figure("settle_drift_mv", drift * 1e3)
    print(f"settle_drift_node = {node}")

    # settled .ac reference at 25 kHz
    log_ac = common.stage_two(corner, "reference", finals, "\n".join([
        common.op_check(finals),
        "ac lin 1 25k 25k",
        "let h = (v(outp) - v(outn)) / (v(inp) - v(inn))",
        "let gain = mag(h)",
        "let phase = cph(h) * 180 / pi",
        'echo "gain_ref = $&gain"',
        'echo "phase_ref = $&phase"',
    ]))
    reference = common.printed(log_ac, ["gain_ref", "phase_ref", "op_match_mv"])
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
    supply = -np.trapezoid(table["i(vsup)"][window], time[window]) / (time[window][-1] - time[window][0])
    common.figure("idd_ma", supply * 1e3)

    # wake against the settled .ac response
    wake_table = {key: value[time <= T_SIGNAL_OFF] for key, value in table.items()}
    common.figure("wake_us", wake_of(wake_table, gain_ref, phase_ref) * 1e6)

    # wake with summing and shunt nodes started at vdd
    for name, ileakn in (("wake_high_20_20", 20e-12), ("wake_high_20_0", 0.0)):
        log_high, path_high = common.stage_one(corner, name, stop=T_SIGNAL_OFF, amplitude=AMPLITUDE,
                                               windows=[(0.0, WAKE_CYCLES)], ileakn=ileakn,
                                               start_high=True)
        high = measure.read_table(path_high)
        common.figure(f"{name}_us", wake_of(high, gain_ref, phase_ref) * 1e6)


if __name__ == "__main__":
    main()
