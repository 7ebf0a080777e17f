#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py        Crossing runs into doc/crossings.md
# ---------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corners  # noqa: E402
import runs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_SH = ROOT / "benches" / "blocks" / "kit.sh"

# each leaf's shortest block testbench
BLOCK_BENCHES = [("bias_gen",   "bias_startup"),
                 ("ota",        "ota_loop"),
                 ("stab_ota",   "stab_ota"),
                 ("stab_cm",    "stab_loop"),
                 ("pseudo_res", "pseudo_res"),
                 ("in_switch",  "in_switch")]
CHANNEL_BENCHES = ["ac", "loop", "channel_sensor"]
PROBLEM = re.compile(r"(?im)^.*(\berror\b|failed|out of interval|no such vector|not found|"
                     r"singular matrix|timestep too small|aborted).*$")
ECHO = re.compile(rf"(?m)^([A-Za-z_]\w*) = ({runs.NUMBER})$")


class Point(NamedTuple):
    name: str
    base: str           # the named corner whose header is changed
    process: str
    passives: str
    temp: float
    vdd: float


POINTS = [Point("ss_cold_1v98", "slow_cold", "ss", "low",  -40, 1.98),
          Point("ff_hot_1v62",   "fast_hot",  "ff", "high",  85, 1.62)]


# ---------------------------------------------------------------------------
# Header of a crossing
# ---------------------------------------------------------------------------
def crossing_header(text, point):
    """A corner header of signoff with its passives, temperature and supply replaced.

    Every line that names the passives must change, or the crossing would run
    with the corner's own resistors and capacitors.
    """
    swaps = [(r"parameters_res_(low|high|nom)\.spice", f"parameters_res_{point.passives}.spice"),
             (r"parameters_cap_(low|high|nom)\.spice", f"parameters_cap_{point.passives}.spice"),
             (r"res_(low|high|typical)__cap_(low|high|typical)\.spice",
              f"res_{point.passives}__cap_{point.passives}.spice"),
             (r"res_(low|high|typical)__cap_(low|high|typical)__lin\.spice",
              f"res_{point.passives}__cap_{point.passives}__lin.spice"),
             (r"(?m)^\.temp\s+\S+", f".temp {point.temp:g}"),
             (r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={point.vdd:g}")]
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise ValueError(f"the header has {count} lines matching {pattern}, not one")
    fets = re.findall(r"parameters_fet_(\w+)\.spice", text)
    if fets != [point.process]:
        raise ValueError(f"the header's process is {fets}, not {point.process}")
    if re.search(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*1", text):
        raise ValueError("the header has mismatch switched on")
    return f"* {point.name}: {point.process}, passives {point.passives}, " \
           f"{point.vdd:g} V, {point.temp:g} C\n" + text


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def run_channel_bench(point, bench, command, base_folder, out):
    """One command bench at a crossing, outside signoff, as signoff would call it."""
    folder = out / point.name / bench
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(crossing_header((base_folder / "header.spice").read_text(), point))
    netlist = folder / "cells.spice"
    shutil.copyfile(base_folder / "cells.spice", netlist)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{point.vdd:g}",
                       SIGNOFF_TEMP=f"{point.temp:g}", SIGNOFF_CORNER=point.name,
                       SIGNOFF_PROCESS=point.process)
    return runs.Job(f"{point.name}-{bench}", command.split(), folder / "command.log", ROOT,
                    environment)


def block_folder(out, label):
    return out / f"blocks-{label}"


def block_job(out, label, kit_args, bench):
    folder = block_folder(out, label)
    folder.mkdir(parents=True, exist_ok=True)
    kit = subprocess.run(["sh", str(KIT_SH), *kit_args], capture_output=True, text=True)
    if kit.returncode != 0:
        raise SystemExit(f"crossings: kit.sh {' '.join(kit_args)}: {kit.stderr.strip()}")
    (folder / "kit.spice").write_text(kit.stdout)
    deck = os.path.relpath(ROOT / "benches" / "blocks" / f"{bench}.sp", folder)
    return runs.Job(f"blocks-{label}-{bench}", ["ngspice", "-b", deck], folder / f"{bench}.log",
                    folder)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def row_marks(rows, figure, value):
    marks = []
    for row in rows.get(figure, []):
        if "corners" in row:
            continue
        if not corners.within(value, row):
            kind = "stretch " if row.get("stretch") else ""
            marks.append(f"misses {kind}{row['name']} ({corners.limit_text(row)})")
    return marks


def block_problems(text):
    return sorted({match.group(0).strip() for match in PROBLEM.finditer(text)})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/petacap.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--points", default=",".join(point.name for point in POINTS))
    parser.add_argument("--parallel", type=int, default=2)
    args = parser.parse_args()

    config = corners.load_config(args.config)
    rows = corners.rows_by_figure(config)
    commands = {bench["name"]: bench.get("command") for bench in config.get("bench", [])}
    missing = [bench for bench in CHANNEL_BENCHES if not commands.get(bench)]
    if missing:
        raise SystemExit(f"crossings: {args.config} gives no command for {' '.join(missing)}")
    known = [corner["name"] for corner in config["corner"]]
    points = [point for point in POINTS if point.name in args.points.split(",")]
    if not points:
        raise SystemExit(f"crossings: no point among {args.points}")
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    # named corners through signoff, whose headers the crossings start from
    bases = sorted({point.base for point in points})
    base_jobs = {}
    for base in bases:
        folder = out / f"base-{base}"
        command = ["signoff", "sim", args.config, *CHANNEL_BENCHES, "--corner", base,
                   "--samples", "0", "-j", "1", "--out", str(folder.relative_to(ROOT))]
        base_jobs[base] = runs.Job(f"base-{base}", command, out / f"base-{base}.out")
    timings = runs.run_jobs(base_jobs.values(), args.parallel, ROOT)

    base_runs = {}
    for base, job in base_jobs.items():
        for bench in CHANNEL_BENCHES:
            try:
                # rows with --at settings add runs of their own beside the nominal one
                [run] = [found for found in runs.read_runs(ROOT / job.command[-1], bench, known)
                         if not found.params and found.seed is None]
            except ValueError as error:
                raise SystemExit(f"crossings: {base} {bench} gave no run to start from: {error}")
            base_runs[(base, bench)] = run

    # crossings of the channel benches and every block bench
    jobs = []
    for point in points:
        for bench in CHANNEL_BENCHES:
            jobs.append(run_channel_bench(point, bench, commands[bench],
                                          base_runs[(point.base, bench)].folder, out))
    block_points = [(base, [base]) for base in bases] + \
                   [(point.name, [point.process, point.passives, f"{point.temp:g}", f"{point.vdd:g}"])
                    for point in points]
    block_jobs = {}
    for label, kit_args in block_points:
        for _, bench in BLOCK_BENCHES:
            job = block_job(out, label, kit_args, bench)
            block_jobs[(label, bench)] = job
            jobs.append(job)
    timings.update(runs.run_jobs(jobs, args.parallel, ROOT))

    # ---------------------------------------------------------------------------
    lines = ["# Petacap crossings", "",
             "This file is generated by tools/crossings.py, which `make crossings` runs, here as "
             f"`{' '.join(['python3', 'tools/crossings.py'] + sys.argv[1:])}`. The channel "
             f"benches simulate {corners.netlist_source(config)}, and the block benches the "
             "schematic netlists in build/netlist. The crossings combine a process with the other end of "
             "the supply and with the passives of the opposite corner, which the named corners "
             "of signoff cannot express, so they run outside signoff.", "",
             "## 1. Points", "",
             "The points are given in the following table. Each starts from the header that "
             "signoff writes for its base corner, with the resistor and capacitor sections "
             "swapped and the temperature and supply set.", "",
             "| Point | Base corner | Process | Passives | Temperature (C) | Supply (V) |",
             "|---|---|---|---|---|---|"]
    for point in points:
        lines.append(f"| {point.name} | {point.base} | {point.process} | {point.passives} | "
                     f"{point.temp:g} | {point.vdd:g} |")
    seconds = sum(value[0] for value in timings.values())
    lines += ["", f"The runs took {seconds / 60:.1f} minutes on one thread each.", "",
              "## 2. Channel benches", "",
              f"The {', '.join(CHANNEL_BENCHES[:-1])} and {CHANNEL_BENCHES[-1]} benches were run "
              "by signoff at each base corner, then as "
              "commands at each crossing with the changed header, the same netlist and the "
              "environment that signoff gives them (20 pA into each summing node). The base "
              "corners were run as follows.", ""]
    lines += [f"    {' '.join(job.command)}" for job in base_jobs.values()]
    lines += ["", "A crossing was run from the project's root as follows, with SIGNOFF_HEADER, "
              "SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_CORNER and "
              "SIGNOFF_PROCESS set.", ""] + [f"    {commands[bench]}" for bench in CHANNEL_BENCHES] + [
              "", "The figures that a row binds are given in the following table, beside the "
              "base corner. A figure outside a row that binds every corner is marked.", "",
              "| Bench | Figure | Point | Base corner | Base | Crossing | Rows missed |",
              "|---|---|---|---|---|---|---|"]
    failures = []
    for point in points:
        for bench in CHANNEL_BENCHES:
            folder = out / point.name / bench
            code = timings[f"{point.name}-{bench}"][1]
            text = (folder / "command.log").read_text() if (folder / "command.log").is_file() else ""
            printed = runs.figures(text)
            base = base_runs[(point.base, bench)].figures
            names = [name for name in base if f"{bench}.{name}" in rows]
            if code != 0:
                failures.append(f"{bench} at {point.name} exited {code}: "
                                f"{corners.failure_lines(text)}")
            for name in names:
                if name in printed:
                    value = printed[name]
                    cell = f"{value:.4g}"
                    marks = "; ".join(row_marks(rows, f"{bench}.{name}", value))
                else:
                    cell, marks = "not printed", ""
                lines.append(f"| {bench} | {name} | {point.name} | {point.base} | "
                             f"{base[name]:.4g} | {cell} | {marks} |")
    lines += ["", "Other figures of the same runs, which no row binds, are given in the "
              "following table.", "",
              "| Bench | Figure | Point | Base | Crossing |", "|---|---|---|---|---|"]
    for point in points:
        for bench in CHANNEL_BENCHES:
            folder = out / point.name / bench
            text = (folder / "command.log").read_text() if (folder / "command.log").is_file() else ""
            printed = runs.figures(text)
            base = base_runs[(point.base, bench)].figures
            for name in base:
                if f"{bench}.{name}" in rows:
                    continue
                cell = f"{printed[name]:.4g}" if name in printed else "not printed"
                lines.append(f"| {bench} | {name} | {point.name} | {base[name]:.4g} | {cell} |")
    if failures:
        lines += ["", "These runs failed:", ""] + [f"- {failure}" for failure in failures]

    lines += ["", "## 3. Block benches", "",
              "Each leaf's shortest block testbench was run with ngspice in a folder holding "
              "the kit sections that benches/blocks/kit.sh writes, at each base corner "
              "(`kit.sh CORNER`) and at each crossing (`kit.sh PROCESS PASSIVES TEMP VDD`). "
              "No row binds a block bench, so a block is reported as stopped where ngspice "
              "fails, a measurement fails or a figure is missing, and its figures stand beside "
              "the base corner's for the reader to judge.", ""]
    for leaf, bench in BLOCK_BENCHES:
        lines += [f"### {leaf} ({bench}.sp)", "",
                  f"The figures of {bench}.sp are given in the following table.", ""]
        header = "| Figure | " + " | ".join(f"{point.base} | {point.name}" for point in points) + " |"
        lines += [header, "|---|" + "---|---|" * len(points)]
        columns = []
        notes = []
        for point in points:
            for label in (point.base, point.name):
                job = block_jobs[(label, bench)]
                code = timings[job.name][1]
                text = job.log.read_text() if job.log.is_file() else ""
                columns.append(dict(ECHO.findall(text)))
                problems = block_problems(text)
                if code != 0 or problems:
                    notes.append(f"- At {label}, exit {code}" +
                                 (": " + " / ".join(problems[:4]) if problems else ""))
        names = []
        for column in columns:
            names += [name for name in column if name not in names]
        for name in names:
            cells = [f"{float(column[name]):.4g}" if name in column else "missing"
                     for column in columns]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        if notes:
            lines += ["", "ngspice reported:", ""] + sorted(set(notes))
        lines.append("")
    (ROOT / args.doc).write_text("\n".join(lines).rstrip() + "\n")
    print(f"crossings: wrote {args.doc}")


if __name__ == "__main__":
    main()
