"""Small-signal equations of lna_model and their fit to a transistor two-port."""

import numpy as np
from scipy.optimize import least_squares

from analysis.rf import MeasurementError

Z0 = 50.0
CENTRE = 2.44e9

# drawn passives, as in rumba_front; cbot is rf_in to vss in its extraction
# rsh is RSH with the on-resistance of MSH at tt; at other corners the share takes up its change.
FIXED = {
    "cbot": 71.5e-15,
    "cdc": 9.84e-12,
    "rb": 30.2e3,
    "rg": 5.75,
    "rls": 2 * np.pi * CENTRE * 1.6e-9 / 10,
    "rdeg": 16.0,
    "cdeg": 9.84e-12,
    "ld": 4.6e-9,
    "rld": 2 * np.pi * CENTRE * 4.6e-9 / 8,
    "csh": 0.49e-12,
    "rsh": 357.0 + 126.0,
}

# high gain unless a bench selects the low-gain mode
MODE = {"low_gain": 0, "share": 1.0}

# fitted parameters with their starting values and bounds
FITTED = {
    "cgs": (160e-15, 20e-15, 1e-12),
    "cp": (155e-15, 0.0, 1e-12),
    "gm": (50e-3, 5e-3, 0.3),
    "cd": (300e-15, 0.0, 2e-12),
    "gd": (1e-3, 0.0, 0.05),
    "cout": (0.65e-12, 0.1e-12, 5e-12),
    "ls": (1.6e-9, 0.1e-9, 40e-9),
}

# board ahead of rf_in
BOARD = {"lg": 9.1e-9, "lg_q": 40.0, "cpad": 100e-15}

# nodes of the admittance matrix
PORT, RF_IN, GATE, INNER, SOURCE, DRAIN, RF_OUT = range(7)


def admittance_matrix(w, values, board=BOARD):
    """Node admittances of the board and the model at one frequency."""
    p = {**FIXED, **MODE, **values}
    rlg = 2 * np.pi * CENTRE * board["lg"] / board["lg_q"]
    y = np.zeros((7, 7), complex)

    def branch(a, b, admittance):
        y[a, a] += admittance
        if b is not None:
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance

    # board, pad side of Cdc, Cdc, gate shunt and Rb
    branch(PORT, RF_IN, 1 / (rlg + 1j * w * board["lg"]))
    branch(RF_IN, None, 1j * w * (board["cpad"] + p["cbot"]))
    branch(RF_IN, GATE, 1j * w * p["cdc"])
    branch(GATE, None, 1 / p["rb"] + 1j * w * p["cp"])

    # switched gate shunt, Csh in series with Rsh and the switch
    if p["low_gain"]:
        branch(GATE, None, 1j * w * p["csh"] / (1 + 1j * w * p["csh"] * p["rsh"]))

    # series branch: Rg, Cgs, Ls with its loss, bypassed degeneration
    degeneration = p["rdeg"] / (1 + 1j * w * p["rdeg"] * p["cdeg"])
    branch(GATE, INNER, 1 / p["rg"])
    branch(INNER, SOURCE, 1j * w * p["cgs"])
    branch(SOURCE, None, 1 / (p["rls"] + 1j * w * p["ls"] + degeneration))

    # output network: Ld with its loss, drain shunt, Cout
    branch(DRAIN, None, 1 / (p["rld"] + 1j * w * p["ld"]) + p["gd"] + 1j * w * p["cd"])
    branch(DRAIN, RF_OUT, 1j * w * p["cout"])

    # channel current into the source, its share from the drain
    # In low gain the rest comes from the steering drain, an AC ground.
    share = p["share"] if p["low_gain"] else 1.0
    for node, sign in ((DRAIN, share), (SOURCE, -1.0)):
        y[node, INNER] += sign * p["gm"]
        y[node, SOURCE] -= sign * p["gm"]
    return y


def two_port(frequency, values, board=BOARD):
    """S-parameters from the board port to rf_out, 50 ohm at both ports."""
    s = np.zeros((len(frequency), 2, 2), complex)
    ports = [PORT, RF_OUT]
    for k, f in enumerate(frequency):
        z = np.linalg.inv(admittance_matrix(2 * np.pi * f, values, board))[np.ix_(ports, ports)]
        s[k] = (z - Z0 * np.eye(2)) @ np.linalg.inv(z + Z0 * np.eye(2))
    return s


def gate_transfer(frequency, values, board=BOARD):
    """Gate-source voltage per volt of source EMF, both ports in 50 ohm."""
    transfer = np.zeros(len(frequency), complex)
    for k, f in enumerate(frequency):
        y = admittance_matrix(2 * np.pi * f, values, board)
        y[PORT, PORT] += 1 / Z0
        y[RF_OUT, RF_OUT] += 1 / Z0
        current = np.zeros(7, complex)
        current[PORT] = 1 / Z0
        v = np.linalg.solve(y, current)
        transfer[k] = v[INNER] - v[SOURCE]
    return transfer


def fit(frequency, measured):
    """Fit the free parameters to measured S11, S21 and S22."""
    if measured.shape != (len(frequency), 2, 2) or not np.all(np.isfinite(measured)):
        raise MeasurementError("the two-port to fit is not a finite 2 x 2 sweep")
    names = list(FITTED)
    start = np.array([FITTED[n][0] for n in names])

    # weigh S21 by its own size, so the match counts as much as the gain
    def residual(x):
        s = two_port(frequency, dict(zip(names, x * start)))
        error = np.concatenate([s[:, 0, 0] - measured[:, 0, 0],
                                (s[:, 1, 0] - measured[:, 1, 0]) / np.abs(measured[:, 1, 0]),
                                s[:, 1, 1] - measured[:, 1, 1]])
        return np.concatenate([error.real, error.imag])

    lower = np.array([FITTED[n][1] for n in names]) / start
    upper = np.array([FITTED[n][2] for n in names]) / start
    result = least_squares(residual, np.ones(len(names)), bounds=(lower, upper), x_scale="jac")
    if not result.success:
        raise MeasurementError(f"model fit did not converge: {result.message}")
    return dict(zip(names, result.x * start)), result


def fit_share(frequency, measured, values):
    """Fit the low-gain share of the channel current to measured S21."""
    if measured.shape != (len(frequency), 2, 2) or not np.all(np.isfinite(measured)):
        raise MeasurementError("the low-gain two-port to fit is not a finite 2 x 2 sweep")
    bounds = (0.01, 1.0)

    # weigh S21 by its own size, as in the high-gain fit
    def residual(x):
        s = two_port(frequency, {**values, "low_gain": 1, "share": x[0]})
        error = (s[:, 1, 0] - measured[:, 1, 0]) / np.abs(measured[:, 1, 0])
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, [0.5], bounds=bounds)
    if not result.success:
        raise MeasurementError(f"share fit did not converge: {result.message}")

    # a share held at its bound means the mode is not one of steering
    if np.any(result.active_mask != 0):
        raise MeasurementError(f"the fitted share {result.x[0]:.4g} lies on its bound {bounds}")
    return float(result.x[0]), result
