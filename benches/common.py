# ---------------------------------------------------------------------------
# common.py           Wake, settle and settled-point runs for benches
# ---------------------------------------------------------------------------
"""Shared steps of the command benches.

Stage one runs the whole top level (sequencer included) from a supply ramp
through wake, stops the clock, holds the signal off and settles with coarse
steps. Stage two rebuilds the channel alone, with its controls at their RUN
levels, takes the end of that settle as .nodeset and runs .op, .ac or .noise
there. The analog devices are instantiated in the same order in both stages,
so a mismatch sample draws the same values twice; the match is printed.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import numpy as np  # noqa: E402

# ---------------------------------------------------------------------------
# Timeline, seconds
# ---------------------------------------------------------------------------
T_RAMP     = 10e-6      # supply ramp from 0 V
T_RESET    = 15e-6      # rst_n released
T_ENABLE   = 30e-6      # en rises
CLOCK      = 1e-6       # 1 MHz
CLOCKS     = 180        # clock stops after RUN (release near 112 us)
T_SETTLE   = 0.6        # settle with clock stopped and signal off
STEP       = 1e-3       # its largest time step
DRIFT_SPAN = 20e-3      # drift window at the end of the settle
T_LONG     = 3000.0     # settle when that one is not yet the DC point
# With 0.5 s steps the long settle at tt, no leakage, stopped at release with
# a timestep failure on the pseudo-resistor's bypass driver; 0.4 s runs through.
STEP_LONG  = 0.4
SPAN_LONG  = 100.0
DRIFT_MAX  = 2e-3       # volts
T_QUIET    = T_ENABLE + CLOCKS * CLOCK
T_RUN      = T_ENABLE + 100e-6   # RUN is due 2 + 32 + 48 cycles after en
OP_MATCH_MAX = 5.0              # mV between the settle and the .op built on it
# A second try at the .op built on a settle's nodesets, for a deck whose .op
# lands away from the settle. Nodes that the idle followers of in_switch leave
# to femtoamperes in RUN can keep Newton from converging, and gmin and source
# stepping then land the channel latched. With the series-capacitor sensor the
# pins are such nodes too, and the .op at slow_cold converges after about
# 18,000 Newton steps, so the second try gives it OP_NEWTON_STEPS. With the
# resistive fixture the sensor holds the pins, and a shunt of OP_SHUNT_OHM on
# every node gives those nodes a DC path (in some slow_cold mismatch samples
# Newton fails even with OP_NEWTON_STEPS); a shunt would move the series
# sensor's pins, so it is not used there. The first try keeps the
# configuration's itl1, since a Newton that fails spends every step first.
OP_NEWTON_STEPS = 50000
OP_SHUNT_OHM = 1e15

FREQ       = 25e3
VCM_IN     = 0.9        # sensor drive common mode

# sensor models of benches/fixture.spice
SENSORS    = {"resistive": "sensor", "series": "sensor_series"}
SENSOR     = SENSORS["resistive"]

# channel nets handed from stage one to stage two
CHANNEL_NETS = ["sump", "sumn", "vsp", "vsn", "outp", "outn", "vocm", "vsum_ref",
                "cmc", "vbp", "vbpc", "vbnc", "vbn", "ibstab_p", "ibstab_n",
                "ibcm", "ibcmfb"]
SETTLE_NETS  = ["sump", "sumn", "vsp", "vsn"]
PIN_NETS     = ["inp", "inn"]
# in_switch's inner nets, handed to stage two as starting guesses only: in
# RUN the idle followers leave some of them held by femtoamperes when cold,
# where Newton from the channel nets alone can fall into a latched state
INNER_NETS   = ["cinp", "cinn", "xin.mid", "xin.nen", "xin.ntail", "xin.fn", "xin.qen",
                "xin.qtail", "xin.fp", "xin.vpu", "xin.ptail", "xin.pa", "xin.up"]
PINS         = {"outp", "outn"}


def net_in(instance, net):
    """A channel net as seen from the deck: pins keep their own name."""
    return net if net in PINS else f"{instance}.{net}"


class Corner:
    """What signoff hands a command bench for one corner or sample."""

    def __init__(self):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
                   if not os.environ.get(key)]
        if missing:
            raise SystemExit(f"bench: not run by signoff, missing {' '.join(missing)}")
        self.header  = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder  = Path(os.environ["SIGNOFF_DIR"])
        self.vdd     = float(os.environ["SIGNOFF_VDD"])
        self.temp    = float(os.environ["SIGNOFF_TEMP"])
        self.name    = os.environ["SIGNOFF_CORNER"]
        self.seed    = os.environ.get("SIGNOFF_SEED", "")
        self.ileakp  = leakage("SIGNOFF_ILEAKP")
        self.ileakn  = leakage("SIGNOFF_ILEAKN")

    def header_at(self, temp):
        """The corner's header with another temperature, for drift runs."""
        text = self.header.read_text()
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        if count != 1:
            raise SystemExit("bench: the header has no single .temp line")
        path = self.folder / f"header_{temp:g}.spice"
        path.write_text(text)
        return path


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def leakage(key, default=20e-12):
    """Summing-node leakage in amperes, positive into the node."""
    text = os.environ.get(key, "").strip().lower()
    if not text:
        return default
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnu]?)a?", text)
    if not match:
        raise SystemExit(f"bench: {key}={text!r} is not a current")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def project_file(name):
    """A SPICE file of the project with $ROOT filled in."""
    return (ROOT / name).read_text().replace("$ROOT", str(ROOT))


def includes(corner, header=None, channel=None):
    return "\n".join([
        f".include {header or corner.header}",
        f".include {corner.netlist}",
        channel or project_file("spice/channel.spice"),
        project_file("spice/top.spice"),
        project_file("benches/fixture.spice"),
    ])


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------
FATAL = re.compile(r"(?im)^(error|.*\berror:|.*timestep too small|.*singular matrix"
                   r"|.*simulation\(s\) aborted|.*could not find a valid modelname|.*unable to open)")


def ngspice(corner, name, deck):
    """Run one deck in the corner's folder; raise on any failure."""
    folder = corner.folder
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       "set ngbehavior=hsa\nset numdgt=10\nset wr_singlescale\n"
                                       "set wr_vecnames\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = FATAL.search(log)
    if result.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit {result.returncode}"
        raise SystemExit(f"bench: ngspice failed in {name}: {reason} (see {folder / name}.log)")
    return log


def printed(log, names):
    """Values a deck's control block echoed as 'NAME = VALUE'."""
    values = {}
    for name in names:
        match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
        if not match:
            raise SystemExit(f"bench: ngspice printed no {name}")
        values[name] = float(match.group(1))
    return values


def values_at(table, time):
    """The channel nets of a stage-one record at one time."""
    return {net: float(np.interp(time, table["time"], table[f"v({net_in('xdut.xchan', net)})"]))
            for net in CHANNEL_NETS}


def pin_levels(table):
    """Pins at the end of a settle record; prints their level and drift.

    Returns the .nodeset line that hands them to stage two, where a
    capacitive sensor leaves their DC to the channel alone.
    """
    missing = [key for key in ["time"] + [f"v({net})" for net in PIN_NETS] if key not in table]
    if missing:
        raise SystemExit(f"bench: the settle record has no {' '.join(missing)}")
    time = table["time"]
    pins = {net: table[f"v({net})"] for net in PIN_NETS}
    try:
        drift = measure.settle_drift(time, pins, record_span(table))
    except ValueError as error:
        raise SystemExit(f"bench: pin drift: {error}")
    ends = {net: float(values[-1]) for net, values in pins.items()}
    figure("pin_cm_v", (ends["inp"] + ends["inn"]) / 2)
    figure("pin_diff_mv", (ends["inp"] - ends["inn"]) * 1e3)
    figure("pin_drift_mv", drift.change * 1e3)
    return pin_nodeset(table, time[-1])


def record_span(table):
    """Drift window of a settle record: SPAN_LONG for the long settle, DRIFT_SPAN otherwise."""
    return SPAN_LONG if table["time"][-1] > T_QUIET + T_SETTLE + SPAN_LONG else DRIFT_SPAN


def clock_cycles(clock):
    """Host clock cycles at a clock period: a faster clock still runs to T_QUIET."""
    return max(CLOCKS, round(CLOCKS * CLOCK / clock))


def choose_sensor(argv=None):
    """Sets the sensor model from --sensor (resistive or series) and returns its name."""
    global SENSOR
    parser = argparse.ArgumentParser()
    parser.add_argument("--sensor", choices=sorted(SENSORS), default="resistive")
    name = parser.parse_args(argv).sensor
    SENSOR = SENSORS[name]
    return name


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------
def tone_pwl(windows, amplitude, freq=FREQ, step=100e-9):
    """PWL points of a sine on in each (start, periods[, phase in degrees]) window.

    The fine points also force the time step where the tone is on.
    """
    points = [(0.0, 0.0)]
    for window in windows:
        start, periods = window[:2]
        phase = math.radians(window[2]) if len(window) > 2 else 0.0
        count = int(round(periods / freq / step))
        if start - step > points[-1][0]:
            points.append((start - step, 0.0))
        elif start <= points[-1][0]:
            points.pop()
        for index in range(count + 1):
            time = start + index * step
            points.append((time, amplitude * math.sin(2 * math.pi * freq * (time - start) + phase)))
        points.append((start + count * step + step, 0.0))
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def fixture(corner, *, amplitude=0.0, windows=(), freq=FREQ, ileakp=None,
            ileakn=None, start_high=False, clock=CLOCK):
    """Supply, clocks, sensor, sampler and leakage around the top level."""
    vdd = corner.vdd
    ileakp = corner.ileakp if ileakp is None else ileakp
    ileakn = corner.ileakn if ileakn is None else ileakn
    clocks = clock_cycles(clock)
    lines = [
        f"vsup vdd 0 pwl(0 0 {T_RAMP:g} {vdd:g})",
        "xdut vdd 0 inp inn outp outn en clk rst_n ready petacap",
        f"xhost clk rst_n en 0 host clocks={clocks} t_reset={T_RESET:g} t_enable={T_ENABLE:g} "
        f"period={clock:g}",
        "crdy ready 0 50f",
        f"vcm drive_cm 0 {VCM_IN:g}",
    ]
    if windows:
        lines += [f"vdrivep drivep drive_cm pwl({tone_pwl(windows, amplitude / 2, freq)})",
                  f"vdriven driven drive_cm pwl({tone_pwl(windows, -amplitude / 2, freq)})"]
    else:
        lines += ["vdrivep drivep drive_cm 0", "vdriven driven drive_cm 0"]
    lines += [
        f"xsensor drivep driven inp inn 0 {SENSOR}",
        "xloadp outp 0 sampler",
        "xloadn outn 0 sampler",
        f"ileakp 0 xdut.xchan.sump dc {ileakp:g}",
        f"ileakn 0 xdut.xchan.sumn dc {ileakn:g}",
    ]
    if start_high:
        # summing and shunt nodes charged to vdd, as after a long power-down
        lines.append(".ic " + " ".join(f"v(xdut.xchan.{net})={vdd:g}" for net in SETTLE_NETS))
    return "\n".join(lines)


def stage_one(corner, name, *, stop, extra_saves=(), amplitude=0.0, windows=(),
              freq=FREQ, ileakp=None, ileakn=None, start_high=False, header=None,
              max_step=STEP, clock=CLOCK):
    """Wake and settle; returns the log and the saved waveforms."""
    nets = [net_in("xdut.xchan", net) for net in CHANNEL_NETS + INNER_NETS]
    saves = ["v(inp)", "v(inn)", "v(ready)", "i(vsup)"] + [f"v({net})" for net in nets] + \
            list(extra_saves)
    uic = " uic" if start_high else ""
    deck = f"""* {name}: wake and settle at {corner.name}
{includes(corner, header)}
{fixture(corner, amplitude=amplitude, windows=windows, freq=freq, ileakp=ileakp,
         ileakn=ileakn, start_high=start_high, clock=clock)}
.control
save {' '.join(saves)}
tran 1u {stop:g} 0 {max_step:g}{uic}
wrdata {name}.txt {' '.join(saves)}
.endc
.end
"""
    log = ngspice(corner, name, deck)
    table = measure.read_table(corner.folder / f"{name}.txt")
    if table["time"][-1] < stop * 0.999:
        raise SystemExit(f"bench: {name} ended at {table['time'][-1]:g} s, before {stop:g} s")
    check_woke(corner.vdd, table, name, clock)
    return log, table


def check_woke(vdd, table, name, clock=CLOCK):
    """The sequencer must have reached RUN, or nothing after it is the channel's."""
    time = table["time"]
    due = T_ENABLE + (T_RUN - T_ENABLE) * clock / CLOCK
    if time[-1] < due:
        raise SystemExit(f"bench: {name} ends before the sequencer can reach RUN")
    ready = float(np.interp(due, time, table["v(ready)"]))
    if ready < vdd / 2:
        raise SystemExit(f"bench: {name}: ready is {ready:.3g} V at {due * 1e6:g} us, "
                         "so the sequencer never reached RUN")


def settle_drift(table, stop, span=DRIFT_SPAN, strict=True):
    """Largest change of a summing node, shunt node or input pin over the last span seconds.

    Nothing may be measured from a point that still moves, so a drift above
    DRIFT_MAX stops the bench unless strict is off.
    """
    nodes = {net: table[f"v(xdut.xchan.{net})"] for net in SETTLE_NETS}
    nodes.update({net: table[f"v({net})"] for net in PIN_NETS})
    time = table["time"]
    if time[-1] < stop * 0.999:
        raise SystemExit(f"bench: transient ended at {time[-1]:g} s, before {stop:g} s")
    drift = measure.settle_drift(time, nodes, span)
    if strict and drift.change > DRIFT_MAX:
        raise SystemExit(f"bench: {drift.node} still moves {drift.change * 1e3:.3g} mV in the "
                         f"last {span * 1e3:g} ms of the settle")
    return drift


BALANCED = """vdrivep drivep drive_cm dc 0 ac 0.5
vdriven drive_cm driven dc 0 ac 0.5"""
# one source for .noise, which refers the output to a single input
SINGLE = """vdm drivep driven dc 0 ac 1
vdriven driven drive_cm dc 0"""
TAIL_NODE = "xchan.xota.tail"


def stage_two(corner, name, finals, analyses, *, sampler=True, ileakp=None,
              ileakn=None, header=None, extra="", drive=BALANCED, bypass=False,
              channel=None, check_op=True):
    """The channel at its RUN controls, or at BYPASS's, from the settled point."""
    vdd = corner.vdd
    ileakp = corner.ileakp if ileakp is None else ileakp
    ileakn = corner.ileakn if ileakn is None else ileakn
    nodesets = " ".join(f"v({net_in('xchan', net)})={value:.6g}" for net, value in finals.items())
    loads = "xloadp outp 0 sampler\nxloadn outn 0 sampler" if sampler else \
            "* sampler switch open"

    def deck(options):
        return f"""* {name}: settled point at {corner.name}
{includes(corner, header, channel)}
{options}
vsup vdd 0 {vdd:g}
xchan vdd 0 inp inn outp outn bias_en precharge bypass channel
vbias_en bias_en 0 {vdd:g}
vprecharge precharge 0 0
vbypass bypass 0 {vdd if bypass else 0:g}
vcm drive_cm 0 {VCM_IN:g}
{drive}
xsensor drivep driven inp inn 0 {SENSOR}
{loads}
ileakp 0 xchan.sump dc {ileakp:g}
ileakn 0 xchan.sumn dc {ileakn:g}
{extra}
.nodeset {nodesets}
.control
{analyses}
.endc
.end
"""
    log = ngspice(corner, name, deck("* the configuration's options"))
    if "op_match_mv" in log and printed(log, ["op_match_mv"])["op_match_mv"] > OP_MATCH_MAX:
        suffix, options = second_try()
        log = ngspice(corner, f"{name}_{suffix}", deck(options))
    if check_op and "op_match_mv" in log:
        match = printed(log, ["op_match_mv"])["op_match_mv"]
        if match > OP_MATCH_MAX:
            raise SystemExit(f"bench: {name}: .op lands {match:.3g} mV from the settle, "
                             "so it is not the settled point")
    return log


def second_try():
    """Deck suffix and .options line of the second try at a .op built on a settle."""
    if SENSOR == SENSORS["series"]:
        return "newton", f".options itl1={OP_NEWTON_STEPS}"
    return "shunt", f".options rshunt={OP_SHUNT_OHM:g}"


def tone_lines(label, freq, source=("inp", "inn")):
    """Control lines printing gain_LABEL and phase_LABEL of the response at one tone,
    from the pins or from another pair of nets such as the sensor's drive."""
    response = f"(v(outp) - v(outn)) / (v({source[0]}) - v({source[1]}))"
    return [f"ac lin 1 {freq:g} {freq:g}",
            f"let gain_{label} = mag({response})",
            f"let phase_{label} = cph({response}) * 180 / pi",
            f'echo "gain_{label} = $&gain_{label}"',
            f'echo "phase_{label} = $&phase_{label}"']


def op_check(finals):
    """Control lines printing how far .op lands from the settle."""
    lines = ["op", "let worst = 0"]
    for net, value in finals.items():
        lines.append(f"let delta = abs(v({net_in('xchan', net)}) - {value:.6g})")
        lines.append("if delta > worst\n  let worst = delta\nend")
    lines.append("let worst_mv = worst * 1000")
    lines.append('echo "op_match_mv = $&worst_mv"')
    return "\n".join(lines)


def settled_finals(corner, name="settle", **kwargs):
    """Stage one with the signal off; returns the finals, drift, its node and the record.

    The gigaohm shunt nodes can still be far from their DC point when the
    0.6 s settle has stopped moving by any measure that fits inside it: with
    no leakage when cold they walk at a few fA for minutes. So the .op built
    on the settle is checked too, and where it lands more than OP_MATCH_MAX
    away the settle is run again for T_LONG with coarse steps, to the DC
    point. The settle's length and the stabilizer's DC settling time from
    enable are printed.
    """
    label = name.removeprefix("settle")
    same = {key: kwargs[key] for key in ("ileakp", "ileakn", "header") if key in kwargs}
    for length, step in ((T_SETTLE, STEP), (T_LONG, STEP_LONG)):
        stop = T_QUIET + length
        last = length == T_LONG
        _, table = stage_one(corner, f"{name}_long" if last else name, stop=stop,
                             max_step=step, **kwargs)
        drift = settle_drift(table, stop, record_span(table), strict=last)
        finals = values_at(table, stop)
        if drift.change > DRIFT_MAX:
            continue
        match = op_match(corner, f"{name}_op" if not last else f"{name}_long_op", finals,
                         extra=pin_nodeset(table, stop), **same)
        if match <= OP_MATCH_MAX:
            break
        if last:
            raise SystemExit(f"bench: .op lands {match:.3g} mV from the end of a "
                             f"{T_LONG:g} s settle")
    figure(f"settle{label}_length_s", length)
    figure(f"dc_settle{label}_ms", dc_settling(table) * 1e3)
    return finals, drift.change, drift.node, table


def pin_nodeset(table, time):
    """The pins and in_switch's inner nets at one time of a settle record, as .nodeset lines."""
    def at(key):
        return float(np.interp(time, table["time"], table[key]))
    pins = " ".join(f"v({net})={at(f'v({net})'):.6g}" for net in PIN_NETS)
    inner = " ".join(f"v(xchan.{net})={at(f'v(xdut.xchan.{net})'):.6g}" for net in INNER_NETS
                     if f"v(xdut.xchan.{net})" in table)
    return f".nodeset {pins}" + (f"\n.nodeset {inner}" if inner else "")


def op_match(corner, name, finals, **kwargs):
    """mV between the settle's end and the .op built on it, in RUN with the sampler."""
    log = stage_two(corner, name, finals, op_check(finals), check_op=False, **kwargs)
    return printed(log, ["op_match_mv"])["op_match_mv"]


def dc_settling(table):
    """Seconds from enable until the summing and shunt nodes stay within DRIFT_MAX of their end."""
    nodes = {net: table[f"v(xdut.xchan.{net})"] for net in SETTLE_NETS}
    try:
        return measure.dc_settling_time(table["time"], nodes, T_ENABLE, DRIFT_MAX,
                                        DRIFT_SPAN).value
    except ValueError as error:
        raise SystemExit(f"bench: DC settling: {error}")


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise SystemExit(f"bench: {name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)
