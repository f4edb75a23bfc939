import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from analysis import rf

CASES = Path(__file__).parent / "cases"
LOSS_DB = 20 * np.log10(2.0)


def run_deck(name, tmp_path, temp_c=None):
    text = (CASES / name).read_text()
    if temp_c is not None:
        text = text.replace(".param temp_c=27", f".param temp_c={temp_c}")
    (tmp_path / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path


# attenuator S-parameters
def test_attenuator_s_parameters(tmp_path):
    run_deck("attenuator.sp", tmp_path)
    network = rf.read_touchstone(tmp_path / "attenuator.s2p")
    assert np.allclose(rf.s_db(network, 1, 0), -LOSS_DB, atol=0.01)
    assert np.allclose(rf.s_db(network, 0, 1), -LOSS_DB, atol=0.01)
    assert np.all(rf.s_db(network, 0, 0) < -40)
    assert np.all(np.abs(np.angle(network.s[:, 1, 0])) < 1e-3)


# attenuator noise at 290 K and at 27 C
def test_attenuator_noise_equals_loss_at_t0(tmp_path):
    run_deck("attenuator.sp", tmp_path, temp_c=16.85)
    network = rf.read_touchstone(tmp_path / "attenuator.s2p")
    rf.attach_noise(network, rf.read_noise_table(tmp_path / "noise.txt"), rf.kelvin(16.85))
    assert rf.noise_figure_db(network, 2e9) == pytest.approx(LOSS_DB, abs=0.01)


def test_attenuator_noise_scales_with_temperature(tmp_path):
    run_deck("attenuator.sp", tmp_path, temp_c=85)
    network = rf.read_touchstone(tmp_path / "attenuator.s2p")
    rf.attach_noise(network, rf.read_noise_table(tmp_path / "noise.txt"), rf.kelvin(85))
    expected = 10 * np.log10(1 + (10 ** (LOSS_DB / 10) - 1) * rf.kelvin(85) / 290)
    assert rf.noise_figure_db(network, 2e9) == pytest.approx(expected, abs=0.01)
    assert expected - LOSS_DB > 0.5


def test_refer_to_t0():
    assert rf.refer_to_t0(10 * np.log10(2.0), 580.0) == pytest.approx(10 * np.log10(3.0))
    assert rf.refer_to_t0(10 * np.log10(2.0), 290.0) == pytest.approx(10 * np.log10(2.0))


# L-section input reflection
def test_lsection_s11_against_hand_value(tmp_path):
    run_deck("lsection.sp", tmp_path)
    network = rf.read_touchstone(tmp_path / "lsection.s2p")
    omega = 2 * np.pi * network.f
    load = 150 + 50
    impedance = 1j * omega * 10e-9 + 1 / (1j * omega * 100e-15 + 1 / load)
    hand = (impedance - 50) / (impedance + 50)
    assert np.allclose(network.s[:, 0, 0], hand, atol=2e-3)
    inner = 1 / (1j * omega * 100e-15 + 1 / (1j * omega * 10e-9 + 50))
    output = 150 + inner
    assert np.allclose(network.s[:, 1, 1], (output - 50) / (output + 50), atol=2e-3)


# worst-value picks
@pytest.mark.parametrize("order", [1, -1])
def test_band_picks_in_both_orders(order):
    frequency = np.array([2.39e9, 2.40e9, 2.44e9, 2.4835e9, 2.49e9])[::order]
    values = np.array([-30.0, 12.0, 15.0, 13.0, 40.0])[::order]
    assert rf.band_min(frequency, values, 2.4e9, 2.4835e9) == 12.0
    assert rf.band_max(frequency, values, 2.4e9, 2.4835e9) == 15.0


def synthetic(reflections, order):
    frequency = skrf.Frequency.from_f(np.array([1e9, 2e9, 3e9]), unit="Hz")
    s = np.zeros((3, 2, 2), complex)
    s[:, 1, 0] = s[:, 0, 1] = 0.5
    s[:, 0, 0] = reflections
    return skrf.Network(frequency=frequency, s=s[::order].copy())


@pytest.mark.parametrize("order", [1, -1])
def test_stability_picks_in_both_orders(order):
    # K = (1 - |S11|^2 + 0.0625) / 0.5 with S22 = 0 and Delta = -0.25
    network = synthetic(np.array([0.3, 0.6, 0.0]), order)
    k_min, delta_max, mu_min = rf.stability_extremes(network)
    assert k_min == pytest.approx((1 - 0.36 + 0.0625) / 0.5)
    assert delta_max == pytest.approx(0.25)
    assert mu_min == pytest.approx((1 - 0.36) / (0.6 * 0.25 + 0.25))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_delta_in_both_orders(order):
    network = synthetic(np.array([0.3, 0.6, 0.0]), order)
    network.s[:, 1, 1] = np.array([0.0, 0.9, 0.0])[::order]
    assert rf.stability_extremes(network)[1] == pytest.approx(abs(0.6 * 0.9 - 0.25))


def test_mu_of_matched_attenuator(tmp_path):
    run_deck("attenuator.sp", tmp_path)
    network = rf.read_touchstone(tmp_path / "attenuator.s2p")
    assert np.allclose(rf.mu_factor(network), 4.0, atol=0.01)


# missing and garbled files
def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(rf.MeasurementError, match="no S-parameter file"):
        rf.read_touchstone(tmp_path / "absent.s2p")


def test_garbled_touchstone_fails(tmp_path):
    shutil.copy(CASES / "garbled.s2p", tmp_path / "garbled.s2p")
    with pytest.raises(rf.MeasurementError):
        rf.read_touchstone(tmp_path / "garbled.s2p")


def test_garbled_noise_table_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("2e9 1.0 0.0\n2.1e9 1.0\n")
    with pytest.raises(rf.MeasurementError):
        rf.read_noise_table(tmp_path / "noise.txt")


# gain step between two attenuators of known loss
def two_port(loss_db):
    frequency = skrf.Frequency(2.3, 2.6, 7, "GHz")
    s = np.zeros((7, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (-loss_db / 20)
    return skrf.Network(frequency=frequency, s=s)


def test_gain_step_of_two_attenuators():
    assert rf.gain_step_db(two_port(6.0), two_port(20.0), 2.44e9) == pytest.approx(14.0, abs=1e-9)
    assert rf.gain_step_db(two_port(20.0), two_port(6.0), 2.44e9) == pytest.approx(-14.0, abs=1e-9)


def test_gain_step_outside_the_sweep_fails():
    with pytest.raises(rf.MeasurementError):
        rf.gain_step_db(two_port(6.0), two_port(20.0), 3.0e9)
