#!/usr/bin/env python3
"""input_terms bench: noise shares and input match at the calibrated code."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import inputs, rf  # noqa: E402
from benches import calibrate, deck  # noqa: E402

CENTRE = 2.44e9
HELD = ".param code0=0 code1=0 code2=0 code3=0 code4=0 code5=1 half=0"

# Noise sources by group, first match wins. M1 and the cascodes are BSIM4 instances, whose
# sources are id (channel), 1overf, rd and rs, rg, the body network rb* and the gate currents.
M1 = r"m\.xdut\.xcell\.xcore\.xm1\.[^.]+\."
GROUPS = [
    ("source", r"rsource"),
    ("lg_loss", r"r\.xboard\.rlg"),
    ("ls_loss", r"r\.xdut\.xls\."),
    ("degeneration", r"r\.xdut\.xcell\.xrdeg\d\."),
    ("rb", r"r\.xdut\.xcell\.xrb\."),
    ("m1_gate", r"r\.xdut\.xrg1\.|" + M1 + r"(rg|igs|igd|igb)$"),
    ("m1_channel", M1 + r"id$"),
    ("m1_flicker", M1 + r"1overf$"),
    ("m1_source_drain", M1 + r"(rs|rd)$"),
    ("m1_body", M1 + r"rb\w+$"),
    ("m2_cascode", r"m\.xdut\.xcell\.xcore\.xm(2a|2b|3)\.|r\.xdut\.xrg(2|2b|3)\."),
    ("mode_switches", r"[rm]\.xdut\.xcell\.xmode\."),
    ("output_side", r"r\.(xdut\.xld\.|xdut\.xcell\.xloads\.xrd\d+\.|xdut\.xcell\.xrd3\.|xdut\.xcell\.rfeed|xbond_rf\.)"),
]
REQUIRED = ("source", "lg_loss", "ls_loss", "rb", "m1_gate", "m1_channel", "m2_cascode")

# operating point of the core for the hand calculation
DEVICES = {"m1": "m.xdut.xcell.xcore.xm1.msky130_fd_pr__nfet_01v8",
           "m2a": "m.xdut.xcell.xcore.xm2a.msky130_fd_pr__nfet_01v8",
           "m2b": "m.xdut.xcell.xcore.xm2b.msky130_fd_pr__nfet_01v8"}
QUANTITIES = ("gm", "gmbs", "gds", "id", "vdseff", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbs", "capbd")


def noise_control():
    operating = []
    for device, instance in DEVICES.items():
        for quantity in QUANTITIES:
            operating += [f"let value = @{instance}[{quantity}]", f'echo "input_terms: {device}_{quantity} = $&value"']
    return "\n".join([
        ".control", "set num_threads=1",
        # KLU gives wrong .noise results
        "option sparse",
        "op", *operating,
        "let cdc = " + " + ".join(f"@c.xdut.xcell.xcdc{unit}.c1[capacitance]" for unit in range(1, 7)),
        'echo "input_terms: cdc_f = $&cdc"',
        f"noise v(rf_out) vsource lin 1 {CENTRE:g} {CENTRE:g} 1",
        "setplot noise1",
        "print all > noise_terms.txt",
        f"ac lin 1 {CENTRE:g} {CENTRE:g}",
        "wrdata gate_ac.txt v(rf_in) v(xdut.gate)",
        ".endc", ".end"]) + "\n"


def sweep_control():
    return "\n".join([".control", "set num_threads=1", "sp lin 281 1.8G 3.2G 0", "wrs2p input.s2p",
                      ".endc", ".end"]) + "\n"


def noise_terms(folder, bits, temp_k):
    print("input_terms: noise at 2.44 GHz", flush=True)
    path = deck.compose("benches/noise_small.sp", folder, "input_terms noise at a held code", [(HELD, bits)])
    path.write_text(path.read_text() + noise_control())
    found = deck.figures(deck.run(path), "input_terms: ")
    if "cdc_f" not in found:
        raise rf.MeasurementError("the deck did not print the Cdc capacitance")

    # print the core operating point, capacitances as -dQg/dV plus overlap
    try:
        for device in DEVICES:
            print(f"{device}_gm_ms = {found[device + '_gm'] * 1e3:.3f}")
            print(f"{device}_gmb_ms = {found[device + '_gmbs'] * 1e3:.3f}")
            print(f"{device}_gds_ms = {found[device + '_gds'] * 1e3:.3f}")
            print(f"{device}_id_ma = {found[device + '_id'] * 1e3:.4f}")
            print(f"{device}_vdseff_v = {found[device + '_vdseff']:.4f}")
            for pair, overlap in (("cgs", "cgso"), ("cgd", "cgdo"), ("cgb", "cgbo")):
                print(f"{device}_{pair}_ff = {(found[device + '_' + overlap] - found[device + '_' + pair]) * 1e15:.2f}")
            print(f"{device}_cbs_ff = {found[device + '_capbs'] * 1e15:.2f}")
            print(f"{device}_cbd_ff = {found[device + '_capbd'] * 1e15:.2f}")
    except KeyError as error:
        raise rf.MeasurementError(f"no operating point value {error}") from error

    densities = inputs.read_densities(folder / "noise_terms.txt")
    total = densities["onoise_spectrum"]
    powers = inputs.group_powers(inputs.leaf_sources(densities), total, GROUPS, REQUIRED)
    source = powers.pop("source")

    # refer every share to 290 K, F290 = 1 + (F - 1) T / T0
    scale = temp_k / rf.T0
    factor = 1 + (total ** 2 / source - 1) * scale
    print(f"noise_factor = {factor:.5f}")
    print(f"nf_db = {10 * np.log10(factor):.4f}")
    for group, power in powers.items():
        print(f"share_{group} = {power / source * scale:.5f}")
    print(f"share_sum = {sum(powers.values()) / source * scale:.5f}")

    gate = inputs.gate_impedance(folder / "gate_ac.txt", found["cdc_f"])
    print(f"gate_r_ohm = {gate.real:.3f}")
    print(f"gate_x_ohm = {gate.imag:.3f}")


def match_terms(folder, bits):
    print("input_terms: S-parameters from 1.8 to 3.2 GHz", flush=True)
    path = deck.compose("benches/sp_small.sp", folder, "input_terms sweep at a held code", [(HELD, bits)])
    path.write_text(path.read_text() + sweep_control())
    deck.run(path)
    for name, value in inputs.input_match(rf.read_touchstone(folder / "input.s2p"), CENTRE).items():
        print(f"{name} = {value:.4f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code, half = calibrate.run(folder)
    print(f"input_terms_code = {code + half / 2:.1f}")
    bits = ".param " + " ".join(f"code{i}={(code >> i) & 1}" for i in range(6)) + f" half={half}"
    try:
        noise_terms(folder, bits, rf.kelvin(os.environ["SIGNOFF_TEMP"]))
        match_terms(folder, bits)
    except rf.MeasurementError as error:
        deck.fail(f"input_terms: {error}")


if __name__ == "__main__":
    main()
