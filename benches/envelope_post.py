"""Delay of the envelope path from rfin to vcg at the 10 MHz beat, and its ripple rejection at 4.8 GHz."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import Spectrum, read_wrdata  # noqa: E402

BEAT = 10e6
RIPPLE = 4.8e9
# one beat period after 50 ns of settling; against two periods the lags came out up to 0.02 ns higher
# and the ripple rejection the same (tt_2v5_27c)
START = 50e-9
WINDOW = 100e-9


def main():
    wave = read_wrdata(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "envelope.txt")
    time = wave["time"]
    drive = wave["v(rfin_p)"] - wave["v(rfin_n)"]

    # the chip's ground bounces on its package wires at 4.8 GHz, so the nodes of the chip are read from it
    for vector in ("v(xdut.vcg)", "v(xdut.env)", "v(xdut.xenv.srf)", "v(xdut.xshape.lvl)"):
        wave[vector] = wave[vector] - wave["v(chip_vss)"]

    # the squared drive carries the beat with the envelope's own phase
    envelope = Spectrum(time, drive**2, START, WINDOW).phasor(BEAT)
    vcg = Spectrum(time, wave["v(xdut.vcg)"], START, WINDOW).phasor(BEAT)

    # the level node and vcg fall as the envelope rises, so their beat is compared in antiphase
    def lag_ns(vector, sign):
        phasor = sign * Spectrum(time, wave[vector], START, WINDOW).phasor(BEAT)
        return np.mod(np.angle(envelope) - np.angle(phasor), 2 * np.pi) / (2 * np.pi * BEAT) * 1e9

    for name, vector, sign in (("source", "v(xdut.xenv.srf)", 1), ("env", "v(xdut.env)", 1),
                               ("level", "v(xdut.xshape.lvl)", -1)):
        print(f"delay_{name}_ns = {lag_ns(vector, sign):.4g}")
    delay = lag_ns("v(xdut.vcg)", -1) * 1e-9

    rectified = Spectrum(time, wave["v(xdut.xenv.srf)"], START, WINDOW).amplitude(RIPPLE)
    ripple = Spectrum(time, wave["v(xdut.env)"], START, WINDOW).amplitude(RIPPLE)

    print(f"delay_ns = {delay * 1e9:.4g}")
    print(f"vcg_beat_mv = {abs(vcg) * 1e3:.4g}")
    print(f"ripple_rejection_db = {20 * np.log10(rectified / ripple):.4g}")
    print(f"env_ripple_mv = {ripple * 1e3:.4g}")


if __name__ == "__main__":
    main()
