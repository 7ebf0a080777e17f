#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py            Channel model fitted from block runs, against transistors
# ---------------------------------------------------------------------------
import dataclasses
import math
import re
import subprocess
from pathlib import Path

import numpy as np

import channel
import common
from common import FREQ, ROOT, T_ENABLE, measure
import runs  # noqa: E402  (in tools/, which common puts on the path)

MODEL_SOURCES  = [ROOT / "rtl" / "seq.sv", ROOT / "rtl" / "model.sv", ROOT / "benches" / "model_tb.sv"]
MIM            = "sky130_fd_pr__cap_mim_m3_1"
LOW_FREQ       = 8e3
CP_FREQ        = 1e6          # above the OTA's pole, where its input is a capacitance
GM_FREQ        = 1.0
LEAK_STEP      = 1e-12
WAKE_STEP_NS   = 10.0
FAST_CLOCK     = 0.25e-6      # 4 MHz, where BIAS and BYPASS near the analog settling
WAKE_LIMIT     = 200e-6
RELEASE_CYCLES = 2 + 32 + 48  # synchronizer, BIAS, BYPASS
HIGHPASS_GRID  = (8.0, 400.0, 30)    # hertz, hertz, points a decade
NO_AGREEMENT   = 100.0        # percent, when only one of the two wakes in time

# wake block run: the channel on its control pins, seconds from the start
T_BIAS_EN      = 1e-6
T_PRECHARGE    = 41e-6
T_KICK         = 51e-6
KICK_LENGTH    = 1e-6
KICK_CURRENT   = 8e-9         # into one shunt node and out of the other, about 40 mV out
T_RELEASE      = 131e-6
T_WAKE_STOP    = 181e-6       # a period after the release read
BIAS_BAND      = 0.01
BIAS_HOLD      = 10e-6
BYPASS_READ    = 0.5e-6       # after precharge falls
RELEASE_READ   = (0.1e-6, 5e-6)   # before and after bypass falls
# about 1.2 Vpp out through the series-capacitor sensor, whose drive-to-output
# gain is 2.1 to 2.35; release at 131 us falls near the tone's peak
SERIES_AMPLITUDE = 0.27
BIAS_NETS      = ["vbp", "vbpc", "vbnc", "vbn", "vocm", "vsum_ref"]

# each array of cap_array by side: the plate driven and the plate read
ARRAYS = {
    "cin": (("cinp", "sump"), ("cinn", "sumn")),
    "cf":  (("outp", "sump"), ("outn", "sumn")),
    "cd":  (("vsp", "sump"), ("vsn", "sumn")),
    "cs":  (("vsp", "vss"), ("vsn", "vss")),
}
CAP_PORTS = ["sump", "sumn", "cinp", "cinn", "outp", "outn", "vsp", "vsn", "vss"]
# nets of the OTA block run: the Cin plates become the drive, the shunt nodes ground
OTA_NETS = {"cinp": "drivep", "cinn": "driven", "vsp": "0", "vsn": "0", "vss": "0"}
WIRED    = {"sump", "sumn", "outp", "outn"}
BIAS     = """vsup vdd 0 {vdd}
ven bias_en 0 {vdd}
xbias vdd 0 bias_en vbp vbpc vbnc vbn vocm vsum_ref ibstab_p ibstab_n ibcm ibcmfb 0 bias_gen
.nodeset v(xbias.ng)=0.6 v(xbias.vpg)=0.8"""
# the nA outputs of bias_gen that a block run leaves without its own cell
BIAS_LOADS = {
    "ibstab_p": "xlstab_p ibstab_p ibstab_p vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 "
                "ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "ibstab_n": "xlstab_n ibstab_n ibstab_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 "
                "ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "ibcm":     "xlcm ibcm ibcm vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 "
                "ad=0.29 as=0.29 pd=2.58 ps=2.58",
}


class BenchError(SystemExit):
    def __init__(self, text):
        super().__init__(f"model: {text}")


# ---------------------------------------------------------------------------
# Capacitors of the channel netlist
# ---------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Capacitor:
    name: str
    net: str
    value: float                    # farads, to vss

    def line(self, nets):
        return f"{self.name} {nets.get(self.net, self.net)} {nets.get('vss', 'vss')} {self.value:.6g}"


def subckt_lines(text, name):
    """Lines of one .subckt, continuations joined, comments dropped."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside = True
        elif fields[0].lower() == ".ends" and inside:
            return lines
        elif inside and line.lstrip().startswith("+"):
            if not lines:
                raise BenchError(f"continuation with no line before it in {name}")
            lines[-1] += " " + line.lstrip()[1:]
        elif inside:
            lines.append(line.strip())
    raise BenchError(f"no complete .subckt {name}")


def channel_loads(text):
    """Plain capacitors of the channel subcircuit by the net each loads to vss.
    The MIM units are all in cap_array, so one in the channel is refused."""
    loads = {}
    for line in subckt_lines(text, "channel"):
        fields = line.split()
        if fields[0][0].lower() == "x" and MIM in fields:
            raise BenchError(f"{fields[0]}: a MIM unit in the channel, where cap_array holds them all")
        if fields[0][0].lower() != "c":
            continue
        if len(fields) != 4:
            raise BenchError(f"{fields[0]}: a capacitor takes two nets and a value")
        try:
            value = runs.spice_number(fields[3])
        except ValueError:
            raise BenchError(f"{fields[0]}: unreadable value {fields[3]!r}") from None
        grounded = [net for net in fields[1:3] if net != "vss"]
        if len(grounded) != 1:
            raise BenchError(f"{fields[0]}: a plain capacitor must load one net to vss")
        loads.setdefault(grounded[0], []).append(Capacitor(fields[0], grounded[0], value))
    return loads


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------
def block_deck(corner, title, body, control, options=""):
    return f"""* {title} at {corner.name}
.include {corner.header}
.include {corner.netlist}
{common.project_file("benches/fixture.spice")}
{options}
{body}
.control
{control}
.endc
.end
"""


def numbers(log, names, positive=()):
    values = common.printed(log, names)
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"block run printed {name} = {value}")
        if name in positive and value <= 0:
            raise BenchError(f"block run printed {name} = {value:g}, which must be positive")
    return values


def table_of(corner, name, vectors):
    try:
        return measure.read_table(corner.folder / name, vectors)
    except ValueError as error:
        raise BenchError(str(error)) from None


def array_capacitances(corner):
    """Each array of cap_array by side, as the netlist gives it (schematic or
    extracted): the current into the read plate at 1 MHz with the driven
    plate at 1 V and every other port at ground."""
    body = [f"v_{port} a_{port} 0 dc 0 ac 0" for port in CAP_PORTS]
    body.append(f"xcaps {' '.join('a_' + port for port in CAP_PORTS)} cap_array")
    control = []
    drives = sorted({drive for sides in ARRAYS.values() for drive, _ in sides})
    for drive in drives:
        control += [f"alter @v_{drive}[acmag] = 1", "ac lin 1 1meg 1meg"]
        for name, sides in ARRAYS.items():
            for side, (driven, read) in enumerate(sides):
                if driven == drive:
                    label = f"{name}_{'pn'[side]}"
                    control += [f"let {label} = imag(i(v_{read})) / (2 * pi * 1e6) * 1e15",
                                f'echo "{label}_ff = $&{label}"']
        control.append(f"alter @v_{drive}[acmag] = 0")
    log = common.ngspice(corner, "model_arrays", block_deck(corner, "model_arrays: cap_array",
                                                             "\n".join(body), "\n".join(control)))
    names = [f"{name}_{side}_ff" for name in ARRAYS for side in "pn"]
    values = numbers(log, names, positive=names)
    return {name: [values[f"{name}_p_ff"] * 1e-15, values[f"{name}_n_ff"] * 1e-15] for name in ARRAYS}


def pseudo_resistors(corner):
    """Rd from a 1 pA step of the leakage around its own value, with the
    summing node held at vsum_ref and the shunt node current-driven, and the
    summing pin's capacitance at 25 kHz.

    Rd is the slope against the shunt node, which is the side that moves in
    the channel. gmin is cut to 1 fS because the default 1 pS on the shunt
    node's four junctions carries a few percent of 20 pA.
    """
    body = [BIAS, BIAS_LOADS["ibstab_p"], BIAS_LOADS["ibstab_n"], BIAS_LOADS["ibcm"],
            "vbypass bypass 0 0", "vprecharge precharge 0 0"]
    control = ["op"]
    for side, leak in (("p", corner.ileakp), ("n", corner.ileakn)):
        body += [f"vsum_{side} sum_{side} vsum_ref dc 0 ac 1",
                 f"xres_{side} sum_{side} vs_{side} vsum_ref bypass precharge vdd 0 pseudo_res",
                 f"ileak_{side} vs_{side} 0 dc {leak:g}",
                 f"chold_{side} vs_{side} 0 50p"]
        control += [f"let drop_{side} = v(sum_{side}) - v(vs_{side})",
                    f'echo "drop_{side}_v = $&drop_{side}"']
    for side, leak in (("p", corner.ileakp), ("n", corner.ileakn)):
        control += [f"alter ileak_{side} dc = {leak + LEAK_STEP:g}", "op",
                    f"let high_{side} = v(sum_{side}) - v(vs_{side})",
                    f"alter ileak_{side} dc = {leak - LEAK_STEP:g}", "op",
                    f"let low_{side} = v(sum_{side}) - v(vs_{side})",
                    f"alter ileak_{side} dc = {leak:g}"]
    plots = {"p": ("op2", "op3"), "n": ("op4", "op5")}
    for side, (high, low) in plots.items():
        control += [f"let rd_{side} = ({high}.high_{side} - {low}.low_{side}) / "
                    f"{2 * LEAK_STEP:g} / 1e9",
                    f'echo "rd_{side}_gohm = $&rd_{side}"']
    control.append(f"ac lin 1 {FREQ:g} {FREQ:g}")
    for side in "pn":
        control += [f"let c_{side} = -imag(i(vsum_{side})) / (2 * pi * {FREQ:g}) * 1e15",
                    f'echo "c_pseudo_res_{side}_ff = $&c_{side}"']
    log = common.ngspice(corner, "model_pseudo_res",
                         block_deck(corner, "model_pseudo_res: pseudo-resistors", "\n".join(body),
                                    "\n".join(control), ".option gmin=1e-15"))
    names = ["drop_p_v", "drop_n_v", "rd_p_gohm", "rd_n_gohm", "c_pseudo_res_p_ff",
             "c_pseudo_res_n_ff"]
    return numbers(log, names, positive=["rd_p_gohm", "rd_n_gohm", "c_pseudo_res_p_ff",
                                         "c_pseudo_res_n_ff"])


def stabilizers(corner, drops):
    """Both stab_ota in RUN, outputs held at the shunt nodes' level, inputs at
    vocm; stab_cm on summing nodes at vsum_ref gives cmc and its own gate load."""
    body = [BIAS, "vboost boost 0 0",
            "voutp outp vocm dc 0 ac 0.5",
            "voutn vocm outn dc 0 ac 0.5",
            "xstab_p vdd 0 outp outn vsp cmc ibstab_p boost stab_ota",
            "xstab_n vdd 0 outn outp vsn cmc ibstab_n boost stab_ota",
            "erefp refp 0 vsum_ref 0 1",
            "erefn refn 0 vsum_ref 0 1",
            f"vholdp vsp refp dc {-drops['p']:.6g}",
            f"vholdn vsn refn dc {-drops['n']:.6g}",
            "vsump sump vsum_ref dc 0",
            "vsumn vsum_ref sumn dc 0",
            "xcm vdd 0 sump sumn vsum_ref cmc ibcm stab_cm"]
    control = ["op"]
    for label, hertz in (("", GM_FREQ), ("_8k", LOW_FREQ)):
        control += [f"ac lin 1 {hertz:g} {hertz:g}",
                    "let gm_p = real(i(vholdp)) * 1e9",
                    "let gm_n = -real(i(vholdn)) * 1e9",
                    f'echo "gm_stab_p{label}_ns = $&gm_p"',
                    f'echo "gm_stab_n{label}_ns = $&gm_n"']
    control += [
        "alter voutp ac = 0",
        "alter voutn ac = 0",
        "alter vsump ac = 0.5",
        "alter vsumn ac = 0.5",
        f"ac lin 1 {FREQ:g} {FREQ:g}",
        f"let c_cm = -imag(i(vsump)) / 0.5 / (2 * pi * {FREQ:g}) * 1e15",
        'echo "c_stab_cm_ff = $&c_cm"',
    ]
    log = common.ngspice(corner, "model_stab", block_deck(corner, "model_stab: stabilizers",
                                                          "\n".join(body), "\n".join(control)))
    return numbers(log, ["gm_stab_p_ns", "gm_stab_n_ns", "gm_stab_p_8k_ns", "gm_stab_n_8k_ns",
                         "c_stab_cm_ff"],
                   positive=["gm_stab_p_ns", "gm_stab_n_ns", "c_stab_cm_ff"])


def stabilizer_pole(gm_dc, gm_real, freq):
    """Pole of one lag whose real part at freq is gm_real / gm_dc.

    Re{1 / (1 + j f / fp)} = 1 / (1 + (f / fp)^2), the part of the stab_ota's
    Gm that sets the stabilizer's phase lead at that frequency.
    """
    ratio = gm_real / gm_dc
    if not 0 < ratio < 1:
        raise BenchError(f"the stab_ota's Gm at {freq:g} Hz is {ratio:.4g} of its DC value in "
                         "phase, which no lag gives")
    return freq / math.sqrt(1 / ratio - 1)


def ota_network(corner, loads):
    """The OTA with the channel's cap_array and wire loads, the sampler,
    bias_gen, and each summing node held at vsum_ref through 100 Gohm.
    Writes one .ac point a file at 8 kHz, 25 kHz and CP_FREQ."""
    lines = [load.line(OTA_NETS) for net in sorted(WIRED) for load in loads.get(net, [])]
    body = [BIAS, *BIAS_LOADS.values(),
            "xota vdd 0 sumn sump outp outn vbp vbpc vbnc vbn vocm ibcmfb ota",
            f"xcaps {' '.join(OTA_NETS.get(port, port) for port in CAP_PORTS)} cap_array",
            *lines,
            "xloadp outp 0 sampler",
            "xloadn outn 0 sampler",
            "rholdp sump vsum_ref 100g",
            "rholdn sumn vsum_ref 100g",
            f"vcm drive_cm 0 {common.VCM_IN:g}",
            "vdrivep drivep drive_cm dc 0 ac 0.5",
            "vdriven drive_cm driven dc 0 ac 0.5"]
    vectors = ["v(outp)", "v(outn)", "v(sump)", "v(sumn)", "v(drivep)", "v(driven)"]
    control = ["op",
               'echo "vocm_v = $&v(vocm)"',
               'echo "vsum_ref_v = $&v(vsum_ref)"',
               "let out_cm = (v(outp) + v(outn)) / 2",
               'echo "out_cm_v = $&out_cm"']
    for label, hertz in (("8k", LOW_FREQ), ("25k", FREQ), ("cp", CP_FREQ)):
        (corner.folder / f"model_ota_{label}.txt").unlink(missing_ok=True)
        control += [f"ac lin 1 {hertz:g} {hertz:g}",
                    f"wrdata model_ota_{label}.txt {' '.join(vectors)}"]
    log = common.ngspice(corner, "model_ota", block_deck(corner, "model_ota: OTA in its network",
                                                         "\n".join(body), "\n".join(control)))
    values = numbers(log, ["vocm_v", "vsum_ref_v", "out_cm_v"], positive=["vocm_v", "vsum_ref_v"])
    if abs(values["out_cm_v"] - values["vocm_v"]) > 0.05:
        raise BenchError(f"the OTA's output common mode is {values['out_cm_v']:.3g} V against "
                         f"vocm {values['vocm_v']:.3g} V, so its CMFB is not working")
    tables = {label: table_of(corner, f"model_ota_{label}.txt", vectors)
              for label in ("8k", "25k", "cp")}
    return values, tables


def control_source(name, vdd, edges):
    """A control pin driven through 1 kohm and 50 fF, with 5 ns edges at the given times."""
    level = edges[0]
    points = [f"0 {level * vdd:g}"]
    for time in edges[1:]:
        points += [f"{time:g} {level * vdd:g}", f"{time + 5e-9:g} {(1 - level) * vdd:g}"]
        level = 1 - level
    return [f"v{name} {name}_src 0 pwl({' '.join(points)})",
            f"r{name} {name}_src {name} 1k",
            f"c{name} {name} 0 50f"]


def tone(amplitude):
    """PWL points of the wake block run's tone, from t = 0 to its end."""
    return common.tone_pwl([(0.0, T_WAKE_STOP * FREQ)], amplitude, FREQ)


def wake_block(corner):
    """The channel woken on its own control pins, with the sensor as series
    capacitors and a full-scale 25 kHz tone through the wake: bias_en rises,
    precharge falls, a charge kick is put on the shunt nodes in BYPASS, then
    bypass falls near a peak of the tone. Returns the record."""
    vdd = corner.vdd
    kick_end = T_KICK + KICK_LENGTH
    kick = (f"0 0 {T_KICK:g} 0 {T_KICK + 10e-9:g} {KICK_CURRENT:g} {kick_end:g} "
            f"{KICK_CURRENT:g} {kick_end + 10e-9:g} 0")
    body = [f"vsup vdd 0 {vdd:g}",
            "xchan vdd 0 inp inn outp outn bias_en precharge bypass channel",
            *control_source("bias_en", vdd, [0, T_BIAS_EN]),
            *control_source("precharge", vdd, [1, T_PRECHARGE]),
            *control_source("bypass", vdd, [1, T_RELEASE]),
            f"vcm drive_cm 0 {common.VCM_IN:g}",
            f"vdrivep drivep drive_cm pwl({tone(SERIES_AMPLITUDE / 2)})",
            f"vdriven driven drive_cm pwl({tone(-SERIES_AMPLITUDE / 2)})",
            "xsensor drivep driven inp inn 0 sensor_series",
            "xloadp outp 0 sampler",
            "xloadn outn 0 sampler",
            f"ileakp 0 xchan.sump dc {corner.ileakp:g}",
            f"ileakn 0 xchan.sumn dc {corner.ileakn:g}",
            f"ikick xchan.vsn xchan.vsp pwl({kick})"]
    vectors = ["v(outp)", "v(outn)", "v(bias_en)"] + [f"v(xchan.{net})" for net in BIAS_NETS]
    (corner.folder / "model_wake.txt").unlink(missing_ok=True)
    deck = f"""* model_wake: channel on its control pins at {corner.name}
{common.includes(corner)}
{chr(10).join(body)}
.control
save {' '.join(vectors)}
tran 10n {T_WAKE_STOP:g} 0 100n
wrdata model_wake.txt {' '.join(vectors)}
.endc
.end
"""
    common.ngspice(corner, "model_wake", deck)
    table = table_of(corner, "model_wake.txt", vectors)
    if table["time"][-1] < T_WAKE_STOP * 0.999:
        raise BenchError(f"model_wake ended at {table['time'][-1]:g} s, before {T_WAKE_STOP:g} s")
    return table


def bias_start(time, nodes, start, end, band=BIAS_BAND, hold=BIAS_HOLD):
    """Slowest node's time from start until it stays within band of its value at end."""
    inside = time <= end
    times = {}
    for name, values in nodes.items():
        try:
            times[name] = measure.settling_time(time[inside], values[inside], start, band, hold)
        except ValueError as error:
            raise BenchError(f"bias start of {name}: {error}") from None
    return measure.worst(times, "max")


def decay_time_constant(time, values, start, stop):
    """Time constant of a decay that begins at start and has ended by stop.

    The excursion from the value at stop is read where it falls through 60 %
    and 20 % of its largest size after start, so a first-order decay gives
    exactly its time constant and a small overshoot changes little. The
    record must hold two more time constants after the 20 % point.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 3:
        raise ValueError("the decay needs matching time and value records of 3 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("the decay record holds a value that is not a number")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the decay from {start:g} to {stop:g} s is not inside the record")
    window = (time >= start) & (time <= stop)
    excursion = values[window] - float(np.interp(stop, time, values))
    when = time[window]
    peak = int(np.argmax(np.abs(excursion)))
    size = abs(excursion[peak])
    if size == 0:
        raise ValueError("nothing decays in the window")
    after = np.sign(excursion[peak]) * excursion[peak:]
    moments = when[peak:]
    crossings = []
    for fraction in (0.6, 0.2):
        level = fraction * size
        below = np.flatnonzero(after <= level)
        if len(below) == 0:
            raise ValueError(f"the excursion never falls to {fraction:.0%} of its peak")
        index = below[0]
        share = (after[index - 1] - level) / (after[index - 1] - after[index])
        crossings.append(moments[index - 1] + share * (moments[index] - moments[index - 1]))
    tau = (crossings[1] - crossings[0]) / math.log(3.0)
    if stop - crossings[1] < 2 * tau:
        raise ValueError("the record ends within two time constants of the 20 % point, "
                         "so the decay has not ended")
    return tau


def wake_parameters(table):
    """Bias start, output at BYPASS's start, boosted time constant and release step."""
    time = table["time"]
    vout = table["v(outp)"] - table["v(outn)"]
    nodes = {net: table[f"v(xchan.{net})"] for net in BIAS_NETS}
    start = T_RELEASE + RELEASE_READ[1]
    if time[-1] < start + 1 / FREQ:
        raise BenchError(f"the wake block record ends at {time[-1]:g} s, before a whole "
                         "period after release")
    slowest = bias_start(time, nodes, T_BIAS_EN, T_PRECHARGE)

    def at(when):
        return float(np.interp(when, time, vout))
    try:
        tau = decay_time_constant(time, vout, T_KICK + KICK_LENGTH, T_RELEASE - RELEASE_READ[0])
    except ValueError as error:
        raise BenchError(f"boosted stabilizer: {error}") from None
    if not 0 < tau < (T_RELEASE - T_KICK) / 5:
        raise BenchError(f"the boosted stabilizer's time constant of {tau * 1e6:.3g} us does not "
                         "settle before release")
    before = RELEASE_READ[0]
    # the tone runs on after release, so the step is the offset of a fit
    settled = measure.sine_fit(time, vout, FREQ, start).offset
    return slowest, {"T_BIAS": slowest.value,
                     "V_BYPASS": at(T_PRECHARGE + BYPASS_READ),
                     "TAU_BOOST": tau,
                     "V_RELEASE": settled - at(T_RELEASE - before)}


# ---------------------------------------------------------------------------
# Figures from the block runs
# ---------------------------------------------------------------------------
def single_point(table):
    freq = np.asarray(table["frequency"]).real
    if len(freq) != 1:
        raise BenchError(f"expected one .ac point, got {len(freq)}")
    return float(freq[0]), {name: complex(np.asarray(value)[0]) for name, value in table.items()
                            if name != "frequency"}


def open_loop(table):
    """A0 and GBW of A = -vout / vsum, as A0 / (1 + j f A0 / GBW) at the point.

    1 / A = 1 / A0 + j f / GBW holds at any frequency for one pole, so the
    point fixes both. A feedback sign the wrong way round gives a negative
    A0 or GBW and fails.
    """
    hertz, node = single_point(table)
    vsum = node["v(sump)"] - node["v(sumn)"]
    vout = node["v(outp)"] - node["v(outn)"]
    if vsum == 0 or vout == 0:
        raise BenchError("the summing nodes or the outputs do not move")
    inverse = -vsum / vout
    if inverse.real <= 0 or inverse.imag <= 0:
        raise BenchError(f"A = {1 / inverse:.4g} at {hertz:g} Hz is not an inverting "
                         "amplifier with a lagging pole")
    return 1 / inverse.real, hertz / inverse.imag


def network_response(table):
    """Gain and phase of the block's outputs against an ideal inverting copy of its drive."""
    _, node = single_point(table)
    drive = node["v(drivep)"] - node["v(driven)"]
    if drive == 0:
        raise BenchError("the block run has no drive")
    ratio = (node["v(outp)"] - node["v(outn)"]) / drive
    return measure.GainPhase(abs(ratio), common.wrap(math.degrees(np.angle(-ratio))))


def summing_capacitance(table, cin, cf, cd):
    """Cp of each summing node from its charge balance, Cd's far plate grounded.

    Cin (drive - sum) + Cf (out - sum) - Cd sum - Cp sum = 0, so Cp is the
    real part of what the three known arrays carry, per volt of the node.
    """
    _, node = single_point(table)
    found = []
    for side, (summing, drive, out) in enumerate((("v(sump)", "v(drivep)", "v(outp)"),
                                                 ("v(sumn)", "v(driven)", "v(outn)"))):
        vsum = node[summing]
        if vsum == 0:
            raise BenchError("a summing node does not move")
        charge = cin[side] * (node[drive] - vsum) + cf[side] * (node[out] - vsum) - cd[side] * vsum
        found.append((charge / vsum).real)
    return found


def harmonic_mean(values):
    return len(values) / sum(1 / value for value in values)


@dataclasses.dataclass
class Parameters:
    CIN: float
    CF: float
    CD: float
    CP: float
    CS: float
    A0: float
    GBW: float
    GM_STAB: float
    F_STAB: float
    RD: float
    VOCM: float
    T_BIAS: float = 0.0
    V_BYPASS: float = 0.0
    TAU_BOOST: float = 1e-6
    V_RELEASE: float = 0.0

    # printed figure and its scale
    FIGURES = {
        "CIN":     ("model_cin_pf",     1e12),
        "CF":      ("model_cf_pf",      1e12),
        "CD":      ("model_cd_pf",      1e12),
        "CP":      ("model_cp_pf",      1e12),
        "CS":      ("model_cs_pf",      1e12),
        "A0":      ("model_a0",         1.0),
        "GBW":     ("model_gbw_mhz",    1e-6),
        "GM_STAB": ("model_gm_stab_ns", 1e9),
        "F_STAB":  ("model_f_stab_khz", 1e-3),
        "RD":      ("model_rd_gohm",    1e-9),
        "VOCM":    ("model_vocm_v",     1.0),
        "T_BIAS":    ("model_t_bias_us",    1e6),
        "V_BYPASS":  ("model_v_bypass_mv",  1e3),
        "TAU_BOOST": ("model_tau_boost_us", 1e6),
        "V_RELEASE": ("model_v_release_mv", 1e3),
    }

    def figures(self):
        return {name: getattr(self, field) * scale for field, (name, scale) in self.FIGURES.items()}

    @classmethod
    def from_figures(cls, figures):
        missing = [name for name, _ in cls.FIGURES.values() if name not in figures]
        if missing:
            raise ValueError(f"no {', '.join(missing)} among the figures")
        return cls(**{field: figures[name] / scale for field, (name, scale) in cls.FIGURES.items()})


def fit(corner, report=common.figure):
    """Model parameters from the block runs at the corner; report takes each
    block figure as it is read."""
    loads = channel_loads(common.project_file("spice/channel.spice"))
    side = array_capacitances(corner)
    wire = {net: sum(load.value for load in loads.get(net, [])) for net in ("vsp", "vsn")}
    side["cs"] = [side["cs"][0] + wire["vsp"], side["cs"][1] + wire["vsn"]]
    for name, values in side.items():
        for index, value in enumerate(values):
            report(f"{name}_{'pn'[index]}_pf", value * 1e12)

    resistors = pseudo_resistors(corner)
    drops = {"p": resistors["drop_p_v"], "n": resistors["drop_n_v"]}
    for name, value in resistors.items():
        report(name, value)
    stabilizer = stabilizers(corner, drops)
    for name, value in stabilizer.items():
        report(name, value)

    levels, tables = ota_network(corner, loads)
    for name, value in levels.items():
        report(f"ota_{name}", value)
    for label in ("8k", "25k"):
        a0, gbw = open_loop(tables[label])
        report(f"ota_a0_{label}", a0)
        report(f"ota_gbw_{label}_mhz", gbw / 1e6)
    network = network_response(tables["25k"])
    report("ota_network_gain_25k", network.gain)
    report("ota_network_phase_25k_deg", network.phase_deg)

    # the 25 kHz point sets the model's OTA, the 8 kHz one only shows how flat it is
    a0, gbw = open_loop(tables["25k"])
    cp_ota = summing_capacitance(tables["cp"], side["cin"], side["cf"], side["cd"])
    for index, value in enumerate(cp_ota):
        report(f"cp_ota_{'pn'[index]}_pf", value * 1e12)

    slowest, wake_fit = wake_parameters(wake_block(corner))
    print(f"bias_start_node = {slowest.name}")

    gm_dc = (stabilizer["gm_stab_p_ns"] + stabilizer["gm_stab_n_ns"]) / 2
    gm_8k = (stabilizer["gm_stab_p_8k_ns"] + stabilizer["gm_stab_n_8k_ns"]) / 2
    cp = (np.mean(cp_ota) + 1e-15 * (np.mean([resistors["c_pseudo_res_p_ff"],
                                              resistors["c_pseudo_res_n_ff"]])
                                     + stabilizer["c_stab_cm_ff"]))
    return Parameters(
        CIN=float(np.mean(side["cin"])), CF=float(np.mean(side["cf"])),
        CD=float(np.mean(side["cd"])), CP=float(cp), CS=float(np.mean(side["cs"])),
        A0=a0, GBW=gbw,
        GM_STAB=1e-9 * gm_dc, F_STAB=stabilizer_pole(gm_dc, gm_8k, LOW_FREQ),
        RD=1e9 * harmonic_mean([resistors["rd_p_gohm"], resistors["rd_n_gohm"]]),
        VOCM=levels["vocm_v"], **wake_fit)


# ---------------------------------------------------------------------------
# Model runs in Icarus
# ---------------------------------------------------------------------------
def stabilizer_poles(params):
    """Poles of the model's stabilizer loop in RUN, from its own equations."""
    cf_eff = params.CF + (params.CIN + params.CF + params.CD + params.CP) / params.A0
    pole = 2 * math.pi * params.F_STAB
    # vout = -(CD vs + q) / cf_eff and vsum = -vout / A0, for states (vs, q, istab)
    out = -np.array([params.CD, 1.0, 0.0]) / cf_eff
    current = (np.array([1.0, 0.0, 0.0]) + out / params.A0) / params.RD
    shunt = (np.array([0.0, 0.0, 1.0]) - current) / (params.CS + params.CD)
    lag = pole * (2 * params.GM_STAB * out - np.array([0.0, 0.0, 1.0]))
    return np.linalg.eigvals(np.array([shunt, current, lag]))


def settle_time(params, freq):
    """Time from release until a tone's response is read.

    Fifteen of the stabilizer's slowest time constants, or less well above
    the high-pass corner: there the transient moves little over the fit's
    window, and the fit takes it out with its offset and slope.
    """
    poles = stabilizer_poles(params)
    if np.any(poles.real >= 0):
        raise BenchError(f"the model's stabilizer loop is unstable, poles {poles}")
    slowest = 1 / np.min(-poles.real)
    return min(15 * slowest, 2e-3 + 50 / freq)


def step_for(freq):
    """Model step in ns: near 1000 a period, on a 1-2-5 grid from 1 ns to 10 us.

    The stabilizer's explicit update errs in proportion to the step, which
    stays under 1e-3 deg in the band and 0.2 % of gain near the high-pass
    corner on this grid.
    """
    target = 1e9 / freq / 1000
    grid = [mantissa * 10.0 ** exponent for exponent in range(4) for mantissa in (1, 2, 5)] + [1e4]
    fitting = [step for step in grid if step <= target]
    return fitting[-1] if fitting else grid[0]


def read_record(path, stop):
    """A model_tb record: time, vin, vout and ready, up to the run's end."""
    table = measure.read_table(path, ["vin", "vout", "ready"])
    if "time" not in table:
        raise ValueError(f"{path}: the first column is not time")
    time = table["time"]
    if len(time) < 2 or time[-1] < stop * (1 - 1e-9) - 1e-12:
        raise ValueError(f"{path}: the record ends at {time[-1]:g} s, before {stop:g} s")
    if not np.all(np.isin(table["ready"], (0.0, 1.0))):
        raise ValueError(f"{path}: ready holds values other than 0 and 1")
    return table


def run_model(folder, name, params, *, step_ns, stop, freq=FREQ, amplitude=channel.AMPLITUDE,
              tone=None, sample_from=0.0, sample_steps=10, clock=common.CLOCK, vdd=1.8):
    """Compile model_tb with the parameters and run it; returns its record."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = math.ceil(stop * 1e9 / step_ns - 1e-6) * step_ns * 1e-9
    settings = dict(dataclasses.asdict(params), STEP_NS=step_ns, VDD=vdd, VCM=common.VCM_IN,
                    FREQ=freq, AMPLITUDE=amplitude, TONE_NS=1e12 if tone is None else tone * 1e9,
                    CLOCK_NS=clock * 1e9, CLOCKS=common.clock_cycles(clock), RESET_NS=common.T_RESET * 1e9,
                    ENABLE_NS=T_ENABLE * 1e9, STOP_NS=stop * 1e9,
                    SAMPLE_FROM_NS=sample_from * 1e9, SAMPLE_STEPS=sample_steps)
    defines = []
    for key, value in settings.items():
        text = str(value) if isinstance(value, int) else f"{float(value):.12e}"
        defines += ["-P", f"model_tb.{key}={text}"]
    program = folder / f"{name}.vvp"
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    commands = [["iverilog", "-g2012", "-s", "model_tb", "-o", str(program), *defines,
                 *map(str, MODEL_SOURCES)],
                ["vvp", "-n", str(program), f"+record={record}"]]
    log = []
    for command in commands:
        result = subprocess.run(command, capture_output=True, text=True)
        log.append(" ".join(command) + "\n" + result.stdout + result.stderr)
        (folder / f"{name}.log").write_text("\n".join(log))
        if result.returncode != 0 or re.search(r"(?im)\b(fatal|error)\b", result.stdout + result.stderr):
            raise BenchError(f"{command[0]} failed in {name} (see {folder / name}.log)")
    try:
        return read_record(record, stop)
    except ValueError as error:
        raise BenchError(str(error)) from None


def release_time(clock=common.CLOCK):
    """Latest release of the sequencer after the enable edge, with a cycle to spare."""
    return T_ENABLE + (RELEASE_CYCLES + 2) * clock


def response(folder, params, freq, periods=2, clock=common.CLOCK, vdd=1.8):
    """Settled gain and phase of the model at one tone, and the step it used."""
    step_ns = step_for(freq)
    stop = release_time(clock) + settle_time(params, freq) + (periods + 0.5) / freq
    sample_from = stop - (periods + 0.25) / freq
    sample_steps = max(1, int(1e9 / freq / 200 / step_ns))
    record = run_model(folder, f"tone_{freq:.6g}", params, step_ns=step_ns, stop=stop, freq=freq,
                       sample_from=sample_from, sample_steps=sample_steps, clock=clock, vdd=vdd)
    if not np.all(record["ready"] == 1):
        raise BenchError(f"the model is not in RUN while its {freq:g} Hz tone is read")
    start = record["time"][-1] - periods / freq
    result = measure.gain_phase(record["time"], record["vin"], record["vout"], freq, start, periods)
    return result, step_ns


def wake(folder, params, reference, clock=common.CLOCK, vdd=1.8, name="wake",
         amplitude=channel.AMPLITUDE):
    """Wake time of the model on the transistor wake's tone and timing; the
    amplitude is the tone's at the pins."""
    stop = max(channel.T_SIGNAL_OFF, release_time(clock) + 200e-6)
    tone = max(channel.T_SIGNAL_OFF, stop)
    record = run_model(folder, name, params, step_ns=WAKE_STEP_NS, stop=stop, tone=tone,
                       amplitude=amplitude, sample_steps=10, clock=clock, vdd=vdd)
    return measure.wake_time(record["time"], record["vin"], record["vout"], FREQ, T_ENABLE,
                             reference.gain, reference.phase_deg, step_fraction=0.1)


def highpass(folder, params, reference_gain, grid=HIGHPASS_GRID, vdd=1.8):
    """-3 dB corner of the model from tones on a log grid, against 8 kHz."""
    low, high, per_decade = grid
    count = int(round(math.log10(high / low) * per_decade)) + 1
    freqs = np.geomspace(low, high, count)
    gains = [response(folder, params, freq, vdd=vdd)[0].gain for freq in freqs]
    freqs = np.append(freqs, LOW_FREQ)
    gains = np.append(gains, reference_gain)
    return measure.highpass_corner(freqs, gains, LOW_FREQ)


def wake_error_pct(model_wake, transistor_wake):
    """Model's wake against the transistors', in percent of the transistors'."""
    for name, value in (("model", model_wake), ("transistor", transistor_wake)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} wake of {value} is not a positive time")
    return 100 * abs(model_wake - transistor_wake) / transistor_wake


def wake_agreement_pct(model_wake, transistor_wake, limit=WAKE_LIMIT):
    """wake_error_pct where None stands for no wake within the record.

    Two that do not wake agree. Where only one wakes, or only one wakes
    within the limit, the model tells the wrong story and NO_AGREEMENT is
    returned.
    """
    if model_wake is None and transistor_wake is None:
        return 0.0
    if model_wake is None or transistor_wake is None:
        return NO_AGREEMENT
    if (model_wake <= limit) != (transistor_wake <= limit):
        return NO_AGREEMENT
    return wake_error_pct(model_wake, transistor_wake)


def wake_or_none(read):
    """A wake time, or None where the output is not settled by the record's end."""
    try:
        return read()
    except ValueError as error:
        if "not within tolerance at the end" not in str(error):
            raise
        return None


# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------
def transistors(corner):
    """Wake at one release phase through the series-capacitor sensor, then the
    settled .ac response."""
    common.SENSOR = common.SENSORS["series"]
    finals, drift, node, table = common.settled_finals(corner)
    common.figure("settle_drift_mv", drift * 1e3)
    print(f"settle_drift_node = {node}")
    pin_nodeset = common.pin_levels(table)

    lines = [common.op_check(finals)]
    for label, hertz in (("8k", LOW_FREQ), ("25k", FREQ)):
        lines += common.tone_lines(label, hertz)
    lines += common.tone_lines("drive", FREQ, channel.DRIVE)
    lines += ["ac dec 40 1 1meg", "wrdata model_sweep.txt v(outp) v(outn) v(inp) v(inn)"]
    (corner.folder / "model_sweep.txt").unlink(missing_ok=True)
    log = common.stage_two(corner, "reference", finals, "\n".join(lines), extra=pin_nodeset)
    values = common.printed(log, ["gain_8k", "phase_8k", "gain_25k", "phase_25k", "gain_drive",
                                  "phase_drive", "op_match_mv"])
    common.figure("op_match_mv", values["op_match_mv"])
    sweep = table_of(corner, "model_sweep.txt", ["v(outp)", "v(outn)", "v(inp)", "v(inn)"])
    pins = (sweep["v(outp)"] - sweep["v(outn)"]) / (sweep["v(inp)"] - sweep["v(inn)"])
    reference = channel.Reference(
        measure.GainPhase(values["gain_25k"], common.wrap(values["phase_25k"] - 180.0)),
        measure.GainPhase(values["gain_drive"], common.wrap(values["phase_drive"] - 180.0)))

    # the channel bench's wake at its first release phase, and with the host clock at 4 MHz
    def series_wake(name, clock):
        _, record = common.stage_one(corner, name, stop=channel.T_SIGNAL_OFF,
                                     amplitude=channel.FULL_SCALE / reference.drive.gain,
                                     windows=[(0.0, channel.WAKE_CYCLES, channel.SERIES_PHASES[0])],
                                     clock=clock, extra_saves=["v(drivep)", "v(driven)"])
        return wake_or_none(lambda: channel.series_wake(record, reference)[1].value)

    return {
        "wake": series_wake("wake", common.CLOCK),
        "wake_4mhz": series_wake("wake_4mhz", FAST_CLOCK),
        "pin_amplitude": channel.FULL_SCALE / reference.pins.gain,
        "gain_25k": reference.pins.gain,
        "phase_8k_deg": common.wrap(values["phase_8k"] - 180.0),
        "phase_25k_deg": reference.pins.phase_deg,
        "highpass_hz": measure.highpass_corner(sweep["frequency"].real, np.abs(pins), LOW_FREQ),
    }


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def model_figures(folder, params, vdd, amplitude):
    """The model's own wake, response and high-pass corner."""
    settled, step_25k = response(folder, params, FREQ, vdd=vdd)
    low, step_8k = response(folder, params, LOW_FREQ, vdd=vdd)
    print(f"model_step_25k_ns = {step_25k:g}")
    print(f"model_step_8k_ns = {step_8k:g}")
    return {
        "wake": wake_or_none(lambda: wake(folder, params, settled, vdd=vdd, amplitude=amplitude)),
        "wake_4mhz": wake_or_none(lambda: wake(folder, params, settled, clock=FAST_CLOCK, vdd=vdd,
                                               name="wake_4mhz", amplitude=amplitude)),
        "gain_25k": settled.gain,
        "phase_8k_deg": low.phase_deg,
        "phase_25k_deg": settled.phase_deg,
        "highpass_hz": highpass(folder, params, low.gain, vdd=vdd),
    }


def main():
    corner = common.Corner()
    params = fit(corner)
    for name, value in params.figures().items():
        common.figure(name, value)

    # the model's tone is the transistor wake's, read at the pins
    circuit = transistors(corner)
    model = model_figures(corner.folder / "model", params, corner.vdd, circuit["pin_amplitude"])
    for name in ("gain_25k", "phase_8k_deg", "phase_25k_deg", "highpass_hz"):
        common.figure(f"model_{name}", model[name])
        common.figure(f"transistor_{name}", circuit[name])

    # 1 MHz and 4 MHz clocks
    for label, key in (("", "wake"), ("_4mhz", "wake_4mhz")):
        for side, found in (("model", model), ("transistor", circuit)):
            if found[key] is None:
                print(f"{side}_{key} = not settled by the end of the record")
            else:
                common.figure(f"{side}_{key}_us", found[key] * 1e6)
                common.figure(f"{side}_{key}_within_200us", float(found[key] <= WAKE_LIMIT))
        common.figure(f"wake{label}_error_pct", wake_agreement_pct(model[key], circuit[key]))


if __name__ == "__main__":
    main()
