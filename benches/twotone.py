"""Two-tone IMD3 at 2.395 and 2.405 GHz, adaptive against fixed CG bias, at P1dB - 6 dB total output."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

import onetone
import rfbench
from measure import (Spectrum, envelope_power_dbm, p1db, read_wrdata, two_tone, two_tone_drive_dbm,
                     two_tone_total_dbm)

LOWER = 2.395e9
UPPER = 2.405e9
SETTLE = 30e-9
WINDOW = 200e-9
BEAT_PERIOD = 100e-9
BACK_OFF = 6.0
SWEEP_DBM = [-16, -12, -6, -2, 0, 1, 2, 3, 4]
FIXED_SWEEP_DBM = [-16, -12, -6, -2, 0, 1]
TOLERANCE = 0.1
COMPARED_CORNERS = ("tt_2v5_27c",)
ATTEMPTS = 4

# at 10 ps the IMD3 moved by 0.2 dB (adaptive) and 0.7 dB (fixed) against 5 ps at tt_2v5_27c, so the
# full runs keep 5 ps; the total output moved by 0.007 dB, so the aiming run takes 10 ps
STEP = 5e-12
AIMING_STEP = 10e-12


def simulate(corner, code, adapt, total_input_dbm, name, window, step):
    per_tone = rfbench.emf_amplitude(total_input_dbm - 10 * np.log10(2))
    source = "\n".join([f"vlow src mid 0 sin(0 {per_tone:.6g} {LOWER:.6g})",
                        f"vhigh mid 0 0 sin(0 {per_tone:.6g} {UPPER:.6g})"])
    deck = rfbench.harness(corner, source, code=code, adapt=adapt, title="shapacg two-tone run")
    deck += "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(sec)",
        f"tran {step:.3g} {SETTLE + window:.4g} 0 {step:.3g}",
        f"wrdata {name}.txt v(sec)", ".endc", ".end"]) + "\n"
    rfbench.run(corner, name, deck)
    return read_wrdata(corner.folder / f"{name}.txt")


def two_tone_run(corner, code, adapt, total_input_dbm, name):
    wave = simulate(corner, code, adapt, total_input_dbm, name, WINDOW, STEP)
    return two_tone(Spectrum(wave["time"], wave["v(sec)"], SETTLE, WINDOW), LOWER, UPPER, load=50.0)


def aiming_run(corner, code, adapt, total_input_dbm, name):
    """Total output over one beat period, which reads within 0.01 dB of a full run's."""
    wave = simulate(corner, code, adapt, total_input_dbm, name, BEAT_PERIOD, AIMING_STEP)
    return envelope_power_dbm(wave["time"], wave["v(sec)"], rfbench.CARRIER, 50.0, SETTLE, BEAT_PERIOD)


def at_total_output(corner, code, adapt, target_dbm, sweep_dbm, sweep_pout, label):
    """The two-tone run whose total output is within TOLERANCE of target_dbm, and the number of full runs.

    The first drive is a quasi-static estimate from the mode's own one-tone sweep, which left
    about 0.1 dB at tt_2v5_27c, so a run of one beat period corrects it before the first full run.
    """
    first = two_tone_drive_dbm(sweep_dbm, sweep_pout, target_dbm)
    slope = (two_tone_total_dbm(sweep_dbm, sweep_pout, first + 0.1)
             - two_tone_total_dbm(sweep_dbm, sweep_pout, first - 0.1)) / 0.2
    aimed = aiming_run(corner, code, adapt, first, f"twotone_{label}_aim")
    runs = []

    def measure(drive, attempt):
        runs.append(drive)
        result = two_tone_run(corner, code, adapt, drive, f"twotone_{label}_{attempt}")
        return result.total_dbm, result

    drive, result = rfbench.reach_output(measure, target_dbm, first + (target_dbm - aimed) / slope, label,
                                         TOLERANCE, ATTEMPTS, slope)
    return drive, result, len(runs)


def main():
    corner = rfbench.Corner()
    code, iq = rfbench.find_code(corner)

    # the improvement over fixed bias is held at the typical corner only, so the fixed mode runs there alone
    compare = corner.name in COMPARED_CORNERS

    # each mode has its own sweep for its first drive, and the two modes run side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        adaptive_sweep = pool.submit(onetone.sweep, corner, code, 1, "twotone_sweep", SWEEP_DBM)
        if compare:
            fixed_sweep = pool.submit(onetone.sweep, corner, code, 0, "twotone_sweep_fixed", FIXED_SWEEP_DBM)
        sweep = adaptive_sweep.result()

        point = p1db(SWEEP_DBM, sweep["pout"])
        target = point.output_dbm - BACK_OFF

        adaptive_search = pool.submit(at_total_output, corner, code, 1, target, SWEEP_DBM, sweep["pout"], "adaptive")
        if compare:
            fixed_pout = fixed_sweep.result()["pout"]
            fixed_search = pool.submit(at_total_output, corner, code, 0, target, FIXED_SWEEP_DBM, fixed_pout, "fixed")
            fixed_drive, fixed, fixed_runs = fixed_search.result()
        adaptive_drive, adaptive, adaptive_runs = adaptive_search.result()

    rfbench.figure("trim_code", code)
    rfbench.figure("trim_iq_ma", iq * 1e3)
    rfbench.figure("p1db_dbm", point.output_dbm)
    rfbench.figure("target_dbm", target)
    rfbench.figure("drive_adaptive_dbm", adaptive_drive)
    rfbench.figure("runs_adaptive", adaptive_runs)
    rfbench.figure("pout_adaptive_dbm", adaptive.total_dbm)
    rfbench.figure("imd3_dbc", adaptive.imd3_worst_dbc)
    rfbench.figure("imd3_lower_dbc", adaptive.imd3_lower_dbc)
    rfbench.figure("imd3_upper_dbc", adaptive.imd3_upper_dbc)
    rfbench.figure("asymmetry_db", adaptive.imd3_asymmetry_db)
    if compare:
        rfbench.figure("drive_fixed_dbm", fixed_drive)
        rfbench.figure("runs_fixed", fixed_runs)
        rfbench.figure("pout_fixed_dbm", fixed.total_dbm)
        rfbench.figure("imd3_fixed_dbc", fixed.imd3_worst_dbc)
        rfbench.figure("imd3_gain_db", fixed.imd3_worst_dbc - adaptive.imd3_worst_dbc)


if __name__ == "__main__":
    main()
