from pathlib import Path

import numpy as np
import pytest

from measure import Spectrum, WaveformError, mean_value, read_table, read_wrdata, resample

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_transient():
    wave = read_wrdata(CASES / "wave_good.txt")
    assert list(wave) == ["time", "v(a)", "v(b)", "i(vdd)"]
    assert wave["time"].size == 59
    assert wave["time"][0] == 0.0
    assert wave["time"][-1] == pytest.approx(1e-9)
    assert wave["v(b)"][0] == pytest.approx(2.92682927e-02)


def test_selects_vectors_case_insensitively():
    wave = read_wrdata(CASES / "wave_good.txt", ["V(B)", "i(vdd)"])
    assert list(wave) == ["time", "v(b)", "i(vdd)"]


def test_ngspice_transient_figures():
    # two periods of 2.4 GHz; steps of up to 20 ps cost about 0.8 % of amplitude
    wave = read_wrdata(CASES / "wave_good.txt")
    duration = 2 / 2.4e9
    source = Spectrum(wave["time"], wave["v(a)"], 0.0, duration, points=2000)
    divided = Spectrum(wave["time"], wave["v(b)"], 0.0, duration, points=2000)
    assert source.amplitude(2.4e9) == pytest.approx(0.1, rel=1e-2)
    shunt = 50 * 1000 / 1050
    ratio = divided.amplitude(2.4e9) / source.amplitude(2.4e9)
    assert ratio == pytest.approx(shunt / (50 + shunt), rel=1e-4)
    supply = mean_value(wave["time"], wave["i(vdd)"], 0.0, duration)
    assert supply == pytest.approx(-(1.2 - 1.2 * 25 / 1025) / 1000, rel=1e-4)


@pytest.mark.parametrize(
    "name, message",
    [
        ("wave_missing.txt", "not found"),
        ("wave_empty.txt", "empty"),
        ("wave_headerless.txt", "header"),
        ("wave_garbled.txt", "line 5"),
        ("wave_truncated.txt", "line 9 has 3 columns"),
        ("wave_time_order.txt", "does not increase"),
        ("wave_nan.txt", "'nan'"),
    ],
)
def test_bad_files_raise(name, message):
    with pytest.raises(WaveformError, match=message) as error:
        read_wrdata(CASES / name)
    assert name in str(error.value)


def test_absent_vector_raises():
    with pytest.raises(WaveformError, match=r"'v\(c\)' absent"):
        read_wrdata(CASES / "wave_good.txt", ["v(a)", "v(c)"])


def test_header_only_raises(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(a)\n")
    with pytest.raises(WaveformError, match="no data rows"):
        read_table(path)


def test_repeated_scale_raises(tmp_path):
    path = tmp_path / "twoscales.txt"
    path.write_text(" time v(a) time v(b)\n 0 1 0 2\n 1 1 1 2\n")
    with pytest.raises(WaveformError, match="wr_singlescale"):
        read_wrdata(path)


def test_resample_is_linear_and_half_open():
    time = np.array([0.0, 0.3, 1.0, 1.1, 2.0])
    values = 3.0 * time - 1.0
    grid, samples = resample(time, values, 0.5, 1.0, 4)
    np.testing.assert_allclose(grid, [0.5, 0.75, 1.0, 1.25])
    np.testing.assert_allclose(samples, 3.0 * grid - 1.0)


def test_resample_outside_waveform_raises():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(WaveformError, match="not inside"):
        resample(time, time, 0.5, 1.0, 8)
    with pytest.raises(WaveformError, match="not inside"):
        mean_value(time, time, -0.1, 0.5)


def test_mean_value_integrates_between_samples():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert mean_value(time, values, 0.5, 3.0) == pytest.approx((0.75 + 4.0 + 0.75) / 3.0)
