#!/usr/bin/env python3
"""mode bench: low_gain changed with the tone running and during a calibration."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import mode, rf, twotone  # noqa: E402
from benches import deck  # noqa: E402

ENVELOPE = "Venvelope envelope 0 pwl(0 0 3.30u 0 3.301u 1 3.65u 1 3.651u 0)"
TONE = ((3.301e-6, 3.65e-6),)
FREQUENCY = 2.44e9
EMF = 0.02
WINDOW = 150e-9
FINAL_SPAN = 20e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    print("mode: calibration, two mode changes, en drop and a second calibration", flush=True)
    path = deck.compose("benches/mode.sp", folder, "mode bench", [(ENVELOPE, deck.envelope(TONE, 50e-12))])
    found = deck.figures(deck.run(path))
    needed = ["code_0", "code_1", "code_2", "edge_low_s", "edge_high_s", "lead_a_ns", "lead_b_ns",
              "done_first_us", "done_second_us"]
    missing = [name for name in needed if name not in found]
    if missing:
        deck.fail(f"mode: no {', '.join(missing)} in {path.with_suffix('.log')}")

    # code kept through the mode changes, and found again after the en drop
    print(f"mode_first_code = {found['code_0']:.1f}")
    print(f"mode_second_code = {found['code_2']:.1f}")
    print(f"code_hold_lsb = {abs(found['code_1'] - found['code_0']):.1f}")
    print(f"recal_shift_lsb = {abs(found['code_2'] - found['code_0']):.1f}")
    print(f"toggle_lead_a_ns = {found['lead_a_ns']:.2f}")
    print(f"toggle_lead_b_ns = {found['lead_b_ns']:.2f}")

    # gain settling after each change
    try:
        time, value = twotone.read_wrdata(folder / "mode_tone.txt")
        settled = {}
        for name, edge in (("low", found["edge_low_s"]), ("high", found["edge_high_s"])):
            centres, gain = mode.gain_envelope(time, value, FREQUENCY, EMF, edge - 30e-9, edge + WINDOW - 5e-9)
            settled[name] = mode.settle_time(centres, gain, edge, FINAL_SPAN)
            print(f"mode: into {name} gain, {settled[name][1]:.2f} dB after {settled[name][0] * 1e9:.1f} ns", flush=True)
    except rf.MeasurementError as error:
        deck.fail(f"mode: {error}")
    print(f"settle_low_ns = {settled['low'][0] * 1e9:.2f}")
    print(f"settle_high_ns = {settled['high'][0] * 1e9:.2f}")
    print(f"mode_settle_ns = {max(settled['low'][0], settled['high'][0]) * 1e9:.2f}")
    print(f"tone_step_db = {settled['high'][1] - settled['low'][1]:.3f}")


if __name__ == "__main__":
    main()
