# ---------------------------------------------------------------------------
# test_merge_fingers.py  Known-answer tests of tools/merge_fingers.py
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import merge_fingers  # noqa: E402

SCHEMATIC = """.subckt pair vdd vss inp inn outp tail
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8 L=0.25 W=3 nf=3 ad='0.3'
+ as='0.4' mult=1 m=1
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8 L=0.25 W=3 nf=3
XR1 cmp1 outp vss sky130_fd_pr__res_high_po W=0.35 L=500 mult=1 m=1
XC1 outp cmp1 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
.ends
"""

# three fingers of XM1 in alternating orientation, two of XM2 and a dummy
EXTRACTED = """* pair, extracted by Magic
.subckt pair vdd vss inp inn outp tail
X0 foldn inp tail tail sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.25
X1 tail inp foldn tail sky130_fd_pr__pfet_01v8 ad=0.5 pd=5 as=0.1 ps=1 w=1 l=0.25
X2 foldn inp tail tail sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0 ps=0 w=1 l=0.25
X3 foldp inn tail tail sky130_fd_pr__pfet_01v8 ad=1k pd=2 as=0 ps=0 w=1.5 l=0.25
X4 tail inn foldp tail sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=1.5 l=0.25
X5 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.25
X6 outp cmp1 vss sky130_fd_pr__res_high_po_0p35 l=500
X7 outp cmp1 sky130_fd_pr__cap_mim_m3_1 l=14 w=14
Cw0 inp tail 2.5e-15
.ends
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X") or line.startswith("x"):
            name, nets, model, params = merge_fingers.split(line)
            found[name] = (nets, {key: merge_fingers.number(value) for key, value in params.items()})
    return found


def test_fingers_add_up_in_schematic_orientation():
    found = devices(merge_fingers.merge(EXTRACTED, SCHEMATIC))
    nets, params = found["XM1"]
    assert nets == ["foldn", "inp", "tail", "tail"]
    assert params["nf"] == 3 and params["w"] == pytest.approx(3.0)
    # X1 is drawn with drain and source swapped, so its 0.5 lands on as
    assert params["ad"] == pytest.approx(0.3) and params["as"] == pytest.approx(0.7)
    assert params["pd"] == pytest.approx(3.0) and params["ps"] == pytest.approx(7.0)
    nets, params = found["XM2"]
    assert params["nf"] == 2 and params["w"] == pytest.approx(3.0)
    assert params["ad"] == pytest.approx(1000.0) and params["as"] == pytest.approx(0.0)


def test_dummy_passives_and_wiring_kept():
    text = merge_fingers.merge(EXTRACTED, SCHEMATIC)
    found = devices(text)
    assert found["xdummy_tail_pfet"][1]["nf"] == 1
    assert found["XR1"][0] == ["outp", "cmp1", "vss"]
    assert found["XC1"][0] == ["outp", "cmp1"]
    assert "Cw0 inp tail 2.5e-15" in text.splitlines()
    assert text.splitlines()[0].startswith(".subckt pair ") and text.rstrip().endswith(".ends")


# two units of one side and a dummy with both plates on vss
ARRAY_SCHEMATIC = """.subckt caps sump cinp vss
XC1 sump cinp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XC2 sump cinp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
.ends
"""
ARRAY_EXTRACTED = """.subckt caps sump cinp vss
X0 sump cinp sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X2 cinp sump sky130_fd_pr__cap_mim_m3_1 l=14 w=14
Cw0 cinp vss 1e-13
.ends
"""


def test_array_of_passives_keeps_units_and_shorted_dummy():
    text = merge_fingers.merge(ARRAY_EXTRACTED, ARRAY_SCHEMATIC)
    lines = text.splitlines()
    assert "XC1 sump cinp sky130_fd_pr__cap_mim_m3_1 l=14 w=14" in lines
    assert "XC2 cinp sump sky130_fd_pr__cap_mim_m3_1 l=14 w=14" in lines
    assert "xdummy_vss_cap1 vss vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14" in lines
    assert "Cw0 cinp vss 1e-13" in lines


def test_array_unit_on_a_wrong_net_fails():
    with pytest.raises(ValueError, match="no schematic cap on vss cinp"):
        merge_fingers.merge(ARRAY_EXTRACTED.replace("X2 cinp sump", "X2 vss cinp"), ARRAY_SCHEMATIC)


def test_wiring_alone_fails():
    wiring = ".subckt caps sump cinp vss\nCw0 cinp vss 1e-13\n.ends\n"
    with pytest.raises(ValueError, match="no subcircuit with devices"):
        merge_fingers.merge(wiring, ARRAY_SCHEMATIC)


def test_more_units_than_the_schematic_fails():
    extra = ARRAY_EXTRACTED.replace("Cw0", "X3 sump cinp sky130_fd_pr__cap_mim_m3_1 l=14 w=14\nCw0")
    with pytest.raises(ValueError, match="no schematic cap on sump cinp"):
        merge_fingers.merge(extra, ARRAY_SCHEMATIC)


def test_stray_finger_fails():
    stray = EXTRACTED.replace("X2 foldn inp tail", "X2 foldp inp tail")
    with pytest.raises(ValueError, match="X2"):
        merge_fingers.merge(stray, SCHEMATIC)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED.replace("w=1.5", "w=wide"), SCHEMATIC)
    with pytest.raises(ValueError):
        merge_fingers.merge("* nothing here\n", SCHEMATIC)
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED, "* no devices\n")


def test_parallel_twins_share_fingers():
    schematic = """.subckt half cmc ref tail
XM5 cmc ref tail tail sky130_fd_pr__pfet_01v8 L=6 W=2 nf=1
XM6 cmc ref tail tail sky130_fd_pr__pfet_01v8 L=6 W=2 nf=1
.ends
"""
    extracted = """.subckt half cmc ref tail
X0 cmc ref tail tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=6
X1 tail ref cmc tail sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.58 ps=4.58 w=2 l=6
.ends
"""
    found = devices(merge_fingers.merge(extracted, schematic))
    assert sorted(found) == ["XM5", "XM6"]
    assert found["XM5"][1]["nf"] == 1 and found["XM5"][1]["w"] == pytest.approx(2.0)
    assert found["XM6"][1]["nf"] == 1 and found["XM6"][1]["as"] == pytest.approx(0.6)
