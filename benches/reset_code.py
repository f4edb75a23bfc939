#!/usr/bin/env python3
"""reset_code bench: S21 at the reset code, no calibration."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import rf  # noqa: E402
from benches import deck  # noqa: E402

CENTRE = 2.44e9

# done and fast low first, as before fast rises, then done high in both modes
CONTROL = """.control
set num_threads=1
alterparam done_level=0
reset
sp lin 3 2.43G 2.45G 0
wrs2p stalled.s2p
alterparam done_level=1
reset
sp lin 3 2.43G 2.45G 0
wrs2p high.s2p
alterparam low_gain=1
reset
sp lin 3 2.43G 2.45G 0
wrs2p low.s2p
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    print("reset_code: S21 at code 32, half 0, done low, then done high in both modes", flush=True)
    path = deck.compose("benches/sp_small.sp", folder, "S21 at the reset code")
    path.write_text(path.read_text() + CONTROL)
    deck.run(path)
    try:
        stalled = rf.read_touchstone(folder / "stalled.s2p")
        high = rf.read_touchstone(folder / "high.s2p")
        low = rf.read_touchstone(folder / "low.s2p")
        print(f"s21_stalled_db = {rf.gain_at(stalled, CENTRE):.3f}")
        print(f"s21_db = {rf.gain_at(high, CENTRE):.3f}")
        print(f"s21_low_db = {rf.gain_at(low, CENTRE):.3f}")
        print(f"gain_step_db = {rf.gain_step_db(high, low, CENTRE):.3f}")
    except rf.MeasurementError as error:
        deck.fail(f"reset_code: {error}")


if __name__ == "__main__":
    main()
