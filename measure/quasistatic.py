"""Quasi-static two-tone prediction from a measured map of complex gain against drive and vcg.

Amplitudes are those of power waves, peak sqrt(W), so that a tone of amplitude a
carries a * a / 2 watts. The map's input power is the available power of the
source and its gain is output power at the load over that power.
"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .compression import p1db
from .spectrum import TwoToneResult, dbm_to_watts, two_tone_from_powers, watts_to_dbm
from .waveform import MeasureError

MIN_LEVELS = 3
MIN_VCG = 2
SPACING = 10e6
POINTS = 1024
FLOOR_DBM = -200.0
SLACK = 1e-9
TOLERANCE_DB = 1e-3
COLUMNS = ("vcg_v", "input_dbm", "gain_db", "phase_deg")


class QuasiStaticError(MeasureError):
    """A gain map or a trajectory cannot be used for the prediction."""


def amplitude_to_dbm(amplitude):
    """Power in dBm of a power-wave amplitude; a zero amplitude gives FLOOR_DBM."""
    watts = 0.5 * np.abs(np.asarray(amplitude)) ** 2
    return np.maximum(watts_to_dbm(np.maximum(watts, 0.0)), FLOOR_DBM)


def dbm_to_amplitude(dbm):
    return np.sqrt(2.0 * dbm_to_watts(dbm))


class GainMap:
    """Complex gain G(input power, vcg) on a grid, interpolated linearly in dB, degrees and volts.

    Below the lowest level the gain is that of the lowest level. A drive above
    the highest level, or a vcg outside the map, is an error, because the map
    says nothing there.
    """

    def __init__(self, vcg, input_dbm, gain_db, phase_deg):
        vcg = np.asarray(vcg, dtype=float)
        input_dbm = np.asarray(input_dbm, dtype=float)
        gain_db = np.asarray(gain_db, dtype=float)
        phase_deg = np.asarray(phase_deg, dtype=float)
        if vcg.ndim != 1 or input_dbm.ndim != 1:
            raise QuasiStaticError("vcg and input levels must be 1-d")
        if vcg.size < MIN_VCG:
            raise QuasiStaticError(f"the map has {vcg.size} vcg values, at least {MIN_VCG} are needed")
        if input_dbm.size < MIN_LEVELS:
            raise QuasiStaticError(f"the map has {input_dbm.size} levels, at least {MIN_LEVELS} are needed")
        shape = (vcg.size, input_dbm.size)
        if gain_db.shape != shape or phase_deg.shape != shape:
            raise QuasiStaticError(f"gain and phase must have shape {shape}")
        for name, values in (("vcg", vcg), ("input levels", input_dbm)):
            if np.any(np.diff(values) <= 0):
                raise QuasiStaticError(f"{name} must increase strictly")
        if not all(np.all(np.isfinite(values)) for values in (vcg, input_dbm, gain_db, phase_deg)):
            raise QuasiStaticError("the map holds a value that is not finite")

        # phase unwrapped along both axes, so interpolation never crosses a jump of a whole turn
        phase = np.unwrap(np.radians(phase_deg), axis=1)
        phase -= 2 * np.pi * np.round((phase[:, :1] - phase[:1, :1]) / (2 * np.pi))
        self.vcg = vcg
        self.input_dbm = input_dbm
        self.gain_db = gain_db
        self.phase_deg = np.degrees(phase)

    @classmethod
    def from_csv(cls, path):
        """Read a map written by the cellmap bench: one row per vcg and level, columns named in COLUMNS."""
        path = Path(path)
        try:
            with open(path, newline="") as handle:
                rows = list(csv.DictReader(handle))
        except FileNotFoundError:
            raise QuasiStaticError(f"{path}: file not found") from None
        except (OSError, UnicodeDecodeError, csv.Error) as error:
            raise QuasiStaticError(f"{path}: cannot be read ({error})") from None
        if not rows:
            raise QuasiStaticError(f"{path}: no rows")
        missing = [column for column in COLUMNS if column not in rows[0]]
        if missing:
            raise QuasiStaticError(f"{path}: columns {missing} are missing")

        values = {column: [] for column in COLUMNS}
        for number, row in enumerate(rows, 2):
            for column in COLUMNS:
                try:
                    value = float(row[column])
                except (TypeError, ValueError):
                    raise QuasiStaticError(
                        f"{path}: line {number}, {column}: {row[column]!r} is not a number") from None
                if not math.isfinite(value):
                    raise QuasiStaticError(f"{path}: line {number}, {column}: {value} is not finite")
                values[column].append(value)

        vcg = np.array(values["vcg_v"])
        grid_vcg = np.unique(vcg)
        levels = None
        gain, phase = [], []
        for value in grid_vcg:
            chosen = vcg == value
            these = np.array(values["input_dbm"])[chosen]
            order = np.argsort(these)
            if levels is None:
                levels = these[order]
            elif these.size != levels.size or np.any(these[order] != levels):
                raise QuasiStaticError(f"{path}: vcg {value} V has other levels than vcg {grid_vcg[0]} V")
            gain.append(np.array(values["gain_db"])[chosen][order])
            phase.append(np.array(values["phase_deg"])[chosen][order])
        if np.any(np.diff(levels) == 0):
            raise QuasiStaticError(f"{path}: a level repeats at one vcg")
        return cls(grid_vcg, levels, np.array(gain), np.array(phase))

    def _position(self, grid, values, name, below_hold):
        values = np.asarray(values, dtype=float)
        if not below_hold and np.any(values < grid[0] - SLACK):
            raise QuasiStaticError(f"{name} {values.min():.4g} is below the map's {grid[0]:.4g}")
        if np.any(values > grid[-1] + SLACK):
            raise QuasiStaticError(f"{name} {values.max():.4g} is above the map's {grid[-1]:.4g}")
        values = np.clip(values, grid[0], grid[-1])
        index = np.clip(np.searchsorted(grid, values, side="right") - 1, 0, grid.size - 2)
        fraction = (values - grid[index]) / (grid[index + 1] - grid[index])
        return index, fraction

    def _bilinear(self, table, level_index, level_fraction, vcg_index, vcg_fraction):
        low = table[vcg_index, level_index] * (1 - level_fraction) + table[vcg_index, level_index + 1] * level_fraction
        high = (table[vcg_index + 1, level_index] * (1 - level_fraction)
                + table[vcg_index + 1, level_index + 1] * level_fraction)
        return low * (1 - vcg_fraction) + high * vcg_fraction

    def gain(self, input_dbm, vcg):
        """Complex amplitude gain at the given drives (dBm) and vcg values (V), broadcast together."""
        input_dbm, vcg = np.broadcast_arrays(np.asarray(input_dbm, dtype=float), np.asarray(vcg, dtype=float))
        level_index, level_fraction = self._position(self.input_dbm, input_dbm, "drive in dBm", True)
        vcg_index, vcg_fraction = self._position(self.vcg, vcg, "vcg in V", False)
        gain_db = self._bilinear(self.gain_db, level_index, level_fraction, vcg_index, vcg_fraction)
        phase = self._bilinear(self.phase_deg, level_index, level_fraction, vcg_index, vcg_fraction)
        return 10.0 ** (gain_db / 20.0) * np.exp(1j * np.radians(phase))


def trajectory(shape):
    """vcg against envelope power (dBm of available input power), as a function.

    shape is a number (a fixed vcg), a function of an array of envelope
    powers, or a pair of sequences (envelope powers, vcg values), which is
    interpolated linearly and held beyond its ends.
    """
    if callable(shape):
        return shape
    if np.ndim(shape) == 0:
        value = float(shape)
        return lambda envelope_dbm: np.full(np.shape(envelope_dbm), value)
    try:
        envelope, vcg = (np.asarray(part, dtype=float) for part in shape)
    except (TypeError, ValueError):
        raise QuasiStaticError("a trajectory table is a pair of sequences: envelope dBm and vcg") from None
    if envelope.ndim != 1 or envelope.shape != vcg.shape or envelope.size < 2:
        raise QuasiStaticError("a trajectory table needs two or more points of envelope dBm and vcg")
    if np.any(np.diff(envelope) <= 0):
        raise QuasiStaticError("the envelope powers of a trajectory table must increase strictly")
    return lambda envelope_dbm: np.interp(envelope_dbm, envelope, vcg)


def ramp(high, low, start_dbm, stop_dbm):
    """vcg held at high up to start_dbm of envelope, falling linearly in dBm to low at stop_dbm."""
    return trajectory(([start_dbm, stop_dbm], [high, low]))


def one_tone(gain_map, shape, input_dbm):
    """Output power (dBm) and phase (degrees) of single tones at the given available input powers."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    vcg = trajectory(shape)(input_dbm)
    gain = gain_map.gain(input_dbm, vcg)
    return input_dbm + 20.0 * np.log10(np.abs(gain)), np.degrees(np.angle(gain))


def trajectory_p1db(gain_map, shape, input_dbm=None):
    """One-tone compression point of a trajectory, read at the given levels (default: the map's own)."""
    levels = gain_map.input_dbm if input_dbm is None else np.asarray(input_dbm, dtype=float)
    output_dbm, _ = one_tone(gain_map, shape, levels)
    return p1db(levels, output_dbm)


@dataclass(frozen=True)
class TwoTonePrediction:
    """A predicted two-tone result and the drive that gave it (total available input power)."""

    total_input_dbm: float
    result: TwoToneResult
    vcg_min: float
    vcg_max: float


def two_tone(gain_map, shape, total_input_dbm, spacing=SPACING, lag=0.0, points=POINTS):
    """Two equal tones of total_input_dbm available power, vcg following the envelope delayed by lag (s).

    The complex envelope is taken about the lower tone over one beat period,
    so the tones fall on bins 0 and 1 and the third-order products on bins -1
    (lower) and 2 (upper).
    """
    if spacing <= 0 or points < 8:
        raise QuasiStaticError(f"spacing {spacing} Hz with {points} points is not a beat period")
    per_tone = float(dbm_to_amplitude(total_input_dbm - 10.0 * math.log10(2.0)))
    time = np.arange(points) / (points * spacing)
    beat = np.exp(2j * np.pi * spacing * time)
    drive = per_tone * (1.0 + beat)
    delayed = per_tone * np.abs(1.0 + np.exp(2j * np.pi * spacing * (time - lag)))

    vcg = trajectory(shape)(amplitude_to_dbm(delayed))
    output = gain_map.gain(amplitude_to_dbm(drive), vcg) * drive
    bins = np.fft.fft(output) / points

    def power(index):
        return float(watts_to_dbm(0.5 * abs(bins[index % points]) ** 2))

    result = two_tone_from_powers(power(0), power(1), power(-1), power(2))
    return TwoTonePrediction(float(total_input_dbm), result, float(np.min(vcg)), float(np.max(vcg)))


def drive_for_output(gain_map, shape, target_dbm, spacing=SPACING, lag=0.0, points=POINTS):
    """The two-tone prediction whose total output power is within TOLERANCE_DB of target_dbm.

    The drive is found by bisection between 20 dB under the map's lowest level
    and the drive whose envelope peak (3 dB over the total) reaches its highest.
    """
    low = float(gain_map.input_dbm[0]) - 20.0
    high = float(gain_map.input_dbm[-1]) - 10.0 * math.log10(2.0)

    def total(drive):
        return two_tone(gain_map, shape, drive, spacing, lag, points)

    lowest, highest = total(low), total(high)
    if not lowest.result.total_dbm <= target_dbm <= highest.result.total_dbm:
        raise QuasiStaticError(
            f"a total output of {target_dbm:.2f} dBm is outside the map's reach "
            f"({lowest.result.total_dbm:.2f} to {highest.result.total_dbm:.2f} dBm)")
    for _ in range(100):
        middle = 0.5 * (low + high)
        prediction = total(middle)
        error = prediction.result.total_dbm - target_dbm
        if abs(error) <= TOLERANCE_DB:
            return prediction
        if error < 0:
            low = middle
        else:
            high = middle
    raise QuasiStaticError(f"no drive gives {target_dbm:.2f} dBm within {TOLERANCE_DB} dB")
