#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# corners.py          Corner, mismatch and leakage runs into doc/corners.md
# ---------------------------------------------------------------------------
import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# signoff numbers the samples of --seed S as SEED_STRIDE * S + 1, + 2, ...
SEED_STRIDE = 10000
PAIR = 2

MISMATCH_FIGURES = [("phase_8k_deg",    "deg", "abs"),
                    ("phase_25k_deg",   "deg", "abs"),
                    ("out_offset_mv",   "mV",  "abs"),
                    ("out_cm_shift_mv", "mV",  "abs"),
                    ("tail_vsd_min_v",  "V",   "min")]
LEAKAGE_FIGURES = [("ac", "highpass_hz"), ("ac", "phase_25k_deg"), ("noise", "noise_8k_nv")]
WAKE_FIGURES = [("channel", "gain_25k"), ("channel", "wake_us"), ("channel", "release_offset_mv"),
                ("channel", "ac_phase_25k_deg"), ("thd", "out_offset_mv"), ("thd", "output_vpp"),
                ("thd", "thd_dbc")]
HIGHPASS_LIMIT = 70.0
ROW_LINE = re.compile(r"(?m)^row (\w+), ([^:]+): (.*)$")


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------
def load_config(path):
    """The configuration with its included files merged."""
    config = tomllib.loads((ROOT / path).read_text())
    included = config.get("include")
    if included:
        base = load_config(included)
        for key, value in config.items():
            if isinstance(value, list) and isinstance(base.get(key), list):
                base[key] = base[key] + value
            else:
                base[key] = value
        return base
    return config


def rows_by_figure(config):
    table = {}
    for row in config.get("spec", []):
        table.setdefault(row["figure"], []).append(row)
    return table


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def netlist_source(config):
    """Which views the channel benches simulate, in words. A cell's own entry
    overrides the library's layout and extracted patterns."""
    library = config.get("library", {})
    own = {cell["name"]: cell for cell in config.get("cell", [])}
    names = list(library.get("cells", [])) + [name for name in own if name not in library.get("cells", [])]

    def view(name, key):
        return own.get(name, {}).get(key, library.get(key, ""))

    drawn = [name for name in names if view(name, "extracted") or view(name, "layout")]
    if not drawn:
        return "the schematic"
    if len(drawn) == len(names):
        return "every leaf extracted from its layout, as the configuration gives it"
    return (f"the schematic with {', '.join(drawn)} extracted from its layout, "
            "as the configuration gives it")


def within(value, row):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def binding_rows(rows, figure, corner):
    """Rows without samples that bind this figure at this corner, stretch rows apart."""
    found = []
    for row in rows.get(figure, []):
        if row.get("samples") or row.get("stretch"):
            continue
        if corner in row.get("corners", [corner]):
            found.append(row)
    return found


# ---------------------------------------------------------------------------
# Jobs
# ---------------------------------------------------------------------------
class Plan:
    def __init__(self, args):
        self.args = args
        self.out = ROOT / args.out
        self.jobs = []

    def sim(self, name, benches, corners, extra):
        folder = self.out / name
        command = ["signoff", "sim", self.args.config, *benches, "--corner", ",".join(corners),
                   *extra, "-j", "1", "--out", str(folder.relative_to(ROOT))]
        job = runs.Job(name, command, self.out / f"{name}.out")
        self.jobs.append(job)
        return job

    def run(self):
        todo = [job for job in self.jobs if not (self.args.reuse and status(job))]
        done = runs.run_jobs(todo, self.args.parallel, ROOT)
        for job in todo:
            seconds, code = done[job.name]
            (self.out / f"{job.name}.json").write_text(json.dumps(
                {"command": job.command, "seconds": seconds, "exit": code}))
        self.jobs = []


def status(job):
    path = job.log.with_suffix(".json")
    return json.loads(path.read_text()) if path.is_file() else None


def command_text(job):
    return "`" + " ".join(job.command) + "`"


def job_summary(job):
    """Exit code, wall seconds and signoff's row lines of one job."""
    state = status(job)
    if state is None:
        raise SystemExit(f"corners: {job.name} has no record, so it never ran")
    text = job.log.read_text() if job.log.is_file() else ""
    return state, text


def failure_lines(text, count=3):
    lines = [line for line in text.splitlines() if line.strip()]
    return " / ".join(lines[-count:]) if lines else "no output"


# ---------------------------------------------------------------------------
# a: every bench at every corner
# ---------------------------------------------------------------------------
def plan_nominal(plan, benches, corners):
    return {(bench, corner): plan.sim(f"nominal-{bench}-{corner}", [bench], [corner],
                                      ["--samples", "0"])
            for bench in benches for corner in corners}


def report_nominal(jobs, corners):
    lines = ["The benches were run one at a time at each corner on nominal devices, with "
             "`--samples 0`. Each row that signoff judged is given with its verdict in the "
             "following table.", "",
             "| Bench | Corner | Row | Verdict | Figure | Seconds |",
             "|---|---|---|---|---|---|"]
    failed = []
    for (bench, corner), job in jobs.items():
        state, text = job_summary(job)
        found = ROW_LINE.findall(text)
        seconds = f"{state['seconds']:.0f}"
        if state["exit"] != 0 and not found:
            failed.append((bench, corner, job, failure_lines(text)))
            lines.append(f"| {bench} | {corner} | | failed | exit {state['exit']} | {seconds} |")
            continue
        if not found:
            lines.append(f"| {bench} | {corner} | | no row at this corner | | {seconds} |")
        for row, verdict, rest in found:
            figure = re.sub(r"\s+at\s+\S+$", "", rest)
            lines.append(f"| {bench} | {corner} | {row} | {verdict} | {figure} | {seconds} |")
    lines += ["", "The commands were the following, one for each bench and corner.", ""]
    lines += [f"    {' '.join(job.command)}" for job in list(jobs.values())[:1]]
    lines += ["", "The others differ in the bench, the corner and the folder only."]
    if failed:
        lines += ["", "These runs failed:", ""]
        lines += [f"- {bench} at {corner}: {reason} ({command_text(job)})"
                  for bench, corner, job, reason in failed]
    return lines


# ---------------------------------------------------------------------------
# b: mismatch of the ac bench
# ---------------------------------------------------------------------------
def pair_seeds(first, samples):
    if samples < PAIR or samples % PAIR:
        raise SystemExit(f"corners: samples must be an even count, not {samples}")
    return list(range(first, first + samples // PAIR))


def plan_mismatch(plan, seeds, corners):
    return {seed: plan.sim(f"mismatch-seed{seed}", ["ac"], corners,
                           ["--samples", str(PAIR), "--seed", str(seed)])
            for seed in seeds}


def collect_mismatch(jobs, corners):
    """Figures of every sample by corner, and the runs that failed."""
    samples = {corner: {} for corner in corners}
    failed = []
    for seed, job in jobs.items():
        state, text = job_summary(job)
        problems = []
        expected = {(corner, SEED_STRIDE * seed + index)
                    for corner in corners for index in range(1, PAIR + 1)}
        try:
            found = runs.read_runs(ROOT / job.command[-1], "ac", corners)
        except ValueError as error:
            found = []
            problems.append(str(error))
        for run in found:
            if run.seed is None:
                continue
            expected.discard((run.corner, run.seed))
            try:
                samples[run.corner][run.seed] = {name: runs.figure(run, name)
                                                 for name, _, _ in MISMATCH_FIGURES}
            except ValueError as error:
                problems.append(str(error))
        for corner, missing in sorted(expected):
            problems.append(f"sample {missing} at {corner} left no figures")
        if state["exit"] != 0 and not problems:
            problems.append(f"exit {state['exit']}: {failure_lines(text)}")
        failed += [(job, problem) for problem in problems]
    return samples, failed


def report_mismatch(jobs, corners, samples, failed):
    first = next(iter(jobs.values()))
    lines = [f"The ac bench was run on {sum(len(values) for values in samples.values())} "
             f"fixed-seed mismatch samples, in pairs. signoff draws the two samples of "
             f"`--seed S --samples 2` with `.option seed={SEED_STRIDE}S+1` and "
             f"`{SEED_STRIDE}S+2`, so each sample is named by its seed, and the header of "
             "every run was checked for that seed with mismatch switched on. Each pair also "
             "runs the nominal devices, which are left out here. The first command was the "
             "following, and the others differ in the seed and the folder only.", "",
             f"    {' '.join(first.command)}", ""]
    lines += ["The spread of each figure is given in the following table. Worst is the "
              "sample farthest from zero, or the least for tail_vsd_min_v.", "",
              "| Figure | Corner | Samples | Mean | Sigma | Worst | Least | Greatest |",
              "|---|---|---|---|---|---|---|---|"]
    for name, unit, direction in MISMATCH_FIGURES:
        for corner in corners:
            values = [sample[name] for sample in samples[corner].values()]
            if len(values) < 2:
                lines.append(f"| {name} ({unit}) | {corner} | {len(values)} | | | | | |")
                continue
            spread = runs.stats(values, direction)
            lines.append(f"| {name} ({unit}) | {corner} | {spread.count} | {spread.mean:.4g} | "
                         f"{spread.sigma:.4g} | {spread.worst:.4g} | {spread.least:.4g} | "
                         f"{spread.greatest:.4g} |")
    lines += ["", "The samples with the largest output offset of each sign are the following.",
              "", "| Corner | Sign | Sample | out_offset_mv |", "|---|---|---|---|"]
    for corner in corners:
        offsets = {seed: sample["out_offset_mv"] for seed, sample in samples[corner].items()}
        for sign, extreme in zip(("positive", "negative"), runs.extremes(offsets)):
            if extreme is None:
                lines.append(f"| {corner} | {sign} | none | |")
            else:
                lines.append(f"| {corner} | {sign} | {extreme.seed} | {extreme.value:.4g} |")
    lines += ["", "Every sample is listed in the following table.", "",
              "| Sample | Corner | " + " | ".join(name for name, _, _ in MISMATCH_FIGURES) + " |",
              "|---|---|" + "---|" * len(MISMATCH_FIGURES)]
    for corner in corners:
        for seed in sorted(samples[corner]):
            values = samples[corner][seed]
            lines.append(f"| {seed} | {corner} | " +
                         " | ".join(f"{values[name]:.4g}" for name, _, _ in MISMATCH_FIGURES) + " |")
    lines += mismatch_rows(jobs)
    if failed:
        lines += ["", "These runs failed:", ""]
        lines += [f"- {reason} ({command_text(job)})" for job, reason in failed]
    return lines


def mismatch_rows(jobs):
    """signoff's own verdicts on the rows that have samples, misses only."""
    missed = []
    for job in jobs.values():
        _, text = job_summary(job)
        for row, verdict, rest in ROW_LINE.findall(text):
            if "missed" in verdict or "failed" in verdict:
                missed.append(f"- {row}, {verdict}: {rest} (seed {job.command[job.command.index('--seed') + 1]})")
    if not missed:
        return ["", "signoff judged every row of the ac bench met in every pair."]
    return ["", "signoff judged these rows missed:", ""] + missed


# ---------------------------------------------------------------------------
# c: leakage at fast_hot
# ---------------------------------------------------------------------------
def amperes(picoamperes):
    return f"{picoamperes * 1e-12:.6g}"


def plan_leakage(plan, corner, equal_pa, one_sided_pa):
    points = [(value, value) for value in equal_pa] + [(one_sided_pa, 0.0)]
    jobs = {}
    for positive, negative in points:
        name = f"leakage-{positive:g}-{negative:g}pA"
        jobs[(positive, negative)] = plan.sim(
            name, ["ac", "noise"], [corner],
            ["--samples", "0", "--at", f"ileakp={amperes(positive)}",
             "--at", f"ileakn={amperes(negative)}"])
    return jobs


def collect_leakage(jobs, corners):
    results = {}
    failed = []
    for (positive, negative), job in jobs.items():
        state, text = job_summary(job)
        folder = ROOT / job.command[-1]
        values = {}
        for bench, name in LEAKAGE_FIGURES:
            try:
                [run] = [run for run in runs.read_runs(folder, bench, corners) if run.seed is None]
                arrived = runs.leakage_arrived(run.folder)
                for side, wanted in (("p", positive), ("n", negative)):
                    if abs(arrived[side] - wanted * 1e-12) > 1e-6 * abs(wanted * 1e-12) + 1e-18:
                        raise ValueError(f"{bench} ran with {arrived[side]:g} A on side {side}, "
                                         f"not {wanted:g} pA")
                values[name] = runs.figure(run, name)
            except ValueError as error:
                failed.append((job, str(error)))
        if state["exit"] != 0 and len(values) < len(LEAKAGE_FIGURES):
            failed.append((job, f"exit {state['exit']}: {failure_lines(text)}"))
        results[(positive, negative)] = values
    return results, failed


def report_leakage(jobs, corner, results, failed):
    first = next(iter(jobs.values()))
    lines = [f"The ac and noise benches were run at {corner} on nominal devices with the "
             "summing-node leakage set by `--at` (positive into the node). Each run's decks "
             "were read back for the current that reached the sources. The first command was "
             "the following, and the others differ in the two currents and the folder only.", "",
             f"    {' '.join(first.command)}", "",
             "The figures are given in the following table.", "",
             "| ileakp (pA) | ileakn (pA) | highpass_hz | phase_25k_deg | noise_8k_nv |",
             "|---|---|---|---|---|"]
    for (positive, negative), values in results.items():
        cells = [f"{values[name]:.4g}" if name in values else "failed"
                 for _, name in LEAKAGE_FIGURES]
        lines.append(f"| {positive:g} | {negative:g} | " + " | ".join(cells) + " |")
    equal = [(positive, values["highpass_hz"]) for (positive, negative), values in results.items()
             if positive == negative and "highpass_hz" in values]
    lines.append("")
    if len(equal) < 2:
        lines.append(f"With fewer than two equal-sided points, the leakage at which the "
                     f"high-pass corner reaches {HIGHPASS_LIMIT:g} Hz is not found.")
    else:
        found = runs.crossings(equal, HIGHPASS_LIMIT)
        low, high = min(x for x, _ in equal), max(x for x, _ in equal)
        if not found:
            lines.append(f"With equal leakage on both sides the high-pass corner stays below "
                         f"{HIGHPASS_LIMIT:g} Hz from {low:g} to {high:g} pA.")
        else:
            where = " and ".join(f"{x:.3g} pA ({'rising' if rising else 'falling'})"
                                 for x, rising in found)
            lines.append(f"With equal leakage on both sides the high-pass corner reaches "
                         f"{HIGHPASS_LIMIT:g} Hz at {where}, interpolated linearly between "
                         "the points above.")
    if failed:
        lines += ["", "These runs failed:", ""]
        lines += [f"- {reason} ({command_text(job)})" for job, reason in failed]
    return lines


# ---------------------------------------------------------------------------
# d: wake offset variants
# ---------------------------------------------------------------------------
def chosen_samples(samples):
    """The two tt samples of largest output offset of each sign."""
    offsets = {seed: sample["out_offset_mv"] for seed, sample in samples.items()}
    return [extreme for extreme in runs.extremes(offsets) if extreme is not None]


def plan_wake(plan, chosen, corners):
    """One job for each pair, bench and corner, so that the long wake runs spread over the cores."""
    jobs = {}
    for extreme in chosen:
        pair = extreme.seed // SEED_STRIDE
        for bench in sorted({bench for bench, _ in WAKE_FIGURES}):
            for corner in corners:
                if (pair, bench, corner) not in jobs:
                    jobs[(pair, bench, corner)] = plan.sim(
                        f"wake-seed{pair}-{bench}-{corner}", [bench], [corner],
                        ["--samples", str(PAIR), "--seed", str(pair)])
    return jobs


def sample_run(found, seed, corner):
    """The run of one sample at one corner: the one without settings where there is one.

    signoff sim --samples runs a sample only under the rows that take samples, so the
    thd bench's samples run at its sampled row's vdd=1.62 at every corner.
    """
    matching = [run for run in found if run.seed == seed and run.corner == corner]
    plain = [run for run in matching if not run.params]
    if len(plain) == 1:
        return plain[0]
    if len(matching) != 1:
        raise ValueError(f"{len(matching)} runs of sample {seed} at {corner}")
    return matching[0]


def report_wake(jobs, chosen, corners, reference, rows):
    if not chosen:
        return ["No tt sample was found, so the wake offset variants were not run."]
    first = next(iter(jobs.values()))
    lines = ["The channel and thd benches were run at every corner on the tt samples of "
             "largest output offset of each sign. A sample is reached only as one of a pair, "
             "so each command also runs its other sample and the nominal devices, which are "
             "left out here. Each bench and corner is a command of its own. The header of every run was checked for the sample's seed. The "
             "ac figures of the same sample at tt (its out_offset_mv and phase_25k_deg) are "
             "repeated beside thd's out_offset_mv and channel's ac_phase_25k_deg at tt, which "
             "must agree for the draw to be the same. signoff runs a sample only under the rows "
             "that take samples, so the thd figures of a sample come from the setting of the "
             "row thd_low_supply_hot, vdd=1.62, at every corner, as their cells say. "
             "The first command was the following.", "",
             f"    {' '.join(first.command)}", "",
             "The figures are given in the following table, where a figure outside a row "
             "binding it at that corner is marked missed.", "",
             "| Sample | Corner | " + " | ".join(name for _, name in WAKE_FIGURES) + " |",
             "|---|---|" + "---|" * len(WAKE_FIGURES)]
    failed = []
    for extreme in chosen:
        pair = extreme.seed // SEED_STRIDE
        for corner in corners:
            cells = []
            for bench, name in WAKE_FIGURES:
                job = jobs[(pair, bench, corner)]
                folder = ROOT / job.command[-1]
                try:
                    run = sample_run(runs.read_runs(folder, bench, corners), extreme.seed, corner)
                    value = runs.figure(run, name)
                except ValueError as error:
                    failed.append((job, f"{bench} sample {extreme.seed} at {corner}: {error}"))
                    cells.append("failed")
                    continue
                missed = [row for row in binding_rows(rows, f"{bench}.{name}", corner)
                          if not within(value, row)]
                mark = " missed (" + ", ".join(limit_text(row) for row in missed) + ")" if missed else ""
                setting = "".join(f" at {key}={text}" for key, text in sorted(run.params.items()))
                cells.append(f"{value:.4g}{setting}{mark}")
            lines.append(f"| {extreme.seed} | {corner} | " + " | ".join(cells) + " |")
        ac = reference.get(extreme.seed)
        if ac:
            lines.append(f"| {extreme.seed} | tt, ac bench | out_offset_mv {ac['out_offset_mv']:.4g} | "
                         f"phase_25k_deg {ac['phase_25k_deg']:.4g} |" + " |" * (len(WAKE_FIGURES) - 2))
    for job in jobs.values():
        state, text = job_summary(job)
        if state["exit"] != 0:
            failed.append((job, f"exit {state['exit']}: {failure_lines(text)}"))
    if failed:
        lines += ["", "These runs failed:", ""]
        lines += [f"- {reason} ({command_text(job)})" for job, reason in failed]
    return lines


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------
def cpu_summary(plan_jobs):
    total = 0.0
    for job in plan_jobs:
        state = status(job)
        if state:
            total += state["seconds"]
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/petacap.toml")
    parser.add_argument("--out", default="build/corners")
    parser.add_argument("--doc", default="doc/corners.md")
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    parser.add_argument("--benches", default="", help="benches of part a, all by default")
    parser.add_argument("--mismatch-corners", default="tt,slow_cold")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--seed", type=int, required=True, help="first pair seed")
    parser.add_argument("--leakage-corner", default="fast_hot")
    parser.add_argument("--leakages-pa", default="-100,-20,0,20,100,300,1000")
    parser.add_argument("--one-sided-pa", type=float, default=20)
    parser.add_argument("--parallel", type=int, default=2)
    parser.add_argument("--reuse", action="store_true",
                        help="keep the results of commands that already finished")
    parser.add_argument("--wake-corners", default="", help="corners of part d, those of part a by default")
    args = parser.parse_args()

    config = load_config(args.config)
    rows = rows_by_figure(config)
    known = [corner["name"] for corner in config["corner"]]
    corners = args.corners.split(",")
    mismatch_corners = args.mismatch_corners.split(",")
    wake_corners = args.wake_corners.split(",") if args.wake_corners else corners
    for corner in corners + mismatch_corners + wake_corners + [args.leakage_corner]:
        if corner not in known:
            raise SystemExit(f"corners: {corner} is not a corner of {args.config}")
    benches = args.benches.split(",") if args.benches else [bench["name"] for bench in config["bench"]]
    leakages = [float(value) for value in args.leakages_pa.split(",") if value]

    plan = Plan(args)
    nominal = plan_nominal(plan, benches, corners)
    mismatch = plan_mismatch(plan, pair_seeds(args.seed, args.samples), mismatch_corners)
    leakage = plan_leakage(plan, args.leakage_corner, leakages, args.one_sided_pa)
    everything = list(plan.jobs)
    plan.run()

    samples, mismatch_failed = collect_mismatch(mismatch, mismatch_corners)
    chosen = chosen_samples(samples.get("tt", {}))
    wake = plan_wake(plan, chosen, wake_corners)
    everything += list(plan.jobs)
    plan.run()
    leakage_results, leakage_failed = collect_leakage(leakage, known)

    seconds = cpu_summary(everything)
    lines = ["# Petacap corner runs", "",
             "This file is generated by tools/corners.py, which `make corners` runs, here as "
             f"`{' '.join(['python3', 'tools/corners.py'] + sys.argv[1:])}`. Every "
             f"figure comes from {netlist_source(config)}, through `signoff sim`, with one "
             f"thread a run and {args.parallel} runs at a time. The commands ran for {seconds / 3600:.2f} hours in all, "
             "which is close to their CPU time.", "",
             "## 1. Corners", ""]
    lines += report_nominal(nominal, corners)
    lines += ["", "## 2. Mismatch", ""]
    lines += report_mismatch(mismatch, mismatch_corners, samples, mismatch_failed)
    lines += ["", "## 3. Leakage", ""]
    lines += report_leakage(leakage, args.leakage_corner, leakage_results, leakage_failed)
    lines += ["", "## 4. Wake offset variants", ""]
    lines += report_wake(wake, chosen, wake_corners, samples.get("tt", {}), rows)
    (ROOT / args.doc).write_text("\n".join(lines) + "\n")
    print(f"corners: wrote {args.doc}")


if __name__ == "__main__":
    main()
