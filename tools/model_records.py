#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_records.py    Model against transistors, and records from the model
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import common  # noqa: E402
import model  # noqa: E402
import runs  # noqa: E402

CORNERS        = ["tt", "slow_cold", "fast_hot"]
PAIRS          = ["wake_us", "wake_4mhz_us", "gain_25k", "phase_8k_deg", "phase_25k_deg",
                  "highpass_hz"]
ERRORS         = ["wake_error_pct", "wake_4mhz_error_pct"]
RECORDS        = ROOT / "build" / "model"
DOCUMENT       = ROOT / "doc" / "model.md"
FIT_COMMAND    = "signoff sim signoff/petacap.toml model --corner tt -j 1 --out build/model/sim"
RESPONSE_DECADES = (0, 6)          # 1 Hz to 1 MHz
RESPONSE_PER_DECADE = 10
TEMPERATURES   = np.arange(-40.0, 85.0 + 1e-9, 12.5)
CLOCKS_MHZ     = [0.25, 0.3, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 1.0, 1.25, 1.5, 2.0]
WAKE_LIMIT     = 200e-6
CLOCK_BISECTIONS = 12
BAND_FREQS     = [8e3, 25e3]
SHOWN_FREQS    = [1, 10, 100, 1e3, 8e3, 25e3, 1e5, 1e6]


# ---------------------------------------------------------------------------
# Bench run
# ---------------------------------------------------------------------------
def bench_runs(out):
    found = {run.corner: run for run in runs.read_runs(out, "model", CORNERS) if run.seed is None}
    if "tt" not in found:
        raise SystemExit(f"model_records: {out} holds no nominal tt run of the model bench")
    return found


def table(out):
    found = bench_runs(out)
    corners = [corner for corner in CORNERS if corner in found]
    rows = [("figure", *[f"{corner} model / transistors" for corner in corners])]
    for name in PAIRS:
        cells = []
        for corner in corners:
            model_value = runs.figure(found[corner], f"model_{name}")
            circuit_value = runs.figure(found[corner], f"transistor_{name}")
            cells.append(f"{model_value:.4g} / {circuit_value:.4g}")
        rows.append((name, *cells))
    for name in ERRORS:
        rows.append((name, *[f"{runs.figure(found[corner], name):.3g}" for corner in corners]))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())


# ---------------------------------------------------------------------------
# Fits at other temperatures
# ---------------------------------------------------------------------------
class FitCorner:
    """The tt run's header and netlist at another temperature."""

    def __init__(self, run, temp, folder):
        self.name = f"tt_{temp:g}C"
        self.temp = temp
        self.folder = folder
        self.netlist = (run.folder / "cells.spice").resolve()
        self.ileakp = common.leakage("SIGNOFF_ILEAKP")
        self.ileakn = common.leakage("SIGNOFF_ILEAKN")
        folder.mkdir(parents=True, exist_ok=True)
        text = (run.folder / "header.spice").read_text()
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", text)
        if count != 1 or not vdd:
            raise SystemExit("model_records: the tt header has no single .temp and vdd")
        self.vdd = float(vdd.group(1))
        self.header = folder / "header.spice"
        self.header.write_text(text)
        if not self.netlist.is_file():
            raise SystemExit(f"model_records: {self.netlist} is missing")


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def response_record(params):
    low, high = RESPONSE_DECADES
    freqs = np.union1d(np.logspace(low, high, (high - low) * RESPONSE_PER_DECADE + 1), BAND_FREQS)
    rows = []
    for freq in freqs:
        result, step_ns = model.response(RECORDS / "response", params, freq)
        rows.append((f"{freq:.6g}", f"{result.gain:.6g}", f"{result.phase_deg:.6g}", f"{step_ns:g}"))
        print(f"response {freq:10.4g} Hz  gain {result.gain:.5g}  phase {result.phase_deg:.4g} deg",
              flush=True)
    write_csv(RECORDS / "response.csv", ["freq_hz", "gain", "phase_deg", "step_ns"], rows)
    return rows


def temperature_record(run):
    rows = []
    for temp in TEMPERATURES:
        label = f"{temp:g}".replace("-", "m").replace(".", "p")
        corner = FitCorner(run, float(temp), RECORDS / f"temp_{label}")
        params = model.fit(corner, report=lambda name, value: None)
        high, step_high = model.response(corner.folder / "model", params, common.FREQ, vdd=corner.vdd)
        low, step_low = model.response(corner.folder / "model", params, model.LOW_FREQ, vdd=corner.vdd)
        rows.append((f"{temp:g}", f"{high.phase_deg:.6g}", f"{low.phase_deg:.6g}",
                     f"{high.gain:.6g}", f"{params.A0:.6g}", f"{params.GBW / 1e6:.6g}",
                     f"{params.RD / 1e9:.6g}", f"{params.GM_STAB * 1e9:.6g}",
                     f"{params.F_STAB / 1e3:.6g}", f"{step_high:g}", f"{step_low:g}"))
        print(f"temperature {temp:6g} C  phase_25k {high.phase_deg:.4g} deg  "
              f"phase_8k {low.phase_deg:.4g} deg", flush=True)
    write_csv(RECORDS / "temperature.csv",
              ["temp_c", "phase_25k_deg", "phase_8k_deg", "gain_25k", "a0", "gbw_mhz", "rd_gohm",
               "gm_stab_ns", "f_stab_khz", "step_25k_ns", "step_8k_ns"], rows)
    return rows


def wake_at(params, reference, clock_mhz):
    clock = 1e-6 / clock_mhz
    return model.wake(RECORDS / "wake", params, reference, clock=clock,
                      name=f"wake_{clock_mhz:.6g}")


def within_limit(wake):
    """Wake times are whole steps of the fit's grid summed in floating point,
    so 200 us can come out a few fs long."""
    return wake <= WAKE_LIMIT + 1e-12


def slowest_clock(params, reference, rows):
    """Bisect between the slowest passing and the fastest failing clock of the sweep."""
    passing = [clock for clock, wake in rows if within_limit(wake)]
    if not passing:
        raise SystemExit("model_records: no clock of the sweep wakes within 200 us")
    wakes = min(passing)
    slower = [clock for clock, wake in rows if not within_limit(wake) and clock < wakes]
    if not slower:
        raise SystemExit("model_records: every clock of the sweep wakes within 200 us")
    fails = max(slower)
    for _ in range(CLOCK_BISECTIONS):
        middle = (wakes + fails) / 2
        if within_limit(wake_at(params, reference, middle)):
            wakes = middle
        else:
            fails = middle
    return wakes


def clock_record(params):
    reference, _ = model.response(RECORDS / "wake", params, common.FREQ)
    rows = []
    for clock_mhz in CLOCKS_MHZ:
        wake = wake_at(params, reference, clock_mhz)
        rows.append((clock_mhz, wake))
        print(f"clock {clock_mhz:5g} MHz  wake {wake * 1e6:.4g} us", flush=True)
    slowest = slowest_clock(params, reference, rows)
    write_csv(RECORDS / "wake_clock.csv", ["clock_mhz", "wake_us", "step_ns"],
              [(f"{clock:g}", f"{wake * 1e6:.6g}", f"{model.WAKE_STEP_NS:g}") for clock, wake in rows])
    write_csv(RECORDS / "slowest_clock.csv", ["clock_mhz", "wake_limit_us", "bisections"],
              [(f"{slowest:.6g}", f"{WAKE_LIMIT * 1e6:g}", f"{CLOCK_BISECTIONS}")])
    return rows, slowest


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------
PARAMETER_ROWS = [
    ("CIN", "model_cin_pf", "pF", "cap_array at 1 MHz, Cin plates driven, current into the summing node"),
    ("CF", "model_cf_pf", "pF", "cap_array, output plates driven, likewise"),
    ("CD", "model_cd_pf", "pF", "cap_array, shunt nodes driven, likewise"),
    ("CS", "model_cs_pf", "pF", "cap_array, shunt nodes driven, current into vss, and the shunt nodes' wire load"),
    ("CP", "model_cp_pf", "pF", "OTA in its network at 1 MHz, with pseudo_res and stab_cm at 25 kHz"),
    ("A0", "model_a0", "", "1 / Re(1 / A) of the OTA in its network at 25 kHz"),
    ("GBW", "model_gbw_mhz", "MHz", "f / Im(1 / A) at 25 kHz"),
    ("GM_STAB", "model_gm_stab_ns", "nS", "stab_ota in RUN at 1 Hz, biased by bias_gen"),
    ("F_STAB", "model_f_stab_khz", "kHz", "one pole with the stab_ota's in-phase Gm at 8 kHz"),
    ("RD", "model_rd_gohm", "Gohm", "pseudo_res, 1 pA either side of the bench leakage"),
    ("VOCM", "model_vocm_v", "V", "bias_gen's vocm"),
    ("T_BIAS", "model_t_bias_us", "us", "channel on its control pins, bias_en edge to every "
     "bias_gen output within 1 %"),
    ("V_BYPASS", "model_v_bypass_mv", "mV", "same run, outp - outn 0.5 us after precharge falls"),
    ("TAU_BOOST", "model_tau_boost_us", "us", "same run, decay of an 8 nA, 1 us kick on the shunt "
     "nodes in BYPASS, 60 % to 20 %"),
    ("V_RELEASE", "model_v_release_mv", "mV", "same run, through the series-capacitor sensor with "
     "a full-scale tone, offset of a one-period fit to outp - outn 5 us after bypass falls, less "
     "outp - outn just before"),
]


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 76)


def significant(text, digits=4):
    return f"{float(text):.{digits}g}"


def document(run, response, temperature, clocks, slowest):
    figures = run.figures
    steps = sorted({float(row[3]) for row in response})
    shown = [(f"{float(row[0]):.7g}", significant(row[1]), significant(row[2]), row[3])
             for row in response
             if any(math.isclose(float(row[0]), freq, rel_tol=1e-3) for freq in SHOWN_FREQS)]
    phases = [float(row[1]) for row in temperature]
    parameters = markdown_table(["Parameter", "Value", "Unit", "Block run"],
                                [(name, f"{figures[figure]:.4g}", unit, source)
                                 for name, figure, unit, source in PARAMETER_ROWS])
    pairs = markdown_table(["Figure", "Model", "Transistors"],
                           [(name, f"{figures['model_' + name]:.4g}",
                             f"{figures['transistor_' + name]:.4g}") for name in PAIRS]
                           + [(name, f"{figures[name]:.3g}", "") for name in ERRORS])
    sections = [
        "<!-- Generated by tools/model_records.py (make model-records). Do not edit. -->",
        "# Petacap channel model",
        "## 1. Model",
        paragraph("""rtl/model.sv is a real-number SystemVerilog model of the channel. It
            balances the charge on the summing nodes with the OTA's finite gain, closes the
            main loop as a first-order lag at GBW / A0 times (1 + A0 beta) by the
            trapezoidal rule, and feeds the stabilizer's current, lagged by one pole, into
            the shunt capacitance and through Rd and Cd back into the summing nodes. The
            same rtl/seq.sv wakes it. Nothing amplifies until T_BIAS after bias_en rises.
            The output then holds V_BYPASS while precharge is high, decays with TAU_BOOST
            in BYPASS, and steps by V_RELEASE at release, where what is left becomes charge
            on the summing nodes for the stabilizer to remove. Both outputs are held
            within the supply. It runs in Icarus on a fixed step, set for each run
            below."""),
        paragraph(f"""Every figure in this document comes from the model, not from
            transistors. The parameters were fitted at tt by `{FIT_COMMAND}` (make model),
            whose block runs simulate every leaf as extracted from its layout. The
            records were then written by `make model-records` from those parameters."""),
        "## 2. Parameters",
        "The parameters fitted at tt are given in the following table.",
        parameters,
        "## 3. Model against transistors",
        paragraph("""The same run compares the model with the transistor channel at tt, on
            the channel_sensor bench's wake at tone phase 0 (25 kHz from t = 0 through the
            series-capacitor sensor, 1.2 Vpp at the output, the model's tone at the
            transistors' pin amplitude, en at 30 us, 1 MHz clock, and again with a 4 MHz
            clock) and against the settled .ac response, as given in the following table. model_wake binds wake_error_pct and
            model_wake_4mhz binds wake_4mhz_error_pct, each at 15 % at every corner."""),
        pairs,
        "## 4. Records",
        "### 4.1 Gain and phase",
        paragraph(f"""The model's gain and phase against an ideal inverting gain, from 1 Hz to
            1 MHz at {RESPONSE_PER_DECADE} tones a decade and at 8 and 25 kHz, are in
            build/model/response.csv. Each tone is read over its last two periods after the
            stabilizer has settled, with a step of 1/1000 of its period on a 1-2-5 grid
            from 1 ns to 10 us ({', '.join(f'{step:g}' for step in steps)} ns in this
            record). Some of the tones are given in the following table."""),
        markdown_table(["Frequency (Hz)", "Gain", "Phase (deg)", "Step (ns)"], shown),
        "### 4.2 Phase across temperature",
        paragraph(f"""The 25 kHz and 8 kHz phases from -40 to 85 C at tt's process and
            supply are in build/model/temperature.csv. Every temperature has its own fit,
            with the block runs repeated at that temperature, and its tones use steps of
            {temperature[0][9]} ns (25 kHz) and {temperature[0][10]} ns (8 kHz). The 25 kHz
            phase spans {max(phases) - min(phases):.3g} deg over the range. The results are
            given in the following table."""),
        markdown_table(["Temperature (C)", "Phase 25 kHz (deg)", "Phase 8 kHz (deg)", "Gain 25 kHz"],
                       [(row[0], significant(row[1]), significant(row[2]), significant(row[3], 5))
                        for row in temperature]),
        "### 4.3 Wake against the clock",
        paragraph(f"""The wake time against the sequencer's clock, on a 25 kHz tone of 0.06 V
            peak at the pins and the timing of section 3 with a step of
            {model.WAKE_STEP_NS:g} ns, is in
            build/model/wake_clock.csv and given in the following table. Bisection between
            the sweep's points puts the slowest clock that still wakes within 200 us at
            {slowest:.4g} MHz. Release falls 82 rising edges after the first edge that
            follows en, so this figure depends on where en falls in the clock's period.
            Here en rises at 30 us and the first rising edge of the clock at half a
            period."""),
        markdown_table(["Clock (MHz)", "Wake (us)"],
                       [(f"{clock:g}", f"{wake * 1e6:.4g}") for clock, wake in clocks]),
    ]
    DOCUMENT.write_text("\n\n".join(sections) + "\n")


def records(out):
    run = bench_runs(out)["tt"]
    params = model.Parameters.from_figures(run.figures)
    RECORDS.mkdir(parents=True, exist_ok=True)
    response = response_record(params)
    temperature = temperature_record(run)
    clocks, slowest = clock_record(params)
    print(f"slowest clock within 200 us = {slowest:.6g} MHz")
    document(run, response, temperature, clocks, slowest)
    print(f"wrote {DOCUMENT.relative_to(ROOT)} and {RECORDS.relative_to(ROOT)}/*.csv")


def read_csv(path):
    if not path.is_file():
        raise SystemExit(f"model_records: {path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2:
        raise SystemExit(f"model_records: {path} holds no records")
    return [tuple(row) for row in rows[1:]]


def rewrite(out):
    """The document again from the records already in build/model, with no simulation."""
    run = bench_runs(out)["tt"]
    response = read_csv(RECORDS / "response.csv")
    temperature = read_csv(RECORDS / "temperature.csv")
    clocks = [(float(row[0]), float(row[1]) * 1e-6) for row in read_csv(RECORDS / "wake_clock.csv")]
    [(slowest, *_)] = read_csv(RECORDS / "slowest_clock.csv")
    document(run, response, temperature, clocks, float(slowest))
    print(f"wrote {DOCUMENT.relative_to(ROOT)} from {RECORDS.relative_to(ROOT)}/*.csv")


def main():
    parser = argparse.ArgumentParser(description="model against transistors, or records from the model")
    parser.add_argument("action", choices=["table", "records", "document"])
    parser.add_argument("out", type=Path, help="--out folder of signoff sim ... model")
    arguments = parser.parse_args()
    try:
        {"table": table, "records": records, "document": rewrite}[arguments.action](arguments.out)
    except ValueError as error:
        raise SystemExit(f"model_records: {error}") from None


if __name__ == "__main__":
    main()
