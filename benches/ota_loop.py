#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ota_loop.py         Differential and CMFB loop margins of the OTA alone
# ---------------------------------------------------------------------------
import copy

import common
import loop
from common import measure

DECK    = common.ROOT / "benches" / "ota_loop.sp"
FIGURES = ["out_cm_v", "vocm_v", "out_diff_mv", "tail_vsd_v", "loop_dc_db", "ugf_mhz",
           "pm_main_deg"]
QUIET   = "alter vzp acmag=0\nalter vzn acmag=0"


def deck(corner, name, circuit, control):
    return (f"* {name}: OTA in its feedback network at {corner.name}\n"
            f".include {corner.header}\n.include {corner.netlist}\n"
            f"{circuit}\n.control\n{control}\n.endc\n.end\n")


def main():
    corner = common.Corner()
    text = DECK.read_text()
    if text.count(".control") != 1 or text.count(".endc") != 1:
        raise SystemExit("ota_loop: benches/ota_loop.sp has no single .control block")
    title, _, body = text.partition("\n")
    circuit, _, rest = body.partition(".control")
    control = rest.partition(".endc")[0]

    # differential loop, double injection at both outputs
    log = common.ngspice(corner, "differential", deck(corner, "differential", circuit, control))
    for name, value in common.printed(log, FIGURES).items():
        common.figure(name, value)

    # output common-mode loop, broken at the CMFB top-source gates
    runs = {}
    for injection in loop.CMFB_PROBE:
        probed = copy.copy(corner)
        probed.netlist = corner.folder / f"cells_cmfb_{injection}.spice"
        probed.netlist.write_text(loop.cmfb_probed_netlist(corner.netlist.read_text(), injection))
        name = f"cmfb_{injection}"
        saves = " ".join(loop.cmfb_saves("xota"))
        common.ngspice(probed, name, deck(probed, name, circuit,
                                          f"{QUIET}\nop\nac dec 40 10 1g\nwrdata {name}.txt {saves}"))
        runs[injection] = measure.read_table(corner.folder / f"{name}.txt")
    freq = runs["voltage"]["frequency"].real
    margin, crossing = measure.phase_margin(freq, loop.cmfb_loop(runs["voltage"], runs["current"],
                                                                 ota="xota"))
    common.figure("pm_cmfb_deg", margin)
    common.figure("ugf_cmfb_mhz", crossing / 1e6)


if __name__ == "__main__":
    main()
