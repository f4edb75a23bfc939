#!/usr/bin/env python3
"""mode bench: low_gain changed after done and during a calibration."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402

NEEDED = ["code_0", "code_1", "code_2", "lead_a_ns", "lead_b_ns", "done_first_us", "done_second_us"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    print("mode: calibration, two mode changes, en drop and a second calibration", flush=True)
    path = deck.compose("benches/mode.sp", folder, "mode bench")
    found = deck.figures(deck.run(path))
    missing = [name for name in NEEDED if name not in found]
    if missing:
        deck.fail(f"mode: no {', '.join(missing)} in {path.with_suffix('.log')}")

    # code kept through the mode changes, and found again after the en drop
    print(f"mode_first_code = {found['code_0']:.1f}")
    print(f"mode_second_code = {found['code_2']:.1f}")
    print(f"code_hold_lsb = {abs(found['code_1'] - found['code_0']):.1f}")
    print(f"recal_shift_lsb = {abs(found['code_2'] - found['code_0']):.1f}")
    print(f"toggle_lead_a_ns = {found['lead_a_ns']:.2f}")
    print(f"toggle_lead_b_ns = {found['lead_b_ns']:.2f}")


if __name__ == "__main__":
    main()
