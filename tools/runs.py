# ---------------------------------------------------------------------------
# runs.py             Figures, draws and statistics of bench runs
# ---------------------------------------------------------------------------
import math
import re
import subprocess
import time
from pathlib import Path
from typing import NamedTuple

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(?m)^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*({NUMBER})[ \t]*$")
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# command benches print to command.log, decks to run.log and their post to post.log
LOGS = ["command.log", "run.log", "post.log"]


class Run(NamedTuple):
    bench: str
    corner: str
    seed: int | None
    params: dict
    folder: Path
    figures: dict


class Stats(NamedTuple):
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float
    worst: float


class Extreme(NamedTuple):
    seed: int
    value: float


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------
def figures(text):
    """Every 'name = number' line; a name printed again keeps its last value,
    as a deck's later echo overrides its own earlier meas."""
    return {name: float(number) for name, number in FIGURE.findall(text)}


def figure(run, name):
    """One figure of a run, which must have printed it."""
    if name not in run.figures:
        raise ValueError(f"{run.bench} at {run.folder.name} printed no {name}")
    return run.figures[name]


def spice_number(text):
    """A SPICE value such as 20p, -1e-10 or 1n."""
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


# ---------------------------------------------------------------------------
# Run folders of signoff sim
# ---------------------------------------------------------------------------
def parse_folder(name, corners):
    """Corner, sample seed and parameters from a run folder's name.

    signoff names a run CORNER, then _sample_SEED for a mismatch sample and
    _NAME_VALUE for each parameter set with --at. The sample may stand after
    a parameter: the thd bench's samples of a row set at vdd=1.62 are named
    fast_hot_vdd_1.62_sample_10001.
    """
    corner = next((known for known in sorted(corners, key=len, reverse=True)
                   if name == known or name.startswith(known + "_")), None)
    if corner is None:
        raise ValueError(f"run folder {name!r} names no known corner")
    rest = name[len(corner):]
    seed = None
    params = {}
    while rest:
        match = re.match(r"_sample_(\d+)(?=_[A-Za-z]|$)", rest)
        if match:
            if seed is not None:
                raise ValueError(f"run folder {name!r} names two samples")
            seed = int(match.group(1))
            rest = rest[match.end():]
            continue
        match = re.match(rf"_([A-Za-z]\w*?)_({NUMBER})(?=_[A-Za-z]|$)", rest)
        if not match or match.group(1) == "sample":
            raise ValueError(f"run folder {name!r} has an unreadable part {rest!r}")
        params[match.group(1)] = match.group(2)
        rest = rest[match.end():]
    return corner, seed, params


def header_text(folder):
    """The model header of a run: its own file for a command, the deck's top otherwise."""
    for name in ("header.spice", "run.sp"):
        path = folder / name
        if path.is_file():
            return path.read_text()
    raise ValueError(f"{folder} holds no header.spice or run.sp")


def check_draw(text, seed, params):
    """The header must hold the draw and parameters that the folder's name claims."""
    switch = re.findall(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*(\d)", text)
    seeds = re.findall(r"(?m)^\.option\s+seed\s*=\s*(\d+)", text)
    if not switch or not seeds:
        raise ValueError("the header has no MC_MM_SWITCH or seed")
    if seed is None:
        if set(switch) != {"0"}:
            raise ValueError("a nominal run has mismatch switched on")
    else:
        if set(switch) != {"1"}:
            raise ValueError(f"sample {seed} has mismatch switched off")
        if seeds[0] != str(seed):
            raise ValueError(f"sample {seed} runs with seed {seeds[0]}")
    for name, value in params.items():
        if not re.search(rf"(?m)^\.param\s+{re.escape(name)}\s*=\s*{re.escape(value)}\s*$", text):
            raise ValueError(f"the header does not set {name}={value}")


def read_run(folder, bench, corners):
    corner, seed, params = parse_folder(folder.name, corners)
    check_draw(header_text(folder), seed, params)
    text = "\n".join((folder / name).read_text() for name in LOGS if (folder / name).is_file())
    if not text:
        raise ValueError(f"{folder} holds no log")
    return Run(bench, corner, seed, params, folder, figures(text))


def read_runs(out, bench, corners):
    """Every run of one bench under a signoff sim --out folder."""
    root = Path(out) / "spec" / bench
    if not root.is_dir():
        raise ValueError(f"{root} does not exist, so {bench} never ran")
    folders = sorted(path for path in root.iterdir() if path.is_dir())
    if not folders:
        raise ValueError(f"{root} holds no run")
    return [read_run(folder, bench, corners) for folder in folders]


def leakage_arrived(folder):
    """Summing-node leakage that reached the simulator, in amperes, by side.

    A command bench writes the value into its decks; a deck prints the
    sources' own values as ileakp_pa and ileakn_pa.
    """
    found = {}
    for deck in sorted(folder.glob("*.sp")):
        for side, value in re.findall(r"(?m)^ileak([pn])\s+\S+\s+\S+\s+dc\s+(\S+)", deck.read_text()):
            if value.startswith("{"):
                continue
            found.setdefault(side, set()).add(spice_number(value))
    for name in LOGS:
        path = folder / name
        if path.is_file():
            printed = figures(path.read_text())
            for side in "pn":
                if f"ileak{side}_pa" in printed:
                    found.setdefault(side, set()).add(printed[f"ileak{side}_pa"] * 1e-12)
    result = {}
    for side in "pn":
        values = found.get(side)
        if not values:
            raise ValueError(f"{folder} shows no leakage on side {side}")
        if max(values) - min(values) > 1e-6 * max(abs(v) for v in values) + 1e-18:
            raise ValueError(f"{folder} shows two leakages on side {side}")
        result[side] = values.pop()
    return result


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------
def worst_of(values, direction):
    """max, min, or abs for the value farthest from zero (its sign kept)."""
    if not values:
        raise ValueError("no values")
    if direction == "max":
        return max(values)
    if direction == "min":
        return min(values)
    if direction == "abs":
        return max(values, key=abs)
    raise ValueError(f"unknown direction {direction!r}")


def stats(values, direction):
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ValueError("a spread needs two values or more")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not a number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return Stats(len(values), mean, sigma, min(values), max(values), worst_of(values, direction))


def extremes(samples):
    """The most positive and the most negative of {seed: value}, None where no value has that sign."""
    positive = [Extreme(seed, value) for seed, value in samples.items() if value > 0]
    negative = [Extreme(seed, value) for seed, value in samples.items() if value < 0]
    return (max(positive, key=lambda item: item.value, default=None),
            min(negative, key=lambda item: item.value, default=None))


def crossings(points, level):
    """Every x at which y passes level in a sweep of (x, y), and whether it rises there.

    Linear between neighbouring points, in order of x. A point exactly at
    level counts once, on the segment that reaches it.
    """
    points = sorted((float(x), float(y)) for x, y in points)
    if len(points) < 2:
        raise ValueError("a crossing needs two points or more")
    if len({x for x, _ in points}) != len(points):
        raise ValueError("two points share one x")
    if not all(math.isfinite(value) for point in points for value in point):
        raise ValueError("a point is not a number")
    found = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 < level <= y1 or y0 > level >= y1:
            found.append((x0 + (level - y0) * (x1 - x0) / (y1 - y0), y1 > y0))
    return found


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------
class Job(NamedTuple):
    name: str
    command: list
    log: Path
    cwd: Path | None = None
    env: dict | None = None


def run_jobs(jobs, parallel, cwd):
    """Run each job's command, at most parallel at a time; seconds and exit code by name."""
    pending = list(jobs)
    running = {}
    done = {}
    while pending or running:
        while pending and len(running) < parallel:
            job = pending.pop(0)
            job.log.parent.mkdir(parents=True, exist_ok=True)
            handle = job.log.open("w")
            print(" ".join(job.command), flush=True)
            process = subprocess.Popen(job.command, cwd=job.cwd or cwd, env=job.env,
                                       stdout=handle, stderr=subprocess.STDOUT)
            running[job.name] = (process, handle, time.monotonic())
        time.sleep(1)
        for name, (process, handle, start) in list(running.items()):
            if process.poll() is not None:
                handle.close()
                done[name] = (time.monotonic() - start, process.returncode)
                del running[name]
    return done
