"""Gain compression and efficiency from a stepped power sweep."""

from dataclasses import dataclass

import numpy as np

from .spectrum import dbm_to_watts
from .waveform import MeasureError

REFERENCE_LEVELS = 2


class CompressionError(MeasureError):
    """A power sweep does not give a 1 dB compression point."""


@dataclass(frozen=True)
class CompressionPoint:
    """Output-referred 1 dB compression point of a sweep.

    The point lies between sweep levels index and index + 1, at the given
    fraction of the input step between them.
    """

    small_signal_gain_db: float
    output_dbm: float
    input_dbm: float
    gain_db: float
    index: int
    fraction: float


def _sweep(input_dbm, output_dbm):
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.ndim != 1 or input_dbm.shape != output_dbm.shape:
        raise CompressionError("input and output powers must be 1-d and of equal length")
    if input_dbm.size < REFERENCE_LEVELS + 1:
        raise CompressionError(f"a sweep needs at least {REFERENCE_LEVELS + 1} levels")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(output_dbm))):
        raise CompressionError("sweep powers must be finite")
    if np.any(np.diff(input_dbm) <= 0):
        raise CompressionError("sweep input levels must increase")
    return input_dbm, output_dbm


def small_signal_gain(input_dbm, output_dbm):
    """Small-signal gain in dB, the mean gain of the two lowest sweep levels."""
    input_dbm, output_dbm = _sweep(input_dbm, output_dbm)
    gain = output_dbm - input_dbm
    return float(np.mean(gain[:REFERENCE_LEVELS]))


def compression_point(input_dbm, output_dbm, compression_db=1.0):
    """First point, going up in drive, where the gain falls compression_db
    below the small-signal gain.

    Gain is interpolated linearly in dB against input power in dBm between the
    two levels that straddle the point. Gain expansion ahead of compression
    has no effect on the reference, which is taken at the lowest levels only.
    """
    input_dbm, output_dbm = _sweep(input_dbm, output_dbm)
    gain = output_dbm - input_dbm
    reference = float(np.mean(gain[:REFERENCE_LEVELS]))
    target = reference - compression_db

    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise CompressionError(
            f"gain never falls {compression_db} dB below {reference:.3f} dB, "
            f"lowest is {gain.min():.3f} dB at {input_dbm[np.argmin(gain)]:.2f} dBm in"
        )
    crossing = int(below[0])
    if crossing < REFERENCE_LEVELS:
        raise CompressionError(
            f"gain is already compressed by {compression_db} dB within the "
            f"{REFERENCE_LEVELS} lowest levels, start the sweep lower"
        )

    index = crossing - 1
    fraction = (gain[index] - target) / (gain[index] - gain[crossing])
    input_point = input_dbm[index] + fraction * (input_dbm[crossing] - input_dbm[index])
    return CompressionPoint(
        small_signal_gain_db=reference,
        output_dbm=float(input_point + target),
        input_dbm=float(input_point),
        gain_db=float(target),
        index=index,
        fraction=float(fraction),
    )


def p1db(input_dbm, output_dbm):
    """Output-referred 1 dB compression point, see compression_point."""
    return compression_point(input_dbm, output_dbm, 1.0)


def pae_percent(output_dbm, input_dbm, dc_watts):
    """Power-added efficiency in percent, 100 * (Pout - Pin) / Pdc.

    dc_watts is the total DC power drawn from all supplies (sum of V * I), as
    a positive number. Note that ngspice reports the current of a supply
    source as negative when the source delivers power.
    """
    dc_watts = np.asarray(dc_watts, dtype=float)
    if np.any(dc_watts <= 0):
        raise MeasureError(f"DC power must be positive, got {dc_watts}")
    added = dbm_to_watts(output_dbm) - dbm_to_watts(input_dbm)
    result = 100.0 * added / dc_watts
    return float(result) if np.ndim(result) == 0 else result


def at_compression(values, point):
    """Per-level values (PAE, a current, a voltage) interpolated at a CompressionPoint.

    The interpolation is linear against input power in dBm, like the point.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size <= point.index + 1:
        raise CompressionError(
            f"need one value per sweep level, got {values.size} for a point "
            f"between levels {point.index} and {point.index + 1}"
        )
    lower, upper = values[point.index], values[point.index + 1]
    return float(lower + point.fraction * (upper - lower))


def two_tone_total_dbm(input_dbm, output_dbm, total_input_dbm, points=720):
    """Total output power of two equal tones, predicted from a one-tone sweep.

    The envelope of two tones of total power P swings between zero and a peak
    of P + 3 dB. Each point of the envelope is given the one-tone gain of its
    level (linear in dB against dBm, held flat outside the sweep), and the
    tones are taken from the fundamental of the result. The estimate is
    quasi-static: it has no AM-PM and no memory, so it only starts a search.
    """
    input_dbm, output_dbm = _sweep(input_dbm, output_dbm)
    gain = output_dbm - input_dbm
    tone = 10.0 ** ((np.asarray(total_input_dbm, dtype=float) - 10.0 * np.log10(2.0)) / 20.0)
    phase = (np.arange(points) + 0.5) * (2.0 * np.pi / points)
    envelope = 2.0 * np.multiply.outer(tone, np.cos(phase))
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(np.abs(envelope))
    amplified = envelope * 10.0 ** (np.interp(level, input_dbm, gain) / 20.0)
    output_tone = np.mean(amplified * np.cos(phase), axis=-1)
    result = 20.0 * np.log10(output_tone) + 10.0 * np.log10(2.0)
    return float(result) if np.ndim(result) == 0 else result


def two_tone_drive_dbm(input_dbm, output_dbm, total_output_dbm, tolerance=1e-4):
    """Total two-tone input power whose predicted total output is total_output_dbm.

    See two_tone_total_dbm. The answer must lie below the top of the sweep.
    """
    input_dbm, output_dbm = _sweep(input_dbm, output_dbm)
    low = input_dbm[0] - 40.0
    high = input_dbm[-1]
    if not two_tone_total_dbm(input_dbm, output_dbm, low) < total_output_dbm < two_tone_total_dbm(
        input_dbm, output_dbm, high
    ):
        raise CompressionError(
            f"a total output of {total_output_dbm:.2f} dBm is outside what two tones reach "
            f"with a total input up to the sweep's top level of {high:.2f} dBm"
        )
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if two_tone_total_dbm(input_dbm, output_dbm, middle) < total_output_dbm:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
