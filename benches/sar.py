#!/usr/bin/env python3
"""sar bench: the sar_cal loop bench and reset test in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = "rtl/sar_cal.sv"

# top, source, summary line, figure
BENCHES = (
    ("sar_cal_tb", "tests/sar/sar_cal_tb.sv",
     re.compile(r"sar_cal_tb: (\d+) cases, (\d+) checks, (\d+) failures"), "failures"),
    ("sar_reset_tb", "tests/sar/sar_reset_tb.sv",
     re.compile(r"sar_reset_tb: (\d+) samples, (\d+) unknown outputs"), "unknown_outputs"),
)

# failure lines printed before the bench's summary
SHOWN_FAILURES = 20


class BenchError(Exception):
    pass


def parse_summary(text, top, pattern):
    """The count in a bench's one closing summary line."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"{top}:")]
    if not lines:
        raise BenchError(f"{top} printed no summary line")
    if len(lines) > 1:
        raise BenchError(f"{top} printed {len(lines)} summary lines")
    match = pattern.fullmatch(lines[0])
    if not match:
        raise BenchError(f"{top} summary line is unreadable: {lines[0]!r}")
    return int(match.groups()[-1])


def judge(top, returncode, count):
    """Accept a run whose exit status agrees with its count."""
    # The benches end with $fatal when they count a failure, so a non-zero exit with
    # a zero count is a crash and a zero exit with a count is a broken bench.
    if returncode != 0 and count == 0:
        raise BenchError(f"{top} exited with status {returncode} but counted nothing")
    if returncode == 0 and count != 0:
        raise BenchError(f"{top} counted {count} but exited with status 0")
    return count


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def compile_bench(top, sources, folder):
    print(f"sar: compiling {top}", flush=True)
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(program)] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not program.is_file():
        print(result.stdout + result.stderr, flush=True)
        raise BenchError(f"{top} did not compile (status {result.returncode})")
    return program


def run_bench(top, program, pattern, folder):
    print(f"sar: running {top}", flush=True)
    result = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True, check=False)
    text = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(text)

    # show the first failures
    failures = [line for line in text.splitlines() if "FAIL" in line]
    for line in failures[:SHOWN_FAILURES]:
        print(f"sar: {line.strip()}", flush=True)
    if len(failures) > SHOWN_FAILURES:
        print(f"sar: {len(failures) - SHOWN_FAILURES} more failure lines in {top}.log", flush=True)

    count = judge(top, result.returncode, parse_summary(text, top, pattern))
    print(f"sar: {top} counted {count}, log in {top}.log", flush=True)
    return count


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sar: SIGNOFF_DIR is not set", flush=True)
        return 1
    folder = Path(folder)
    figures = []
    try:
        for top, source, pattern, figure in BENCHES:
            program = compile_bench(top, [ROOT / LOGIC, ROOT / source], folder)
            figures.append((figure, run_bench(top, program, pattern, folder)))
    except BenchError as error:
        print(f"sar: {error}", flush=True)
        return 1
    for figure, count in figures:
        print(f"{figure} = {count}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
