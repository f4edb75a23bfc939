#!/usr/bin/env python3
"""cal bench: whole IP through calibration, then tone bursts."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402

ENVELOPE = "Venvelope envelope 0 pwl(0 0 3.2u 0 3.201u 1 3.25u 1 3.251u 0 8.2u 0 8.201u 1 8.25u 1 8.251u 0)"
ENABLE = "Ven en_drive 0 pwl(0 0 200n 0 201n {vdd})"
BURSTS = ((3.201e-6, 3.25e-6), (8.201e-6, 8.25e-6))


def cascodes():
    """Instance names of M2a and M2r in lna_core as the netlist holds it, schematic or extracted."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text().replace("\n+", " ")
    block = re.search(r"(?ims)^\.subckt\s+lna_core\s.*?^\.ends", text)
    if not block:
        deck.fail("cal: the netlist holds no lna_core")
    found = {}
    for line in block[0].lower().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sky130_fd_pr__nfet_01v8" and words[2] == "vcas":
            found.setdefault(words[1], words[0])
    if not {"d2", "d2r"} <= found.keys():
        deck.fail("cal: no cascode device on d2 and d2r in lna_core")
    return found["d2"], found["d2r"]


def simulate(folder, name, enable):
    core, replica = cascodes()
    path = deck.compose("benches/cal.sp", folder, f"cal bench, {name}",
                        [(ENVELOPE, deck.envelope(BURSTS, 20e-12)), (ENABLE, enable)])
    text = path.read_text().replace("xcore.xm2.", f"xcore.{core}.").replace("xcore.xm2r.", f"xcore.{replica}.")
    text = text.replace("wrdata cal_record.txt", f"wrdata {name}_record.txt")
    path.write_text(text)
    path = path.rename(folder / f"{name}.sp")
    return deck.figures(deck.run(path))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    print("cal: calibration and tone bursts", flush=True)
    for name, value in simulate(folder, "cal", ENABLE).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
