import numpy as np
import pytest

from measure.modelfit import FitError, Knee, fit_knee, fit_surface, fixed_point, largest_gain_error


def grid():
    s = np.tile(np.linspace(0.01, 1.0, 10), 5)
    u = np.repeat(np.linspace(-0.28, 0.28, 5), 10)
    return s, u


def test_surface_recovers_its_coefficients():
    s, u = grid()
    values = 13.0 + 2.0 * u - 1.5 * u**2 + 4.0 * s - 7.0 * s**2 * u + 0.5 * s**4
    surface = fit_surface(s, u, values)
    assert surface.coefficients[0, 0] == pytest.approx(13.0, abs=1e-9)
    assert surface.coefficients[0, 1] == pytest.approx(2.0, abs=1e-9)
    assert surface.coefficients[2, 1] == pytest.approx(-7.0, abs=1e-9)
    assert surface.coefficients[4, 0] == pytest.approx(0.5, abs=1e-9)
    assert surface(0.5, 0.1) == pytest.approx(13.0 + 0.2 - 0.015 + 2.0 - 0.175 + 0.03125, abs=1e-9)


def test_surface_parameters_are_named_as_the_model_names_them():
    s, u = grid()
    parameters = fit_surface(s, u, 1.0 + 3.0 * s * u).parameters("p", skip_constant=True)
    assert "p00" not in parameters
    assert parameters["p11"] == pytest.approx(3.0, abs=1e-9)
    assert len(parameters) == 14


def test_surface_needs_enough_vcg_values():
    s = np.tile(np.linspace(0.01, 1.0, 20), 2)
    u = np.repeat([-0.1, 0.1], 20)
    with pytest.raises(FitError, match="vcg values"):
        fit_surface(s, u, s)


def test_surface_rejects_garbled_data():
    s, u = grid()
    values = np.ones_like(s)
    values[7] = np.nan
    with pytest.raises(FitError, match="finite"):
        fit_surface(s, u, values)
    with pytest.raises(FitError, match="equal length"):
        fit_surface(s, u[:-1], np.ones_like(s))


def test_knee_recovers_its_shape():
    truth = Knee(high=2.04, low=1.82, knee=0.2, steepness=4.5)
    amplitude = np.geomspace(0.05, 0.8, 12)
    knee = fit_knee(amplitude, truth(amplitude), 2.04, 1.82)
    assert knee.knee == pytest.approx(0.2, rel=1e-6)
    assert knee.steepness == pytest.approx(4.5, rel=1e-6)


def test_knee_needs_a_falling_vcg_inside_the_band():
    amplitude = np.geomspace(0.05, 0.8, 12)
    with pytest.raises(FitError, match="inside the knee"):
        fit_knee(amplitude, np.full(12, 2.04), 2.04, 1.82)
    rising = Knee(high=2.04, low=1.82, knee=0.2, steepness=-3.0)(amplitude)
    with pytest.raises(FitError, match="does not fall"):
        fit_knee(amplitude, rising, 2.04, 1.82)
    with pytest.raises(FitError, match="not above"):
        fit_knee(amplitude, rising, 1.82, 2.04)


def test_fixed_point_meets_the_curve():
    # detector output 0.1 - 0.05 (vcg - 1.6); shaper vcg = 2.0 - 2 x output; so vcg = 1.8 + 0.1 (vcg - 1.6)
    held = np.array([1.6, 1.74, 1.88, 2.02, 2.16])
    value = 0.1 - 0.05 * (held - 1.6)
    vcg = fixed_point(held, value, lambda offset: 2.0 - 2.0 * offset)
    assert vcg == pytest.approx((1.8 - 0.16) / 0.9, abs=1e-6)


def test_fixed_point_beyond_the_held_values():
    held = np.array([1.6, 1.74, 1.88])
    value = 0.1 - 0.05 * (held - 1.6)
    vcg = fixed_point(held, value, lambda offset: 3.0 - 2.0 * offset)
    assert vcg == pytest.approx((2.8 - 0.16) / 0.9, abs=1e-6)


def test_fixed_point_rejects_unordered_values():
    with pytest.raises(FitError, match="increase"):
        fixed_point([1.8, 1.6], [0.1, 0.1], lambda offset: 1.7)


def test_largest_gain_error_stops_at_the_limit_in_both_orders():
    levels = np.array([-16, -12, -5, -3, 0, 3], dtype=float)
    transistor = np.array([13.0, 13.1, 13.5, 13.4, 12.5, 11.0])
    model = transistor + np.array([0.05, -0.30, 0.10, 0.20, 0.10, 0.90])
    assert largest_gain_error(levels, transistor, model, 0.0) == pytest.approx((0.30, -12.0))
    assert largest_gain_error(levels, model, transistor, 0.0) == pytest.approx((0.30, -12.0))
    swapped = transistor + np.array([0.05, -0.10, 0.10, 0.40, 0.10, 0.90])
    assert largest_gain_error(levels, transistor, swapped, 0.0) == pytest.approx((0.40, -3.0))
    assert largest_gain_error(levels, transistor, model, np.inf) == pytest.approx((0.90, 3.0))


def test_largest_gain_error_rejects_bad_input():
    levels = np.array([-16, -12, -5], dtype=float)
    with pytest.raises(FitError, match="no level"):
        largest_gain_error(levels, np.ones(3), np.ones(3), -20.0)
    with pytest.raises(FitError, match="finite"):
        largest_gain_error(levels, np.ones(3), np.array([1.0, np.nan, 1.0]), 0.0)
    with pytest.raises(FitError, match="equal length"):
        largest_gain_error(levels, np.ones(3), np.ones(2), 0.0)
