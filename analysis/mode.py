"""Tone gain envelope and its settling after a mode change."""

import numpy as np

from analysis.rf import MeasurementError

def gain_envelope(time, value, frequency, emf, start, stop):
    """Gain in each whole tone period from start to stop: twice the output amplitude over the source EMF."""
    if time[0] > start or time[-1] < stop:
        raise MeasurementError("the record does not cover the tone window")
    periods = int((stop - start) * frequency + 1e-6)
    if periods < 4:
        raise MeasurementError("the tone window holds fewer than four periods")

    # fit a sine, a cosine and an offset to the samples of each period
    edges = start + np.arange(periods + 1) / frequency
    amplitude = np.empty(periods)
    for index in range(periods):
        inside = (time >= edges[index]) & (time < edges[index + 1])
        if inside.sum() < 8:
            raise MeasurementError("fewer than eight samples in a tone period")
        phase = 2.0 * np.pi * frequency * time[inside]
        basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(inside.sum())])
        fit = np.linalg.lstsq(basis, value[inside], rcond=None)[0]
        amplitude[index] = np.hypot(fit[0], fit[1])
    if np.any(amplitude <= 0):
        raise MeasurementError("the output holds no tone")
    centres = start + (np.arange(periods) + 0.5) / frequency
    return centres, 20.0 * np.log10(2.0 * amplitude / emf)


def settle_time(centres, gain_db, edge, final_span, tolerance_db=0.5):
    """Time from the edge to the last period outside the tolerance around the final gain."""
    after = centres > edge
    final = centres >= centres[-1] - final_span
    if not after.any() or final.sum() < 2 or np.any(final & ~after):
        raise MeasurementError("the window after the edge is too short")
    # The final span must itself be flat, or the record ends while the gain still moves.
    if np.ptp(gain_db[final]) > 0.2 * tolerance_db:
        raise MeasurementError("the gain has not settled inside the window")
    level = gain_db[final].mean()
    outside = after & (np.abs(gain_db - level) > tolerance_db)
    if not outside.any():
        return float(centres[after][0] - edge), float(level)
    last = centres[outside][-1]
    if last >= centres[final][0]:
        raise MeasurementError("the gain has not settled inside the window")
    return float(last - edge), float(level)
