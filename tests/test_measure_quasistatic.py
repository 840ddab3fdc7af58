import math
from pathlib import Path

import numpy as np
import pytest

from measure import (
    GainMap,
    MeasureError,
    QuasiStaticError,
    drive_for_output,
    one_tone,
    p1db,
    quasistatic_two_tone,
    ramp,
    trajectory,
    trajectory_p1db,
)

CASES = Path(__file__).parent / "cases"
LEVELS = np.arange(-40.0, 6.0 + 1e-9, 0.25)
SPACING = 10e6


def amplitude(dbm):
    return np.sqrt(2e-3 * 10 ** (np.asarray(dbm) / 10))


def dbm(amplitude_value):
    return 10 * np.log10(0.5 * abs(amplitude_value) ** 2) + 30


def dbc(product, lower, upper):
    return dbm(product) - 0.5 * (dbm(lower) + dbm(upper))


def polynomial_map(single_tone_gain, vcg=(1.0, 2.0)):
    """A map whose gain is the same at every vcg: single_tone_gain(amplitude) as a complex number."""
    gain = single_tone_gain(amplitude(LEVELS))
    rows = np.tile(20 * np.log10(np.abs(gain)), (len(vcg), 1))
    phase = np.tile(np.degrees(np.angle(gain)), (len(vcg), 1))
    return GainMap(vcg, LEVELS, rows, phase)


def per_tone(total_input_dbm):
    return float(amplitude(total_input_dbm - 10 * math.log10(2)))


# polynomial amplifiers


def test_cubic_two_tone():
    a1, a3 = 4.0, -300.0
    gain_map = polynomial_map(lambda a: a1 + 0.75 * a3 * a**2)
    total_input = 1.70
    a = per_tone(total_input)

    prediction = quasistatic_two_tone(gain_map, 1.5, total_input, SPACING)
    tone = a1 * a + 2.25 * a3 * a**3
    product = 0.75 * a3 * a**3
    assert prediction.result.lower_tone_dbm == pytest.approx(dbm(tone), abs=0.02)
    assert prediction.result.upper_tone_dbm == pytest.approx(dbm(tone), abs=0.02)
    assert prediction.result.total_dbm == pytest.approx(dbm(tone) + 10 * math.log10(2), abs=0.02)
    assert prediction.result.imd3_lower_dbc == pytest.approx(dbc(product, tone, tone), abs=0.05)
    assert prediction.result.imd3_upper_dbc == pytest.approx(dbc(product, tone, tone), abs=0.05)
    assert prediction.result.imd3_asymmetry_db < 0.01
    assert prediction.total_input_dbm == total_input


def test_cubic_with_am_pm():
    a1, a3 = 4.0, -300.0 * np.exp(0.4j)
    gain_map = polynomial_map(lambda a: a1 + 0.75 * a3 * a**2)
    total_input = 0.5
    a = per_tone(total_input)

    result = quasistatic_two_tone(gain_map, 1.5, total_input, SPACING).result
    tone = a1 * a + 2.25 * a3 * a**3
    product = 0.75 * a3 * a**3
    assert result.lower_tone_dbm == pytest.approx(dbm(tone), abs=0.02)
    assert result.imd3_worst_dbc == pytest.approx(dbc(product, tone, tone), abs=0.05)


def test_quintic_two_tone():
    a1, a3, a5 = 4.0, 200.0, -60000.0
    gain_map = polynomial_map(lambda a: a1 + 0.75 * a3 * a**2 + 0.625 * a5 * a**4)
    total_input = 2.0
    a = per_tone(total_input)

    result = quasistatic_two_tone(gain_map, 1.5, total_input, SPACING).result
    tone = a1 * a + 2.25 * a3 * a**3 + 6.25 * a5 * a**5
    product = 0.75 * a3 * a**3 + 3.125 * a5 * a**5
    assert abs(3.125 * a5 * a**5) > 1.5 * abs(0.75 * a3 * a**3)
    assert result.lower_tone_dbm == pytest.approx(dbm(tone), abs=0.02)
    assert result.imd3_lower_dbc == pytest.approx(dbc(product, tone, tone), abs=0.05)
    assert result.imd3_upper_dbc == pytest.approx(dbc(product, tone, tone), abs=0.05)


def test_one_tone_and_p1db_of_cubic():
    a1, a3 = 4.0, -300.0
    gain_map = polynomial_map(lambda a: a1 + 0.75 * a3 * a**2)
    output, phase = one_tone(gain_map, 1.5, [-30.0, 0.0])
    assert output[1] == pytest.approx(dbm((a1 + 0.75 * a3 * amplitude(0.0) ** 2) * amplitude(0.0)), abs=1e-6)
    assert np.allclose(phase, 0.0)

    point = trajectory_p1db(gain_map, 1.5)
    expected = float(dbm(math.sqrt((10 ** (-1 / 20) - 1) * 4 / 3 * a1 / a3)))
    assert point.small_signal_gain_db == pytest.approx(20 * math.log10(a1), abs=1e-3)
    assert point.input_dbm == pytest.approx(expected, abs=0.01)

    coarse = [-16, -12, -6, -2, 0, 1, 2, 3, 4]
    levels = np.array(coarse, dtype=float)
    direct = p1db(levels, levels + 20 * np.log10(np.abs(a1 + 0.75 * a3 * amplitude(levels) ** 2)))
    assert trajectory_p1db(gain_map, 1.5, coarse).output_dbm == pytest.approx(direct.output_dbm, abs=1e-9)


def test_drive_for_output_of_cubic():
    a1, a3 = 4.0, -300.0
    gain_map = polynomial_map(lambda a: a1 + 0.75 * a3 * a**2)
    target = 10.0

    prediction = drive_for_output(gain_map, 1.5, target, SPACING)
    assert prediction.result.total_dbm == pytest.approx(target, abs=1e-3)

    # total output of the cubic against drive, solved on a fine grid
    drives = np.linspace(-10, 4, 140001)
    a = amplitude(drives - 10 * math.log10(2))
    totals = dbm(a1 * a + 2.25 * a3 * a**3) + 10 * math.log10(2)
    assert prediction.total_input_dbm == pytest.approx(float(np.interp(target, totals, drives)), abs=0.02)


def test_drive_out_of_reach():
    gain_map = polynomial_map(lambda a: 4.0 - 225.0 * a**2)
    with pytest.raises(QuasiStaticError, match="outside the map's reach"):
        drive_for_output(gain_map, 1.5, 30.0, SPACING)


# lagging vcg


def lagged_case(theta, lag):
    """Gain a1 + 3/4 a3 a^2 + c (vcg - v0) with complex a3, and vcg = v0 + k a^2 of the delayed envelope."""
    a1, a3 = 4.0, -300.0 * np.exp(1j * theta)
    v0, k = 1.7, 0.3 / amplitude(6.0) ** 2
    c = 0.8 * 0.75 * 300.0 / k
    vcg = np.linspace(v0, v0 + 0.3, 61)
    a = amplitude(LEVELS)
    gain = a1 + 0.75 * a3 * a[None, :] ** 2 + c * (vcg[:, None] - v0)
    gain_map = GainMap(vcg, LEVELS, 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain)))
    shape = lambda envelope_dbm: v0 + k * amplitude(envelope_dbm) ** 2

    total_input = 1.70
    A = per_tone(total_input)
    turn = np.exp(2j * np.pi * SPACING * lag)
    ck = c * k
    lower = a1 * A + A**3 * (2.25 * a3 + ck * (2 + turn))
    upper = a1 * A + A**3 * (2.25 * a3 + ck * (2 + 1 / turn))
    lower_product = A**3 * (0.75 * a3 + ck * turn)
    upper_product = A**3 * (0.75 * a3 + ck / turn)
    result = quasistatic_two_tone(gain_map, shape, total_input, SPACING, lag=lag).result
    return result, dbc(lower_product, lower, upper), dbc(upper_product, lower, upper)


@pytest.mark.parametrize("theta, worse", [(1.05, "upper"), (-1.05, "lower")])
def test_lag_makes_sidebands_unequal(theta, worse):
    result, lower, upper = lagged_case(theta, 8e-9)
    assert abs(lower - upper) > 5.0
    assert result.imd3_lower_dbc == pytest.approx(lower, abs=0.1)
    assert result.imd3_upper_dbc == pytest.approx(upper, abs=0.1)
    assert result.imd3_worst_dbc == pytest.approx(max(lower, upper), abs=0.1)
    assert result.imd3_worst_dbc == (result.imd3_upper_dbc if worse == "upper" else result.imd3_lower_dbc)
    assert result.imd3_asymmetry_db == pytest.approx(abs(lower - upper), abs=0.2)


def test_no_lag_keeps_sidebands_equal():
    result, lower, upper = lagged_case(1.05, 0.0)
    assert lower == pytest.approx(upper, abs=1e-9)
    assert result.imd3_lower_dbc == pytest.approx(lower, abs=0.1)
    assert result.imd3_asymmetry_db < 0.05


# trajectories


def test_trajectory_forms():
    assert np.allclose(trajectory(1.8)(np.array([-30.0, 0.0])), 1.8)
    table = trajectory(([-10.0, 0.0], [2.0, 1.6]))
    assert np.allclose(table(np.array([-200.0, -10.0, -5.0, 0.0, 5.0])), [2.0, 2.0, 1.8, 1.6, 1.6])
    assert np.allclose(ramp(2.0, 1.7, -12.0, -2.0)(np.array([-7.0])), 1.85)
    with pytest.raises(QuasiStaticError):
        trajectory(([0.0, -10.0], [2.0, 1.6]))
    with pytest.raises(QuasiStaticError):
        trajectory(([0.0], [2.0]))


def test_vcg_outside_the_map():
    gain_map = polynomial_map(lambda a: 4.0 + 0 * a, vcg=(1.6, 2.1))
    with pytest.raises(QuasiStaticError, match="vcg"):
        quasistatic_two_tone(gain_map, 2.2, 0.0, SPACING)
    with pytest.raises(QuasiStaticError, match="drive"):
        one_tone(gain_map, 1.8, [7.0])


def test_phase_across_half_turn():
    phase = np.array([[170.0, -170.0, -150.0], [175.0, -175.0, -160.0]])
    gain_map = GainMap([1.8, 2.0], [-10.0, 0.0, 10.0], np.zeros((2, 3)), phase)
    _, middle = one_tone(gain_map, 1.8, [-5.0])
    assert abs(middle[0]) == pytest.approx(180.0, abs=1e-6)


# tables


def test_table_read():
    gain_map = GainMap.from_csv(CASES / "cellmap_good.csv")
    assert list(gain_map.vcg) == [1.8, 2.0]
    assert list(gain_map.input_dbm) == [-20.0, -10.0, 0.0]
    assert gain_map.gain_db[1, 2] == pytest.approx(13.0)
    assert abs(gain_map.gain(-10.0, 1.9)) == pytest.approx(10 ** (14.0 / 20), rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("cellmap_absent.csv", "not found"),
    ("cellmap_garbled.csv", "not a number"),
    ("cellmap_no_phase.csv", "missing"),
    ("cellmap_short.csv", "levels"),
    ("cellmap_one_vcg.csv", "vcg values"),
    ("cellmap_uneven.csv", "other levels"),
    ("cellmap_header_only.csv", "no rows"),
])
def test_bad_tables(name, message):
    with pytest.raises(QuasiStaticError, match=message):
        GainMap.from_csv(CASES / name)


def test_errors_are_measure_errors():
    assert issubclass(QuasiStaticError, MeasureError)
