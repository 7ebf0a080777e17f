# ---------------------------------------------------------------------------
# test_loop_probe.py  Tests of the BYPASS loop probe in benches/loop.py
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from common import measure  # noqa: E402

CHANNEL = Path(__file__).resolve().parents[1] / "spice" / "channel.spice"


def lines_of(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


def test_probe_breaks_both_gates_in_opposite_phase():
    text = loop.broken_channel()
    # each stabilizer reads the gate side of the probe, in the order of its own pins
    assert lines_of(text, "xstab_p ")[0].split()[3:6] == ["outp_s", "outn_s", "vsp"]
    assert lines_of(text, "xstab_n ")[0].split()[3:6] == ["outn_s", "outp_s", "vsn"]
    # the sources sit between the outputs and the gates, half the drive each, 180 deg apart
    assert lines_of(text, "vprobe_p ")[0].split() == ["vprobe_p", "outp_s", "outp", "dc", "0",
                                                      "ac", "0.5"]
    assert lines_of(text, "vprobe_n ")[0].split() == ["vprobe_n", "outn_s", "outn", "dc", "0",
                                                      "ac", "0.5", "180"]
    # nothing else of the channel moves
    assert text.count("outp_s") == 3 and text.count("outn_s") == 3
    body = text[text.index(".subckt channel"):text.index(".ends channel")]
    assert "vprobe_p" in body and "vprobe_n" in body


def test_channel_without_a_stabilizer_fails(monkeypatch):
    text = CHANNEL.read_text().replace("xstab_n vdd vss outn outp vsn ", "xstab_n vdd vss outp outn vsn ")
    monkeypatch.setattr(loop.common, "project_file", lambda name: text)
    with pytest.raises(SystemExit, match="xstab_n"):
        loop.broken_channel()


def test_channel_without_its_end_fails(monkeypatch):
    text = CHANNEL.read_text().replace(".ends channel", ".ends")
    monkeypatch.setattr(loop.common, "project_file", lambda name: text)
    with pytest.raises(SystemExit, match="ends channel"):
        loop.broken_channel()


def test_missing_channel_fails(monkeypatch):
    def missing(name):
        raise FileNotFoundError(name)
    monkeypatch.setattr(loop.common, "project_file", missing)
    with pytest.raises(FileNotFoundError):
        loop.broken_channel()


def probe_table(freq, loop_gain, scale=1.0):
    """The four probe nodes for a unit injection into a loop of gain T."""
    gate = scale / (1 + loop_gain)           # v(gate side) - v(out) is the injection
    out = -loop_gain * gate
    return {"frequency": freq, "v(outp)": out / 2, "v(outn)": -out / 2,
            "v(xchan.outp_s)": gate / 2, "v(xchan.outn_s)": -gate / 2}


def integrator_with_pole(freq, f_cross, f_pole):
    """fc / (j f) / (1 + j f / fp), scaled so that |T| = 1 at f_cross."""
    f_c = f_cross * np.sqrt(1 + (f_cross / f_pole) ** 2)
    return f_c / (1j * freq) / (1 + 1j * freq / f_pole)


@pytest.mark.parametrize("f_pole, margin", [(10e3, 45.0), (10e3 / np.sqrt(3), 30.0),
                                            (10e3 * np.sqrt(3), 60.0)])
def test_bypass_reading_gives_the_known_margin(f_pole, margin):
    freq = np.logspace(2, 7, 801)
    table = probe_table(freq, integrator_with_pole(freq, 10e3, f_pole), scale=0.7)
    result = measure.phase_margin(freq, loop.bypass_loop(table))
    assert result[0] == pytest.approx(margin, abs=0.2)
    assert result[1] == pytest.approx(10e3, rel=0.01)


def test_bypass_reading_catches_a_swapped_side():
    freq = np.logspace(2, 7, 801)
    table = probe_table(freq, integrator_with_pole(freq, 10e3, 10e3))
    table["v(outp)"], table["v(outn)"] = table["v(outn)"], table["v(outp)"]
    # a loop read with the wrong sign is 180 deg off, and fails any margin row
    assert measure.phase_margin(freq, loop.bypass_loop(table))[0] == pytest.approx(-135.0, abs=0.2)


def test_bypass_reading_without_a_gate_node_fails():
    freq = np.logspace(2, 7, 11)
    table = probe_table(freq, integrator_with_pole(freq, 10e3, 10e3))
    del table["v(xchan.outn_s)"]
    with pytest.raises(KeyError):
        loop.bypass_loop(table)


# ---------------------------------------------------------------------------
# CMFB probe at the top-source gates
# ---------------------------------------------------------------------------
OTA = """* cells
.subckt bias_gen vdd vss
XM11 vbpc ng vss vss sky130_fd_pr__nfet_01v8 l=4 w=20
.ends
.subckt ota vdd vss outp outn vocm
XM11 topn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 l=1 nf=4 w=20
XM12 topp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 l=1 nf=4 w=20
XM20 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 l=1 nf=4 w=20
Cw173 vcmfb vdd 3.659e-14
.ends
"""


FINGERS = """.subckt ota vdd vss outp outn vocm
X62 topn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1
X79 vdd vcmfb topp vdd sky130_fd_pr__pfet_01v8 w=5 l=1
X493 vdd vcmfb vcmfb vdd sky130_fd_pr__pfet_01v8 w=5 l=1
X28 cmtail vocm vcmfb vss sky130_fd_pr__nfet_01v8 w=5 l=1
.ends
"""


def ota_body(text):
    start = text.index(".subckt ota")
    return text[start:text.index(".ends", start)]


def test_cmfb_probe_moves_only_the_source_gates():
    text = loop.cmfb_probed_netlist(OTA, "voltage")
    body = ota_body(text)
    assert lines_of(body, "XM11 ")[0].split()[1:4] == ["topn", "vcmfb_gate", "vdd"]
    assert lines_of(body, "XM12 ")[0].split()[1:4] == ["topp", "vcmfb_gate", "vdd"]
    # the diode, the wiring and bias_gen's own XM11 keep vcmfb and ng
    assert lines_of(body, "XM20 ")[0].split()[1:3] == ["vcmfb", "vcmfb"]
    assert "Cw173 vcmfb vdd" in body
    assert "XM11 vbpc ng vss" in text[:text.index(".subckt ota")]
    # the voltage run drives the series source, the current run the shunt one
    assert lines_of(body, "vcmfb_probe ")[0].split() == ["vcmfb_probe", "vcmfb_gate", "vcmfb",
                                                         "dc", "0", "ac", "1"]
    assert lines_of(body, "icmfb_probe ")[0].split()[-1] == "0"
    current = ota_body(loop.cmfb_probed_netlist(OTA, "current"))
    assert lines_of(current, "vcmfb_probe ")[0].split()[-1] == "0"
    assert lines_of(current, "icmfb_probe ")[0].split() == ["icmfb_probe", "0", "vcmfb",
                                                           "dc", "0", "ac", "1"]


def test_cmfb_probe_finds_the_fingers_of_magics_netlist():
    body = ota_body(loop.cmfb_probed_netlist(FINGERS, "current"))
    assert lines_of(body, "X62 ")[0].split()[1:4] == ["topn", "vcmfb_gate", "vdd"]
    assert lines_of(body, "X79 ")[0].split()[1:4] == ["vdd", "vcmfb_gate", "topp"]
    assert lines_of(body, "X493 ")[0].split()[1:4] == ["vdd", "vcmfb", "vcmfb"]
    assert lines_of(body, "X28 ")[0].split()[1:4] == ["cmtail", "vocm", "vcmfb"]


@pytest.mark.parametrize("text, message", [
    (OTA.replace("XM12 topp vcmfb", "XM12 topp vbp"), "on topp"),
    (OTA.replace("XM11 topn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 l=1 nf=4 w=20\n", ""), "on topn"),
    (OTA.replace(".subckt ota", ".subckt ota_core"), "no .subckt ota"),
    (OTA[:OTA.rindex(".ends")], "no .ends"),
])
def test_cmfb_probe_refuses_a_netlist_it_cannot_break(text, message):
    with pytest.raises(SystemExit, match=message):
        loop.cmfb_probed_netlist(text, "voltage")


def driver_and_gate(gain, source_impedance, load_impedance):
    """The probe's two runs around a driver E = -A v(gate) behind Zs, gate load Zl.

    The loop gain is A Zl / (Zs + Zl).
    """
    a, zs, zl = gain, source_impedance, load_impedance
    # series source: v(gate) = v(vcmfb) + 1, and the same current runs into the load
    gate_v = 1 / (1 + zs / zl + a)
    voltage = {"v(xchan.xota.vcmfb)": gate_v - 1, "v(xchan.xota.vcmfb_gate)": gate_v}
    # shunt source: 1 A into vcmfb, the source's current runs gate side to vcmfb
    node = 1 / ((1 + a) / zs + 1 / zl)
    current = {"i(v.xchan.xota.vcmfb_probe)": -node / zl}
    return voltage, current


def test_cmfb_reading_gives_the_known_loop_gain():
    freq = np.logspace(4, 9, 201)
    gain = 800 / (1 + 1j * freq / 3e3) / (1 + 1j * freq / 30e6)
    zs = 50e3 + 0 * freq
    zl = 1 / (2j * np.pi * freq * 5e-12)
    loop_gain = gain * zl / (zs + zl)
    result = loop.cmfb_loop(*driver_and_gate(gain, zs, zl))
    assert np.allclose(result, loop_gain, rtol=1e-9)
    # the voltage run alone would be off where the gate's load is comparable with Zs
    voltage, _ = driver_and_gate(gain, zs, zl)
    alone = -voltage["v(xchan.xota.vcmfb)"] / voltage["v(xchan.xota.vcmfb_gate)"]
    assert abs(alone[-1] / loop_gain[-1] - 1) > 0.5


def test_cmfb_reading_with_the_current_reversed_is_wrong():
    freq = np.logspace(4, 9, 201)
    gain = 800 / (1 + 1j * freq / 3e3) / (1 + 1j * freq / 30e6)
    # a gate load comparable with the driver's impedance near the crossing
    zl = 1 / (2j * np.pi * freq * 5e-12)
    voltage, current = driver_and_gate(gain, 50e3, zl)
    current["i(v.xchan.xota.vcmfb_probe)"] = -current["i(v.xchan.xota.vcmfb_probe)"]
    true = measure.phase_margin(freq, gain * zl / (50e3 + zl))
    read = measure.phase_margin(freq, loop.cmfb_loop(voltage, current))
    assert abs(read[0] - true[0]) > 10 or abs(read[1] / true[1] - 1) > 0.1


def test_cmfb_reading_without_the_probe_current_fails():
    freq = np.logspace(4, 9, 11)
    voltage, current = driver_and_gate(100.0 + 0 * freq, 5e3, 1e6 + 0 * freq)
    with pytest.raises(KeyError):
        loop.cmfb_loop(voltage, {})


def test_double_injection_refuses_unequal_sweeps():
    with pytest.raises(ValueError):
        measure.double_injection(np.ones(3), np.ones(4))
    with pytest.raises(ValueError):
        measure.double_injection(np.array([1.0, np.nan]), np.ones(2))
