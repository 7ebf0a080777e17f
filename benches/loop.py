#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py             Phase margins of the main, CMFB and stabilizer loops
# ---------------------------------------------------------------------------
"""Loop gains at the settled point.

The main loop is read from its closed-loop response, H = -(Cin/Cf) T/(1+T),
and the differential stabilizer from H = H0/(1+T), where H0 is the mid-band
gain. The summing-node common-mode loop is read from the tracking of vsum_ref,
into which a test current is injected, as T = sense / (reference - sense).

The output common-mode loop is broken at the gates of the CMFB's top sources
(XM11 and XM12), in a copy of the netlist made here, by Middlebrook's double
injection: a series source between vcmfb and the gates, then a current into
vcmfb, each in its own run. A closed-loop reading would take feed-forward
through the CMFB pair and the wiring from vocm for loop gain.

The boosted stabilizer loop of BYPASS has no closed-loop reading either, since
the inputs are switched off then. It is broken at the stabilizers' gates,
which draw no current, by a series source on each side (Middlebrook's voltage
injection), in a copy of channel.spice made here: T = -v(out) / v(gate side).
"""

import copy
import re

import numpy as np

import common
from common import measure

CIN_OVER_CF = 10.0          # 10 unit capacitors against one
MIDBAND     = 2e3           # stabilizer loop gain is 0.03 here
QUIET       = "vdrivep drivep drive_cm dc 0\nvdriven drive_cm driven dc 0"
STAB_GATES  = {"xstab_p vdd vss outp outn vsp ": "xstab_p vdd vss outp_s outn_s vsp ",
               "xstab_n vdd vss outn outp vsn ": "xstab_n vdd vss outn_s outp_s vsn "}
PROBE       = "vprobe_p outp_s outp dc 0 ac 0.5\nvprobe_n outn_s outn dc 0 ac 0.5 180\n"


def broken_channel():
    """channel.spice with both stabilizers' gates behind the probe's sources."""
    text = common.project_file("spice/channel.spice")
    for old, new in STAB_GATES.items():
        if text.count(old) != 1:
            raise SystemExit(f"loop: spice/channel.spice has no single '{old.strip()}'")
        text = text.replace(old, new)
    if text.count(".ends channel") != 1:
        raise SystemExit("loop: spice/channel.spice has no single '.ends channel'")
    return text.replace(".ends channel", PROBE + ".ends channel")


CMFB_NET    = "vcmfb"
CMFB_SIDES  = ("topn", "topp")
CMFB_PROBE  = {"voltage": "vcmfb_probe vcmfb_gate vcmfb dc 0 ac 1\nicmfb_probe 0 vcmfb dc 0 ac 0\n",
               "current": "vcmfb_probe vcmfb_gate vcmfb dc 0 ac 0\nicmfb_probe 0 vcmfb dc 0 ac 1\n"}


def cmfb_probed_netlist(text, injection):
    """The cells' netlist with the ota's CMFB top-source gates behind a probe.

    The top sources (XM11 and XM12, or their fingers in Magic's netlist) are
    the devices gated by vcmfb with a channel end on topn or topp. The series
    source runs from vcmfb (the CMFB amplifier's side) to their gates, and the
    current source drives vcmfb.
    """
    start = re.search(r"(?im)^\.subckt\s+ota\s", text)
    if not start:
        raise SystemExit("loop: the netlist has no .subckt ota")
    end = re.compile(r"(?im)^\.ends\b").search(text, start.end())
    if not end:
        raise SystemExit("loop: the ota subcircuit has no .ends")
    lines = text[start.start():end.start()].split("\n")
    found = {side: 0 for side in CMFB_SIDES}
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 5 or words[0][0].lower() not in "xm" or words[2].lower() != CMFB_NET:
            continue
        ends = {words[1].lower(), words[3].lower()}
        sides = [side for side in CMFB_SIDES if side in ends]
        if not sides:
            continue
        words[2] = "vcmfb_gate"
        lines[index] = " ".join(words)
        for side in sides:
            found[side] += 1
    missing = [side for side, count in found.items() if count == 0]
    if missing:
        raise SystemExit(f"loop: ota has no device gated by {CMFB_NET} on {', '.join(missing)}")
    body = "\n".join(lines).rstrip("\n") + "\n" + CMFB_PROBE[injection]
    return text[:start.start()] + body + text[end.start():]


def cmfb_saves(ota="xchan.xota"):
    return [f"v({ota}.vcmfb)", f"v({ota}.vcmfb_gate)", f"i(v.{ota}.vcmfb_probe)"]


def cmfb_loop(voltage, current, ota="xchan.xota"):
    """Loop gain from the two runs of the CMFB probe, by double injection."""
    tv = -voltage[f"v({ota}.vcmfb)"] / voltage[f"v({ota}.vcmfb_gate)"]
    # the source's own current runs from the gate side into vcmfb
    gate = -current[f"i(v.{ota}.vcmfb_probe)"]
    ti = (1 - gate) / gate
    return measure.double_injection(tv, ti)


def bypass_loop(table):
    """T = -v(out) / v(gate side), differential, from the probe's sweep."""
    gate = table["v(xchan.outp_s)"] - table["v(xchan.outn_s)"]
    return -(table["v(outp)"] - table["v(outn)"]) / gate


def sweep(corner, name, finals, low, high, saves, *, sampler=True, extra="",
          drive=common.BALANCED):
    analyses = "\n".join([common.op_check(finals),
                          f"ac dec 40 {low:g} {high:g}",
                          f"wrdata {name}.txt {' '.join(saves)}"])
    log = common.stage_two(corner, name, finals, analyses, sampler=sampler,
                           extra=extra, drive=drive)
    common.printed(log, ["op_match_mv"])
    table = measure.read_table(corner.folder / f"{name}.txt")
    return table["frequency"].real, table


def main():
    corner = common.Corner()
    finals, drift, node, _ = common.settled_finals(corner)
    common.figure("settle_drift_mv", drift * 1e3)
    print(f"settle_drift_node = {node}")
    pins = ["v(outp)", "v(outn)", "v(inp)", "v(inn)"]

    # main differential loop, sampler connected and switch open
    for sampler in (True, False):
        freq, table = sweep(corner, f"main_{int(sampler)}", finals, 1e4, 1e9, pins,
                            sampler=sampler)
        response = (table["v(outp)"] - table["v(outn)"]) / (table["v(inp)"] - table["v(inn)"])
        loop = response / (-CIN_OVER_CF - response)
        margin, crossing = measure.phase_margin(freq, loop)
        label = "" if sampler else "_open"
        common.figure(f"pm_main{label}_deg", margin)
        common.figure(f"ugf_main{label}_mhz", crossing / 1e6)

    # output common-mode loop, broken at the CMFB source gates
    probed = {}
    for injection in CMFB_PROBE:
        probed[injection] = copy.copy(corner)
        probed[injection].netlist = corner.folder / f"cells_cmfb_{injection}.spice"
        probed[injection].netlist.write_text(
            cmfb_probed_netlist(corner.netlist.read_text(), injection))
    for sampler in (True, False):
        runs = {}
        for injection, probe_corner in probed.items():
            freq, runs[injection] = sweep(
                probe_corner, f"cmfb_{injection}_{int(sampler)}", finals, 1e4, 1e9,
                cmfb_saves(), sampler=sampler, drive=QUIET)
        margin, crossing = measure.phase_margin(freq, cmfb_loop(runs["voltage"], runs["current"]))
        label = "" if sampler else "_open"
        common.figure(f"pm_cmfb{label}_deg", margin)
        common.figure(f"ugf_cmfb{label}_mhz", crossing / 1e6)

    # differential stabilizer loop, H = H0 / (1 + T)
    freq, table = sweep(corner, "stabilizer", finals, 0.05, 2e4, pins)
    response = (table["v(outp)"] - table["v(outn)"]) / (table["v(inp)"] - table["v(inn)"])
    midband = -np.interp(np.log(MIDBAND), np.log(freq), np.abs(response))
    loop = midband / response - 1
    stabilizer = {}
    stabilizer["differential"], crossing = measure.phase_margin(freq, loop)
    common.figure("pm_stab_diff_deg", stabilizer["differential"])
    common.figure("f1_stab_diff_hz", crossing)

    # summing-node common-mode loop, reference injected at vsum_ref
    freq, table = sweep(corner, "stab_cm", finals, 0.05, 2e4,
                        ["v(xchan.sump)", "v(xchan.sumn)", "v(xchan.vsum_ref)"],
                        extra="iinject 0 xchan.vsum_ref dc 0 ac 1", drive=QUIET)
    sense = (table["v(xchan.sump)"] + table["v(xchan.sumn)"]) / 2
    loop = sense / (table["v(xchan.vsum_ref)"] - sense)
    stabilizer["common mode"], crossing = measure.phase_margin(freq, loop)
    common.figure("pm_stab_cm_deg", stabilizer["common mode"])
    common.figure("f1_stab_cm_hz", crossing)
    common.figure("pm_stabilizer_deg", measure.worst(stabilizer, "min")[1])

    # boosted stabilizer loop in BYPASS, broken at the stabilizers' gates
    common.stage_two(corner, "bypass", finals, "\n".join([
        "op", "ac dec 40 100 1e7",
        "wrdata bypass.txt v(outp) v(outn) v(xchan.outp_s) v(xchan.outn_s)"]),
        drive=QUIET, bypass=True, channel=broken_channel())
    table = measure.read_table(corner.folder / "bypass.txt")
    margin, crossing = measure.phase_margin(table["frequency"].real, bypass_loop(table))
    common.figure("pm_bypass_deg", margin)
    common.figure("ugf_bypass_khz", crossing / 1e3)

    # pseudo-resistor at the settled leakage, from a 2 pA step of it
    log = common.stage_two(corner, "rd", finals, "\n".join([
        common.op_check(finals),
        "let drop_a = v(xchan.sump) - v(xchan.vsp)",
        f"alter ileakp dc = {corner.ileakp + 2e-12:g}",
        "op",
        "let drop_b = v(xchan.sump) - v(xchan.vsp)",
        "let rd = (drop_b - op1.drop_a) / 2e-12 / 1e9",
        'echo "rd_gohm = $&rd"',
        'echo "rd_drop_v = $&op1.drop_a"',
    ]))
    values = common.printed(log, ["rd_gohm", "rd_drop_v"])
    common.figure("rd_gohm", values["rd_gohm"])
    common.figure("rd_drop_v", values["rd_drop_v"])


if __name__ == "__main__":
    main()
