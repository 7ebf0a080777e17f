#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# kick.py             Output recovery from an ADC sampler kick
# ---------------------------------------------------------------------------
"""The ADC's 5 pF, reset to a rail, meets one output through its 300 ohm switch.

The channel starts from its settled point with the switch open and no signal.
The switch closes at T_KICK and stays closed. Each output must come back, and
stay, within half a 12-bit LSB of its own final value, so the figure is the
slower of the two outputs and of the two rails.
"""
import common
from common import measure

T_KICK    = 1e-6
T_AFTER   = 20e-6       # the last sample stands for the final value
HOLD      = 2e-6
STEP      = 2e-9
LSB_HALF  = 1.8 / 4096 / 2
QUIET     = "vdrivep drivep drive_cm dc 0\nvdriven drive_cm driven dc 0"


def sampler_switch(rail):
    """ADC capacitor held at a rail until the switch joins it to outp."""
    return "\n".join([
        "cadc adc 0 5p",
        f".ic v(adc)={rail:g}",
        f"vtrack track 0 pwl(0 0 {T_KICK:g} 0 {T_KICK + 1e-9:g} 1)",
        "sadc outp adc track 0 adc_switch",
        ".model adc_switch sw vt=0.5 vh=0.1 ron=300 roff=1e12",
    ])


def recovery(table, t_kick=T_KICK, band=LSB_HALF, hold=HOLD):
    """Slowest output's time from t_kick until it stays within band of its final value."""
    times = {}
    for pin in ("outp", "outn"):
        values = table[f"v({pin})"]
        final = float(values[-1])
        if abs(final) < 10 * band:
            raise ValueError(f"{pin} ends at {final:.6g} V, too near 0 V for the band")
        times[pin] = measure.settling_time(table["time"], values, t_kick, band / abs(final), hold)
    return measure.worst(times, "max")


def main():
    corner = common.Corner()
    finals, drift, node, _ = common.settled_finals(corner)
    common.figure("settle_drift_mv", drift * 1e3)
    print(f"settle_drift_node = {node}")

    slowest = {}
    for label, rail in (("low", 0.0), ("high", corner.vdd)):
        name = f"kick_{label}"
        analyses = "\n".join([
            f"tran {STEP:g} {T_KICK + T_AFTER:g} 0 {STEP:g}",
            f"wrdata {name}.txt v(outp) v(outn) v(adc)",
        ])
        common.stage_two(corner, name, finals, analyses, sampler=False, drive=QUIET,
                         extra=sampler_switch(rail))
        table = measure.read_table(corner.folder / f"{name}.txt", ["v(outp)", "v(outn)", "v(adc)"])
        if table["time"][-1] < (T_KICK + T_AFTER) * 0.999:
            raise SystemExit(f"bench: {name} ended at {table['time'][-1]:g} s")
        pin, seconds = recovery(table)
        common.figure(f"settle_{label}_us", seconds * 1e6)
        print(f"settle_{label}_pin = {pin}")

        # common-mode error left 1 us after the kick
        start = table["time"] >= T_KICK + 1e-6
        index = int(start.argmax())
        error = [table[f"v({pin})"][index] - table[f"v({pin})"][-1] for pin in ("outp", "outn")]
        common.figure(f"cm_error_1us_{label}_mv", (error[0] + error[1]) / 2 * 1e3)
        slowest[label] = seconds
    common.figure("settle_us", measure.worst(slowest, "max").value * 1e6)


if __name__ == "__main__":
    main()
