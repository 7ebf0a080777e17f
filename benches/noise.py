#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise.py            Input-referred noise at 8 kHz by device group
# ---------------------------------------------------------------------------
import re
from collections import defaultdict

import numpy as np

import common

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
# pin bias diodes and precharge switches of in_switch
INPUT_BIAS = {"xm23", "xm24", "xm25", "xm26", "xm27", "xm28", "xm29", "xm30"}


def group_of(device):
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
    if group == "input switches" and len(parts) > 2 and parts[2] in INPUT_BIAS:
        return "input bias"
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


def main():
    corner = common.Corner()
    common.choose_sensor()
    finals, drift, node, table = common.settled_finals(corner)
    common.figure("settle_drift_mv", drift * 1e3)
    print(f"settle_drift_node = {node}")

    # a capacitive sensor leaves the pins' DC to the channel, so they get a nodeset too
    stop = common.T_QUIET + common.T_SETTLE
    pins = {net: float(np.interp(stop, table["time"], table[f"v({net})"]))
            for net in common.PIN_NETS}
    common.figure("pin_cm_v", (pins["inp"] + pins["inn"]) / 2)
    pin_nodeset = ".nodeset " + " ".join(f"v({net})={value:.6g}" for net, value in pins.items())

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
                           extra=pin_nodeset)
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
    for group, value in sorted(power.items(), key=lambda item: -item[1]):
        label = re.sub(r"\W+", "_", group)
        common.figure(f"noise_8k_{label}_nv", value ** 0.5 * 1e9)


if __name__ == "__main__":
    main()
