"""RF figures from ngspice S-parameter and noise output."""

from pathlib import Path

import numpy as np
import skrf
from scipy.interpolate import interp1d

T0 = 290.0


class MeasurementError(Exception):
    pass


def kelvin(temp_c):
    return float(temp_c) + 273.15


def read_touchstone(path):
    """Read a two-port written by wrs2p, refusing anything incomplete."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no S-parameter file {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"unreadable S-parameter file {path}: {error}") from error
    if network.nports != 2 or len(network.f) < 2:
        raise MeasurementError(f"{path} is not a two-port with a sweep")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path} holds values that are not finite")
    return network


def read_table(path, columns, min_rows, what):
    """Read a wrdata file of a given column count, failing on anything else."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no {what} {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"unreadable {what} {path}: {error}") from error
    if data.shape[1] != columns or data.shape[0] < min_rows or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} does not hold the columns of a {what}")
    return data


def read_noise_table(path):
    """Read wrdata columns of NFmin, SOpt and Rn as frequency, dB, complex, ohm."""
    data = read_table(path, 9, 2, "noise table")
    frequency = data[:, 0]
    return frequency, data[:, 1], data[:, 4] + 1j * data[:, 5], data[:, 7]


def refer_to_t0(nf_db, temp_k):
    """Refer a noise figure taken at circuit temperature to 290 K."""
    factor = np.power(10.0, np.asarray(nf_db) / 10.0)
    return 10.0 * np.log10(1.0 + (factor - 1.0) * temp_k / T0)


def attach_noise(network, table, temp_k):
    """Give the network its noise parameters, referred to 290 K."""
    frequency, nfmin_db, gamma_opt, rn = table
    if not np.allclose(frequency, network.f, rtol=1e-9):
        raise MeasurementError("noise table and S-parameters have different sweeps")
    network.set_noise_a(network.frequency, refer_to_t0(nfmin_db, temp_k), gamma_opt, rn * temp_k / T0)
    return network


def noise_figure_db(network, frequency, source_ohm=50.0):
    """NF for a real source, interpolated at one frequency."""
    factor = np.real(network.nf(source_ohm))
    return float(10.0 * np.log10(interp1d(network.f, factor)(frequency)))


def band(frequency, values, low, high):
    mask = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not mask.any():
        raise MeasurementError(f"no point between {low:g} and {high:g} Hz")
    return np.asarray(values)[mask]


def band_min(frequency, values, low, high):
    return float(np.min(band(frequency, values, low, high)))


def band_max(frequency, values, low, high):
    return float(np.max(band(frequency, values, low, high)))


def determinant(network):
    s = network.s
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(network):
    s = network.s
    delta = np.abs(determinant(network))
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + delta ** 2
    return numerator / (2 * np.abs(s[:, 0, 1] * s[:, 1, 0]))


def mu_factor(network):
    """Edwards-Sinsky mu, seen from the input."""
    s = network.s
    delta = determinant(network)
    denominator = np.abs(s[:, 1, 1] - delta * np.conj(s[:, 0, 0])) + np.abs(s[:, 0, 1] * s[:, 1, 0])
    return (1 - np.abs(s[:, 0, 0]) ** 2) / denominator


def s_db(network, row, column):
    # A matched port gives exactly zero, which is minus infinity in dB
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(network.s[:, row, column]))


def gain_at(network, frequency):
    """S21 in dB, interpolated at one frequency inside the sweep."""
    if not network.f[0] <= frequency <= network.f[-1]:
        raise MeasurementError(f"{frequency / 1e9:g} GHz lies outside the sweep")
    return float(interp1d(network.f, s_db(network, 1, 0))(frequency))


def gain_step_db(high, low, frequency):
    """High-gain S21 less low-gain S21 at one frequency."""
    return gain_at(high, frequency) - gain_at(low, frequency)


def stability_extremes(network):
    """Smallest K and mu and largest |Delta| over the sweep."""
    return (float(np.min(rollett_k(network))), float(np.max(np.abs(determinant(network)))),
            float(np.min(mu_factor(network))))
