"""Fit of the behavioural power-cell model: gain and phase surfaces in drive and vcg, and the vcg knee."""

from dataclasses import dataclass

import numpy as np

from .waveform import MeasureError

DRIVE_ORDER = 4
VCG_ORDER = 2


class FitError(MeasureError):
    """Data that cannot give a model parameter."""


@dataclass(frozen=True)
class Surface:
    """Polynomial c[k][j] s^k u^j, with s the squared normalised drive and u the vcg offset."""

    coefficients: np.ndarray

    def __call__(self, s, u):
        s = np.asarray(s, dtype=float)
        u = np.asarray(u, dtype=float)
        total = np.zeros(np.broadcast(s, u).shape)
        for (k, j), value in np.ndenumerate(self.coefficients):
            total = total + value * s**k * u**j
        return total

    def parameters(self, prefix, skip_constant=False):
        """Model parameters named prefix + k + j, as the Verilog-A model names them."""
        return {f"{prefix}{k}{j}": float(value) for (k, j), value in np.ndenumerate(self.coefficients)
                if not (skip_constant and k == 0 and j == 0)}


def fit_surface(s, u, values, drive_order=DRIVE_ORDER, vcg_order=VCG_ORDER):
    """Least-squares fit of values against s and u."""
    s, u, values = (np.asarray(item, dtype=float).ravel() for item in (s, u, values))
    if not (s.size == u.size == values.size):
        raise FitError("drive, vcg and values must be of equal length")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(u)) and np.all(np.isfinite(values))):
        raise FitError("fit data must be finite")
    terms = [(k, j) for k in range(drive_order + 1) for j in range(vcg_order + 1)]
    if np.unique(u).size <= vcg_order:
        raise FitError(f"{np.unique(u).size} vcg values cannot fix a polynomial of order {vcg_order}")
    if s.size < 2 * len(terms):
        raise FitError(f"{s.size} points for {len(terms)} coefficients")
    matrix = np.column_stack([s**k * u**j for k, j in terms])
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < len(terms):
        raise FitError(f"the fit has rank {rank} for {len(terms)} coefficients")
    coefficients = np.zeros((drive_order + 1, vcg_order + 1))
    for (k, j), value in zip(terms, solution):
        coefficients[k, j] = value
    return Surface(coefficients)


@dataclass(frozen=True)
class Knee:
    """vcg = low + (high - low) / (1 + (a / knee)^steepness)."""

    high: float
    low: float
    knee: float
    steepness: float

    def __call__(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        return self.low + (self.high - self.low) / (1 + (amplitude / self.knee) ** self.steepness)


def fit_knee(amplitude, vcg, high, low, margin=0.02):
    """Knee through the points whose vcg lies inside the band from low to high, by a line in log-log terms."""
    amplitude = np.asarray(amplitude, dtype=float)
    vcg = np.asarray(vcg, dtype=float)
    if amplitude.shape != vcg.shape or amplitude.ndim != 1:
        raise FitError("amplitudes and vcg values must be 1-d and of equal length")
    if not high > low:
        raise FitError(f"vcg high {high:.4g} V is not above vcg low {low:.4g} V")
    share = (vcg - low) / (high - low)
    inside = (share > margin) & (share < 1 - margin) & (amplitude > 0)
    if np.count_nonzero(inside) < 2:
        raise FitError(f"{np.count_nonzero(inside)} points lie inside the knee, at least 2 are needed")
    x = np.log(amplitude[inside])
    y = np.log(1 / share[inside] - 1)
    if np.ptp(x) == 0:
        raise FitError("the points inside the knee are at one drive")
    steepness, offset = np.polyfit(x, y, 1)
    if steepness <= 0:
        raise FitError(f"vcg does not fall with drive (steepness {steepness:.3g})")
    return Knee(float(high), float(low), float(np.exp(-offset / steepness)), float(steepness))


def fixed_point(held, value_at_held, curve, iterations=20, tolerance=1e-6):
    """The vcg at which curve(value(vcg)) returns vcg, with value interpolated linearly between held vcg values.

    held are the held vcg values (increasing), value_at_held what the detector gave at each, and curve
    the shaper's vcg against that value.
    """
    held = np.asarray(held, dtype=float)
    value_at_held = np.asarray(value_at_held, dtype=float)
    if held.shape != value_at_held.shape or held.size < 2 or np.any(np.diff(held) <= 0):
        raise FitError("held vcg values must increase and match their values")
    vcg = float(curve(np.interp(held.mean(), held, value_at_held)))
    for _ in range(iterations):
        value = np.interp(vcg, held, value_at_held,
                          left=_extend(held, value_at_held, vcg), right=_extend(held, value_at_held, vcg))
        following = float(curve(value))
        if abs(following - vcg) < tolerance:
            return following
        vcg = following
    raise FitError(f"vcg did not settle within {iterations} steps (last {vcg:.6g} V)")


def log_interpolate(x, known_x, known_y):
    """Interpolation of a positive quantity that follows a power law of a positive variable between points."""
    x, known_x, known_y = (np.asarray(item, dtype=float) for item in (x, known_x, known_y))
    if np.any(known_x <= 0) or np.any(known_y <= 0) or np.any(x <= 0):
        raise FitError("a power-law interpolation needs positive values")
    if np.any(np.diff(known_x) <= 0):
        raise FitError("interpolation points must increase")
    return np.exp(np.interp(np.log(x), np.log(known_x), np.log(known_y)))


def adaptive_vcg(amplitudes, level_amplitudes, held, detector, curve):
    """vcg of the adaptive loop at each drive amplitude.

    detector[i, k] is the detector's output at held vcg i and level k, which is interpolated between levels
    as a power law of the amplitude, and curve gives the shaper's vcg against that output.
    """
    detector = np.asarray(detector, dtype=float)
    if detector.shape != (len(held), len(level_amplitudes)):
        raise FitError(f"detector outputs of shape {detector.shape} for {len(held)} vcg values and "
                       f"{len(level_amplitudes)} levels")
    at_amplitude = np.array([log_interpolate(amplitudes, level_amplitudes, row) for row in detector])
    return np.array([fixed_point(held, at_amplitude[:, index], curve) for index in range(len(amplitudes))])


def _extend(held, values, vcg):
    """Straight-line extension past either end of the held values."""
    if vcg <= held[0]:
        return values[0] + (vcg - held[0]) * (values[1] - values[0]) / (held[1] - held[0])
    return values[-1] + (vcg - held[-1]) * (values[-1] - values[-2]) / (held[-1] - held[-2])


def largest_gain_error(input_dbm, transistor_db, model_db, limit_dbm):
    """Largest |model - transistor| gain over the levels at or below limit_dbm, and the level where it lies."""
    input_dbm, transistor_db, model_db = (np.asarray(item, dtype=float) for item in (input_dbm, transistor_db, model_db))
    if not (input_dbm.shape == transistor_db.shape == model_db.shape) or input_dbm.ndim != 1:
        raise FitError("levels and gains must be 1-d and of equal length")
    if not (np.all(np.isfinite(transistor_db)) and np.all(np.isfinite(model_db))):
        raise FitError("gains must be finite")
    inside = input_dbm <= limit_dbm
    if not np.any(inside):
        raise FitError(f"no level at or below {limit_dbm:.3g} dBm")
    error = np.abs(model_db - transistor_db)
    error[~inside] = -np.inf
    index = int(np.argmax(error))
    return float(error[index]), float(input_dbm[index])
