import math

import numpy as np
import pytest

from measure import (
    CompressionError,
    MeasureError,
    at_compression,
    p1db,
    pae_percent,
    peak_to_dbm,
    small_signal_gain,
    two_tone_drive_dbm,
    two_tone_total_dbm,
)

LOAD = 50.0


def sweep(fundamental, low=-40.0, high=10.0, step=0.1):
    input_dbm = np.arange(low, high + step / 2, step)
    amplitude = np.sqrt(2 * LOAD * 1e-3 * 10 ** (input_dbm / 10))
    return input_dbm, peak_to_dbm(fundamental(amplitude), LOAD)


def two_tone_output(coefficients, total_input_dbm):
    tone = math.sqrt(2 * LOAD * 1e-3 * 10 ** ((total_input_dbm - 10 * math.log10(2)) / 10))
    a1, a3, a5 = coefficients
    return float(peak_to_dbm(a1 * tone + 2.25 * a3 * tone**3 + 6.25 * a5 * tone**5, LOAD)) + 10 * math.log10(2)


def one_tone_output(coefficients):
    a1, a3, a5 = coefficients
    return lambda amplitude: a1 * amplitude + 0.75 * a3 * amplitude**3 + 0.625 * a5 * amplitude**5


def test_cubic_compression():
    a1, a3 = 10.0, -20.0
    input_dbm, output_dbm = sweep(lambda amplitude: a1 * amplitude + 0.75 * a3 * amplitude**3)
    point = p1db(input_dbm, output_dbm)

    amplitude = math.sqrt((10 ** (-1 / 20) - 1) * 4 / 3 * a1 / a3)
    expected_input = float(peak_to_dbm(amplitude, LOAD))
    assert point.small_signal_gain_db == pytest.approx(20.0, abs=1e-3)
    assert point.input_dbm == pytest.approx(expected_input, abs=0.01)
    assert point.output_dbm == pytest.approx(expected_input + 19.0, abs=0.01)
    assert point.gain_db == pytest.approx(point.small_signal_gain_db - 1.0, abs=1e-12)
    assert point.output_dbm - point.input_dbm == pytest.approx(point.gain_db, abs=1e-9)


def test_expansion_before_compression():
    a1, a3, a5 = 10.0, 20.0, -200.0
    input_dbm, output_dbm = sweep(
        lambda amplitude: a1 * amplitude + 0.75 * a3 * amplitude**3 + 0.625 * a5 * amplitude**5,
        high=4.0,
    )
    gain = output_dbm - input_dbm
    assert gain.max() > 20.3

    point = p1db(input_dbm, output_dbm)
    quadratic = (0.625 * a5 / a1, 0.75 * a3 / a1, 1 - 10 ** (-1 / 20))
    squared = max(np.roots(quadratic).real)
    expected_input = float(peak_to_dbm(math.sqrt(squared), LOAD))
    assert point.small_signal_gain_db == pytest.approx(20.0, abs=1e-3)
    assert point.input_dbm == pytest.approx(expected_input, abs=0.01)
    assert point.output_dbm == pytest.approx(expected_input + 19.0, abs=0.01)


def test_first_crossing_and_interpolation():
    input_dbm = [-20.0, -15.0, -10.0, -5.0, 0.0, 5.0]
    gain = np.array([20.0, 20.0, 20.2, 18.8, 19.5, 17.0])
    point = p1db(input_dbm, np.array(input_dbm) + gain)
    assert point.index == 2
    assert point.fraction == pytest.approx(1.2 / 1.4)
    assert point.input_dbm == pytest.approx(-10.0 + 5.0 * 1.2 / 1.4)
    assert point.output_dbm == pytest.approx(-10.0 + 5.0 * 1.2 / 1.4 + 19.0)
    assert at_compression([0.0, 1.0, 2.0, 3.0, 4.0, 5.0], point) == pytest.approx(2.0 + 1.2 / 1.4)


def test_small_signal_gain_uses_two_lowest_levels():
    assert small_signal_gain([-30.0, -29.0, -28.0], [-10.0, -8.8, -7.0]) == pytest.approx(20.1)


def test_sweep_without_compression_raises():
    input_dbm = np.arange(-30.0, 0.0, 1.0)
    with pytest.raises(CompressionError, match="never falls"):
        p1db(input_dbm, input_dbm + 15.0 - 0.02 * (input_dbm + 30.0))


def test_sweep_compressed_from_start_raises():
    with pytest.raises(CompressionError, match="lowest levels"):
        p1db([-10.0, -5.0, 0.0, 5.0], [10.0, 12.0, 15.0, 17.0])


def test_unordered_sweep_raises():
    with pytest.raises(CompressionError, match="increase"):
        p1db([-10.0, -12.0, -8.0], [10.0, 8.0, 12.0])


def test_pae():
    assert pae_percent(20.0, 10.0, 0.3) == pytest.approx(30.0, abs=1e-9)
    np.testing.assert_allclose(pae_percent([20.0, 10.0], [10.0, 0.0], [0.3, 0.09]), [30.0, 10.0])
    with pytest.raises(MeasureError, match="positive"):
        pae_percent(20.0, 10.0, -0.3)


@pytest.mark.parametrize("coefficients", [(10.0, -20.0, 0.0), (10.0, 20.0, -200.0)])
def test_two_tone_output_from_one_tone_sweep(coefficients):
    input_dbm, output_dbm = sweep(one_tone_output(coefficients), high=4.0)
    for total_input_dbm in (-20.0, -10.0, -7.0, -5.0):
        predicted = two_tone_total_dbm(input_dbm, output_dbm, total_input_dbm)
        assert predicted == pytest.approx(two_tone_output(coefficients, total_input_dbm), abs=0.002)


def test_two_tone_output_is_not_the_one_tone_gain():
    coefficients = (10.0, -20.0, 0.0)
    input_dbm, output_dbm = sweep(one_tone_output(coefficients), high=4.0)
    one_tone = -7.0 + np.interp(-7.0, input_dbm, output_dbm - input_dbm)
    assert two_tone_output(coefficients, -7.0) - one_tone < -0.1
    assert two_tone_total_dbm(input_dbm, output_dbm, [-7.0, -20.0]) == pytest.approx(
        [two_tone_output(coefficients, -7.0), two_tone_output(coefficients, -20.0)], abs=0.002
    )


@pytest.mark.parametrize("coefficients", [(10.0, -20.0, 0.0), (10.0, 20.0, -200.0)])
def test_two_tone_drive_for_an_output(coefficients):
    input_dbm, output_dbm = sweep(one_tone_output(coefficients), high=4.0)
    for target in (5.0, 12.0):
        drive = two_tone_drive_dbm(input_dbm, output_dbm, target)
        assert two_tone_output(coefficients, drive) == pytest.approx(target, abs=0.002)


def test_two_tone_drive_out_of_reach_raises():
    input_dbm, output_dbm = sweep(one_tone_output((10.0, -20.0, 0.0)), high=4.0)
    with pytest.raises(CompressionError, match="outside"):
        two_tone_drive_dbm(input_dbm, output_dbm, 30.0)
    with pytest.raises(CompressionError, match="increase"):
        two_tone_drive_dbm(input_dbm[::-1], output_dbm[::-1], 5.0)
