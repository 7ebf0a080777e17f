# ---------------------------------------------------------------------------
# test_datasheet.py   Tests of the datasheet generator's readings
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
ROW = {"name": "gain", "min": 9.8, "max": 10.2, "unit": "V/V"}


def write_sweep(path, freq, columns):
    """A wrdata file as ngspice-45 writes it, complex vectors in two named columns."""
    names = ["frequency"]
    data = [freq]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in np.array(data).T]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# values.csv
# ---------------------------------------------------------------------------
def test_where_gives_corner_sample_and_setting():
    assert datasheet.parse_where("tt", datasheet.CORNERS) == ("tt", None, "")
    assert datasheet.parse_where("slow_cold sample 4", datasheet.CORNERS) == ("slow_cold", 4, "")
    assert datasheet.parse_where("fast_hot vdd=1.62", datasheet.CORNERS) == ("fast_hot", None, "vdd=1.62")
    assert datasheet.parse_where("fast_hot vdd=1.62 sample 11", datasheet.CORNERS) == ("fast_hot", 11, "vdd=1.62")
    assert datasheet.parse_where("tt sample 3 ileakp=0", datasheet.CORNERS) == ("tt", 3, "ileakp=0")


@pytest.mark.parametrize("text", ["warm", "tt sample 3 vdd=1.62 sample 4", "tt sample", "fast_hot vdd=1.62 sample x"])
def test_where_garbled_fails(text):
    with pytest.raises(ValueError):
        datasheet.parse_where(text, datasheet.CORNERS)


def test_values_read_with_their_corners():
    values = datasheet.read_values(CASES / "values.csv")
    assert len(values) == 7
    assert values[3] == datasheet.Value("phase_25k_mismatch", "tt", 1, "", -0.62, "deg")
    assert values[6].at == "vdd=1.62"


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_no_unit.csv", "missing.csv"])
def test_bad_values_file_fails(name):
    with pytest.raises(ValueError):
        datasheet.read_values(CASES / name)


def test_spread_takes_typical_from_nominal_tt_in_either_order():
    values = [value for value in datasheet.read_values(CASES / "values.csv") if value.row == "gain"]
    for ordered in (values, values[::-1]):
        spread = datasheet.spread(ordered)
        assert (spread.least, spread.typical, spread.greatest, spread.count) == (9.90, 9.92, 9.93, 3)


def test_spread_of_samples_has_no_typical():
    values = [value for value in datasheet.read_values(CASES / "values.csv")
              if value.row == "phase_25k_mismatch"]
    spread = datasheet.spread(values)
    assert (spread.least, spread.typical, spread.greatest) == (-0.74, None, -0.55)


# ---------------------------------------------------------------------------
# Limits and tables
# ---------------------------------------------------------------------------
def test_limit_text():
    assert datasheet.limit_of(ROW) == "9.8 to 10.2"
    assert datasheet.limit_of({"name": "noise", "max": 35, "stretch": True}) == "at most 35 (stretch)"
    assert datasheet.limit_of({"name": "margin", "min": 45}) == "at least 45"
    with pytest.raises(ValueError):
        datasheet.limit_of({"name": "bare"})


def test_results_table_gives_spread_of_samples_and_marks_missing_rows():
    values = datasheet.read_values(CASES / "values.csv")
    config = {"spec": [ROW, {"name": "phase_25k_mismatch", "min": -1, "max": 1, "samples": 20},
                       {"name": "model_wake", "max": 15}]}
    lines = datasheet.results_table(config, values).splitlines()
    assert lines[2] == "| gain | 9.8 to 10.2 | V/V | 9.92 | 9.93 | 9.9 |"
    assert lines[3] == ("| phase_25k_mismatch | -1 to 1 |  | -0.62 to -0.55 (2 samples) | "
                        "-0.74 to -0.74 (1 samples) |  |")
    assert lines[4] == "| model_wake | at most 15 |  | not measured |  |  |"


def test_readme_needs_one_pair_of_markers():
    text = f"a\n{datasheet.README_BEGIN}\nold\n{datasheet.README_END}\nb\n"
    assert datasheet.replace_between(text, datasheet.README_BEGIN, datasheet.README_END, "new") == \
        f"a\n{datasheet.README_BEGIN}\nnew\n{datasheet.README_END}\nb\n"
    with pytest.raises(ValueError):
        datasheet.replace_between("a\nb\n", datasheet.README_BEGIN, datasheet.README_END, "new")
    with pytest.raises(ValueError):
        datasheet.replace_between(f"{datasheet.README_END}\n{datasheet.README_BEGIN}\n",
                                  datasheet.README_BEGIN, datasheet.README_END, "new")


# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------
def test_response_reads_phase_against_an_inverting_gain(tmp_path):
    freq = np.array([1e3, 25e3])
    vin = np.array([0.5, 0.5], dtype=complex)
    lag = np.exp(-1j * np.radians([0.1, 1.0]))
    out = -10 * (2 * vin) * lag
    write_sweep(tmp_path / "sweep.txt", freq, {"v(outp)": out / 2, "v(outn)": -out / 2,
                                               "v(inp)": vin, "v(inn)": -vin})
    _, gain, phase = datasheet.response(tmp_path)
    assert gain == pytest.approx([10, 10], rel=1e-6)
    assert phase == pytest.approx([-0.1, -1.0], abs=1e-6)

    # a non-inverting output reads 180 deg away
    write_sweep(tmp_path / "sweep.txt", freq, {"v(outp)": -out / 2, "v(outn)": out / 2,
                                               "v(inp)": vin, "v(inn)": -vin})
    _, _, phase = datasheet.response(tmp_path)
    assert abs(phase[1]) == pytest.approx(179.0, abs=1e-6)


def test_input_noise_is_output_noise_over_gain(tmp_path):
    freq = np.array([100.0, 1e3, 8e3])
    vin = np.full(3, 0.5, dtype=complex)
    write_sweep(tmp_path / "noise_sweep.txt", freq, {"onoise_spectrum": np.array([4e-6, 1e-6, 3.2e-7])})
    write_sweep(tmp_path / "noise_gain.txt", freq, {"v(outp)": -10 * vin, "v(outn)": 10 * vin,
                                                    "v(inp)": vin, "v(inn)": -vin})
    found, density = datasheet.input_noise(tmp_path)
    assert found == pytest.approx(freq)
    assert density == pytest.approx([4e-7, 1e-7, 3.2e-8], rel=1e-9)


def test_input_noise_with_other_frequencies_fails(tmp_path):
    vin = np.full(2, 0.5, dtype=complex)
    write_sweep(tmp_path / "noise_sweep.txt", np.array([100.0, 1e3]), {"onoise_spectrum": np.ones(2)})
    write_sweep(tmp_path / "noise_gain.txt", np.array([100.0, 2e3]), {"v(outp)": vin, "v(outn)": -vin,
                                                                       "v(inp)": vin, "v(inn)": -vin})
    with pytest.raises(ValueError):
        datasheet.input_noise(tmp_path)


def test_input_noise_without_its_sweep_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet.input_noise(tmp_path)


def test_later_run_replaces_an_earlier_value():
    first = datasheet.read_values(CASES / "values.csv")
    second = [datasheet.Value("gain", "tt", None, "", 9.95, "V/V")]
    for groups, expected in (([first, second], 9.95), ([second, first], 9.92)):
        gains = [value for value in datasheet.latest(groups) if value.row == "gain" and value.corner == "tt"]
        assert [value.value for value in gains] == [expected]
    assert len(datasheet.latest([first, second])) == len(first)


# ---------------------------------------------------------------------------
# DC settling from the ac runs
# ---------------------------------------------------------------------------
def write_ac_run(root, name, leak, log, params=""):
    folder = root / "spec" / "ac" / name
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".param MC_MM_SWITCH=0\n.option seed=1\n" + params)
    (folder / "settle.sp").write_text(f"ileakp 0 xdut.xchan.sump dc {leak:g}\n"
                                      f"ileakn 0 xdut.xchan.sumn dc {leak:g}\n")
    (folder / "command.log").write_text(log)


def test_dc_settling_by_corner_and_leakage(tmp_path):
    write_ac_run(tmp_path, "tt", 20e-12, "dc_settle_ms = 212.5\nsettle_length_s = 0.6\n")
    write_ac_run(tmp_path, "tt_ileakn_0_ileakp_0", 0.0, "dc_settle_ms = 999.9\nsettle_length_s = 3\n",
                 ".param ileakn=0\n.param ileakp=0\n")
    found = datasheet.dc_settling(tmp_path)
    assert found[("tt", 20.0)] == (212.5, 0.6)
    assert found[("tt", 0.0)] == (999.9, 3.0)


def test_dc_settling_without_its_figure_fails(tmp_path):
    write_ac_run(tmp_path, "tt", 20e-12, "settle_length_s = 0.6\n")
    with pytest.raises(ValueError, match="dc_settle_ms"):
        datasheet.dc_settling(tmp_path)


def test_dc_settling_without_ac_runs_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet.dc_settling(tmp_path)
