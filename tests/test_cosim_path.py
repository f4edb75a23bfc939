"""Calibration from a checkout whose path has capital letters."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import deck

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CASES = Path(__file__).resolve().parent / "cases"


def test_runner_fails_without_logic(tmp_path, capsys):
    print("cosim: a deck whose logic module is missing must fail")
    path = tmp_path / "cosim_missing.sp"
    shutil.copy(CASES / "cosim_missing.sp", path)
    with pytest.raises(SystemExit):
        deck.run(path)
    assert "co-simulator" in capsys.readouterr().out


def test_calibration_under_capitals(tmp_path):
    print("cosim: one calibration at tt from a folder named with capitals")
    for needed in ("build/cosim/sar_cal.vvp", "build/netlist/lna_core.spice"):
        assert (ROOT / needed).is_file(), f"{needed} is missing, run make"

    # copy the project below a folder with capitals
    checkout = tmp_path / "RadioFrontEnd" / "Rumba"
    shutil.copytree(ROOT, checkout, ignore=shutil.ignore_patterns(".git", "signoff", "layout", "__pycache__"),
                    symlinks=True)
    folder = checkout / "build" / "Run"
    folder.mkdir()

    # models, leaves and the analog cell as the sign-off command would give them
    header = folder / "header.spice"
    header.write_text(f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".option seed=1\n.temp 27\n.param vdd=1.8\n")
    netlist = folder / "cells.spice"
    cells = [*sorted((checkout / "build/netlist").glob("*.spice")), checkout / "spice/rumba_front.spice"]
    netlist.write_text("".join(path.read_text() for path in cells))

    environment = os.environ | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    script = f"from pathlib import Path; from benches import calibrate; print(calibrate.run(Path({str(folder)!r})))"
    result = subprocess.run([sys.executable, "-c", script], cwd=checkout, env=environment, capture_output=True,
                            text=True, timeout=900, check=False)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "calibrate: done" in result.stdout
    code = int(result.stdout.split("code ")[-1].split(",")[0])
    assert 2 <= code <= 61
