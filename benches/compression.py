#!/usr/bin/env python3
"""compression bench: single-tone power sweep on the transistors at the calibrated code."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import rf, twotone  # noqa: E402
from benches import calibrate, deck, model  # noqa: E402

HELD = ".param code0=0 code1=0 code2=0 code3=0 code4=0 code5=1 half=0"
LEVELS_DBM = np.array([-30.0, -25.0, -22.0, -20.0, -18.0, -16.0, -14.0, -12.0, -10.0, -8.0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code, half = calibrate.run(folder)
    bits = " ".join(f"code{i}={(code >> i) & 1}" for i in range(6))

    # one tone, stepped in level
    control = [".control", "set num_threads=1", "save v(rf_out)"]
    for index, level in enumerate(LEVELS_DBM):
        amplitude = model.available_amplitude(level)
        control += [f"alterparam tone={amplitude:.6g}", "reset", "tran 2p 70n 20n 2p", "linearize v(rf_out)",
                    f"wrdata level_{index}.txt v(rf_out)", "destroy all"]
    control += [".endc", ".end"]

    print(f"compression: {len(LEVELS_DBM)} levels at code {code}, half {half}", flush=True)
    path = deck.compose("benches/iip3.sp", folder, "compression sweep at a held code",
                        [(HELD, f".param {bits} half={half}"),
                         ("Vtone2 p1 t1 sin(0 {tone} 2.46g)", "Vtone2 p1 t1 0"),
                         ("tran 4p 70n 20n 4p", "")])
    text = path.read_text()
    path.write_text(text[:text.index(".control")] + "\n".join(control) + "\n")
    deck.run(path)

    gains = []
    try:
        for index, level in enumerate(LEVELS_DBM):
            time, value = twotone.read_wrdata(folder / f"level_{index}.txt")
            amplitude = twotone.tone_amplitudes(time, value, [2.44e9], model.WINDOW)[0]
            gains.append(twotone.dbm(amplitude, 50.0) - level)
            print(f"compression: {level:.0f} dBm in, gain {gains[-1]:.3f} dB", flush=True)
        print(f"p1db_dbm = {model.compression_point(LEVELS_DBM, np.array(gains)):.3f}")
    except rf.MeasurementError as error:
        deck.fail(f"compression: {error}")


if __name__ == "__main__":
    main()
