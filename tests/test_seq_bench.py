# ---------------------------------------------------------------------------
# test_seq_bench.py   Tests of the sequencer bench's log reader
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import seq  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "seq"


def read(name, count="failures", marker="FAIL "):
    return seq.read_log((CASES / name).read_text(), count, marker)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_failures_and_checks():
    assert read("bench_two_failures.log") == (2, 544)


def test_unknown_outputs_and_checks():
    assert read("reset_three_unknown.log", "unknown_outputs", "UNKNOWN ") == (3, 55)


# ---------------------------------------------------------------------------
# Missing or garbled logs
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, count, marker, message", [
    ("bench_no_failures_line.log", "failures", "FAIL ", "no failures line"),
    ("bench_garbled_failures.log", "failures", "FAIL ", "garbled failures line"),
    ("bench_unlisted_failures.log", "failures", "FAIL ", "but 1 lines start with FAIL"),
    ("bench_no_checks.log", "failures", "FAIL ", "no checks ran"),
    ("reset_two_count_lines.log", "unknown_outputs", "UNKNOWN ", "2 unknown_outputs lines"),
    ("bench_two_failures.log", "unknown_outputs", "UNKNOWN ", "no unknown_outputs line"),
])
def test_bad_log_fails(name, count, marker, message):
    with pytest.raises(seq.LogError, match=message):
        read(name, count, marker)


def test_empty_log_fails():
    with pytest.raises(seq.LogError, match="no failures line"):
        seq.read_log("", "failures", "FAIL ")


# ---------------------------------------------------------------------------
# Compile and run failures
# ---------------------------------------------------------------------------
def test_missing_testbench_fails(tmp_path):
    bench = seq.Testbench("seq_tb", "tests/cases/seq/absent_tb.sv", "failures", "FAIL ", "checks")
    with pytest.raises(SystemExit, match="iverilog failed"):
        seq.simulate(bench, tmp_path)


def test_testbench_without_counts_fails(tmp_path):
    bench = seq.Testbench("seq_tb", "tests/cases/seq/silent_tb.sv", "failures", "FAIL ", "checks")
    with pytest.raises(SystemExit, match="no failures line"):
        seq.simulate(bench, tmp_path)
