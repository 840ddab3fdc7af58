"""Driving-point impedance of a node from an ac run: its value at one frequency and its parallel resonance."""

from dataclasses import dataclass

import numpy as np

from .waveform import MeasureError, read_wrdata


class ImpedanceError(MeasureError):
    """An impedance sweep cannot be read or does not cover what is asked of it."""


@dataclass(frozen=True)
class Resonance:
    """The highest local maximum of |Z| inside a sweep."""

    frequency: float
    magnitude: float


def _checked(frequency, z):
    frequency = np.asarray(frequency, dtype=float)
    z = np.asarray(z, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != z.shape or frequency.size < 3:
        raise ImpedanceError(f"a sweep needs at least 3 points and as many values, got {frequency.shape} and {z.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(z))):
        raise ImpedanceError("the sweep holds a value that is not a finite number")
    if np.any(np.diff(frequency) <= 0):
        raise ImpedanceError("the frequencies of the sweep do not increase")
    return frequency, z


def read_impedance(path, real, imaginary):
    """Frequency and complex impedance from a wrdata file of an ac run that holds the two parts as vectors."""
    columns = read_wrdata(path, (real, imaginary), scale="frequency")
    return _checked(columns["frequency"], columns[real.lower()] + 1j * columns[imaginary.lower()])


def impedance_at(frequency, z, at):
    """Complex impedance at one frequency, interpolated linearly between the two points around it."""
    frequency, z = _checked(frequency, z)
    if not frequency[0] <= at <= frequency[-1]:
        raise ImpedanceError(f"{at:.6g} Hz is outside the sweep from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    return complex(np.interp(at, frequency, z.real) + 1j * np.interp(at, frequency, z.imag))


def parallel_resonance(frequency, z):
    """The highest local maximum of |Z| that is not at an end of the sweep, or None if |Z| has none.

    The peak is refined by a parabola through the three points around the highest sample.
    """
    frequency, z = _checked(frequency, z)
    magnitude = np.abs(z)
    inside = np.flatnonzero((magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:])) + 1
    if inside.size == 0:
        return None
    index = inside[np.argmax(magnitude[inside])]
    x = frequency[index - 1:index + 2]
    y = magnitude[index - 1:index + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return Resonance(float(frequency[index]), float(magnitude[index]))
    shift = float(np.clip(-b / (2 * a), x[0] - x[1], x[2] - x[1]))
    return Resonance(float(x[1] + shift), float(c - b * b / (4 * a)))


def worst_magnitude(values):
    """The key and magnitude of the largest |Z| of a dict of complex values."""
    if not values:
        raise ImpedanceError("no impedance to choose from")
    key = max(values, key=lambda name: abs(values[name]))
    return key, abs(values[key])
