import numpy as np
import pytest

from measure import MeasureError, settling

STEP = 10e-9


def response(zeta, frequency, ringing=1.0, slow=0.0, tau=60e-9, stop=300e-9, points=6000):
    time = np.linspace(0.0, stop, points)
    elapsed = np.clip(time - STEP, 0.0, None)
    omega = 2 * np.pi * frequency
    turn = omega * np.sqrt(1 - zeta**2) * elapsed
    mode = ringing * np.exp(-zeta * omega * elapsed) * np.cos(turn)
    values = 1.0 + slow * np.exp(-elapsed / tau) + mode
    values[time < STEP] = 1.0
    return time, values


@pytest.mark.parametrize("zeta", [0.15, 0.3, 0.6])
def test_damping_of_a_ringing_mode(zeta):
    time, values = response(zeta, 200e6)
    result = settling(time, values, STEP)
    assert result.damping == pytest.approx(zeta, abs=0.03)
    assert result.frequency_hz == pytest.approx(200e6, rel=0.1)


def test_ringing_on_a_slow_tail():
    time, values = response(0.25, 150e6, ringing=0.5, slow=1.0)
    assert settling(time, values, STEP).damping == pytest.approx(0.25, abs=0.04)


def test_slow_tail_alone_does_not_ring():
    time, values = response(0.5, 150e6, ringing=0.0, slow=1.0)
    assert settling(time, values, STEP).damping >= 0.9


def test_faster_decay_reads_higher_damping():
    light = settling(*response(0.2, 300e6), STEP).damping
    heavy = settling(*response(0.5, 300e6), STEP).damping
    assert light < heavy


def test_flat_waveform_settles():
    time = np.linspace(0.0, 100e-9, 1000)
    assert settling(time, np.ones_like(time), STEP).damping == 1.0


def test_too_few_points_fail():
    time = np.linspace(0.0, 12e-9, 100)
    with pytest.raises(MeasureError):
        settling(time, np.ones_like(time), STEP)


def test_garbled_waveform_fails():
    time, values = response(0.3, 200e6)
    values[3000] = np.nan
    with pytest.raises(MeasureError):
        settling(time, values, STEP)


def test_time_out_of_order_fails():
    time, values = response(0.3, 200e6)
    time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasureError):
        settling(time, values, STEP)
