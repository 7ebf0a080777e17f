#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ac.py               Phase, band edge and headroom at the settled point
# ---------------------------------------------------------------------------
import numpy as np

import common
from common import measure

SWEEP = "ac dec 40 1u 1meg"


def main():
    corner = common.Corner()
    sensor = common.choose_sensor()
    tail = f"v(xdut.{common.TAIL_NODE})"
    finals, drift, node, table = common.settled_finals(corner, extra_saves=[tail, "v(vdd)"])
    common.figure("settle_drift_mv", drift * 1e3)
    print(f"settle_drift_node = {node}")

    # the same record cut 40 ms after the clock stops, as a short settle would
    short = table["time"] <= common.T_QUIET + 40e-3
    nodes = {net: table[f"v(xdut.xchan.{net})"][short] for net in common.SETTLE_NETS}
    nodes.update({net: table[f"v({net})"][short] for net in common.PIN_NETS})
    early = measure.settle_drift(table["time"][short], nodes, common.DRIFT_SPAN)
    common.figure("short_settle_drift_mv", early.change * 1e3)
    sum_cm = (table["v(xdut.xchan.sump)"] + table["v(xdut.xchan.sumn)"]) / 2
    after = table["time"] >= common.T_QUIET
    common.figure("sum_cm_peak_v", float(sum_cm[after].max()))
    common.figure("tail_vsd_min_v", float((table["v(vdd)"] - table[tail])[after].min()))

    pin_nodeset = common.pin_levels(table)

    analyses = "\n".join([
        common.op_check(finals),
        "let sum_cm = (v(xchan.sump) + v(xchan.sumn)) / 2",
        'echo "sum_cm_v = $&sum_cm"',
        'echo "shunt_p_v = $&v(xchan.vsp)"',
        'echo "shunt_n_v = $&v(xchan.vsn)"',
        "let out_offset = (v(outp) - v(outn)) * 1000",
        'echo "out_offset_mv = $&out_offset"',
        "let out_cm = (v(outp) + v(outn)) / 2",
        'echo "out_cm_v = $&out_cm"',
        "let out_cm_shift = (out_cm - v(xchan.vocm)) * 1000",
        'echo "out_cm_shift_mv = $&out_cm_shift"',
        f'let tail_vsd = v(vdd) - v({common.TAIL_NODE})',
        'echo "tail_vsd_v = $&tail_vsd"',
        "let pin_cm_op = (v(inp) + v(inn)) / 2",
        'echo "pin_cm_op_v = $&pin_cm_op"',
        SWEEP,
        "wrdata sweep.txt v(outp) v(outn) v(inp) v(inn) v(drivep) v(driven)",
    ])
    log = common.stage_two(corner, "settled", finals, analyses, extra=pin_nodeset)
    values = common.printed(log, ["op_match_mv", "sum_cm_v", "shunt_p_v", "shunt_n_v",
                                  "tail_vsd_v", "out_offset_mv", "out_cm_v",
                                  "out_cm_shift_mv", "pin_cm_op_v"])
    for name, value in values.items():
        common.figure(name, value)

    sweep = measure.read_table(corner.folder / "sweep.txt")
    freq = sweep["frequency"].real
    pins = (sweep["v(outp)"] - sweep["v(outn)"]) / (sweep["v(inp)"] - sweep["v(inn)"])
    source = (sweep["v(outp)"] - sweep["v(outn)"]) / (sweep["v(drivep)"] - sweep["v(driven)"])

    def phase_at(response, hertz):
        value = np.interp(np.log(hertz), np.log(freq), np.unwrap(np.angle(response)))
        return common.wrap(np.degrees(value) - 180.0)

    common.figure("phase_8k_deg", phase_at(pins, 8e3))
    common.figure("phase_25k_deg", phase_at(pins, 25e3))
    common.figure("phase_25k_source_deg", phase_at(source, 25e3))
    common.figure("gain_8k", np.interp(np.log(8e3), np.log(freq), np.abs(pins)))
    common.figure("highpass_hz", measure.highpass_corner(freq, np.abs(pins), 8e3))

    # band edge of the sensor's series capacitance against the pin bias
    if sensor == "series":
        coupling = (sweep["v(inp)"] - sweep["v(inn)"]) / (sweep["v(drivep)"] - sweep["v(driven)"])
        try:
            corner_hz = measure.highpass_corner(freq, np.abs(coupling), 8e3)
        except ValueError as error:
            raise SystemExit(f"ac: pin band edge: {error}")
        common.figure("pin_highpass_hz", corner_hz)


if __name__ == "__main__":
    main()
