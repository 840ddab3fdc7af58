import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from measure import (
    CoherenceError,
    Spectrum,
    mean_power_dbm,
    mean_value,
    peak_to_dbm,
    tone_power_dbm,
    MeasureError,
    two_tone,
    two_tone_at_total,
    two_tone_from_powers,
    two_tone_imd3,
    two_tone_search,
)

START = 10e-9
DURATION = 200e-9
LOAD = 100.0
A1, A2, A3 = 4.0, 0.5, -6.0


def uneven_time(stop, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4e-12, 2.0e-12, size=int(stop / 0.4e-12) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def amplifier(x):
    return A1 * x + A2 * x**2 + A3 * x**3


def dbm(amplitude, load=LOAD):
    return 10 * math.log10(amplitude**2 / (2 * load) / 1e-3)


def test_power_of_known_amplitude():
    assert peak_to_dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-12)
    assert peak_to_dbm(2.0, 100.0) == pytest.approx(10 * math.log10(20.0), abs=1e-12)


def test_one_tone_polynomial():
    time = uneven_time(START + DURATION, seed=1)
    amplitude = 0.2
    output = amplifier(amplitude * np.cos(2 * np.pi * 2.4e9 * time + 0.3))
    spectrum = Spectrum(time, output, START, DURATION)

    fundamental = A1 * amplitude + 0.75 * A3 * amplitude**3
    assert spectrum.power_dbm(2.4e9, LOAD) == pytest.approx(dbm(fundamental), abs=0.01)
    assert spectrum.amplitude(4.8e9) == pytest.approx(0.5 * A2 * amplitude**2, rel=2e-3)
    assert spectrum.amplitude(7.2e9) == pytest.approx(0.25 * abs(A3) * amplitude**3, rel=2e-3)
    assert mean_value(time, output, START, DURATION) == pytest.approx(0.5 * A2 * amplitude**2, rel=1e-3)
    assert tone_power_dbm(time, output, 2.4e9, LOAD, START, DURATION) == pytest.approx(
        dbm(fundamental), abs=0.01
    )


def test_two_tone_polynomial():
    time = uneven_time(START + DURATION, seed=2)
    amplitude = 0.1
    drive = amplitude * (np.cos(2 * np.pi * 2.395e9 * time) + np.cos(2 * np.pi * 2.405e9 * time + 1.0))
    output = amplifier(drive)
    result = two_tone_imd3(time, output, 2.395e9, 2.405e9, LOAD, START, DURATION)

    fundamental = A1 * amplitude + 2.25 * A3 * amplitude**3
    product = 0.75 * abs(A3) * amplitude**3
    assert result.lower_tone_dbm == pytest.approx(dbm(fundamental), abs=0.01)
    assert result.upper_tone_dbm == pytest.approx(dbm(fundamental), abs=0.01)
    assert result.imd3_lower_dbm == pytest.approx(dbm(product), abs=0.01)
    assert result.imd3_upper_dbm == pytest.approx(dbm(product), abs=0.01)
    assert result.imd3_lower_dbc == pytest.approx(20 * math.log10(product / fundamental), abs=0.01)
    assert result.imd3_worst_dbc == pytest.approx(20 * math.log10(product / fundamental), abs=0.01)
    assert result.imd3_asymmetry_db < 0.01
    assert result.total_dbm == pytest.approx(dbm(fundamental) + 10 * math.log10(2), abs=0.01)


def synthetic_two_tone(lower_product, upper_product):
    time = uneven_time(START + DURATION, seed=3)
    tones = [(2.395e9, 1.0), (2.405e9, 0.5), (2.385e9, lower_product), (2.415e9, upper_product)]
    output = sum(amplitude * np.sin(2 * np.pi * frequency * time) for frequency, amplitude in tones)
    return Spectrum(time, output, START, DURATION)


def test_imd3_lower_side_worse():
    result = two_tone(synthetic_two_tone(0.01, 0.003), 2.395e9, 2.405e9, 50.0)
    carrier = 0.5 * (10.0 + dbm(0.5, 50.0))
    assert result.lower_tone_dbm == pytest.approx(10.0, abs=0.01)
    assert result.imd3_lower_dbc == pytest.approx(dbm(0.01, 50.0) - carrier, abs=0.01)
    assert result.imd3_upper_dbc == pytest.approx(dbm(0.003, 50.0) - carrier, abs=0.01)
    assert result.imd3_worst_dbc == pytest.approx(result.imd3_lower_dbc)
    assert result.imd3_asymmetry_db == pytest.approx(20 * math.log10(0.01 / 0.003), abs=0.01)
    assert result.total_dbm == pytest.approx(10 * math.log10(10.0 + 2.5), abs=0.01)


def test_imd3_upper_side_worse():
    result = two_tone(synthetic_two_tone(0.003, 0.01), 2.395e9, 2.405e9, 50.0)
    carrier = 0.5 * (10.0 + dbm(0.5, 50.0))
    assert result.imd3_upper_dbc == pytest.approx(dbm(0.01, 50.0) - carrier, abs=0.01)
    assert result.imd3_worst_dbc == pytest.approx(result.imd3_upper_dbc)
    assert result.imd3_asymmetry_db == pytest.approx(20 * math.log10(0.01 / 0.003), abs=0.01)


def test_incoherent_tone_raises():
    time = uneven_time(START + DURATION, seed=4)
    spectrum = Spectrum(time, np.cos(2 * np.pi * 2.4e9 * time), START, DURATION)
    with pytest.raises(CoherenceError, match="not a whole number"):
        spectrum.amplitude(2.4025e9)
    with pytest.raises(CoherenceError, match="outside"):
        spectrum.amplitude(1e15)


@pytest.mark.parametrize("even, tolerance_db", [(0.0, 0.001), (0.01, 0.03)])
def test_half_period_window_reads_two_tones_and_their_odd_products(even, tolerance_db):
    """A window of one beat period, 100 ns, read as half of the 200 ns period of 2.395 and 2.405 GHz,
    against the whole period. An odd-order stage reads the same; a balanced one whose even-order output
    (DC, the beat and the second harmonics) is 40 dB below the tones, as large as its third-order
    products, moves them by 0.02 dB through the leakage of the even-order output."""
    time = uneven_time(START + DURATION, seed=5)
    amplitude = 0.1
    drive = amplitude * (np.cos(2 * np.pi * 2.395e9 * time) + np.cos(2 * np.pi * 2.405e9 * time + 1.0))
    output = A1 * drive + even * A1 * drive**2 / amplitude + A3 * drive**3
    whole = two_tone_imd3(time, output, 2.395e9, 2.405e9, LOAD, START, DURATION)
    half = two_tone(Spectrum(time, output, START, 0.5 * DURATION, antiperiodic=True), 2.395e9, 2.405e9, LOAD)
    for name in ("lower_tone_dbm", "upper_tone_dbm", "imd3_lower_dbm", "imd3_upper_dbm", "total_dbm"):
        assert getattr(half, name) == pytest.approx(getattr(whole, name), abs=tolerance_db)


def test_half_period_window_refuses_a_tone_that_does_not_change_sign():
    time = uneven_time(START + DURATION, seed=6)
    spectrum = Spectrum(time, np.cos(2 * np.pi * 2.4e9 * time), START, 0.5 * DURATION, antiperiodic=True)
    with pytest.raises(CoherenceError, match="does not change sign"):
        spectrum.amplitude(2.4e9)
    # and leaks into the odd bin next to it by 2/pi
    assert spectrum.amplitude(2.395e9) == pytest.approx(2 / math.pi, rel=2e-3)


def third_order_run(tone_dbm):
    """Two equal tones and products that rise 3 dB for each dB of tone power, -40 dBc at 0 dBm a tone."""
    return two_tone_from_powers(tone_dbm, tone_dbm, 3 * tone_dbm - 40.0, 3 * tone_dbm - 41.0)


def test_two_tone_at_total_follows_a_third_order_law_between_runs():
    runs = [third_order_run(-1.0), third_order_run(0.0), third_order_run(1.0)]
    target = runs[1].total_dbm + 0.3
    result, low, high, weight = two_tone_at_total(runs, target)
    assert low is runs[1] and high is runs[2]
    assert weight == pytest.approx(0.3)
    assert result.total_dbm == pytest.approx(target, abs=1e-9)
    assert result.imd3_lower_dbc == pytest.approx(-40.0 + 2 * 0.3, abs=1e-9)
    assert result.imd3_upper_dbc == pytest.approx(-41.0 + 2 * 0.3, abs=1e-9)
    assert result.imd3_worst_dbc == pytest.approx(-39.4, abs=1e-9)
    assert result.imd3_asymmetry_db == pytest.approx(1.0, abs=1e-9)


def test_two_tone_at_total_takes_a_run_that_lands_on_the_target():
    runs = [third_order_run(-0.5), third_order_run(0.5)]
    result, low, high, weight = two_tone_at_total(runs, runs[0].total_dbm)
    assert low is runs[0]
    assert result.imd3_worst_dbc == pytest.approx(runs[0].imd3_worst_dbc, abs=1e-12)


def test_two_tone_at_total_refuses_to_extrapolate():
    runs = [third_order_run(-1.0), third_order_run(-0.5)]
    with pytest.raises(MeasureError, match="bracket"):
        two_tone_at_total(runs, runs[1].total_dbm + 0.01)
    with pytest.raises(MeasureError, match="bracket"):
        two_tone_at_total([], 0.0)


def test_two_tone_at_total_picks_the_nearest_pair_in_any_order():
    ordered = [third_order_run(level) for level in (-1.0, -0.4, 0.3, 1.0)]
    target = ordered[1].total_dbm + 0.2
    for runs in (ordered, ordered[::-1], [ordered[2], ordered[0], ordered[3], ordered[1]]):
        result, low, high, weight = two_tone_at_total(runs, target)
        assert low is ordered[1] and high is ordered[2]
        assert weight == pytest.approx(0.2 / 0.7)
        assert result.imd3_worst_dbc == pytest.approx(ordered[1].imd3_worst_dbc + 2 * 0.2, abs=1e-9)


def test_mean_power_of_two_tones_over_a_beat_period():
    time = uneven_time(START + 100e-9, 7)
    wave = 0.8 * np.sin(2 * np.pi * 2.395e9 * time) + 0.3 * np.sin(2 * np.pi * 2.405e9 * time + 1.0)
    expected = 10 * math.log10((0.8**2 + 0.3**2) / (2 * LOAD) / 1e-3)
    assert abs(mean_power_dbm(time, wave, LOAD, START, 100e-9) - expected) < 0.01


def test_mean_power_counts_every_frequency():
    time = uneven_time(START + 20e-9, 8)
    fundamental = 1.0 * np.sin(2 * np.pi * 2.4e9 * time)
    harmonic = 0.5 * np.sin(2 * np.pi * 4.8e9 * time)
    alone = mean_power_dbm(time, fundamental, LOAD, START, 20e-9)
    both = mean_power_dbm(time, fundamental + harmonic, LOAD, START, 20e-9)
    assert abs(alone - dbm(1.0)) < 0.01
    assert abs(both - (alone + 10 * math.log10(1.25))) < 0.01


def test_mean_power_of_a_constant_is_exact():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    assert mean_power_dbm(time, np.full(4, 2.0), 50.0, 0.5e-9, 3e-9) == pytest.approx(10 * math.log10(4 / 50 / 1e-3))


@pytest.mark.parametrize("start, duration", [(-1e-9, 5e-9), (1e-9, 10e-9), (1e-9, 0.0)])
def test_mean_power_window_outside_fails(start, duration):
    time = np.linspace(0, 5e-9, 11)
    with pytest.raises(MeasureError):
        mean_power_dbm(time, np.ones(11), 50.0, start, duration)


def test_mean_power_garbled_input_fails():
    time = np.linspace(0, 5e-9, 11)
    with pytest.raises(MeasureError):
        mean_power_dbm(time, np.ones(10), 50.0, 0.0, 1e-9)
    values = np.ones(11)
    values[4] = np.nan
    with pytest.raises(MeasureError):
        mean_power_dbm(time, values, 50.0, 0.0, 5e-9)
    with pytest.raises(MeasureError):
        mean_power_dbm(time[::-1], np.ones(11), 50.0, 0.0, 1e-9)
    with pytest.raises(MeasureError):
        mean_power_dbm(time, np.zeros(11), 50.0, 0.0, 1e-9)

class CompressingAmplifier:
    """Two-tone runs of an amplifier of 10 dB gain whose total output saturates softly at ceiling_dbm, with
    products that follow the third-order law of third_order_run at its output; the drives it was run at."""

    def __init__(self, ceiling_dbm=20.0):
        self.ceiling = ceiling_dbm
        self.drives = []

    def total_dbm(self, drive_dbm):
        linear = drive_dbm + 10.0
        return linear - 10 * math.log10(1 + 10 ** ((linear - self.ceiling) / 10))

    def __call__(self, drive_dbm, index):
        assert index == len(self.drives)
        self.drives.append(drive_dbm)
        return third_order_run(self.total_dbm(drive_dbm) - 10 * math.log10(2))


def test_two_tone_search_reads_between_its_first_two_runs():
    amplifier = CompressingAmplifier()
    target = amplifier.total_dbm(-10.05)
    result, low, high, weight, drive, runs = two_tone_search(amplifier, -10.0, target)
    assert runs == 2
    assert amplifier.drives == pytest.approx([-10.15, -9.85])
    assert result.total_dbm == pytest.approx(target, abs=1e-9)
    assert drive == pytest.approx(-10.05, abs=0.001)
    tone = target - 10 * math.log10(2)
    assert result.imd3_worst_dbc == pytest.approx(2 * tone - 40.0, abs=0.01)


def test_two_tone_search_aims_past_a_target_out_of_its_first_bracket():
    for first in (-13.0, -7.0):
        amplifier = CompressingAmplifier()
        target = amplifier.total_dbm(-10.0)
        result, low, high, weight, drive, runs = two_tone_search(amplifier, first, target)
        assert runs == 3
        assert min(low.total_dbm, high.total_dbm) <= target <= max(low.total_dbm, high.total_dbm)
        assert result.total_dbm == pytest.approx(target, abs=1e-9)
        assert drive == pytest.approx(-10.0, abs=0.01)


def test_two_tone_search_gives_up_on_a_target_it_cannot_reach():
    amplifier = CompressingAmplifier(ceiling_dbm=5.0)
    with pytest.raises(MeasureError, match="far side"):
        two_tone_search(amplifier, -10.0, 8.0, attempts=4)
    assert len(amplifier.drives) == 4


def test_two_tone_search_refuses_a_garbled_run():
    def broken(drive_dbm, index):
        return two_tone_from_powers(float("nan"), float("nan"), -50.0, -50.0)

    with pytest.raises(MeasureError, match="total output"):
        two_tone_search(broken, -10.0, 0.0)



def test_two_tone_search_runs_its_first_two_runs_side_by_side():
    amplifier = CompressingAmplifier()
    target = amplifier.total_dbm(-10.05)
    with ThreadPoolExecutor(max_workers=1) as pool:
        result, low, high, weight, drive, runs = two_tone_search(amplifier, -10.0, target, pool=pool)
    assert runs == 2
    assert amplifier.drives == pytest.approx([-10.15, -9.85])
    assert drive == pytest.approx(-10.05, abs=0.001)
