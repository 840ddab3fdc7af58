from pathlib import Path

import numpy as np
import pytest

from measure import ImpedanceError, WaveformError, impedance_at, parallel_resonance, read_impedance, worst_magnitude

CASES = Path(__file__).parent / "cases"


def trap_at_wire(frequency, wire=0.4e-9, wire_ohm=0.1, trap_c=4e-12, trap_l=0.3e-9, trap_ohm=0.5):
    """The circuit of cases/z_trap.cir: a series trap in parallel with a grounding wire."""
    omega = 2 * np.pi * np.asarray(frequency)
    wire_z = wire_ohm + 1j * omega * wire
    trap_z = trap_ohm + 1j * omega * trap_l + 1 / (1j * omega * trap_c)
    return wire_z * trap_z / (wire_z + trap_z)


def parallel_tank(frequency, resistance, inductance, capacitance):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1 / (1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance)


def test_reads_an_ac_run():
    frequency, z = read_impedance(CASES / "z_trap.txt", "z_re", "z_im")
    assert frequency[0] == 1e9 and frequency[-1] == 6e9
    np.testing.assert_allclose(z, trap_at_wire(frequency), rtol=1e-6)


def test_missing_part_fails():
    with pytest.raises(WaveformError):
        read_impedance(CASES / "z_trap.txt", "z_re", "z_phase")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "z.txt"
    path.write_text(" frequency z_re z_im\n 1e9 0.1 2.0\n 2e9 nan 3.0\n")
    with pytest.raises(WaveformError):
        read_impedance(path, "z_re", "z_im")


def test_series_resonance_reads_its_resistance():
    # 0.27 nH with 4.07 pF and 0.3 ohm resonates at 4.8 GHz
    capacitance = 1 / ((2 * np.pi * 4.8e9) ** 2 * 0.27e-9)
    frequency = np.linspace(1e9, 6e9, 1001)
    omega = 2 * np.pi * frequency
    z = 0.3 + 1j * omega * 0.27e-9 + 1 / (1j * omega * capacitance)
    assert abs(impedance_at(frequency, z, 4.8e9)) == pytest.approx(0.3, rel=1e-3)

    # 5% off tune the reactance is about 2 sqrt(L/C) times 5%
    detuned = abs(impedance_at(frequency, z, 4.8e9 * 1.05))
    assert detuned == pytest.approx(np.hypot(0.3, 2 * np.sqrt(0.27e-9 / capacitance) * 0.05), rel=0.05)


def test_interpolates_between_points():
    frequency = np.array([1e9, 2e9, 3e9])
    z = np.array([1 + 1j, 3 - 1j, 5 + 0j])
    assert impedance_at(frequency, z, 1.5e9) == pytest.approx(2 + 0j)
    assert impedance_at(frequency, z, 2.75e9) == pytest.approx(4.5 - 0.25j)


def test_frequency_outside_the_sweep_fails():
    frequency = np.linspace(1e9, 6e9, 11)
    with pytest.raises(ImpedanceError):
        impedance_at(frequency, np.ones(11), 6.5e9)
    with pytest.raises(ImpedanceError):
        impedance_at(frequency, np.ones(11), 0.5e9)


def test_unordered_or_short_sweep_fails():
    with pytest.raises(ImpedanceError):
        impedance_at([1e9, 3e9, 2e9], [1, 2, 3], 2e9)
    with pytest.raises(ImpedanceError):
        impedance_at([1e9, 2e9], [1, 2], 1.5e9)
    with pytest.raises(ImpedanceError):
        parallel_resonance([1e9, 2e9, 3e9], [1, 2])


def test_parallel_tank():
    frequency = np.linspace(1e9, 6e9, 501)
    z = parallel_tank(frequency, 300.0, 1e-9, 2.2e-12)
    peak = parallel_resonance(frequency, z)
    assert peak.frequency == pytest.approx(1 / (2 * np.pi * np.sqrt(1e-9 * 2.2e-12)), rel=1e-3)
    assert peak.magnitude == pytest.approx(300.0, rel=2e-3)


def test_trap_with_its_wire():
    frequency = np.linspace(1e9, 6e9, 2001)
    peak = parallel_resonance(frequency, trap_at_wire(frequency))
    # the wire and the trap resonate where their reactances cancel, near 1 / (2 pi sqrt((0.4 + 0.3) nH 4 pF))
    assert peak.frequency == pytest.approx(1 / (2 * np.pi * np.sqrt(0.7e-9 * 4e-12)), rel=0.01)
    # the loop's 0.6 ohm against the wire's reactance there
    reactance = 2 * np.pi * peak.frequency * 0.4e-9
    assert peak.magnitude == pytest.approx(reactance**2 / 0.6, rel=0.05)


def test_highest_of_two_peaks_in_either_order():
    frequency = np.linspace(1e9, 6e9, 1001)
    low = parallel_tank(frequency, 50.0, 1e-9, 6e-12)
    high = parallel_tank(frequency, 120.0, 1e-9, 1.2e-12)
    for first, second, expected in ((low, high, 120.0), (high * 0.2, low, 50.0)):
        z = first + second
        assert parallel_resonance(frequency, z).magnitude == pytest.approx(expected, rel=0.1)


def test_no_interior_peak():
    frequency = np.linspace(1e9, 6e9, 101)
    capacitor = 1 / (1j * 2 * np.pi * frequency * 4e-12)
    assert parallel_resonance(frequency, capacitor) is None
    assert parallel_resonance(frequency, 1j * 2 * np.pi * frequency * 1e-9) is None


def test_worst_of_unequal_values_in_either_order():
    assert worst_magnitude({"short": 1.8 + 0.2j, "long": 0.3 - 1.2j}) == ("short", pytest.approx(abs(1.8 + 0.2j)))
    assert worst_magnitude({"long": 0.3 - 1.2j, "short": 1.8 + 0.2j}) == ("short", pytest.approx(abs(1.8 + 0.2j)))
    assert worst_magnitude({"a": -3j, "b": 2.0})[0] == "a"
    with pytest.raises(ImpedanceError):
        worst_magnitude({})
