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
