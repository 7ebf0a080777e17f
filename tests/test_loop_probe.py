# ---------------------------------------------------------------------------
# test_loop_probe.py  Tests of the BYPASS loop probe in benches/loop.py
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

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
