"""Summary parsing and failure handling of the sar bench script."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import sar

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TOP, SOURCE, PATTERN, FIGURE = sar.BENCHES[0]
RESET_TOP, _, RESET_PATTERN, _ = sar.BENCHES[1]


def test_summary_count_is_read():
    print("sar: a summary line with a known count")
    text = "case 1: run\n  FAIL at 10.0 ns: code\nsar_cal_tb: 304 cases, 50050 checks, 7 failures\n"
    assert sar.parse_summary(text, TOP, PATTERN) == 7
    text = "reset: en falls\nsar_reset_tb: 244 samples, 3 unknown outputs\n"
    assert sar.parse_summary(text, RESET_TOP, RESET_PATTERN) == 3


def test_missing_summary_fails():
    print("sar: a log without its summary line")
    with pytest.raises(sar.BenchError, match="no summary"):
        sar.parse_summary("case 1: run\n  pass\n", TOP, PATTERN)


@pytest.mark.parametrize("line", [
    "sar_cal_tb: 304 cases, 50050 checks, many failures",
    "sar_cal_tb: 304 cases, 50050 checks, -1 failures",
    "sar_cal_tb: 304 cases, 50050 checks",
    "sar_cal_tb: 304 cases, 50050 checks, 0 failures, 2 more",
])
def test_garbled_summary_fails(line):
    print(f"sar: garbled summary {line!r}")
    with pytest.raises(sar.BenchError, match="unreadable"):
        sar.parse_summary(f"case 1: run\n{line}\n", TOP, PATTERN)


def test_repeated_summary_fails():
    print("sar: two summary lines")
    text = "sar_cal_tb: 1 cases, 2 checks, 0 failures\nsar_cal_tb: 1 cases, 2 checks, 1 failures\n"
    with pytest.raises(sar.BenchError, match="2 summary lines"):
        sar.parse_summary(text, TOP, PATTERN)


def test_exit_status_must_agree():
    print("sar: exit status against the count, both ways")
    assert sar.judge(TOP, 0, 0) == 0
    assert sar.judge(TOP, 1, 5) == 5
    with pytest.raises(sar.BenchError, match="counted nothing"):
        sar.judge(TOP, 1, 0)
    with pytest.raises(sar.BenchError, match="status 0"):
        sar.judge(TOP, 0, 5)


def test_compile_failure_fails(tmp_path):
    print("sar: a bench that does not compile")
    with pytest.raises(sar.BenchError, match="did not compile"):
        sar.compile_bench(TOP, [CASES / "sar_broken_tb.sv"], tmp_path)


def test_stopped_bench_fails(tmp_path):
    print("sar: a bench that stops before its summary")
    program = sar.compile_bench(TOP, [CASES / "sar_no_summary_tb.sv"], tmp_path)
    with pytest.raises(sar.BenchError, match="no summary"):
        sar.run_bench(TOP, program, PATTERN, tmp_path)


def test_missing_simulator_fails(tmp_path):
    print("sar: no iverilog or vvp on the PATH")
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "PATH": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "benches/sar.py")], env=environment, cwd=ROOT,
                            capture_output=True, text=True, check=False)
    print(result.stdout)
    assert result.returncode != 0
    assert "iverilog is not on the PATH" in result.stdout
    assert f"{FIGURE} =" not in result.stdout
