"""Two-tone IMD3 at 2.395 and 2.405 GHz, adaptive against fixed CG bias, at P1dB - 6 dB total output."""

import numpy as np

import onetone
import rfbench
from measure import Spectrum, p1db, read_wrdata, two_tone

LOWER = 2.395e9
UPPER = 2.405e9
SETTLE = 30e-9
WINDOW = 200e-9
STEP = 5e-12
BACK_OFF = 6.0
SWEEP_DBM = [-16, -12, -6, -2, 0, 1, 2, 3, 4]
TOLERANCE = 0.1
ATTEMPTS = 4


def two_tone_run(corner, code, adapt, total_input_dbm, name):
    per_tone = rfbench.emf_amplitude(total_input_dbm - 10 * np.log10(2))
    source = "\n".join([f"vlow src mid 0 sin(0 {per_tone:.6g} {LOWER:.6g})",
                        f"vhigh mid 0 0 sin(0 {per_tone:.6g} {UPPER:.6g})"])
    deck = rfbench.harness(corner, source, code=code, adapt=adapt, title="shapacg two-tone run")
    deck += "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(sec)",
        f"tran {STEP:.3g} {SETTLE + WINDOW:.4g} 0 {STEP:.3g}",
        f"wrdata {name}.txt v(sec)", ".endc", ".end"]) + "\n"
    rfbench.run(corner, name, deck)
    wave = read_wrdata(corner.folder / f"{name}.txt")
    return two_tone(Spectrum(wave["time"], wave["v(sec)"], SETTLE, WINDOW), LOWER, UPPER, load=50.0)


def at_total_output(corner, code, adapt, target_dbm, first_input_dbm, label):
    """The two-tone run whose total output is within TOLERANCE of target_dbm."""
    def measure(drive, attempt):
        result = two_tone_run(corner, code, adapt, drive, f"twotone_{label}_{attempt}")
        return result.total_dbm, result
    return rfbench.reach_output(measure, target_dbm, first_input_dbm, label, TOLERANCE, ATTEMPTS)


def main():
    corner = rfbench.Corner()
    code, iq = rfbench.find_code(corner)
    levels = np.array(SWEEP_DBM, dtype=float)
    sweep = onetone.sweep(corner, code, 1, "twotone_sweep", SWEEP_DBM)
    point = p1db(levels, sweep["pout"])
    target = point.output_dbm - BACK_OFF
    gain = np.interp(target, sweep["pout"], sweep["pout"] - levels)

    adaptive_drive, adaptive = at_total_output(corner, code, 1, target, target - gain, "adaptive")
    fixed_drive, fixed = at_total_output(corner, code, 0, target, adaptive_drive, "fixed")

    rfbench.figure("trim_code", code)
    rfbench.figure("trim_iq_ma", iq * 1e3)
    rfbench.figure("p1db_dbm", point.output_dbm)
    rfbench.figure("target_dbm", target)
    rfbench.figure("pout_adaptive_dbm", adaptive.total_dbm)
    rfbench.figure("pout_fixed_dbm", fixed.total_dbm)
    rfbench.figure("imd3_dbc", adaptive.imd3_worst_dbc)
    rfbench.figure("imd3_lower_dbc", adaptive.imd3_lower_dbc)
    rfbench.figure("imd3_upper_dbc", adaptive.imd3_upper_dbc)
    rfbench.figure("imd3_fixed_dbc", fixed.imd3_worst_dbc)
    rfbench.figure("imd3_gain_db", fixed.imd3_worst_dbc - adaptive.imd3_worst_dbc)
    rfbench.figure("asymmetry_db", adaptive.imd3_asymmetry_db)


if __name__ == "__main__":
    main()
