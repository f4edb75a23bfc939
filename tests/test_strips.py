import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout/rumba_front.tcl"
LUMPED = ROOT / "spice/rumba_front_lumped.spice"


def drawn_strips():
    text = LAYOUT.read_text()
    layer = re.search(r"^set strip_layer metal(\d)", text, re.M)
    assert layer, "the layout script sets no strip layer"
    values = dict(re.findall(r"^set (\w+) ([\d.]+)$", text, re.M))
    strips = {}
    for name in {key.rsplit("_", 1)[0] for key in values if key.endswith("_length")}:
        width = values.get(f"{name}_width") or values[f"{name.split('_')[0]}_width"]
        strips[name] = (int(layer[1]), float(width), float(values[f"{name}_length"]))
    return strips


def lumped_strips():
    pattern = re.compile(r"^Xstrip_(\w+) \S+ \S+ strip_m(\d) len=([\d.]+) w=([\d.]+)", re.M)
    return {name: (int(layer), float(width), float(length))
            for name, layer, length, width in pattern.findall(LUMPED.read_text())}


# the route strips at the level above have the drawn geometry
def test_lumped_strips_follow_the_drawing():
    drawn = drawn_strips()
    assert drawn, "the layout script names no route strip"
    entered = lumped_strips()
    assert {"d3_feed", "sdeg_cdeg"} <= entered.keys()
    for name, geometry in entered.items():
        assert drawn.get(name) == geometry, name


# Grover's bar of 1 mm by 10 um by 1.26 um: 0.2 (ln(2000 / 11.26) + 0.5 + 11.26 / 3000) nH
def test_strip_inductance_and_resistance(tmp_path):
    deck = tmp_path / "strip.sp"
    deck.write_text(f"""* strip check
.include "{ROOT / 'spice/strip.spice'}"
.model sky130_fd_pr__res_generic_m5 r rsh=0.0275
V1 a 0 dc 0 ac 1
X1 a 0 strip_m5 len=1000 w=10
.control
set num_threads=1
ac lin 1 1e9 1e9
let z = v(a) / (-i(v1))
let inductance = imag(z) / (2 * pi * 1e9)
let resistance = real(z)
print inductance resistance
.endc
.end
""")
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    found = dict(re.findall(r"^(inductance|resistance) = (\S+)", log, re.M))
    assert float(found["inductance"]) == pytest.approx(1.13668e-9, rel=1e-4)
    assert float(found["resistance"]) == pytest.approx(2.75, rel=1e-6)

    # a bar that carries half the current counts a quarter of both
    deck.write_text(deck.read_text().replace("len=1000 w=10", "len=1000 w=10 share=0.5"))
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    found = dict(re.findall(r"^(inductance|resistance) = (\S+)", log, re.M))
    assert float(found["inductance"]) == pytest.approx(1.13668e-9 / 4, rel=1e-4)
    assert float(found["resistance"]) == pytest.approx(2.75 / 4, rel=1e-6)
