#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# drift.py            Spread of the 25 kHz phase over temperature
# ---------------------------------------------------------------------------
import common

TEMPERATURES = (-40.0, 22.5, 85.0)


def main():
    corner = common.Corner()
    phases = {}
    for temp in TEMPERATURES:
        header = corner.header_at(temp)
        label = f"{temp:g}".replace("-", "m").replace(".", "p")
        finals, drift, node, _ = common.settled_finals(corner, f"settle_{label}", header=header)
        common.figure(f"settle_drift_{label}_mv", drift * 1e3)
        log = common.stage_two(corner, f"settled_{label}", finals, "\n".join([
            common.op_check(finals),
            "ac lin 1 25k 25k",
            "let phase = cph((v(outp) - v(outn)) / (v(inp) - v(inn))) * 180 / pi",
            'echo "phase = $&phase"',
        ]), header=header)
        phases[temp] = common.wrap(common.printed(log, ["phase"])["phase"] - 180.0)
        common.figure(f"phase_25k_{label}_deg", phases[temp])
    common.figure("phase_drift_25k_deg", max(phases.values()) - min(phases.values()))


if __name__ == "__main__":
    main()
