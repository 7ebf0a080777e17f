# ---------------------------------------------------------------------------
# test_crossings.py   Header changes for the crossing runs
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402

# the header that signoff writes for slow_cold, kit paths shortened
HEADER = (Path(__file__).resolve().parent / "cases" / "header_slow_cold.spice").read_text()
POINT = crossings.Point("ss_cold_1v98", "slow_cold", "ss", "low", -40, 1.98)


def test_header_swaps_passives_and_sets_supply():
    text = crossings.crossing_header(HEADER, POINT)
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text and "rescap/res_low__cap_low__lin.spice" in text
    assert "high" not in text
    assert re.findall(r"(?m)^\.temp (\S+)", text) == ["-40"]
    assert re.findall(r"(?m)^\.param vdd=(\S+)", text) == ["1.98"]
    assert "parameters_fet_ss.spice" in text
    unchanged = [line for line in HEADER.splitlines() if "high" not in line
                 and not line.startswith((".temp", ".param vdd", "*"))]
    assert all(line in text.splitlines() for line in unchanged)


def test_header_of_another_process_fails():
    point = POINT._replace(process="ff")
    with pytest.raises(ValueError, match="process"):
        crossings.crossing_header(HEADER, point)


@pytest.mark.parametrize("cut", [".temp -40\n", ".param vdd=1.62\n", "__lin.spice\n"])
def test_header_missing_a_section_fails(cut):
    lines = [line for line in HEADER.splitlines(keepends=True) if not line.endswith(cut)]
    with pytest.raises(ValueError, match="not one"):
        crossings.crossing_header("".join(lines), POINT)


def test_header_with_mismatch_fails():
    with pytest.raises(ValueError, match="mismatch"):
        crossings.crossing_header(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), POINT)


def test_block_problems_finds_failed_measures():
    text = ("gm_ns = 1.46\n"
            "Warning: Eta0 = -0.0286 is negative.\n"
            "meas tran t_hi failed!\n"
            "Error: no such vector foo\n")
    assert crossings.block_problems(text) == ["Error: no such vector foo", "meas tran t_hi failed!"]
    assert crossings.block_problems("gm_ns = 1.46\n") == []


def test_netlist_source_names_drawn_cells_only():
    schematic = {"cell": [{"name": "bias_gen", "layout": ""}]}
    drawn = {"cell": [{"name": "bias_gen", "layout": ""},
                      {"name": "ota", "layout": "build/gds/ota.gds"}]}
    assert crossings.corners.netlist_source(schematic) == "the schematic"
    assert crossings.corners.netlist_source({}) == "the schematic"
    text = crossings.corners.netlist_source(drawn)
    assert "ota extracted" in text and "bias_gen" not in text


def test_netlist_source_reads_the_library_patterns():
    every = {"library": {"cells": ["bias_gen", "ota"], "layout": "build/gds/{cell}.gds"}}
    assert crossings.corners.netlist_source(every).startswith("every leaf extracted")
    one_out = {"library": {"cells": ["bias_gen", "ota"], "layout": "build/gds/{cell}.gds"},
               "cell": [{"name": "bias_gen", "layout": ""}]}
    text = crossings.corners.netlist_source(one_out)
    assert "ota extracted" in text and "bias_gen" not in text
