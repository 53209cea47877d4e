"""Fits of the model's equations to block simulations."""

import numpy as np
from scipy.optimize import least_squares, lsq_linear

from model import equations


class FitError(ValueError):
    """A fit had too little or garbled data, or missed its points."""


def points(x, y, least):
    """Two equal, finite arrays of at least `least` points."""
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"points are not numbers: {error}") from error
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError(f"x and y differ in shape: {x.shape} and {y.shape}")
    if len(x) < least:
        raise FitError(f"{len(x)} points, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("points hold a NaN or an infinity")
    if len(np.unique(x)) < least:
        raise FitError(f"fewer than {least} distinct x values")
    return x, y


def checked(name, relative, bound):
    worst = float(np.max(np.abs(relative)))
    if worst > bound:
        raise FitError(f"{name} fit misses its points by {100 * worst:.1f}% (at most {100 * bound:.0f}%)")
    return worst


def clamp(voltage, current, width_um, lowest_a, bound=0.05):
    """K, V_T, alpha and the knee s of the alpha-power law, from a unit's I-V above lowest_a."""
    voltage, current = points(voltage, current, 5)
    used = current >= lowest_a
    if np.count_nonzero(used) < 5:
        raise FitError(f"fewer than 5 points above {lowest_a} A")
    voltage, current = voltage[used], current[used]

    def relative(p):
        model = equations.clamp_current(voltage, width_um, np.exp(p[0]), p[1], p[2], p[3])
        return model / current - 1.0

    start_gain = current[-1] / width_um / max(voltage[-1] - 0.5, 0.1)
    result = least_squares(relative, [np.log(start_gain), 0.5, 1.2, 0.05],
                           bounds=([-40.0, 0.0, 0.5, 0.001], [5.0, 1.5, 3.0, 0.5]))
    worst = checked("clamp", relative(result.x), bound)
    return {"gain": float(np.exp(result.x[0])), "threshold": float(result.x[1]),
            "alpha": float(result.x[2]), "knee": float(result.x[3]), "worst": worst}


def diode(current, voltage, temp_c, bound=0.02):
    """I_S, n and R_S of a forward diode, from its V against I."""
    current, voltage = points(current, voltage, 5)
    if np.any(current <= 0) or np.any(voltage <= 0):
        raise FitError("forward current and voltage must be positive")

    def relative(p):
        model = equations.diode_voltage(current, np.exp(p[0]), p[1], p[2], temp_c)
        return model / voltage - 1.0

    result = least_squares(relative, [np.log(1e-15), 1.05, 0.1],
                           bounds=([-80.0, 0.8, 0.0], [0.0, 3.0, 100.0]))
    worst = checked("diode", relative(result.x), bound)
    return {"saturation": float(np.exp(result.x[0])), "ideality": float(result.x[1]),
            "series": float(result.x[2]), "worst": worst}


def breakdown(current, voltage, bound=0.02):
    """V_B, V_s and R_S of a junction's reverse knee, a linear fit of V_R against I with R_S and V_s
    kept positive."""
    current, voltage = points(current, voltage, 5)
    if np.any(current <= 0) or np.any(voltage <= 0):
        raise FitError("reverse current and voltage must be positive magnitudes")
    terms = np.column_stack([np.ones_like(current), np.log(current / 1e-3), current])
    knee, slope, series = lsq_linear(terms, voltage, bounds=([-np.inf, 0.0, 0.0], np.inf)).x
    law = {"knee_v": float(knee), "slope_v": float(slope), "series": float(series)}
    law["worst"] = checked("breakdown", equations.breakdown_voltage(current, **law) / voltage - 1.0, bound)
    return law


def leakage(temp_c, current, reference_c=27.0, bound=0.05):
    """I_ref, E_a and p of a junction's reverse current, a linear fit of ln I."""
    temp_c, current = points(temp_c, current, 4)
    if np.any(current <= 0):
        raise FitError("leakage must be a positive magnitude")
    kelvin = temp_c + equations.KELVIN
    reference = reference_c + equations.KELVIN
    terms = np.column_stack([np.ones_like(kelvin), 1.0 / reference - 1.0 / kelvin, np.log(kelvin / reference)])
    (intercept, slope, exponent), *_ = np.linalg.lstsq(terms, np.log(current), rcond=None)
    law = {"at_reference": float(np.exp(intercept)),
           "activation_ev": float(slope * equations.BOLTZMANN / equations.CHARGE),
           "exponent": float(exponent)}
    law["worst"] = checked("leakage", equations.leakage(temp_c, **law, reference_c=reference_c) / current - 1.0,
                           bound)
    return law


def junction(reverse_v, cap, bound=0.02):
    """C_w, C_j0, phi and m of a junction beside its wire load."""
    reverse_v, cap = points(reverse_v, cap, 5)
    if np.any(reverse_v < 0) or np.any(cap <= 0):
        raise FitError("reverse bias must be positive and capacitance a positive magnitude")
    scale = float(np.max(cap))

    def relative(p):
        model = equations.junction_cap(reverse_v, p[0] * scale, p[1] * scale, p[2], p[3])
        return model / cap - 1.0

    result = least_squares(relative, [0.1, 0.9, 0.7, 0.4],
                           bounds=([0.0, 0.0, 0.1, 0.01], [1.0, 10.0, 3.0, 1.0]))
    worst = checked("junction", relative(result.x), bound)
    return {"wire": float(result.x[0] * scale), "zero_bias": float(result.x[1] * scale),
            "potential": float(result.x[2]), "grading": float(result.x[3]), "worst": worst}


def noise(freq_hz, density, temp_c, bound=0.02):
    """R and C of the filtered 4kTR density at the input node."""
    freq_hz, density = points(freq_hz, density, 3)
    if np.any(freq_hz <= 0) or np.any(density <= 0):
        raise FitError("frequency and density must be positive")
    white = float(density[np.argmin(freq_hz)])
    start = white ** 2 / (4.0 * equations.BOLTZMANN * (temp_c + equations.KELVIN))

    def relative(p):
        model = equations.noise_density(freq_hz, start * np.exp(p[0]), p[1] * 1e-12, temp_c)
        return model / density - 1.0

    result = least_squares(relative, [0.0, 0.1], bounds=([-5.0, 0.0], [5.0, 1e3]))
    worst = checked("noise", relative(result.x), bound)
    return {"resistance": float(start * np.exp(result.x[0])),
            "capacitance": float(result.x[1] * 1e-12), "worst": worst}
