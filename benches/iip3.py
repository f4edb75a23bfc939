#!/usr/bin/env python3
"""iip3 bench: calibrate, then two tones and a compression staircase in both modes at the found code."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import mode, rf, twotone  # noqa: E402
from benches import calibrate, deck, model  # noqa: E402

HELD = ".param code0=0 code1=0 code2=0 code3=0 code4=0 code5=1 half=0"
TONE_DBM = -25.0

# A 4 ps step and a 70 ns run read the intercept within 0.01 dB of a 2 ps step
# and 120 ns (note Time step of the two-tone runs).
TWO_TONES = "tran 4p 70n 20n 4p\nlinearize v(rf_out)\nwrdata iip3_out.txt v(rf_out)"

# The low-gain products lie about 53 dB under the tones, which a 4 ps step still resolves.
LOW_TWO_TONES = "tran 4p 90n 40n 4p\nlinearize v(rf_out)\nwrdata iip3_low_out.txt v(rf_out)"

# one tone stepped in level every 20 ns, read over the last 8 ns of each step
LEVELS_DBM = np.array([-30.0, -20.0, -16.0, -14.0, -12.0, -10.0, -8.0, -6.0])
STEP = 20e-9
READ = 8e-9


def two_tones(folder, held):
    """Two-tone records in high and low gain, one deck."""
    print("iip3: two-tone transients in both modes", flush=True)
    path = deck.compose("benches/iip3.sp", folder, "iip3 bench at a held code",
                        [held, (TWO_TONES, TWO_TONES + "\nalterparam low_gain=1\nreset\n" + LOW_TWO_TONES)])
    deck.run(path)
    results = {}
    for name, record in (("", "iip3_out.txt"), ("_low", "iip3_low_out.txt")):
        time, value = twotone.read_wrdata(folder / record)
        results[name] = twotone.iip3_dbm(time, value, 2.44e9, 2.46e9, TONE_DBM, model.WINDOW)
    return results


def staircase():
    """Envelope source of the level staircase, in peak EMF."""
    points = []
    for index, level in enumerate(LEVELS_DBM):
        amplitude = model.available_amplitude(level)
        start = index * STEP
        points += [f"{start + 0.5e-9:.4e} {amplitude:.6g}", f"{start + STEP:.4e} {amplitude:.6g}"]
    return "Venvelope envelope 0 pwl(0 0 " + " ".join(points) + ")"


def compression(folder, held):
    """Input 1 dB compression point in high and low gain."""
    print(f"iip3: compression staircase of {len(LEVELS_DBM)} levels in both modes", flush=True)
    stop = len(LEVELS_DBM) * STEP
    control = (f"tran 20p {stop:.4e} 0 20p\nwrdata staircase_out.txt v(rf_out)\n"
               f"alterparam low_gain=1\nreset\ntran 20p {stop:.4e} 0 20p\nwrdata staircase_low_out.txt v(rf_out)")
    path = deck.compose("benches/iip3.sp", folder, "compression staircase at a held code",
                        [held, ("Vtone1 t1 0 sin(0 {tone} 2.44g)",
                                staircase() + "\nBtone1 t1 0 v = v(envelope) * sin(2 * 3.14159265 * 2.44e9 * time)"),
                         ("Vtone2 p1 t1 sin(0 {tone} 2.46g)", "Vtone2 p1 t1 0"), (TWO_TONES, control)])
    deck.run(path)
    points = {}
    for name, record in (("", "staircase_out.txt"), ("_low", "staircase_low_out.txt")):
        time, value = twotone.read_wrdata(folder / record)
        gains = []
        for index, level in enumerate(LEVELS_DBM):
            stop = (index + 1) * STEP
            emf = model.available_amplitude(level)
            gains.append(mode.gain_envelope(time, value, 2.44e9, emf, stop - READ, stop)[1].mean())
        print("iip3: gain" + name.replace("_", " ") + " " + " ".join(f"{gain:.2f}" for gain in gains), flush=True)
        points[name] = model.compression_point(LEVELS_DBM, np.array(gains))
    return points


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code, half = calibrate.run(folder)
    bits = " ".join(f"code{i}={(code >> i) & 1}" for i in range(6))
    held = (HELD, f".param {bits} half={half}")
    try:
        intercepts = two_tones(folder, held)
        points = compression(folder, held)
    except rf.MeasurementError as error:
        deck.fail(f"iip3: {error}")
    print(f"iip3_dbm = {intercepts[''][0]:.3f}")
    print(f"two_tone_gain_db = {intercepts[''][1]:.3f}")
    print(f"iip3_low_dbm = {intercepts['_low'][0]:.3f}")
    print(f"two_tone_gain_low_db = {intercepts['_low'][1]:.3f}")
    print(f"p1db_dbm = {points['']:.3f}")
    print(f"p1db_low_dbm = {points['_low']:.3f}")
    print(f"p1db_gain_db = {points['_low'] - points['']:.3f}")


if __name__ == "__main__":
    main()
