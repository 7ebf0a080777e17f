#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd.py              THD at 1.2 Vpp differential output, 25 kHz
# ---------------------------------------------------------------------------
import math

import common
from common import FREQ, measure

TARGET_VPP = 1.2
HEADROOM   = 1.0025     # drive aims this far above the target
PERIODS    = 20
SKIPPED    = 4          # start-up of the tone
STEP       = 50e-9


def drive_amplitude(gain, target_vpp=TARGET_VPP, headroom=HEADROOM):
    """Differential drive amplitude (peak) that gives target_vpp at the output."""
    if not math.isfinite(gain) or gain <= 0:
        raise SystemExit(f"bench: drive gain {gain!r} is not a positive number")
    return target_vpp / 2 * headroom / gain


def tone_drive(amplitude):
    """Balanced sine drive, each side half the differential amplitude."""
    half = amplitude / 2
    return (f"vdrivep drivep drive_cm dc 0 sin(0 {half:.9g} {FREQ:g} 0)\n"
            f"vdriven drive_cm driven dc 0 sin(0 {half:.9g} {FREQ:g} 0)")


def measure_tone(table):
    """Output swing and THD over the last PERIODS - SKIPPED periods of a record."""
    time = table["time"]
    output = table["v(outp)"] - table["v(outn)"]
    start = SKIPPED / FREQ
    fit = measure.sine_fit(time, output, FREQ, start, PERIODS - SKIPPED)
    thd = measure.thd_dbc(time, output, FREQ, start, PERIODS - SKIPPED)
    return 2 * fit.amplitude, thd


def main():
    corner = common.Corner()
    print(f"ileakp_pa = {corner.ileakp * 1e12:.6g}")
    print(f"ileakn_pa = {corner.ileakn * 1e12:.6g}")
    finals, drift, node, _ = common.settled_finals(corner)
    common.figure("settle_drift_mv", drift * 1e3)
    print(f"settle_drift_node = {node}")
    common.figure("out_offset_mv", (finals["outp"] - finals["outn"]) * 1e3)

    # drive for the target swing at this corner
    analyses = "\n".join([
        common.op_check(finals),
        f"ac lin 1 {FREQ:g} {FREQ:g}",
        "let drive_gain = mag((v(outp) - v(outn)) / (v(drivep) - v(driven)))",
        'echo "drive_gain = $&drive_gain"',
    ])
    log = common.stage_two(corner, "gain", finals, analyses)
    values = common.printed(log, ["op_match_mv", "drive_gain"])
    common.figure("op_match_mv", values["op_match_mv"])
    common.figure("drive_gain", values["drive_gain"])
    amplitude = drive_amplitude(values["drive_gain"])
    common.figure("drive_mv", amplitude * 1e3)

    # tone from the settled point
    stop = PERIODS / FREQ
    analyses = "\n".join([
        f"tran {STEP:g} {stop:.9g} 0 {STEP:g}",
        "wrdata tone.txt v(outp) v(outn)",
    ])
    common.stage_two(corner, "tone", finals, analyses, drive=tone_drive(amplitude))
    table = measure.read_table(corner.folder / "tone.txt", ["v(outp)", "v(outn)"])
    if table["time"][-1] < stop * 0.999:
        raise SystemExit(f"bench: tone ended at {table['time'][-1]:g} s, before {stop:g} s")
    swing, thd = measure_tone(table)
    common.figure("output_vpp", swing)
    common.figure("thd_dbc", thd)


if __name__ == "__main__":
    main()
