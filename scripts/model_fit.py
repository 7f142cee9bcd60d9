# ============================================================================
# model_fit.py            fit of the channel model to block responses
# ============================================================================
import math
from dataclasses import dataclass

import numpy as np

# ----------------------------------------------------------------------------
# Surface terms
# ----------------------------------------------------------------------------
# Powers of x and t, in the order of the model's parameter suffixes.
TERMS = ((0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2), (3, 0), (2, 1), (1, 2), (0, 3))
OUTPUT_DEGREE = 3
CELL_LAWS = ("gain", "pole", "feedback", "swing")

# Columns of a grid record, after the frequency
COLUMNS = ("h1_re", "h1_im", "h2_re", "h2_im", "h3_re", "h3_im", "hz_re", "hz_im", "hi_re", "hi_im",
           "he_re", "he_im")
LEAST_ROWS = 20


class FitError(Exception):
    pass


@dataclass
class Point:
    """Block responses of the data path at one temperature and vctrl."""
    temp: float
    vctrl: float
    supply: float
    cm1: float
    cm2: float
    cmout: float
    frequency: np.ndarray
    cell1: np.ndarray
    cell2: np.ndarray
    output: np.ndarray
    impedance: np.ndarray
    source: np.ndarray
    driven: np.ndarray

    @property
    def channel(self):
        return self.cell1 * self.cell2 * self.output


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def read_record(path):
    """Frequency and the complex responses of one wrdata record."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    if tuple(header) != ("frequency",) + COLUMNS:
        raise FitError(f"{path}: unexpected columns {' '.join(header) or '(none)'}")
    if len(rows) < LEAST_ROWS:
        raise FitError(f"{path}: {len(rows)} rows, at least {LEAST_ROWS} expected")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise FitError(f"{path}: a row is not numeric") from None
    if data.shape[1] != len(COLUMNS) + 1 or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: ragged or non-finite rows")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError(f"{path}: frequency does not rise from above zero")
    complex_columns = data[:, 1::2] + 1j * data[:, 2::2]
    return frequency, complex_columns.T


# ----------------------------------------------------------------------------
# Block responses
# ----------------------------------------------------------------------------
def cell_response(params, s):
    """A0^3 / ((1 + s/w0)^3 + K) with params (ln A0, ln w0, K)."""
    gain, pole, feedback = math.exp(params[0]), math.exp(params[1]), params[2]
    return gain ** 3 / ((1 + s / pole) ** 3 + feedback)


def output_response(params, s):
    """A (1 + s tz) / (1 + s tp) with params (ln A, ln tp, tz)."""
    return math.exp(params[0]) * (1 + s * params[2]) / (1 + s * math.exp(params[1]))


def source_response(params, s):
    """One side's input node behind 50 ohm, params (ln of 50 ohm times cin)."""
    return 1 / (1 + s * math.exp(params[0]))


def fit_response(function, start, frequency, response, fmax, iterations=200):
    """Levenberg-Marquardt on the log ratio of model to response up to fmax.

    Returns the parameters and the largest magnitude error in dB."""
    keep = frequency <= fmax
    if np.count_nonzero(keep) < len(start) * 3:
        raise FitError(f"{np.count_nonzero(keep)} points up to {fmax:g} Hz for {len(start)} parameters")
    s = 2j * np.pi * frequency[keep]
    target = response[keep]

    def residual(params):
        ratio = function(params, s) / target
        if not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
            return None
        error = np.log(ratio)
        return np.concatenate([error.real, error.imag])

    params = np.array(start, dtype=float)
    error = residual(params)
    if error is None:
        raise FitError("the starting point gives no finite response")
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(params)))
        for index in range(len(params)):
            step = 1e-7 * max(1.0, abs(params[index]))
            moved = params.copy()
            moved[index] += step
            moved_error = residual(moved)
            if moved_error is None:
                raise FitError("the response is not finite next to the fit")
            jacobian[:, index] = (moved_error - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        try:
            update = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
        except np.linalg.LinAlgError:
            raise FitError("singular fit") from None
        trial = params + update
        trial_error = residual(trial)
        if trial_error is not None and trial_error @ trial_error < error @ error:
            params, error, damping = trial, trial_error, damping / 3
        else:
            damping *= 4
        if damping > 1e12:
            break
    worst_db = float(np.max(np.abs(error[:len(error) // 2]))) * 20 / math.log(10)
    return params, worst_db


def fit_cell(frequency, response, fmax):
    low = abs(response[0])
    start = (math.log(1.4 * low) / 3, math.log(2 * math.pi * 7e9), 0.4)
    return fit_response(cell_response, start, frequency, response, fmax)


def fit_output(frequency, response, fmax):
    start = (math.log(abs(response[0])), math.log(15e-12), -2e-12)
    return fit_response(output_response, start, frequency, response, fmax)


# ----------------------------------------------------------------------------
# Surfaces
# ----------------------------------------------------------------------------
def surface_basis(x, t):
    x = np.asarray(x, dtype=float)
    t = np.asarray(t, dtype=float)
    return np.stack([x ** i * t ** j for i, j in TERMS], axis=-1)


def fit_surface(x, t, values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2 * len(TERMS):
        raise FitError(f"{len(values)} points for a surface of {len(TERMS)} terms")
    if not np.all(np.isfinite(values)):
        raise FitError("non-finite value in a surface fit")
    coefficients, _, rank, _ = np.linalg.lstsq(surface_basis(x, t), values, rcond=None)
    if rank < len(TERMS):
        raise FitError("the grid does not span the surface's terms")
    return coefficients


def surface(coefficients, x, t):
    return surface_basis(x, t) @ np.asarray(coefficients)


def fit_polynomial(t, values, degree=OUTPUT_DEGREE):
    t = np.asarray(t, dtype=float)
    if len(set(np.round(t, 9))) <= degree:
        raise FitError(f"{len(set(t))} temperatures for a polynomial of degree {degree}")
    basis = np.stack([t ** power for power in range(degree + 1)], axis=-1)
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(values, dtype=float), rcond=None)
    return coefficients


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
def coordinates(points, vref, tref):
    x = np.array([point.vctrl for point in points]) - vref
    t = (np.array([point.temp for point in points]) - tref) / 100
    return x, t


def fit_channel(points, vref, tref, fmax, cload):
    """Model parameters by name, and the per-point block fits."""
    x, t = coordinates(points, vref, tref)
    params = {"vref": vref, "tref": tref}
    blocks = []
    for point in points:
        cell1, error1 = fit_cell(point.frequency, point.cell1, fmax)
        cell2, error2 = fit_cell(point.frequency, point.cell2, fmax)
        output, error3 = fit_output(point.frequency, point.output, fmax)
        source, _ = fit_response(source_response, (math.log(50 * 50e-15),), point.frequency,
                                 point.source, fmax)
        resistance = float(point.impedance[0].real)
        if resistance <= 0:
            raise FitError(f"output resistance {resistance:g} ohm at {point.temp:g} C")
        blocks.append({
            "cell1": cell1, "cell2": cell2, "output": output, "errors": (error1, error2, error3),
            "swing1": 2 * (point.supply - point.cm1), "swing2": 2 * (point.supply - point.cm2),
            "res": resistance, "tail": 2 * (point.supply - point.cmout) / resistance,
            "cin": math.exp(source[0]) / 50,
        })

    for number in (1, 2):
        fitted = np.array([block[f"cell{number}"] for block in blocks])
        swing = np.array([block[f"swing{number}"] for block in blocks])
        if np.any(swing <= 0):
            raise FitError(f"cell {number} output common mode above the supply")
        laws = {"gain": fitted[:, 0], "pole": fitted[:, 1], "feedback": fitted[:, 2], "swing": np.log(swing)}
        for law in CELL_LAWS:
            for (i, j), value in zip(TERMS, fit_surface(x, t, laws[law])):
                params[f"c{number}_{law}_{i}{j}"] = float(value)

    output = np.array([block["output"] for block in blocks])
    res = np.array([block["res"] for block in blocks])
    tail = np.array([block["tail"] for block in blocks])
    if np.any(tail <= 0):
        raise FitError("output common mode above the supply")
    gm = np.exp(output[:, 0]) / res
    for name, values in (("gm", np.log(gm)), ("res", np.log(res)), ("tail", np.log(tail))):
        for power, value in enumerate(fit_polynomial(t, values)):
            params[f"{name}_{power}"] = float(value)
    cout = float(np.mean(np.exp(output[:, 1]) / res)) - cload
    cgd = float(np.mean(-output[:, 2] * gm))
    if cout <= 0 or cgd < 0:
        raise FitError(f"output capacitance {cout:g} F or gate-drain charge {cgd:g} F is negative")
    params["cout"] = cout
    params["cgd"] = cgd
    params["cin"] = float(np.mean([block["cin"] for block in blocks]))
    return params, blocks


def channel_response(params, frequency, vctrl, temp, cload):
    """Small-signal response of the model's equations at one point."""
    s = 2j * np.pi * np.asarray(frequency)
    x = vctrl - params["vref"]
    t = (temp - params["tref"]) / 100
    response = np.ones_like(s)
    for number in (1, 2):
        law = {name: float(surface([params[f"c{number}_{name}_{i}{j}"] for i, j in TERMS], x, t))
               for name in ("gain", "pole", "feedback")}
        response = response * cell_response((law["gain"], law["pole"], law["feedback"]), s)
    gm, res = (math.exp(sum(params[f"{name}_{power}"] * t ** power for power in range(OUTPUT_DEGREE + 1)))
               for name in ("gm", "res"))
    return response * (gm - s * params["cgd"]) * res / (1 + s * res * (params["cout"] + cload))


def driven_response(params, frequency, vctrl, temp, cload, resistance):
    """Response from the source EMF, through resistance into each input's cin."""
    s = 2j * np.pi * np.asarray(frequency)
    return channel_response(params, frequency, vctrl, temp, cload) / (1 + s * resistance * params["cin"])


def gain_error_db(frequency, transistor, model, fmax):
    keep = np.asarray(frequency) <= fmax
    ratio = np.abs(np.asarray(model)[keep] / np.asarray(transistor)[keep])
    if not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
        raise FitError("non-finite gain in the comparison")
    return float(np.max(np.abs(20 * np.log10(ratio))))


def model_card(name, params):
    lines = [f".model {name} anslim_channel"]
    lines += [f"+ {key}={value:.9g}" for key, value in params.items()]
    return "\n".join(lines) + "\n"
