# ---------------------------------------------------------------------------
# test_runs.py        Known-answer tests of the run reader and statistics
# ---------------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import corners  # noqa: E402
import runs  # noqa: E402

# a signoff sim --out folder cut down to the files that the reader opens
CASES = Path(__file__).resolve().parent / "cases" / "runs"
CORNERS = ["tt", "slow_cold", "fast_hot"]


@pytest.fixture
def out(tmp_path):
    copy = tmp_path / "out"
    shutil.copytree(CASES, copy)
    return copy


def run_folder(out, bench, name):
    return out / "spec" / bench / name


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------
def test_figures_reads_echo_and_meas_lines():
    text = ("gain_8k = 9.9843\n"
            "highpass_hz = 79.015\n"
            "settle_drift_node = vsp\n"
            "supply              =  -5.6394e-09\n"
            "t_hi = 1.2e-05 targ= 1.2e-05\n"
            "phase = nan\n")
    assert runs.figures(text) == {"gain_8k": 9.9843, "highpass_hz": 79.015, "supply": -5.6394e-09}


def test_figures_keeps_the_last_value():
    assert runs.figures("thd_dbc = -70\nthd_dbc = -35\n")["thd_dbc"] == -35


def test_figure_missing_fails(out):
    [run] = [run for run in runs.read_runs(out, "ac", CORNERS) if run.seed == 10002]
    assert runs.figure(run, "out_offset_mv") == 47.2
    with pytest.raises(ValueError, match="printed no gain_8k"):
        runs.figure(run, "gain_8k")


@pytest.mark.parametrize("text, value", [("20p", 20e-12), ("-1e-10", -1e-10), ("1n", 1e-9),
                                         ("0", 0.0), ("2.5e-11", 2.5e-11), ("30f", 30e-15),
                                         ("0.04p", 40e-15)])
def test_spice_number(text, value):
    assert runs.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{ileakp}", "20 pA", "", "p20"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(ValueError):
        runs.spice_number(text)


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------
def test_parse_folder():
    assert runs.parse_folder("tt", CORNERS) == ("tt", None, {})
    assert runs.parse_folder("slow_cold_sample_10002_ileakn_5e-11_ileakp_-2e-11", CORNERS) == \
        ("slow_cold", 10002, {"ileakn": "5e-11", "ileakp": "-2e-11"})
    assert runs.parse_folder("fast_hot_ileakp_0", CORNERS) == ("fast_hot", None, {"ileakp": "0"})
    assert runs.parse_folder("fast_hot_vdd_1.62_sample_250001", CORNERS) == \
        ("fast_hot", 250001, {"vdd": "1.62"})


@pytest.mark.parametrize("name", ["typical", "tt_sample_x", "slow_cold_ileakp", "fast_hot_ileakp_1e-10x",
                                  "tt_sample_1_sample_2", "tt_vdd_1.62_sample_"])
def test_parse_folder_garbled_fails(name):
    with pytest.raises(ValueError):
        runs.parse_folder(name, CORNERS)


def test_read_runs(out):
    found = {(run.corner, run.seed): run for run in runs.read_runs(out, "ac", CORNERS)}
    assert set(found) == {("tt", None), ("tt", 10001), ("slow_cold", 10002), ("fast_hot", None)}
    assert found[("tt", 10001)].figures["out_offset_mv"] == -31.5
    assert found[("slow_cold", 10002)].figures["tail_vsd_min_v"] == 0.205
    assert found[("fast_hot", None)].params == {"ileakn": "1e-10", "ileakp": "-2e-11"}
    [thd] = runs.read_runs(out, "thd", CORNERS)
    assert thd.figures["thd_dbc"] == -73.853 and thd.figures["ileakn_pa"] == 50


def test_read_runs_wrong_seed_fails(out):
    header = run_folder(out, "ac", "tt_sample_10001") / "header.spice"
    header.write_text(header.read_text().replace("seed=10001", "seed=1"))
    with pytest.raises(ValueError, match="sample 10001 runs with seed 1"):
        runs.read_runs(out, "ac", CORNERS)


def test_read_runs_sample_without_mismatch_fails(out):
    header = run_folder(out, "ac", "tt_sample_10001") / "header.spice"
    header.write_text(header.read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    with pytest.raises(ValueError, match="mismatch switched off"):
        runs.read_runs(out, "ac", CORNERS)


def test_read_runs_nominal_with_mismatch_fails(out):
    header = run_folder(out, "ac", "tt") / "header.spice"
    header.write_text(header.read_text().replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))
    with pytest.raises(ValueError, match="nominal run"):
        runs.read_runs(out, "ac", CORNERS)


def test_read_runs_parameter_missing_from_header_fails(out):
    header = run_folder(out, "ac", "fast_hot_ileakn_1e-10_ileakp_-2e-11") / "header.spice"
    header.write_text(header.read_text().replace(".param ileakp=-2e-11\n", ""))
    with pytest.raises(ValueError, match="does not set ileakp=-2e-11"):
        runs.read_runs(out, "ac", CORNERS)


def test_read_runs_missing_log_or_bench_fails(out):
    (run_folder(out, "ac", "tt") / "command.log").unlink()
    with pytest.raises(ValueError, match="no log"):
        runs.read_runs(out, "ac", CORNERS)
    with pytest.raises(ValueError, match="never ran"):
        runs.read_runs(out, "noise", CORNERS)


def test_leakage_from_command_decks_and_deck_log(out):
    arrived = runs.leakage_arrived(run_folder(out, "ac", "fast_hot_ileakn_1e-10_ileakp_-2e-11"))
    assert arrived["p"] == pytest.approx(-2e-11) and arrived["n"] == pytest.approx(1e-10)
    arrived = runs.leakage_arrived(run_folder(out, "thd", "fast_hot_ileakn_5e-11_ileakp_-2e-11"))
    assert arrived["p"] == pytest.approx(-2e-11) and arrived["n"] == pytest.approx(5e-11)


def test_leakage_disagreeing_or_missing_fails(out):
    folder = run_folder(out, "ac", "fast_hot_ileakn_1e-10_ileakp_-2e-11")
    deck = folder / "settled.sp"
    deck.write_text(deck.read_text().replace("dc 1e-10", "dc 2e-11"))
    with pytest.raises(ValueError, match="two leakages on side n"):
        runs.leakage_arrived(folder)
    with pytest.raises(ValueError, match="no leakage"):
        runs.leakage_arrived(run_folder(out, "ac", "tt"))


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------
def test_stats_known_answer():
    spread = runs.stats([1.0, 2.0, 3.0, 4.0], "max")
    assert spread.count == 4 and spread.mean == 2.5
    assert spread.sigma == pytest.approx(math.sqrt(5 / 3))
    assert (spread.least, spread.greatest, spread.worst) == (1.0, 4.0, 4.0)


@pytest.mark.parametrize("values", [[-3.0, 2.0], [2.0, -3.0]])
def test_worst_farthest_from_zero_either_order(values):
    assert runs.stats(values, "abs").worst == -3.0
    assert runs.stats(values, "min").worst == -3.0
    assert runs.stats(values, "max").worst == 2.0


@pytest.mark.parametrize("values, direction", [([1.0], "abs"), ([1.0, float("nan")], "abs"),
                                               ([1.0, 2.0], "largest")])
def test_stats_garbled_fails(values, direction):
    with pytest.raises(ValueError):
        runs.stats(values, direction)


@pytest.mark.parametrize("samples", [{10001: 5.0, 10002: -7.0, 20001: 2.0, 20002: -1.0},
                                     {20002: -1.0, 20001: 2.0, 10002: -7.0, 10001: 5.0}])
def test_extremes_either_order(samples):
    positive, negative = runs.extremes(samples)
    assert positive == (10001, 5.0) and negative == (10002, -7.0)


def test_extremes_one_sign_only():
    positive, negative = runs.extremes({1: 3.0, 2: 1.0})
    assert positive == (1, 3.0) and negative is None


def test_crossings_known_answer():
    [(x, rising)] = runs.crossings([(0, 50), (100, 80)], 70)
    assert x == pytest.approx(200 / 3) and rising


def test_crossings_both_sides_in_any_order():
    points = [(100, 80.0), (-100, 90.0), (0, 40.0), (20, 45.0)]
    found = runs.crossings(points, 70)
    assert [rising for _, rising in found] == [False, True]
    assert found[0][0] == pytest.approx(-60) and found[1][0] == pytest.approx(20 + 80 * 25 / 35)
    assert runs.crossings(list(reversed(points)), 70) == found


def test_crossings_none_below_level():
    assert runs.crossings([(0, 40), (20, 45)], 70) == []


@pytest.mark.parametrize("points", [[(0, 40)], [(0, 40), (0, 80)], [(0, 40), (10, float("nan"))]])
def test_crossings_garbled_fails(points):
    with pytest.raises(ValueError):
        runs.crossings(points, 70)


# ---------------------------------------------------------------------------
# Corner runs
# ---------------------------------------------------------------------------
def test_pair_seeds():
    assert corners.pair_seeds(7, 6) == [7, 8, 9]
    for count in (5, 0):
        with pytest.raises(SystemExit):
            corners.pair_seeds(1, count)


def test_chosen_samples_map_to_their_pair():
    samples = {10001: {"out_offset_mv": -12.0}, 10002: {"out_offset_mv": 30.0},
               20001: {"out_offset_mv": 4.0}, 20002: {"out_offset_mv": -40.0}}
    chosen = corners.chosen_samples(samples)
    assert [item.seed for item in chosen] == [10002, 20002]
    assert [item.seed // corners.SEED_STRIDE for item in chosen] == [1, 2]


def test_sample_run_prefers_the_plain_run():
    def run(corner, seed, params):
        return runs.Run("thd", corner, seed, params, Path("."), {})
    found = [run("tt", None, {}), run("tt", 250001, {"vdd": "1.62"}), run("tt", 250002, {"vdd": "1.62"}),
             run("fast_hot", 250001, {}), run("fast_hot", 250001, {"vdd": "1.62"})]
    assert corners.sample_run(found, 250001, "tt").params == {"vdd": "1.62"}
    assert corners.sample_run(found, 250002, "tt").seed == 250002
    assert corners.sample_run(found, 250001, "fast_hot").params == {}
    with pytest.raises(ValueError):
        corners.sample_run(found, 250003, "tt")
    with pytest.raises(ValueError):
        corners.sample_run(found, 250001, "slow_cold")


def test_limits_from_rows():
    row = {"figure": "thd.thd_dbc", "max": -60}
    assert corners.within(-73.9, row) and not corners.within(-55.0, row)
    assert corners.limit_text({"min": 9.8, "max": 10.2}) == "at least 9.8 and at most 10.2"
