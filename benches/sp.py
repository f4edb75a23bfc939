#!/usr/bin/env python3
"""sp bench: calibrate, then S-parameters and noise at the found code."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import mode, rf, twotone  # noqa: E402
from benches import calibrate, deck  # noqa: E402

BAND = (2.400e9, 2.4835e9)
CENTRE = 2.44e9
HELD = ".param code0=0 code1=0 code2=0 code3=0 code4=0 code5=1 half=0"

# mode settling: -30 dBm available, read over 145 ns after each edge, final gain over its last 20 ns
TONE_EMF = 0.02
SETTLE_WINDOW = 145e-9
FINAL_SPAN = 20e-9


def control(spreads):
    """Band sweep with noise and a wide sweep, one pair for each spread, then the low-gain mode."""
    lines = [".control", "set num_threads=1", "op", "print -i(vsupply)",
             "sp lin 168 2.4G 2.4835G 1", "wrs2p band.s2p", "wrdata band_noise.txt NFmin SOpt Rn",
             "sp dec 200 0.1G 20G 0", "wrs2p wide.s2p",
             "sp lin 57 1.8G 3.2G 1", "wrs2p plot.s2p", "wrdata plot_noise.txt NFmin SOpt Rn"]
    for name, assignments in spreads:
        lines += [f"alterparam {assignment}" for assignment in assignments]
        lines += ["reset", "sp lin 168 2.4G 2.4835G 0", f"wrs2p band_{name}.s2p",
                  "sp dec 200 0.1G 20G 0", f"wrs2p wide_{name}.s2p"]

    # low gain on the board's own bond wires and pad
    lines += ["alterparam lbond=1n", "alterparam cpad=100f", "alterparam low_gain=1", "reset",
              "sp lin 168 2.4G 2.4835G 1", "wrs2p band_low.s2p", "wrdata band_low_noise.txt NFmin SOpt Rn",
              "sp dec 200 0.1G 20G 0", "wrs2p wide_low.s2p",
              "sp lin 57 1.8G 3.2G 0", "wrs2p plot_low.s2p"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def report(band, wide, suffix=""):
    k_min, delta_max, mu_min = rf.stability_extremes(wide)
    print(f"s21_min_db{suffix} = {rf.band_min(band.f, rf.s_db(band, 1, 0), *BAND):.3f}")
    print(f"s11_max_db{suffix} = {rf.band_max(band.f, rf.s_db(band, 0, 0), *BAND):.3f}")
    print(f"k_min{suffix} = {k_min:.4f}")
    print(f"delta_max{suffix} = {delta_max:.4f}")
    print(f"mu_min{suffix} = {mu_min:.4f}")


def small_signal(folder, held, temp_k, spreads):
    print(f"sp: small-signal runs at {held[1][7:]}", flush=True)
    path = deck.compose("benches/sp_small.sp", folder, "sp bench at a held code", [held])
    path.write_text(path.read_text() + control(spreads))
    deck.run(path)

    band = rf.read_touchstone(folder / "band.s2p")
    rf.attach_noise(band, rf.read_noise_table(folder / "band_noise.txt"), temp_k)
    report(band, rf.read_touchstone(folder / "wide.s2p"))
    print(f"nf_db = {rf.noise_figure_db(band, CENTRE):.3f}")
    for name, _ in spreads:
        report(rf.read_touchstone(folder / f"band_{name}.s2p"), rf.read_touchstone(folder / f"wide_{name}.s2p"),
               f"_{name}")

    print("sp: low-gain mode", flush=True)
    low = rf.read_touchstone(folder / "band_low.s2p")
    rf.attach_noise(low, rf.read_noise_table(folder / "band_low_noise.txt"), temp_k)
    report(low, rf.read_touchstone(folder / "wide_low.s2p"), "_low")
    print(f"nf_db_low = {rf.noise_figure_db(low, CENTRE):.3f}")
    print(f"gain_step_db = {rf.gain_step_db(band, low, CENTRE):.3f}")


def mode_settling(folder, held):
    """Tone gain settling after low_gain rises and falls at the held code."""
    print("sp: tone with two changes of low_gain", flush=True)
    path = deck.compose("benches/mode_tone.sp", folder, "mode settling at a held code", [held])
    found = deck.figures(deck.run(path))
    if "edge_low_s" not in found or "edge_high_s" not in found:
        deck.fail(f"sp: no low_gain edges in {path.with_suffix('.log')}")
    time, value = twotone.read_wrdata(folder / "mode_tone.txt")
    settled = {}
    for name in ("low", "high"):
        edge = found[f"edge_{name}_s"]
        centres, gain = mode.gain_envelope(time, value, CENTRE, TONE_EMF, edge - 30e-9, edge + SETTLE_WINDOW)
        settled[name] = mode.settle_time(centres, gain, edge, FINAL_SPAN)
        print(f"sp: into {name} gain, {settled[name][1]:.2f} dB after {settled[name][0] * 1e9:.1f} ns", flush=True)
    print(f"settle_low_ns = {settled['low'][0] * 1e9:.2f}")
    print(f"settle_high_ns = {settled['high'][0] * 1e9:.2f}")
    print(f"mode_settle_ns = {max(settled['low'][0], settled['high'][0]) * 1e9:.2f}")
    print(f"tone_step_db = {settled['high'][1] - settled['low'][1]:.3f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code, half = calibrate.run(folder)
    print(f"sp_code = {code + half / 2:.1f}")

    # bond wire and pad spreads at the typical corner
    spreads = []
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        spreads = [("bond0p5", ["lbond=0.5n"]), ("bond2", ["lbond=2n"]),
                   ("pad80", ["lbond=1n", "cpad=80f"]), ("pad120", ["cpad=120f"])]
    bits = " ".join(f"code{i}={(code >> i) & 1}" for i in range(6))
    held = (HELD, f".param {bits} half={half}")
    try:
        small_signal(folder, held, rf.kelvin(os.environ["SIGNOFF_TEMP"]), spreads)
        mode_settling(folder, held)
    except rf.MeasurementError as error:
        deck.fail(f"sp: {error}")


if __name__ == "__main__":
    main()
