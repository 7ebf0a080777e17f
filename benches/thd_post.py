#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd_post.py         THD and settle drift from the thd deck
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402
import numpy as np  # noqa: E402

FREQ      = 25e3
T_TONE    = 0.81        # as in thd.sp
PERIODS   = 20
SKIPPED   = 4           # start-up of the tone
SPAN      = 20e-3
DRIFT_MAX = 2e-3
T_RUN     = 130e-6      # en at 30 us, then 2 + 32 + 48 cycles


def main():
    table = measure.read_table(Path(os.environ["SIGNOFF_DIR"]) / "thd.txt")
    time = table["time"]
    ready = np.interp(T_RUN, time, table["v(ready)"])
    if ready < 0.8:
        raise SystemExit(f"thd: ready is {ready:.3g} V at {T_RUN * 1e6:g} us, "
                         "so the sequencer never reached RUN")

    settle = time <= T_TONE
    nodes = {name: table[f"v(xdut.xchan.{name})"][settle] for name in ("sump", "sumn", "vsp", "vsn")}
    drift, node = measure.settle_drift(time[settle], nodes, SPAN)
    print(f"settle_drift_mv = {drift * 1e3:.6g}")
    if drift > DRIFT_MAX:
        raise SystemExit(f"thd: {node} still moves {drift * 1e3:.3g} mV at the end of the settle")

    output = table["v(outp)"] - table["v(outn)"]
    start = T_TONE + SKIPPED / FREQ
    amplitude = measure.sine_fit(time, output, FREQ, start, PERIODS - SKIPPED)[0]
    print(f"output_vpp = {2 * amplitude:.6g}")
    print(f"thd_dbc = {measure.thd_dbc(time, output, FREQ, start, PERIODS - SKIPPED):.6g}")


if __name__ == "__main__":
    main()
