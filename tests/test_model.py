import subprocess
from pathlib import Path

import numpy as np
import pytest

from analysis import lna_model, rf
from analysis.rf import MeasurementError
from benches import model

ROOT = Path(__file__).resolve().parent.parent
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
def test_compiled_model_matches_its_equations(tmp_path):
    osdi = ROOT / "build/model/lna_model.osdi"
    assert osdi.is_file(), "run make model first"
    card = " ".join(f"{key}={value:.9g}" for key, value in {**lna_model.FIXED, **NOMINAL}.items())
    (tmp_path / "check.sp").write_text(
        "* compiled model check\n"
        f".include \"{ROOT / 'benches/fixture.spice'}\"\n"
        "Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50\n"
        "Xboard p1 rf_in 0 board_input cpad=100f\n"
        "Nlna rf_in rf_out 0 lna\n"
        f".model lna lna_model {card}\n"
        "Vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50\n"
        ".csparam Rbase=50\n"
        f".control\npre_osdi {osdi}\nset num_threads=1\nsp lin 5 2.2G 2.7G 0\nwrs2p check.s2p\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, check=True, capture_output=True)
    network = rf.read_touchstone(tmp_path / "check.s2p")
    expected = lna_model.two_port(network.f, NOMINAL)
    assert np.max(np.abs(network.s - expected)) < 1e-4
