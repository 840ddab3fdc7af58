"""Reading of ngspice wrdata files and resampling of transient waveforms."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """Base class of every error raised by the measure package."""


class WaveformError(MeasureError):
    """A waveform file or a waveform window cannot be used."""


def _is_number(token):
    try:
        value = float(token)
    except ValueError:
        return False
    return math.isfinite(value)


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns (names, data) with names as written in the header (lower case in
    ngspice output) and data a float array of shape (rows, columns). The first
    column is the scale and must increase strictly. Names may repeat, because
    ngspice writes a complex vector as two columns of the same name.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise WaveformError(f"{path}: file is empty")

    header_line, names = lines[0]
    if any(_is_number(token) for token in names):
        raise WaveformError(
            f"{path}: line {header_line} is not a header of vector names "
            "(write the file with 'set wr_vecnames')"
        )
    rows = lines[1:]
    if not rows:
        raise WaveformError(f"{path}: header but no data rows")

    # row shape
    width = len(names)
    for number, tokens in rows:
        if len(tokens) != width:
            raise WaveformError(
                f"{path}: line {number} has {len(tokens)} columns, "
                f"the header names {width}"
            )

    # numbers
    try:
        data = np.array([tokens for _, tokens in rows], dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        for number, tokens in rows:
            for column, token in enumerate(tokens):
                if not _is_number(token):
                    raise WaveformError(
                        f"{path}: line {number}, column {names[column]!r}: "
                        f"{token!r} is not a finite number"
                    )
        raise WaveformError(f"{path}: data rows cannot be read as numbers")

    # scale order
    steps = np.diff(data[:, 0])
    bad = np.flatnonzero(steps <= 0.0)
    if bad.size:
        index = bad[0] + 1
        raise WaveformError(
            f"{path}: line {rows[index][0]}: {names[0]} {data[index, 0]:.9g} "
            f"does not increase from {data[index - 1, 0]:.9g}"
        )

    return names, data


def read_wrdata(path, vectors=None, scale="time"):
    """Read a transient wrdata file into a dict of name -> array.

    Keys are the header names in lower case and include the scale (time).
    With vectors given, only those and the scale are returned, and an absent
    vector raises WaveformError. Vector names must not contain blanks, so an
    expression is written as v(a)-v(b) rather than v(a) - v(b).
    """
    names, data = read_table(path)
    names = [name.lower() for name in names]
    if names[0] != scale:
        raise WaveformError(f"{path}: first column is {names[0]!r}, expected {scale!r}")

    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        hint = " (write the file with 'set wr_singlescale')" if scale in repeated else ""
        raise WaveformError(f"{path}: repeated column names {repeated}{hint}")

    columns = {name: data[:, index] for index, name in enumerate(names)}
    if vectors is None:
        return columns

    selected = {scale: columns[scale]}
    for vector in vectors:
        key = vector.lower()
        if key not in columns:
            raise WaveformError(
                f"{path}: vector {vector!r} absent, the file holds {names[1:]}"
            )
        selected[key] = columns[key]
    return selected


def uniform_grid(start, duration, points):
    """Return points samples start + k * duration / points, k = 0 .. points - 1."""
    return start + np.arange(points) * (duration / points)


def resample(time, values, start, duration, points):
    """Linearly interpolate a waveform onto the window [start, start + duration).

    Returns (grid, samples). The waveform must cover the whole window.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise WaveformError("time and values must be 1-d arrays of the same length")
    if duration <= 0 or points < 2:
        raise WaveformError(f"window of {duration} s and {points} points is empty")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase strictly")

    # allow for rounding of the stop time written by the simulator
    slack = 1e-9 * duration
    stop = start + duration
    if start < time[0] - slack or stop > time[-1] + slack:
        raise WaveformError(
            f"window [{start:.6g}, {stop:.6g}) s is not inside the waveform "
            f"[{time[0]:.6g}, {time[-1]:.6g}] s"
        )

    grid = uniform_grid(start, duration, points)
    return grid, np.interp(grid, time, values)


def window_points(time, start, duration):
    """Number of uniform points that matches the median time step inside the window."""
    time = np.asarray(time, dtype=float)
    inside = time[(time >= start) & (time <= start + duration)]
    if inside.size < 2:
        raise WaveformError(
            f"fewer than two time points inside [{start:.6g}, {start + duration:.6g}] s"
        )
    step = float(np.median(np.diff(inside)))
    return int(math.ceil(duration / step))
