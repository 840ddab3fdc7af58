from pathlib import Path

import numpy as np
import pytest

from measure import WaveformError, mixed_mode, read_sparameters, stability_factors

CASES = Path(__file__).parent / "cases"


def test_attenuator_is_stable():
    loss = 10 ** (-10 / 20)
    k, delta = stability_factors(np.array([[0.0, loss], [loss, 0.0]]))
    assert k == pytest.approx(5.05)
    assert delta == pytest.approx(0.1)


def test_stability_factors_over_frequency():
    s = np.array(
        [
            [[0.5j, 0.1j], [3.0, -0.5j]],
            [[0.9, 0.1], [2.0, 0.9]],
        ]
    )
    k, delta = stability_factors(s)
    np.testing.assert_allclose(k, [1.0875, -0.61975])
    np.testing.assert_allclose(delta, [np.sqrt(0.1525), 0.61])


def line_pair(positive, negative):
    s = np.zeros((4, 4), dtype=complex)
    s[0, 2] = s[2, 0] = positive
    s[1, 3] = s[3, 1] = negative
    return s


def test_matched_line_pair():
    modes = mixed_mode(line_pair(0.8j, 0.8j))
    np.testing.assert_allclose(modes.sdd, [[0, 0.8j], [0.8j, 0]], atol=1e-15)
    np.testing.assert_allclose(modes.scc, [[0, 0.8j], [0.8j, 0]], atol=1e-15)
    np.testing.assert_allclose(modes.sdc, np.zeros((2, 2)), atol=1e-15)
    np.testing.assert_allclose(modes.scd, np.zeros((2, 2)), atol=1e-15)


def test_inverting_line_converts_modes():
    modes = mixed_mode(line_pair(0.5, -0.5))
    np.testing.assert_allclose(modes.sdd, np.zeros((2, 2)), atol=1e-15)
    np.testing.assert_allclose(modes.scc, np.zeros((2, 2)), atol=1e-15)
    np.testing.assert_allclose(modes.scd, [[0, 0.5], [0.5, 0]], atol=1e-15)
    np.testing.assert_allclose(modes.sdc, [[0, 0.5], [0.5, 0]], atol=1e-15)


def test_one_sided_line():
    modes = mixed_mode(line_pair(0.6, 0.0))
    assert modes.sdd[1, 0] == pytest.approx(0.3)
    assert modes.scd[1, 0] == pytest.approx(0.3)
    assert modes.sdc[1, 0] == pytest.approx(0.3)


def test_ngspice_four_port_shunt():
    # 100 ohm parallel 1 pF across the pair, both ports of a side on one node
    frequency, s = read_sparameters(CASES / "sp_shunt.txt")
    assert s.shape == (5, 4, 4)
    np.testing.assert_allclose(frequency, np.linspace(1e9, 3e9, 5))

    shunt = 100.0 / (1 + 2j * np.pi * frequency * 100.0 * 1e-12)
    reference = 2 * 50.0
    modes = mixed_mode(s)
    np.testing.assert_allclose(modes.sdd[:, 0, 0], -reference / (2 * shunt + reference), atol=1e-7)
    np.testing.assert_allclose(modes.sdd[:, 1, 0], 2 * shunt / (2 * shunt + reference), atol=1e-7)
    np.testing.assert_allclose(modes.scc[:, 0, 0], 0.0, atol=1e-7)
    np.testing.assert_allclose(modes.scc[:, 1, 0], 1.0, atol=1e-7)
    np.testing.assert_allclose(modes.sdc, 0.0, atol=1e-7)
    np.testing.assert_allclose(modes.scd, 0.0, atol=1e-7)


def test_ngspice_two_port_attenuator():
    frequency, s = read_sparameters(CASES / "sp_attenuator.txt")
    assert s.shape == (5, 2, 2)

    shunt = 1 / 96.25
    series = 71.15 + 1 / (2j * np.pi * frequency * 2e-12)
    a = 1 + series * shunt
    b = series
    c = shunt * (2 + series * shunt)
    denominator = a + b / 50 + c * 50 + a
    np.testing.assert_allclose(s[:, 1, 0], 2 / denominator, atol=1e-7)
    np.testing.assert_allclose(s[:, 0, 1], 2 / denominator, atol=1e-7)
    np.testing.assert_allclose(s[:, 0, 0], (b / 50 - c * 50) / denominator, atol=1e-7)
    np.testing.assert_allclose(s[:, 1, 1], (b / 50 - c * 50) / denominator, atol=1e-7)

    k, delta = stability_factors(s)
    assert np.all(k > 1) and np.all(delta < 1)


def test_incomplete_sparameters_raise():
    with pytest.raises(WaveformError, match="s_1_2 of a 2-port lacks its imag part"):
        read_sparameters(CASES / "sp_incomplete.txt")


def test_transient_file_is_not_sparameters():
    with pytest.raises(WaveformError, match="expected 'frequency'"):
        read_sparameters(CASES / "wave_good.txt")
