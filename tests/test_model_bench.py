# ---------------------------------------------------------------------------
# test_model_bench.py Known-answer tests of the model bench's measurements
# ---------------------------------------------------------------------------
import dataclasses
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TWO_PI = 2 * math.pi

TYPICAL = model.Parameters(CIN=4.0e-12, CF=0.4e-12, CD=2.8e-12, CP=1.6e-12, CS=50.3e-12,
                           A0=3000.0, GBW=53.5e6, GM_STAB=1.3e-9, F_STAB=4.2e3, RD=1.4e9,
                           VOCM=1.0)


# ---------------------------------------------------------------------------
# Channel loads and capacitor arrays
# ---------------------------------------------------------------------------
def values(loads, net):
    return [load.value for load in loads[net]]


def test_channel_netlist_loads():
    loads = model.channel_loads((ROOT / "spice" / "channel.spice").read_text())
    assert values(loads, "sump") == pytest.approx([10e-15])
    assert values(loads, "cinn") == pytest.approx([20e-15])


def test_cut_down_netlist_loads_each_net():
    loads = model.channel_loads((CASES / "model_channel.spice").read_text())
    assert values(loads, "sump") == pytest.approx([30e-15, 5e-15])
    assert values(loads, "vsn") == pytest.approx([40e-15])
    assert set(loads) == {"sump", "outn", "vsp", "vsn"}


def test_network_lines_rename_the_plates():
    loads = model.channel_loads((CASES / "model_channel.spice").read_text())
    lines = [load.line(model.OTA_NETS) for found in loads.values() for load in found]
    assert "cw_sump sump 0 3e-14" in lines
    assert "cw_vsn 0 0 4e-14" in lines


@pytest.mark.parametrize("old, new, message", [
    ("cw_outn outn vss 60f", "xcf_n sumn outn sky130_fd_pr__cap_mim_m3_1 w=14 l=14", "cap_array holds"),
    ("cw_outn outn vss 60f", "cw_outn outn vss 60 fF", "two nets and a value"),
    ("cw_outn outn vss 60f", "cw_outn outn vss 6x0f", "unreadable value"),
    ("cw_outn outn vss 60f", "cw_outn outn outp 60f", "one net to vss"),
    (".ends channel", "* end of the channel", "no complete .subckt channel"),
])
def test_garbled_netlist_fails(old, new, message):
    text = (CASES / "model_channel.spice").read_text()
    assert text.count(old) == 1
    with pytest.raises(SystemExit, match=message):
        model.channel_loads(text.replace(old, new))


# plate pairs of a stand-in cap_array, every value its own
ARRAY_VALUES = {("cinp", "sump"): 4.0, ("cinn", "sumn"): 3.9, ("outp", "sump"): 0.40,
                ("outn", "sumn"): 0.43, ("vsp", "sump"): 2.8, ("vsn", "sumn"): 2.6,
                ("vsp", "vss"): 50.0, ("vsn", "vss"): 47.0}


def array_corner(tmp_path, cells):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "netlist.spice").write_text(cells)
    return SimpleNamespace(name="tt", folder=tmp_path, header=tmp_path / "header.spice",
                           netlist=tmp_path / "netlist.spice")


def stand_in(values, extra=""):
    lines = [f"c{index} {a} {b} {value}p" for index, ((a, b), value) in enumerate(values.items())]
    return ("\n".join([".subckt cap_array " + " ".join(model.CAP_PORTS), *lines, extra, ".ends"])
            + "\n")


def test_array_capacitances_of_a_known_array(tmp_path):
    side = model.array_capacitances(array_corner(tmp_path, stand_in(ARRAY_VALUES)))
    assert side["cin"] == pytest.approx([4.0e-12, 3.9e-12], rel=1e-6)
    assert side["cf"] == pytest.approx([0.40e-12, 0.43e-12], rel=1e-6)
    assert side["cd"] == pytest.approx([2.8e-12, 2.6e-12], rel=1e-6)
    assert side["cs"] == pytest.approx([50e-12, 47e-12], rel=1e-6)


def test_array_capacitances_ignore_loads_of_other_plates(tmp_path):
    extra = "cload_out outp vss 1p\ncload_in cinp vss 3p\ncross sump sumn 0.2p"
    side = model.array_capacitances(array_corner(tmp_path, stand_in(ARRAY_VALUES, extra)))
    assert side["cf"] == pytest.approx([0.40e-12, 0.43e-12], rel=1e-6)
    assert side["cin"] == pytest.approx([4.0e-12, 3.9e-12], rel=1e-6)


def test_array_with_a_side_missing_fails(tmp_path):
    values = {pair: value for pair, value in ARRAY_VALUES.items() if pair != ("outn", "sumn")}
    with pytest.raises(SystemExit, match="cf_n_ff"):
        model.array_capacitances(array_corner(tmp_path, stand_in(values)))


def test_array_without_its_cell_fails(tmp_path):
    with pytest.raises(SystemExit, match="ngspice failed"):
        model.array_capacitances(array_corner(tmp_path, "* no cells\n"))


# ---------------------------------------------------------------------------
# OTA in its network
# ---------------------------------------------------------------------------
def network_point(freq, cin, cf, cd, cp, gain, vdrive=1.0):
    """Node voltages of one side pair with Cin driven by +-vdrive / 2.

    With vsum = -vout / A, the charge balance at the summing node gives
    vout = -Cin vdrive / (Cf + (Cin + Cf + Cd + Cp) / A) on each side.
    """
    vout = -cin * (vdrive / 2) / (cf + (cin + cf + cd + cp) / gain)
    vsum = -vout / gain
    return {"frequency": np.array([freq]),
            "v(drivep)": np.array([vdrive / 2]), "v(driven)": np.array([-vdrive / 2]),
            "v(outp)": np.array([vout]), "v(outn)": np.array([-vout]),
            "v(sump)": np.array([vsum]), "v(sumn)": np.array([-vsum])}


def one_pole(freq, a0, gbw):
    return a0 / (1 + 1j * freq * a0 / gbw)


@pytest.mark.parametrize("freq", [8e3, 25e3, 1e6])
def test_open_loop_of_one_pole(freq):
    table = network_point(freq, 4e-12, 0.4e-12, 2.8e-12, 1.5e-12, one_pole(freq, 3000.0, 53.5e6))
    a0, gbw = model.open_loop(table)
    assert a0 == pytest.approx(3000.0, rel=1e-9)
    assert gbw == pytest.approx(53.5e6, rel=1e-9)


def test_open_loop_with_the_summing_nodes_swapped_fails():
    table = network_point(25e3, 4e-12, 0.4e-12, 2.8e-12, 1.5e-12, one_pole(25e3, 3000.0, 53.5e6))
    table["v(sump)"], table["v(sumn)"] = table["v(sumn)"], table["v(sump)"]
    with pytest.raises(SystemExit, match="not an inverting amplifier"):
        model.open_loop(table)


def test_open_loop_with_a_leading_pole_fails():
    gain = np.conj(one_pole(25e3, 3000.0, 53.5e6))
    with pytest.raises(SystemExit, match="lagging pole"):
        model.open_loop(network_point(25e3, 4e-12, 0.4e-12, 2.8e-12, 1.5e-12, gain))


def test_open_loop_needs_one_point():
    table = network_point(25e3, 4e-12, 0.4e-12, 2.8e-12, 1.5e-12, 3000.0)
    table = {name: np.append(value, value) for name, value in table.items()}
    with pytest.raises(SystemExit, match="one .ac point"):
        model.open_loop(table)


def test_network_response_of_a_lagging_amplifier():
    freq = 25e3
    gain = one_pole(freq, 3000.0, 53.5e6)
    table = network_point(freq, 4e-12, 0.4e-12, 2.8e-12, 1.5e-12, gain)
    expected = -4e-12 / (0.4e-12 + 8.7e-12 / gain)
    found = model.network_response(table)
    assert found.gain == pytest.approx(abs(expected), rel=1e-12)
    assert found.phase_deg == pytest.approx(math.degrees(np.angle(-expected)), abs=1e-9)
    assert -0.7 < found.phase_deg < -0.4


def test_network_response_of_a_follower_reads_180_deg():
    table = network_point(25e3, 4e-12, 0.4e-12, 2.8e-12, 1.5e-12, 3000.0)
    table["v(outp)"], table["v(outn)"] = table["v(outn)"], table["v(outp)"]
    assert abs(model.network_response(table).phase_deg) == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize("cp", [0.8e-12, 1.6e-12])
def test_summing_capacitance_from_the_charge_balance(cp):
    table = network_point(1e6, 4e-12, 0.4e-12, 2.8e-12, cp, one_pole(1e6, 3000.0, 53.5e6))
    found = model.summing_capacitance(table, [4e-12, 4e-12], [0.4e-12, 0.4e-12],
                                      [2.8e-12, 2.8e-12])
    assert found == pytest.approx([cp, cp], rel=1e-9)


def test_summing_capacitance_reads_each_side_with_its_own_arrays():
    table = network_point(1e6, 4e-12, 0.4e-12, 2.8e-12, 1.6e-12, one_pole(1e6, 3000.0, 53.5e6))
    found = model.summing_capacitance(table, [3.6e-12, 4e-12], [0.4e-12, 0.4e-12],
                                      [2.8e-12, 2.8e-12])
    assert found[1] == pytest.approx(1.6e-12, rel=1e-9)
    assert found[0] < 1.6e-12 - 0.3e-12


# ---------------------------------------------------------------------------
# Stabilizer and pseudo-resistors
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("pole", [2e3, 4.2e3, 20e3])
def test_stabilizer_pole_of_one_lag(pole):
    lag = 1 / (1 + 1j * 8e3 / pole)
    assert model.stabilizer_pole(1.3, 1.3 * lag.real, 8e3) == pytest.approx(pole, rel=1e-12)


@pytest.mark.parametrize("ratio", [1.0, 1.2, 0.0, -0.1])
def test_stabilizer_pole_out_of_range_fails(ratio):
    with pytest.raises(SystemExit, match="no lag gives"):
        model.stabilizer_pole(1.3, 1.3 * ratio, 8e3)


def test_harmonic_mean_in_both_orders():
    assert model.harmonic_mean([1.0, 3.0]) == pytest.approx(1.5)
    assert model.harmonic_mean([3.0, 1.0]) == pytest.approx(1.5)
    assert model.harmonic_mean([1.4, 1.4]) == pytest.approx(1.4)


def test_stabilizer_poles_of_the_ideal_loop():
    """With a flat Gm and a large A0 the loop is s^2 + (w1 + 1/(Rd C)) s + w1/(Rd Cd)."""
    params = model.Parameters(**{**TYPICAL.__dict__, "A0": 1e12, "F_STAB": 1e12})
    shunt = params.CS + params.CD
    w1 = 2 * params.GM_STAB * params.CD / (params.CF * shunt)
    expected = np.roots([1, w1 + 1 / (params.RD * shunt), w1 / (params.RD * params.CD)])
    found = model.stabilizer_poles(params)
    slow = sorted(found, key=abs)[:2]
    assert sorted(slow, key=lambda pole: pole.imag) == pytest.approx(
        sorted(expected, key=lambda pole: pole.imag), rel=1e-5)


def test_unstable_stabilizer_fails():
    params = model.Parameters(**{**TYPICAL.__dict__, "GM_STAB": -1.3e-9})
    with pytest.raises(SystemExit, match="unstable"):
        model.settle_time(params, 25e3)


# ---------------------------------------------------------------------------
# Steps, records and the error figure
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("freq, step", [(25e3, 20.0), (8e3, 100.0), (40.0, 10000.0), (1.0, 10000.0),
                                        (1e6, 1.0), (1e8, 1.0), (400.0, 2000.0)])
def test_step_for(freq, step):
    assert model.step_for(freq) == pytest.approx(step)


def test_record_reads():
    table = model.read_record(CASES / "model_record.txt", 4e-7)
    assert list(table) == ["time", "vin", "vout", "ready"]
    assert table["vout"][2] == pytest.approx(-0.566)
    assert list(table["ready"]) == [0, 0, 1, 1, 1]


def test_record_short_of_its_stop_fails():
    with pytest.raises(ValueError, match="before"):
        model.read_record(CASES / "model_record.txt", 5e-7)


@pytest.mark.parametrize("old, new, message", [
    ("time vin vout ready", "time vin vout", "header names 2 vectors for 3"),
    ("time vin vout ready", "time vin vout state", "no vector 'ready'"),
    ("-5.660000000000e-01 1", "-5.66e-01x 1", "non-numeric"),
    ("-5.660000000000e-01 1", "-5.660000000000e-01 0.5", "other than 0 and 1"),
])
def test_garbled_record_fails(tmp_path, old, new, message):
    text = (CASES / "model_record.txt").read_text()
    assert text.count(old) == 1
    path = tmp_path / "record.txt"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=message):
        model.read_record(path, 4e-7)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        model.read_record(tmp_path / "none.txt", 4e-7)


@pytest.mark.parametrize("model_us, transistor_us, error", [(130, 124, 4.83871), (118, 124, 4.83871),
                                                            (124, 130, 4.61538), (124, 124, 0.0),
                                                            (248, 124, 100.0)])
def test_wake_error(model_us, transistor_us, error):
    assert model.wake_error_pct(model_us * 1e-6, transistor_us * 1e-6) == pytest.approx(error, abs=1e-4)


@pytest.mark.parametrize("model_s, transistor_s", [(124e-6, 0.0), (0.0, 124e-6), (-1e-6, 124e-6),
                                                   (math.nan, 124e-6), (124e-6, math.inf)])
def test_wake_error_of_no_wake_fails(model_s, transistor_s):
    with pytest.raises(ValueError, match="not a positive time"):
        model.wake_error_pct(model_s, transistor_s)


def test_parameters_round_trip_through_figures():
    figures = TYPICAL.figures()
    assert figures["model_cin_pf"] == pytest.approx(4.0)
    assert figures["model_gbw_mhz"] == pytest.approx(53.5)
    again = model.Parameters.from_figures(figures)
    for name, value in TYPICAL.__dict__.items():
        assert getattr(again, name) == pytest.approx(value, rel=1e-12)
    del figures["model_rd_gohm"]
    with pytest.raises(ValueError, match="model_rd_gohm"):
        model.Parameters.from_figures(figures)


# ---------------------------------------------------------------------------
# The model in Icarus
# ---------------------------------------------------------------------------
def closed_form(params, freq):
    """The model's own equations in the frequency domain, main loop included."""
    s = 1j * TWO_PI * freq
    total = params.CIN + params.CF + params.CD + params.CP
    cf_eff = params.CF + total / params.A0
    w_cl = TWO_PI * params.GBW / params.A0 * (1 + params.A0 * params.CF / total)
    lag = 1 / (1 + s / w_cl)
    stab = 2 * params.GM_STAB / (1 + s / (TWO_PI * params.F_STAB))
    # vout = -lag (CIN vin + CD vs + q) / cf_eff, s q = (vs - vsum) / RD,
    # s (CS + CD) vs = stab vout - (vs - vsum) / RD, vsum = -vout / A0
    matrix = np.array([[1, lag * params.CD / cf_eff, lag / cf_eff],
                       [1 / (params.A0 * params.RD), 1 / params.RD, -s],
                       [stab - 1 / (params.A0 * params.RD), -(s * (params.CS + params.CD)
                                                               + 1 / params.RD), 0]])
    vout, _, _ = np.linalg.solve(matrix, np.array([-lag * params.CIN / cf_eff, 0, 0]))
    return abs(vout), math.degrees(math.atan2(vout.imag, vout.real)) - 180.0


@pytest.mark.parametrize("freq", [8e3, 25e3])
def test_model_response_against_its_equations(tmp_path, freq):
    found, _ = model.response(tmp_path, TYPICAL, freq)
    gain, phase = closed_form(TYPICAL, freq)
    assert found.gain == pytest.approx(gain, rel=2e-5)
    assert found.phase_deg == pytest.approx(model.common.wrap(phase), abs=2e-3)


def test_model_highpass_against_its_equations(tmp_path):
    freqs = np.geomspace(10, 200, 400)
    reference = closed_form(TYPICAL, 8e3)[0]
    gains = np.array([closed_form(TYPICAL, freq)[0] for freq in freqs])
    expected = model.measure.highpass_corner(np.append(freqs, 8e3), np.append(gains, reference), 8e3)
    found = model.highpass(tmp_path, TYPICAL, reference, grid=(20.0, 80.0, 30))
    assert found == pytest.approx(expected, rel=5e-3)


def test_model_wake_at_the_sequencer_release(tmp_path):
    """Release falls 82.5 clocks after en, so the first settled window of the
    4 us grid starts 84 us after en and wake reads 84 + 40 us."""
    settled, _ = model.response(tmp_path, TYPICAL, 25e3)
    assert model.wake(tmp_path, TYPICAL, settled) == pytest.approx(124e-6, abs=1e-9)
    slow = model.wake(tmp_path, TYPICAL, settled, clock=2e-6, name="wake_slow")
    assert slow == pytest.approx(124e-6 + 84e-6, abs=1e-9)


# ---------------------------------------------------------------------------
# Wake block run
# ---------------------------------------------------------------------------
def first_order(tau, size=0.04, start=10e-6, base=0.002, stop=100e-6, points=4001):
    time = np.linspace(0.0, stop, points)
    values = base + size * np.exp(-np.clip(time - start, 0.0, None) / tau) * (time >= start)
    return time, values


@pytest.mark.parametrize("tau", [2e-6, 7e-6])
@pytest.mark.parametrize("size", [0.04, -0.04])
def test_decay_time_constant_of_one_pole(tau, size):
    time, values = first_order(tau, size)
    assert model.decay_time_constant(time, values, 10e-6, 100e-6) == pytest.approx(tau, rel=1e-3)


def test_decay_time_constant_reads_from_the_peak():
    """A kick that rises over 2 us before it decays still gives its decay."""
    time, values = first_order(5e-6, start=12e-6)
    rising = (time >= 10e-6) & (time < 12e-6)
    values[rising] = 0.002 + 0.04 * (time[rising] - 10e-6) / 2e-6
    assert model.decay_time_constant(time, values, 10e-6, 100e-6) == pytest.approx(5e-6, rel=1e-3)


@pytest.mark.parametrize("change, message", [
    ("flat", "nothing decays"),
    ("ramp", "two time constants"),
    ("nan", "not a number"),
    ("short", "matching time and value"),
    ("late", "not inside the record"),
])
def test_decay_time_constant_of_a_bad_record_fails(change, message):
    time, values = first_order(5e-6)
    start, stop = 10e-6, 100e-6
    if change == "flat":
        values = np.full_like(time, 0.3)
    elif change == "ramp":
        values = time / stop
    elif change == "nan":
        values[100] = math.nan
    elif change == "short":
        values = values[:-1]
    elif change == "late":
        stop = 120e-6
    with pytest.raises(ValueError, match=message):
        model.decay_time_constant(time, values, start, stop)


def settling_node(settled_at, final, stop=50e-6, points=5001):
    time = np.linspace(0.0, stop, points)
    return time, np.where(time < settled_at, 0.0, final)


@pytest.mark.parametrize("order", [1, -1])
def test_bias_start_is_the_slowest_node(order):
    time, fast = settling_node(4e-6, 1.0)
    _, slow = settling_node(9e-6, 0.5)
    nodes = dict([("vbp", fast), ("output_cm", slow)][::order])
    found = model.bias_start(time, nodes, 1e-6, 40e-6)
    assert found.name == "output_cm"
    assert found.value == pytest.approx(8e-6, abs=2e-8)


def test_bias_start_reads_up_to_its_end_only():
    time, values = settling_node(4e-6, 1.0)
    values = np.where(time > 40e-6, 0.0, values)
    found = model.bias_start(time, {"vocm": values}, 1e-6, 40e-6)
    assert found.value == pytest.approx(3e-6, abs=2e-8)


def test_bias_start_of_a_node_still_moving_fails():
    time, values = settling_node(35e-6, 1.0)
    with pytest.raises(SystemExit, match="bias start of vsum_ref"):
        model.bias_start(time, {"vsum_ref": values}, 1e-6, 40e-6)


def test_control_source_edges():
    lines = model.control_source("bypass", 1.8, [1, 131e-6])
    assert lines[0] == "vbypass bypass_src 0 pwl(0 1.8 0.000131 1.8 0.000131005 0)"
    assert lines[1:] == ["rbypass bypass_src bypass 1k", "cbypass bypass 0 50f"]
    rising = model.control_source("bias_en", 1.62, [0, 1e-6])[0]
    assert rising == "vbias_en bias_en_src 0 pwl(0 0 1e-06 0 1.005e-06 1.62)"


def wake_record(tau=4e-6, kick=-0.035, bypass=0.3e-3, release=-0.8e-3, start=8.5e-6):
    """A wake block record with known parameters: vsum_ref settled at start
    after bias_en and the output common mode later, a kick decaying with tau,
    a step at release."""
    time = np.linspace(0.0, model.T_WAKE_STOP, 30201)
    kick_at = model.T_KICK + model.KICK_LENGTH
    vout = np.full_like(time, bypass)
    decaying = time >= kick_at
    vout[decaying] += kick * np.exp(-(time[decaying] - kick_at) / tau)
    vout[time >= model.T_RELEASE] += release
    common = np.where(time < model.T_BIAS_EN + 2 * start, 1.8, 0.9)
    table = {"time": time, "v(outp)": common + vout / 2, "v(outn)": common - vout / 2}
    for net in model.BIAS_NETS:
        table[f"v(xchan.{net})"] = np.where(time < model.T_BIAS_EN + 2e-6, 0.0, 0.7)
    table["v(xchan.vsum_ref)"] = np.where(time < model.T_BIAS_EN + start, 0.0, 0.5)
    return table


def test_wake_parameters_of_a_known_record():
    slowest, found = model.wake_parameters(wake_record())
    assert slowest.name == "vsum_ref"
    assert found["T_BIAS"] == pytest.approx(8.5e-6, abs=1e-8)
    assert found["V_BYPASS"] == pytest.approx(0.3e-3, abs=1e-6)
    assert found["TAU_BOOST"] == pytest.approx(4e-6, rel=2e-3)
    assert found["V_RELEASE"] == pytest.approx(-0.8e-3, abs=1e-6)


@pytest.mark.parametrize("release", [-0.8e-3, 0.59])
def test_release_step_read_under_a_tone(release):
    """The tone runs on after release, so the step is read as a fit's offset:
    0.59 V is the size that a sample of the sensor's peak would leave."""
    table = wake_record(release=release)
    time = table["time"]
    tone = np.where(time >= model.T_RELEASE, 0.6 * np.sin(TWO_PI * 25e3 * time + 0.3), 0.0)
    table["v(outp)"] = table["v(outp)"] + tone / 2
    table["v(outn)"] = table["v(outn)"] - tone / 2
    _, found = model.wake_parameters(table)
    assert found["V_RELEASE"] == pytest.approx(release, abs=2e-6)


def test_release_step_without_a_period_after_release_fails():
    table = wake_record()
    short = table["time"] <= model.T_RELEASE + 30e-6
    with pytest.raises(SystemExit, match="before a whole period after release"):
        model.wake_parameters({key: value[short] for key, value in table.items()})


def test_wake_parameters_with_a_boosted_loop_too_slow_fail():
    with pytest.raises(SystemExit, match="does not settle before release"):
        model.wake_parameters(wake_record(tau=18e-6))


@pytest.mark.parametrize("model_us, transistor_us, error", [
    (None, None, 0.0), (64.0, None, 100.0), (None, 64.0, 100.0),
    (190.0, 210.0, 100.0), (210.0, 190.0, 100.0),
    (68.0, 64.0, 6.25), (64.0, 68.0, 5.88235), (230.0, 240.0, 4.16667)])
def test_wake_agreement(model_us, transistor_us, error):
    def seconds(value):
        return None if value is None else value * 1e-6
    found = model.wake_agreement_pct(seconds(model_us), seconds(transistor_us))
    assert found == pytest.approx(error, abs=1e-4)


def test_clock_cycles_reach_past_release():
    assert model.common.clock_cycles(1e-6) == 180
    assert model.common.clock_cycles(2e-6) == 180
    assert model.common.clock_cycles(0.25e-6) == 720


def test_wake_or_none_passes_other_errors_on():
    def unsettled():
        raise ValueError("output is not within tolerance at the end of the record (9 windows)")

    def garbled():
        raise ValueError("record holds no full period")
    assert model.wake_or_none(unsettled) is None
    with pytest.raises(ValueError, match="no full period"):
        model.wake_or_none(garbled)


# ---------------------------------------------------------------------------
# The model's wake against its analog timing
# ---------------------------------------------------------------------------
def test_model_wake_at_4_mhz_on_the_clock(tmp_path):
    """Release falls 20.625 us after en at 4 MHz, so wake reads 24 + 40 us."""
    settled, _ = model.response(tmp_path, TYPICAL, 25e3)
    assert model.wake(tmp_path, TYPICAL, settled, clock=0.25e-6) == pytest.approx(64e-6, abs=1e-9)


def test_a_bias_start_longer_than_bias_moves_the_4_mhz_wake_only(tmp_path):
    """bias_en rises 0.625 us after en at 4 MHz and the bias 30 us later, past
    release, so the first settled window starts at 32 us. At 1 MHz release
    still follows the bias."""
    late = dataclasses.replace(TYPICAL, T_BIAS=30e-6)
    settled, _ = model.response(tmp_path, late, 25e3)
    assert model.wake(tmp_path, late, settled, clock=0.25e-6,
                      name="wake_fast") == pytest.approx(72e-6, abs=1e-9)
    assert model.wake(tmp_path, late, settled) == pytest.approx(124e-6, abs=1e-9)


def test_an_unsettled_bypass_leaves_the_outputs_on_a_rail(tmp_path):
    """3 V of differential output that the boosted loop cannot remove in
    BYPASS holds both outputs on a rail through the record, so no wake."""
    stuck = dataclasses.replace(TYPICAL, V_BYPASS=3.0, TAU_BOOST=1.0)
    settled, _ = model.response(tmp_path, TYPICAL, 25e3)
    assert model.wake_or_none(lambda: model.wake(tmp_path, stuck, settled)) is None
    settling = dataclasses.replace(stuck, TAU_BOOST=4e-6)
    assert model.wake(tmp_path, settling, settled, name="wake_settling") == pytest.approx(124e-6,
                                                                                           abs=1e-9)


# ---------------------------------------------------------------------------
# Host clock of the transistor fixture
# ---------------------------------------------------------------------------
def fixture_corner():
    return SimpleNamespace(vdd=1.62, ileakp=20e-12, ileakn=20e-12)


@pytest.mark.parametrize("clock, period, cycles", [(1e-6, "1e-06", 180), (0.25e-6, "2.5e-07", 720),
                                                   (2e-6, "2e-06", 180)])
def test_fixture_host_clock(clock, period, cycles):
    text = model.common.fixture(fixture_corner(), clock=clock)
    host = next(line for line in text.splitlines() if line.startswith("xhost"))
    assert f"clocks={cycles} " in host
    assert host.endswith(f"period={period}")


def ready_record(rise):
    time = np.linspace(0.0, 200e-6, 2001)
    return {"time": time, "v(ready)": np.where(time >= rise, 1.62, 0.0)}


def test_woken_at_4_mhz_before_the_1_mhz_release():
    """RUN is due 55 us after the start at 4 MHz, 130 us at 1 MHz."""
    model.common.check_woke(1.62, ready_record(51e-6), "fast", clock=0.25e-6)
    with pytest.raises(SystemExit, match="never reached RUN"):
        model.common.check_woke(1.62, ready_record(51e-6 + 10e-6), "fast", clock=0.25e-6)
    with pytest.raises(SystemExit, match="ready is 0 V at 130 us"):
        model.common.check_woke(1.62, ready_record(140e-6), "slow")
    model.common.check_woke(1.62, ready_record(113e-6), "slow")
