"""Coherent spectra of transient waveforms, tone powers and two-tone IMD3."""

from dataclasses import dataclass

import numpy as np

from .waveform import MeasureError, WaveformError, resample, window_points

BIN_TOLERANCE = 1e-6


class CoherenceError(MeasureError):
    """A tone does not fall on a bin of the analysis window."""


def watts_to_dbm(watts):
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(np.asarray(watts, dtype=float)) + 30.0


def dbm_to_watts(dbm):
    return 10.0 ** ((np.asarray(dbm, dtype=float) - 30.0) / 10.0)


def peak_to_dbm(amplitude, load):
    """Power in dBm of a sine of peak amplitude (V) across a resistor load (ohm)."""
    if load <= 0:
        raise MeasureError(f"load resistance must be positive, got {load}")
    amplitude = np.asarray(amplitude, dtype=float)
    return watts_to_dbm(amplitude**2 / (2.0 * load))


class Spectrum:
    """Rectangular-window FFT of a waveform over [start, start + duration).

    The waveform is resampled onto points uniform samples (by default about
    the median time step inside the window). The window must hold a whole
    number of periods of every tone that is looked up, and every lookup
    checks this.

    With antiperiodic set, the window holds half a period of every tone looked up: the samples are
    followed by their own negative, which is the waveform's next half period wherever every component
    changes sign over the window. Two tones at odd multiples of a frequency f0, and all their odd-order
    products, do so over 1/(2 f0); even-order products and DC do not, and leak into an odd bin of the
    doubled window by 2/(pi d) of their amplitude, d bins away (about -57 dB from 4.8 GHz or from DC to
    2.4 GHz with a 100 ns window). Only odd bins of the doubled window can be looked up.
    """

    def __init__(self, time, values, start, duration, points=None, antiperiodic=False):
        if points is None:
            points = window_points(time, start, duration)
        _, samples = resample(time, values, start, duration, points)
        if antiperiodic:
            samples = np.concatenate([samples, -samples])
        self.start = start
        self.antiperiodic = antiperiodic
        self.duration = 2 * duration if antiperiodic else duration
        self.points = samples.size
        self.bins = np.fft.rfft(samples) / self.points

    def bin_index(self, frequency):
        position = frequency * self.duration
        index = int(round(position))
        if abs(position - index) > BIN_TOLERANCE:
            raise CoherenceError(
                f"{frequency:.9g} Hz makes {position:.9f} periods in a "
                f"{self.duration:.9g} s window, not a whole number"
            )
        if index < 1 or index >= self.points // 2:
            raise CoherenceError(
                f"{frequency:.9g} Hz is outside (0, {0.5 * self.points / self.duration:.6g}) Hz"
            )
        if self.antiperiodic and index % 2 == 0:
            raise CoherenceError(
                f"{frequency:.9g} Hz makes a whole number of periods in the {0.5 * self.duration:.9g} s "
                f"window, so it does not change sign over it"
            )
        return index

    def phasor(self, frequency):
        """Complex peak phasor of the tone, cosine reference at the window start."""
        return 2.0 * self.bins[self.bin_index(frequency)]

    def amplitude(self, frequency):
        """Peak amplitude of the tone at frequency, in the unit of the waveform."""
        return float(abs(self.phasor(frequency)))

    def power_dbm(self, frequency, load):
        """Power in dBm into a resistor load (ohm) of the tone at frequency."""
        return float(peak_to_dbm(self.amplitude(frequency), load))


def window_levels(time, values, start, duration):
    """Knots and values of the linearly interpolated waveform over [start, start + duration], the window's
    ends included."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or np.any(np.diff(time) <= 0):
        raise WaveformError("time must increase strictly and match values in length")
    stop = start + duration
    slack = 1e-9 * duration
    if duration <= 0 or start < time[0] - slack or stop > time[-1] + slack:
        raise WaveformError(
            f"window [{start:.6g}, {stop:.6g}] s is not inside the waveform "
            f"[{time[0]:.6g}, {time[-1]:.6g}] s"
        )
    inside = (time > start) & (time < stop)
    knots = np.concatenate(([start], time[inside], [stop]))
    return knots, np.interp(knots, time, values)


def mean_value(time, values, start, duration):
    """Mean of the linearly interpolated waveform over [start, start + duration]."""
    knots, levels = window_levels(time, values, start, duration)
    area = np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(knots))
    return float(area / duration)


def mean_power_dbm(time, values, load, start, duration):
    """Mean power in dBm into load (ohm) of the voltage across it over [start, start + duration], every
    frequency together: the square of the linearly interpolated waveform, integrated exactly."""
    if load <= 0:
        raise WaveformError(f"a load of {load} ohm is not positive")
    if not np.all(np.isfinite(np.asarray(values, dtype=float))):
        raise WaveformError("the waveform holds a value that is not finite")
    knots, levels = window_levels(time, values, start, duration)
    first, second = levels[:-1], levels[1:]
    energy = np.sum((first * first + first * second + second * second) / 3.0 * np.diff(knots))
    if energy <= 0:
        raise WaveformError("the waveform carries no power in its window")
    return float(watts_to_dbm(energy / duration / load))


def tone_power_dbm(time, values, frequency, load, start, duration, points=None):
    """Power in dBm into load (ohm) of one tone of the voltage values across it."""
    return Spectrum(time, values, start, duration, points).power_dbm(frequency, load)


@dataclass(frozen=True)
class TwoToneResult:
    """Two-tone figures, powers in dBm and ratios in dB or dBc.

    IMD3 in dBc is the third-order product power in dBm minus the mean of the
    two tone powers in dBm.
    """

    lower_tone_dbm: float
    upper_tone_dbm: float
    total_dbm: float
    imd3_lower_dbm: float
    imd3_upper_dbm: float
    imd3_lower_dbc: float
    imd3_upper_dbc: float
    imd3_worst_dbc: float
    imd3_asymmetry_db: float


def two_tone(spectrum, lower, upper, load):
    """IMD3 figures from a Spectrum of the load voltage, tones lower < upper (Hz)."""
    if not lower < upper:
        raise MeasureError(f"tones must be ordered, got {lower} and {upper} Hz")

    return two_tone_from_powers(
        spectrum.power_dbm(lower, load),
        spectrum.power_dbm(upper, load),
        spectrum.power_dbm(2 * lower - upper, load),
        spectrum.power_dbm(2 * upper - lower, load),
    )


def two_tone_from_powers(lower_dbm, upper_dbm, imd3_lower_dbm, imd3_upper_dbm):
    """IMD3 figures from the powers (dBm) of the two tones and of the lower and upper products."""
    carrier_dbm = 0.5 * (lower_dbm + upper_dbm)
    imd3_lower_dbc = imd3_lower_dbm - carrier_dbm
    imd3_upper_dbc = imd3_upper_dbm - carrier_dbm
    total_dbm = float(watts_to_dbm(dbm_to_watts(lower_dbm) + dbm_to_watts(upper_dbm)))

    return TwoToneResult(
        lower_tone_dbm=lower_dbm,
        upper_tone_dbm=upper_dbm,
        total_dbm=total_dbm,
        imd3_lower_dbm=imd3_lower_dbm,
        imd3_upper_dbm=imd3_upper_dbm,
        imd3_lower_dbc=imd3_lower_dbc,
        imd3_upper_dbc=imd3_upper_dbc,
        imd3_worst_dbc=max(imd3_lower_dbc, imd3_upper_dbc),
        imd3_asymmetry_db=abs(imd3_lower_dbc - imd3_upper_dbc),
    )


def two_tone_at_total(results, target_dbm):
    """Two-tone figures at a total output of target_dbm, the two results read and the upper one's weight.

    The tone and product powers (dBm) are interpolated linearly against total output between the two
    results whose totals bracket target_dbm most closely; figures in dBc and the total follow from them.
    A target outside the results' totals is refused, since IMD3 is not extrapolated.
    """
    below = [result for result in results if result.total_dbm <= target_dbm]
    above = [result for result in results if result.total_dbm >= target_dbm]
    if not below or not above:
        totals = ", ".join(f"{result.total_dbm:.3f}" for result in results)
        raise MeasureError(f"no two runs bracket a total output of {target_dbm:.3f} dBm (totals {totals} dBm)")
    low = max(below, key=lambda result: result.total_dbm)
    high = min(above, key=lambda result: result.total_dbm)
    span = high.total_dbm - low.total_dbm
    weight = 0.0 if span == 0 else (target_dbm - low.total_dbm) / span

    def between(name):
        return (1.0 - weight) * getattr(low, name) + weight * getattr(high, name)

    result = two_tone_from_powers(between("lower_tone_dbm"), between("upper_tone_dbm"),
                                  between("imd3_lower_dbm"), between("imd3_upper_dbm"))
    return result, low, high, weight


def two_tone_imd3(time, values, lower, upper, load, start, duration, points=None):
    """Two-tone figures straight from a waveform of the load voltage."""
    return two_tone(Spectrum(time, values, start, duration, points), lower, upper, load)


def two_tone_search(run, first_drive_dbm, target_dbm, bracket_db=0.15, overshoot_db=0.05, attempts=4, pool=None):
    """Two-tone runs until two of them bracket a total output of target_dbm, and the figures read there.

    run(drive_dbm, index) returns the TwoToneResult of one run at a total input of drive_dbm. The first two
    runs stand bracket_db below and above first_drive_dbm; with an executor given as pool, every run goes
    through it and the first two run side by side.
    While none brackets the target, the next run is aimed overshoot_db past it along the secant through
    the two runs nearest it, with the slope held at 0.2 or more. Returns what two_tone_at_total returns,
    the drive read the same way, and the number of runs.
    """
    drives = [first_drive_dbm - bracket_db, first_drive_dbm + bracket_db]
    if pool is None:
        runs = [run(drive, index) for index, drive in enumerate(drives)]
    else:
        futures = [pool.submit(run, drive, index) for index, drive in enumerate(drives)]
        runs = [future.result() for future in futures]
        run = lambda drive, index, single=run: pool.submit(single, drive, index).result()
    while True:
        totals = np.array([result.total_dbm for result in runs])
        if not np.all(np.isfinite(totals)):
            raise MeasureError(f"a two-tone run gave a total output of {totals} dBm")
        if totals.min() <= target_dbm <= totals.max():
            break
        if len(runs) >= attempts:
            listed = ", ".join(f"{total:.3f}" for total in totals)
            raise MeasureError(f"{len(runs)} runs gave totals of {listed} dBm, none on the far side of "
                               f"{target_dbm:.3f} dBm")
        nearest = np.argsort(np.abs(totals - target_dbm))[:2]
        (d1, t1), (d2, t2) = ((drives[index], totals[index]) for index in nearest)
        slope = max((t2 - t1) / (d2 - d1), 0.2) if d2 != d1 else 1.0
        error = target_dbm - t1
        drives.append(d1 + (error + np.sign(error) * overshoot_db) / slope)
        runs.append(run(drives[-1], len(runs)))
    result, low, high, weight = two_tone_at_total(runs, target_dbm)
    position = {id(item): index for index, item in enumerate(runs)}
    drive = (1.0 - weight) * drives[position[id(low)]] + weight * drives[position[id(high)]]
    return result, low, high, weight, drive, len(runs)
