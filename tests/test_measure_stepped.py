import numpy as np
import pytest

from measure import MeasureError, Spectrum, SteppedSweep, SweepTimingError, peak_to_dbm

CARRIER = 2.4e9
LOAD = 50.0
A1, A3 = 10.0, -20.0
LEVELS_DBM = [-16.0, -12.0, -8.0, -4.0]


def amplitude(dbm):
    return np.sqrt(2 * LOAD * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def fundamental(drive):
    return A1 * drive + 0.75 * A3 * drive**3


def stepped_output(sweep, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 1.5e-12, size=int(sweep.count * sweep.level_time / 0.5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= sweep.count * sweep.level_time]
    corners = np.array(sweep.envelope(amplitude(LEVELS_DBM)))
    drive = np.interp(time, corners[:, 0], corners[:, 1]) * np.cos(2 * np.pi * CARRIER * time + 0.4)
    return time, A1 * drive + A3 * drive**3


def read(time, output, start, duration):
    return Spectrum(time, output, start, duration).power_dbm(CARRIER, LOAD)


def test_windows_end_where_the_next_ramp_starts():
    sweep = SteppedSweep(len(LEVELS_DBM), 40e-9, 1e-9, 20e-9)
    assert sweep.settling == pytest.approx(19e-9)
    assert sweep.stop == pytest.approx(159e-9)
    corners = sweep.envelope([1.0, 2.0, 3.0, 4.0])
    assert corners[:3] == [(0.0, 1.0), pytest.approx((39e-9, 1.0)), pytest.approx((40e-9, 2.0))]
    for index, (start, duration) in enumerate(sweep.windows()):
        assert start == pytest.approx(index * 40e-9 + 19e-9)
        assert start + duration == pytest.approx((index + 1) * 40e-9 - 1e-9)


def test_each_level_of_a_polynomial_amplifier():
    sweep = SteppedSweep(len(LEVELS_DBM), 40e-9, 1e-9, 20e-9)
    time, output = stepped_output(sweep)
    expected = peak_to_dbm(fundamental(amplitude(LEVELS_DBM)), LOAD)
    read_dbm = [read(time, output, start, duration) for start, duration in sweep.windows()]
    np.testing.assert_allclose(read_dbm, expected, atol=0.005)
    assert expected[-1] - LEVELS_DBM[-1] < 19.5


def test_window_over_the_ramp_reads_high():
    sweep = SteppedSweep(len(LEVELS_DBM), 40e-9, 1e-9, 20e-9)
    time, output = stepped_output(sweep)
    expected = peak_to_dbm(fundamental(amplitude(LEVELS_DBM)), LOAD)
    for index in range(len(LEVELS_DBM) - 1):
        edge = (index + 1) * sweep.level_time
        assert read(time, output, edge - sweep.window, sweep.window) - expected[index] > 0.05


def test_short_levels_keep_the_answer():
    sweep = SteppedSweep(len(LEVELS_DBM), 17e-9, 1e-9, 15e-9)
    time, output = stepped_output(sweep, seed=6)
    expected = peak_to_dbm(fundamental(amplitude(LEVELS_DBM)), LOAD)
    read_dbm = [read(time, output, start, duration) for start, duration in sweep.windows()]
    np.testing.assert_allclose(read_dbm, expected, atol=0.005)


def test_window_that_does_not_fit_raises():
    with pytest.raises(SweepTimingError, match="do not fit"):
        SteppedSweep(4, 20e-9, 1e-9, 20e-9)
    with pytest.raises(SweepTimingError, match="do not fit"):
        SteppedSweep(4, 40e-9, 25e-9, 20e-9)
    assert SteppedSweep(4, 21e-9, 1e-9, 20e-9).settling == pytest.approx(0.0, abs=1e-18)


def test_bad_sweeps_raise():
    with pytest.raises(SweepTimingError, match="at least one level"):
        SteppedSweep(0, 40e-9, 1e-9, 20e-9)
    with pytest.raises(SweepTimingError, match="positive"):
        SteppedSweep(4, 40e-9, 0.0, 20e-9)
    with pytest.raises(MeasureError, match="not in a sweep"):
        SteppedSweep(4, 40e-9, 1e-9, 20e-9).window_start(4)
    with pytest.raises(SweepTimingError, match="3 amplitudes"):
        SteppedSweep(4, 40e-9, 1e-9, 20e-9).envelope([1.0, 2.0, 3.0])


def extended(points, time):
    """The envelope as ngspice's pwl() gives it, which extends its last segment past the last point."""
    times = [point[0] for point in points]
    values = [point[1] for point in points]
    if time <= times[-1]:
        return float(np.interp(time, times, values))
    slope = (values[-1] - values[-2]) / (times[-1] - times[-2])
    return values[-1] + slope * (time - times[-1])


def test_top_level_is_held_to_the_end():
    sweep = SteppedSweep(3, 20e-9, 1e-9, 10e-9)
    points = sweep.envelope([1.0, 2.0, 3.0])
    for time in (sweep.stop, 3 * 20e-9, 100e-9):
        assert extended(points, time) == pytest.approx(3.0)
    start, window = sweep.windows()[-1]
    assert extended(points, start) == pytest.approx(extended(points, start + window))
