"""Damping of a node's ringing after a step, from a fit of the settling waveform."""

from dataclasses import dataclass

import numpy as np

from .waveform import MeasureError

MIN_POINTS = 50
MAX_POINTS = 1500
SKIP = 0.5e-9
RINGING_SHARE = 0.05
FREQUENCIES = np.geomspace(20e6, 2e9, 40)
DAMPINGS = np.linspace(0.02, 0.98, 33)
SLOW_CONSTANTS = np.geomspace(1e-9, 1e-6, 80)


@dataclass(frozen=True)
class Settling:
    """Best fit of the waveform after a step: an offset, a slow exponential and one ringing mode.

    damping is the mode's damping ratio, or 1 where the fitted ringing is
    smaller than RINGING_SHARE of the largest deviation from the final value
    (the node settles without ringing). frequency_hz is the mode's natural
    frequency and ringing_share its amplitude over that deviation; residual is
    the fit's rms error over the same scale.
    """

    damping: float
    frequency_hz: float
    ringing_share: float
    residual: float


def _window(time, values, step_time, duration):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values must be 1-d and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    start = step_time + SKIP
    stop = time[-1] if duration is None else step_time + duration
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise MeasureError(f"only {np.count_nonzero(inside)} points after the step, {MIN_POINTS} are needed")
    return time[inside] - step_time, values[inside]


def settling(time, values, step_time, duration=None):
    """Fit the waveform after step_time (up to step_time + duration, default its end).

    The mode's frequency and damping and the exponential's time constant are
    searched on fixed grids; for each, the four amplitudes follow by linear
    least squares, and the fit of least residual wins. The waveform is
    resampled uniformly, so dense and sparse stretches weigh alike.
    """
    elapsed, values = _window(time, values, step_time, duration)
    grid = np.linspace(elapsed[0], elapsed[-1], max(MIN_POINTS, min(MAX_POINTS, elapsed.size)))
    target = np.interp(grid, elapsed, values)
    scale = float(np.max(np.abs(target - target[-1])))
    if scale == 0.0:
        return Settling(1.0, 0.0, 0.0, 0.0)
    target = (target - target[-1]) / scale

    # normal equations, batched over the slow time constants
    ones = np.ones_like(grid)
    slow = np.exp(-grid[None, :] / SLOW_CONSTANTS[:, None])
    count = len(SLOW_CONSTANTS)
    best = None
    for frequency in FREQUENCIES:
        omega = 2 * np.pi * frequency
        for zeta in DAMPINGS:
            decay = np.exp(-zeta * omega * grid)
            turn = omega * np.sqrt(1 - zeta**2) * grid
            cosine, sine = decay * np.cos(turn), decay * np.sin(turn)
            fixed = np.stack([ones, cosine, sine])
            gram = np.empty((count, 4, 4))
            gram[:, 1:, 1:] = fixed @ fixed.T
            cross = slow @ fixed.T
            gram[:, 0, 0] = np.einsum("ij,ij->i", slow, slow)
            gram[:, 0, 1:] = cross
            gram[:, 1:, 0] = cross
            right = np.empty((count, 4))
            right[:, 0] = slow @ target
            right[:, 1:] = fixed @ target
            try:
                amplitudes = np.linalg.solve(gram, right[..., None])[..., 0]
            except np.linalg.LinAlgError:
                continue
            fit = amplitudes[:, :1] * slow + amplitudes[:, 1:] @ fixed
            residuals = np.sum((fit - target) ** 2, axis=1)
            index = int(np.argmin(residuals))
            if best is None or residuals[index] < best[0]:
                best = (float(residuals[index]), frequency, zeta, float(np.hypot(*amplitudes[index, 2:])))
    if best is None:
        raise MeasureError("no fit of the settling waveform could be solved")
    residual, frequency, zeta, share = best
    rms = float(np.sqrt(residual / grid.size))
    if share < RINGING_SHARE:
        return Settling(1.0, float(frequency), share, rms)
    return Settling(float(zeta), float(frequency), share, rms)
