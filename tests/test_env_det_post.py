import importlib.util
import pathlib

import numpy as np
import pytest

from measure import CoherenceError, WaveformError

spec = importlib.util.spec_from_file_location(
    "env_det_post", pathlib.Path(__file__).resolve().parent.parent / "benches" / "env_det_post.py"
)
env_det_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(env_det_post)

BEAT = env_det_post.BEAT


def beat_pair(lag, points=60001):
    time = np.linspace(0.0, 260e-9, points)
    # a carrier-like term on top, so the lag must come from the beat bin alone
    carrier = 0.3 * np.cos(2 * np.pi * 4.8e9 * time)
    reference = 1.0 + np.cos(2 * np.pi * BEAT * time) + carrier
    signal = 0.02 + 0.04 * np.cos(2 * np.pi * BEAT * (time - lag))
    return time, reference, signal


def test_known_lag():
    time, reference, signal = beat_pair(2.5e-9)
    assert env_det_post.beat_lag(time, reference, signal) == pytest.approx(2.5e-9, abs=5e-12)


def test_short_and_long_lags_differ_by_their_ratio():
    short = env_det_post.beat_lag(*beat_pair(0.8e-9))
    long = env_det_post.beat_lag(*beat_pair(1.6e-9))
    assert long / short == pytest.approx(2.0, rel=1e-2)


def test_swapped_order_gives_the_rest_of_the_period():
    time, reference, signal = beat_pair(2.5e-9)
    assert env_det_post.beat_lag(time, signal, reference) == pytest.approx(97.5e-9, abs=5e-12)


def test_window_past_the_waveform_fails():
    time, reference, signal = beat_pair(1e-9)
    with pytest.raises(WaveformError):
        env_det_post.beat_lag(time[: len(time) // 2], reference[: len(time) // 2], signal[: len(time) // 2])


def test_incoherent_frequency_fails():
    time, reference, signal = beat_pair(1e-9)
    with pytest.raises(CoherenceError):
        env_det_post.beat_lag(time, reference, signal, frequency=12.5e6 + 1e3)


def test_missing_vector_fails(tmp_path, monkeypatch):
    (tmp_path / "env_det_block.txt").write_text("time v(gate_p) v(env)\n0 0 0\n1e-9 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        env_det_post.main()
