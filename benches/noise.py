#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise.py            Input-referred noise at 8 kHz by device group
# ---------------------------------------------------------------------------
import math
import re
from collections import defaultdict

import common

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# leaf instance of the channel -> group; OTA devices by role
GROUPS = {
    "xota":    "ota",
    "xbias":   "bias",
    "xres_p":  "pseudo_res",
    "xres_n":  "pseudo_res",
    "xstab_p": "stabilizer",
    "xstab_n": "stabilizer",
    "xcm":     "stabilizer",
    "xin":     "input switches",
}
OTA_ROLES = {
    "xm0":  "ota tail",
    "xm1":  "ota input pair",     "xm2":  "ota input pair",
    "xm3":  "ota folding sinks",  "xm4":  "ota folding sinks",
    "xm5":  "ota nmos cascodes",  "xm6":  "ota nmos cascodes",
    "xm7":  "ota pmos cascodes",  "xm8":  "ota pmos cascodes",
    "xm9":  "ota top sources",    "xm10": "ota top sources",
    "xm11": "ota cmfb sources",   "xm12": "ota cmfb sources",
}


def group_of(device):
    if device.startswith("rshot"):
        return "leakage shot noise"
    parts = device.split(".")
    if len(parts) < 2 or parts[0] != "xchan":
        return "outside the channel"
    group = GROUPS.get(parts[1], "channel passives")
    if group == "ota" and len(parts) > 2:
        device = parts[2]
        if device.startswith("xr"):
            return "ota cmfb divider"
        if device.startswith("xdummy"):
            return "ota dummies"
        return OTA_ROLES.get(device, "ota cmfb amplifier")
    return group


def device_totals(log):
    """Each device's own total in V/rtHz, its parts (thermal, 1overf, id ...) left out.

    ngspice names a MOSFET's entries onoise.m.DEVICE[.PART] and a resistor's
    onoise_r.DEVICE[_PART].
    """
    entries = dict(re.findall(r"(?m)^onoise[._](\S+)\s*=\s*(\S+)", log))
    entries.pop("spectrum", None)
    names = sorted(entries)
    parts = {name for name in names for other in names
             if name != other and name.startswith((other + "_", other + "."))}
    return {name: float(entries[name]) for name in names if name not in parts}


def shot_gain(current, temp_c, ohms=1.0):
    """Gain of a CCCS that copies a resistor's thermal noise current at 2 q I.

    The resistor's 4 k T / R times the gain squared is the shot noise of the
    leakage current, so the copy loads nothing and adds noise alone.
    """
    kelvin = temp_c + 273.15
    if not (math.isfinite(current) and math.isfinite(kelvin) and kelvin > 0 and ohms > 0):
        raise SystemExit(f"noise: no shot noise for {current!r} A at {temp_c!r} C")
    return math.sqrt(2 * CHARGE * abs(current) * ohms / (4 * BOLTZMANN * kelvin))


def shot_sources(corner):
    """Shot noise of each leakage current, injected at its summing node."""
    lines = ["* leakage shot noise, 1 ohm's thermal noise copied at 2 q I"]
    for side, current in (("p", corner.ileakp), ("n", corner.ileakn)):
        lines += [f"rshot{side} shot{side} 0 1",
                  f"vshot{side} shot{side} 0 0",
                  f"fshot{side} 0 xchan.sum{side} vshot{side} {shot_gain(current, corner.temp):.6g}"]
    return "\n".join(lines)


def main():
    corner = common.Corner()
    finals, drift, node, _ = common.settled_finals(corner)
    common.figure("settle_drift_mv", drift * 1e3)
    print(f"settle_drift_node = {node}")

    analyses = "\n".join([
        common.op_check(finals),
        "ac lin 1 8k 8k",
        "let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))",
        'echo "gain_8k = $&gain"',
        "noise v(outp, outn) vdm lin 1 8k 8k 1",
        "setplot noise1",
        "print all",
        # density curve for the datasheet, read from the files only
        "ac dec 10 100 1meg",
        "wrdata noise_gain.txt v(outp) v(outn) v(inp) v(inn)",
        "noise v(outp, outn) vdm dec 10 100 1meg",
        "setplot noise2",
        "wrdata noise_sweep.txt onoise_spectrum",
    ])
    log = common.stage_two(corner, "settled", finals, analyses, drive=common.SINGLE,
                           extra=shot_sources(corner))
    values = common.printed(log, ["op_match_mv", "gain_8k", "onoise_spectrum"])
    common.figure("op_match_mv", values["op_match_mv"])

    gain = values["gain_8k"]
    output = values["onoise_spectrum"]
    common.figure("noise_8k_nv", output / gain * 1e9)

    # contributions, referred to the pins, root-sum-square by group
    power = defaultdict(float)
    for name, value in device_totals(log).items():
        device = re.sub(r"^[a-z]\.", "", name)
        power[group_of(device)] += (value / gain) ** 2
    if not power:
        raise SystemExit("noise: ngspice printed no device contributions")
    if "leakage shot noise" not in power:
        raise SystemExit("noise: ngspice printed no leakage shot noise")
    common.figure("noise_8k_leakage_share_pct",
                  100 * power["leakage shot noise"] / sum(power.values()))
    for group, value in sorted(power.items(), key=lambda item: -item[1]):
        label = re.sub(r"\W+", "_", group)
        common.figure(f"noise_8k_{label}_nv", value ** 0.5 * 1e9)


if __name__ == "__main__":
    main()
