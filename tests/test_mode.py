import numpy as np
import pytest

from analysis import mode
from analysis.rf import MeasurementError

FREQUENCY = 2.44e9
EMF = 0.02


def tone(amplitude_before, amplitude_after, tau, edge=100e-9, stop=400e-9, step=25e-12):
    time = np.arange(0.0, stop, step)
    settling = np.where(time > edge, np.exp(-(time - edge) / tau), 1.0)
    amplitude = amplitude_after + (amplitude_before - amplitude_after) * settling
    return time, amplitude * np.sin(2 * np.pi * FREQUENCY * time)


# envelope of a steady tone
def test_envelope_of_steady_tone():
    time, value = tone(0.05, 0.05, 1e-9)
    centres, gain = mode.gain_envelope(time, value, FREQUENCY, EMF, 10e-9, 90e-9)
    assert gain == pytest.approx(20 * np.log10(2 * 0.05 / EMF), abs=1e-3)
    assert centres[0] == pytest.approx(10e-9 + 0.5 / FREQUENCY)


# settling of a 20 dB step down and up, 5.02 time constants
@pytest.mark.parametrize("before, after", [(0.1, 0.01), (0.01, 0.1)])
def test_settle_time_of_known_step(before, after):
    tau = 10e-9
    time, value = tone(before, after, tau)
    centres, gain = mode.gain_envelope(time, value, FREQUENCY, EMF, 50e-9, 390e-9)
    settle, level = mode.settle_time(centres, gain, 100e-9, 20e-9)
    ratio = 10 ** (0.5 / 20) - 1 if before > after else 1 - 10 ** (-0.5 / 20)
    expected = tau * np.log(abs(before - after) / after / ratio)
    assert settle == pytest.approx(expected, abs=1.0 / FREQUENCY)
    assert level == pytest.approx(20 * np.log10(2 * after / EMF), abs=0.01)


# a slower step is not taken for a faster one
def test_settle_time_scales_with_time_constant():
    results = []
    for tau in (5e-9, 20e-9):
        time, value = tone(0.1, 0.01, tau)
        centres, gain = mode.gain_envelope(time, value, FREQUENCY, EMF, 50e-9, 390e-9)
        results.append(mode.settle_time(centres, gain, 100e-9, 20e-9)[0])
    assert results[1] == pytest.approx(4 * results[0], rel=0.05)


def test_unsettled_window_fails():
    time, value = tone(0.1, 0.01, 200e-9)
    centres, gain = mode.gain_envelope(time, value, FREQUENCY, EMF, 50e-9, 390e-9)
    with pytest.raises(MeasurementError):
        mode.settle_time(centres, gain, 100e-9, 20e-9)


def test_short_record_fails():
    time, value = tone(0.1, 0.01, 10e-9, stop=200e-9)
    with pytest.raises(MeasurementError):
        mode.gain_envelope(time, value, FREQUENCY, EMF, 50e-9, 390e-9)


def test_silent_output_fails():
    time = np.arange(0.0, 400e-9, 25e-12)
    with pytest.raises(MeasurementError):
        mode.gain_envelope(time, np.zeros_like(time), FREQUENCY, EMF, 50e-9, 390e-9)
