import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from analysis import lna_model, rf
from analysis.rf import MeasurementError
from benches import model

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NOMINAL = {"cgs": 225e-15, "cp": 164e-15, "gm": 55e-3, "cd": 350e-15, "gd": 1.7e-3, "cout": 0.81e-12, "ls": 1.12e-9}
CENTRE = np.array([2.44e9])


# no transconductance, no transmission
def test_zero_gm_blocks_the_signal():
    s = lna_model.two_port(CENTRE, {**NOMINAL, "gm": 0.0})
    assert abs(s[0, 1, 0]) < 1e-9


# degenerated input against its series RLC
def test_input_is_the_series_branch():
    values = {**NOMINAL, "cbot": 0.0, "cdc": 1e-6, "cp": 0.0, "rb": 1e15, "rdeg": 0.0}
    board = {"lg": 1e-18, "lg_q": 40.0, "cpad": 0.0}
    s11 = lna_model.two_port(CENTRE, values, board)[0, 0, 0]
    w = 2 * np.pi * CENTRE[0]
    p = {**lna_model.FIXED, **values}
    source = p["rls"] + 1j * w * p["ls"]
    z = p["rg"] + source + (1 + p["gm"] * source) / (1j * w * p["cgs"]) + 1 / (1j * w * p["cdc"])
    assert s11 == pytest.approx((z - 50) / (z + 50), rel=1e-6)


# gate swing of the matched input
def test_gate_transfer_of_a_lossless_match():
    values = {**NOMINAL, "cbot": 0.0, "cdc": 1e-6, "cp": 0.0, "rb": 1e15, "rg": 1e-9, "rls": 1e-9, "rdeg": 0.0}
    w = 2 * np.pi * CENTRE[0]
    values["cgs"] = values["gm"] * values["ls"] / 50.0
    lg = 1 / (w * w * values["cgs"]) - values["ls"]
    board = {"lg": lg, "lg_q": 1e12, "cpad": 0.0}
    transfer = lna_model.gate_transfer(CENTRE, values, board)[0]
    expected = 0.5 / (w * values["cgs"] * 50.0)
    assert abs(transfer) == pytest.approx(expected, rel=1e-3)


# fit returns known parameters
def test_fit_recovers_the_two_port():
    frequency = np.linspace(2.15e9, 2.75e9, 25)
    measured = lna_model.two_port(frequency, NOMINAL)
    fitted, _ = lna_model.fit(frequency, measured)
    assert fitted["gm"] == pytest.approx(NOMINAL["gm"], rel=0.02)
    centre = lna_model.two_port(CENTRE, fitted)[0, 1, 0]
    expected = lna_model.two_port(CENTRE, NOMINAL)[0, 1, 0]
    assert 20 * np.log10(abs(centre / expected)) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("damage", ["nan", "shape"])
def test_fit_refuses_a_garbled_two_port(damage):
    frequency = np.linspace(2.15e9, 2.75e9, 25)
    measured = lna_model.two_port(frequency, NOMINAL)
    if damage == "nan":
        measured[3, 1, 0] = np.nan
    else:
        measured = measured[:-1]
    with pytest.raises(MeasurementError):
        lna_model.fit(frequency, measured)


# available power of the iip3 bench's tone
def test_available_amplitude():
    assert model.available_amplitude(-25.0) == pytest.approx(0.0356, rel=2e-3)


# compression of a cubic amplifier
def test_compression_point_of_a_cubic():
    levels = np.arange(-40.0, -3.0, 1.0)
    amplitude = np.array([model.available_amplitude(level) for level in levels])
    gains = 20 * np.log10(1.0 - 3.0 * amplitude ** 2)
    expected = 10 * np.log10((1 - 10 ** (-1 / 20)) / 3.0 / (8 * 50 * 1e-3))
    assert model.compression_point(levels, gains) == pytest.approx(expected, abs=0.1)


def test_compression_refuses_a_folding_gain():
    levels = np.arange(-10.0, 0.0, 1.0)
    gains = np.array([0.0, -0.1, -0.3, -0.6, 0.5, -0.8, -1.5, -2.0, -2.5, -3.0])
    with pytest.raises(MeasurementError):
        model.compression_point(levels, gains)


def test_compression_refuses_a_short_sweep():
    with pytest.raises(MeasurementError):
        model.compression_point(np.arange(-10.0, 0.0, 1.0), np.linspace(0.0, -0.5, 10))


# compiled model against its equations
def compiled_two_port(folder, values):
    osdi = ROOT / "build/model/lna_model.osdi"
    assert osdi.is_file(), "run make model first"
    card = " ".join(f"{key}={value:.9g}" for key, value in {**lna_model.FIXED, **values}.items())
    (folder / "check.sp").write_text(
        "* compiled model check\n"
        f".include \"{ROOT / 'benches/fixture.spice'}\"\n"
        "Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50\n"
        "Xboard p1 rf_in 0 board_input cpad=100f\n"
        "Nlna rf_in rf_out 0 lna\n"
        f".model lna lna_model {card}\n"
        "Vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50\n"
        ".csparam Rbase=50\n"
        f".control\npre_osdi {osdi}\nset num_threads=1\nsp lin 5 2.2G 2.7G 0\nwrs2p check.s2p\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, check=True, capture_output=True)
    return rf.read_touchstone(folder / "check.s2p")


def test_compiled_model_matches_its_equations(tmp_path):
    network = compiled_two_port(tmp_path, NOMINAL)
    expected = lna_model.two_port(network.f, NOMINAL)
    assert np.max(np.abs(network.s - expected)) < 1e-4


def test_compiled_low_gain_matches_its_equations(tmp_path):
    values = {**NOMINAL, "low_gain": 1, "share": 0.2}
    network = compiled_two_port(tmp_path, values)
    expected = lna_model.two_port(network.f, values)
    assert np.max(np.abs(network.s - expected)) < 1e-4
    assert np.max(np.abs(network.s[:, 1, 0] / expected[:, 1, 0] - 1)) < 1e-3


# low gain with the shunt removed
def test_full_share_without_shunt_is_high_gain():
    high = lna_model.two_port(CENTRE, NOMINAL)
    low = lna_model.two_port(CENTRE, {**NOMINAL, "low_gain": 1, "share": 1.0, "csh": 0.0})
    assert np.max(np.abs(low - high)) < 1e-12


def test_share_scales_the_gain_only():
    high = lna_model.two_port(CENTRE, NOMINAL)[0]
    low = lna_model.two_port(CENTRE, {**NOMINAL, "low_gain": 1, "share": 0.2, "csh": 0.0})[0]
    assert 20 * np.log10(abs(low[1, 0] / high[1, 0])) == pytest.approx(-13.98, abs=0.01)
    assert low[0, 0] == pytest.approx(high[0, 0], rel=1e-9)
    assert low[1, 1] == pytest.approx(high[1, 1], rel=1e-9)


# the shunt alone takes a few dB ahead of M1
def test_gate_shunt_lowers_the_gate_swing():
    high = lna_model.gate_transfer(CENTRE, NOMINAL)[0]
    low = lna_model.gate_transfer(CENTRE, {**NOMINAL, "low_gain": 1, "share": 0.2})[0]
    assert -6.0 < 20 * np.log10(abs(low / high)) < -3.0


# drawn shunt against the kit at tt
def test_shunt_passives_of_the_kit(tmp_path):
    deck = (ROOT / "tests/cases/shunt_passives.sp").read_text().replace("$PDK_ROOT", PDK_ROOT)
    (tmp_path / "shunt.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "shunt.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)", result.stdout, re.M)}
    print(f"switch {found['switch_ohm']:.1f} ohm, poly {found['poly_ohm']:.1f} ohm, MIM {found['mim_farad']:.4g} F")
    assert lna_model.FIXED["rsh"] == pytest.approx(found["switch_ohm"] + found["poly_ohm"], rel=0.01)
    assert lna_model.FIXED["csh"] == pytest.approx(found["mim_farad"], rel=0.01)


# share fit returns a known share
def test_fit_recovers_the_share():
    frequency = np.linspace(2.15e9, 2.75e9, 25)
    measured = lna_model.two_port(frequency, {**NOMINAL, "low_gain": 1, "share": 0.2})
    share, _ = lna_model.fit_share(frequency, measured, NOMINAL)
    assert share == pytest.approx(0.2, rel=0.01)


def test_share_fit_refuses_a_garbled_two_port():
    frequency = np.linspace(2.15e9, 2.75e9, 25)
    measured = lna_model.two_port(frequency, {**NOMINAL, "low_gain": 1, "share": 0.2})
    measured[5, 1, 0] = np.nan
    with pytest.raises(MeasurementError):
        lna_model.fit_share(frequency, measured, NOMINAL)


def test_share_fit_refuses_a_gain_above_high_gain():
    frequency = np.linspace(2.15e9, 2.75e9, 25)
    measured = lna_model.two_port(frequency, {**NOMINAL, "low_gain": 1, "share": 1.0})
    measured[:, 1, 0] *= 2.0
    with pytest.raises(MeasurementError):
        lna_model.fit_share(frequency, measured, NOMINAL)
