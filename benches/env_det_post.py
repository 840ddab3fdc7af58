"""Lag of the detector's nodes behind the squared gate drive at the 10 MHz beat, and its ripple rejection."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import Spectrum, read_wrdata  # noqa: E402

BEAT = 10e6
RIPPLE = 4.8e9
START = 50e-9
WINDOW = 200e-9


def beat_lag(time, reference, signal, start=START, duration=WINDOW, frequency=BEAT):
    """Delay in seconds of signal behind reference at one frequency, taken in [0, 1 / frequency)."""
    ahead = Spectrum(time, reference, start, duration).phasor(frequency)
    behind = Spectrum(time, signal, start, duration).phasor(frequency)
    lag = np.mod(np.angle(ahead) - np.angle(behind), 2 * np.pi)
    return float(lag / (2 * np.pi * frequency))


def main():
    names = ["v(gate_p)", "v(gate_n)", "v(xdut.srf)", "v(env)", "v(envref)"]
    wave = read_wrdata(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "env_det_block.txt", names)
    time = wave["time"]

    # the squared drive carries the beat with the envelope's own phase, and env rises with it
    power = (wave["v(gate_p)"] - wave["v(gate_n)"]) ** 2
    source = wave["v(xdut.srf)"]
    env = wave["v(env)"]

    rectified = Spectrum(time, source, START, WINDOW).amplitude(RIPPLE)
    ripple = Spectrum(time, env, START, WINDOW).amplitude(RIPPLE)

    print(f"env_delay_ns = {beat_lag(time, power, env) * 1e9:.4g}")
    print(f"srf_delay_ns = {beat_lag(time, power, source) * 1e9:.4g}")
    print(f"ripple_rejection_db = {20 * np.log10(rectified / ripple):.4g}")
    print(f"env_beat_mv = {Spectrum(time, env, START, WINDOW).amplitude(BEAT) * 1e3:.4g}")
    print(f"srf_ripple_mv = {rectified * 1e3:.4g}")


if __name__ == "__main__":
    main()
