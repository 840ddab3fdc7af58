"""Two-tone IMD3 at 2.395 and 2.405 GHz, adaptive against fixed CG bias, at P1dB - 6 dB total output."""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import onetone
import rfbench
from measure import Spectrum, mean_power_dbm, p1db, read_wrdata, two_tone, two_tone_drive_dbm, two_tone_total_dbm

LOWER = 2.395e9
UPPER = 2.405e9
SETTLE = 30e-9
WINDOW = 200e-9
BACK_OFF = 6.0
COMPARED_CORNERS = ("tt_2v5_27c",)

# TWOTONE_COMPARE=1 runs the fixed mode at any corner, for the records of the make target twotone-corners
COMPARE_ALL = os.environ.get("TWOTONE_COMPARE", "") == "1"
ATTEMPTS = 3

# the adaptive mode's sweep runs as two halves side by side; the second half starts with the last level of
# the first as a settling level and drops its reading, so the levels after it follow the same step as in
# one run (a level settles within its 9 ns, see the note on the drift of the top level)
SWEEP_DBM = [-16, -12, -6, -2, 0, 1, 2, 3]
SWEEP_SPLIT = 5

# each mode is aimed by one beat period of two tones after the same settling as a full run: its mean
# power reads the total output within 0.015 dB of the full run's two tones (CI run of commit 805d831),
# where the quasi-static first drive had missed by up to 0.1 dB either way. The full run then lands
# within TOLERANCE_DB of the target, and its IMD3 is read as it is, never extrapolated
AIM_WINDOW = 100e-9
TOLERANCE_DB = 0.05
SLOPE_RANGE = (0.5, 1.5)

# full runs take the trapezoidal rule at 10 ps: at the same drive it gave IMD3 within 0.21 dB of Gear's
# method at 5 ps at all three corners, always on the high (worse) side, in half the time; Gear's method at
# 5 ps is within 0.01 dB of 2.5 ps at ff_2v7_105c, while at 10 ps it was 2.2 to 2.8 dB off
STEP = 10e-12
FULL_OPTIONS = "method=trap reltol=1e-3"


def simulate(corner, code, adapt, total_input_dbm, name, tones=(LOWER, UPPER), stop=SETTLE + WINDOW):
    per_tone = rfbench.emf_amplitude(total_input_dbm - 10 * np.log10(2))
    source = "\n".join([f"vlow src mid 0 sin(0 {per_tone:.6g} {tones[0]:.6g})",
                        f"vhigh mid 0 0 sin(0 {per_tone:.6g} {tones[1]:.6g})"])
    deck = rfbench.harness(corner, source, code=code, adapt=adapt, title="shapacg two-tone run",
                           options=FULL_OPTIONS)
    deck += "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(sec)",
        f"tran {STEP:.3g} {stop:.4g} 0 {STEP:.3g}",
        f"wrdata {name}.txt v(sec)", ".endc", ".end"]) + "\n"
    rfbench.run(corner, name, deck)
    return read_wrdata(corner.folder / f"{name}.txt")


def two_tone_run(corner, code, adapt, total_input_dbm, name):
    wave = simulate(corner, code, adapt, total_input_dbm, name)
    return two_tone(Spectrum(wave["time"], wave["v(sec)"], SETTLE, WINDOW), LOWER, UPPER, load=50.0)


def aim_run(corner, code, adapt, total_input_dbm, name):
    """Total output in dBm over one beat period after the full run's settling."""
    wave = simulate(corner, code, adapt, total_input_dbm, name, stop=SETTLE + AIM_WINDOW)
    return mean_power_dbm(wave["time"], wave["v(sec)"], 50.0, SETTLE, AIM_WINDOW)


def sweep_in_halves(pool, corner, code, adapt, name, levels, split):
    """Output power of every level of a stepped sweep run as two halves side by side."""
    first = pool.submit(onetone.sweep, corner, code, adapt, f"{name}_a", levels[:split])
    second = pool.submit(onetone.sweep, corner, code, adapt, f"{name}_b", levels[split - 1:])
    return lambda: np.concatenate([first.result()["pout"], second.result()["pout"][1:]])


def local_slope(sweep_dbm, sweep_pout, drive_dbm, step_db=0.25):
    """Change of the quasi-static two-tone total output per dB of drive, from the one-tone sweep."""
    rise = (two_tone_total_dbm(sweep_dbm, sweep_pout, drive_dbm + step_db)
            - two_tone_total_dbm(sweep_dbm, sweep_pout, drive_dbm - step_db))
    return float(np.clip(rise / (2 * step_db), *SLOPE_RANGE))


def search(corner, code, adapt, target_dbm, first_dbm, slope, label):
    """Aim one mode at the target total output, then full runs until one lands within TOLERANCE_DB.

    Returns the result of that run, its drive, the aiming run's total and the number of full runs.
    """
    aimed = aim_run(corner, code, adapt, first_dbm, f"twotone_{label}_aim")
    drive = first_dbm + (target_dbm - aimed) / slope
    runs = []
    for attempt in range(ATTEMPTS):
        result = two_tone_run(corner, code, adapt, drive, f"twotone_{label}_{attempt}")
        runs.append((drive, result))
        error = target_dbm - result.total_dbm
        if abs(error) <= TOLERANCE_DB:
            return result, drive, aimed, len(runs)

        # secant through the last two points, the aiming run counted
        previous_drive, previous_total = (runs[-2][0], runs[-2][1].total_dbm) if len(runs) > 1 else (first_dbm, aimed)
        if drive != previous_drive:
            slope = float(np.clip((result.total_dbm - previous_total) / (drive - previous_drive), *SLOPE_RANGE))
        drive += error / slope
    totals = ", ".join(f"{result.total_dbm:.3f}" for _, result in runs)
    raise rfbench.BenchError(f"{label}: {len(runs)} runs gave totals of {totals} dBm, none within "
                             f"{TOLERANCE_DB} dB of {target_dbm:.3f} dBm")


def main():
    corner = rfbench.Corner()
    code, iq = rfbench.find_code(corner)

    # the improvement over fixed bias is held at the typical corner only, so the fixed mode runs there alone
    compare = corner.name in COMPARED_CORNERS or COMPARE_ALL
    modes = {"adaptive": 1, "fixed": 0} if compare else {"adaptive": 1}

    # both modes start from the adaptive sweep's estimate; the fixed mode's lower gain is taken up by its aim
    with ThreadPoolExecutor(max_workers=rfbench.workers(2)) as pool:
        sweep_pout = sweep_in_halves(pool, corner, code, 1, "twotone_sweep", SWEEP_DBM, SWEEP_SPLIT)()
        point = p1db(SWEEP_DBM, sweep_pout)
        target = point.output_dbm - BACK_OFF
        first = two_tone_drive_dbm(SWEEP_DBM, sweep_pout, target)
        slope = local_slope(SWEEP_DBM, sweep_pout, first)
        searches = {label: pool.submit(search, corner, code, adapt, target, first, slope, label)
                    for label, adapt in modes.items()}
        found = {label: future.result() for label, future in searches.items()}

    rfbench.figure("trim_code", code)
    rfbench.figure("trim_iq_ma", iq * 1e3)
    rfbench.figure("p1db_dbm", point.output_dbm)
    rfbench.figure("target_dbm", target)
    for label in modes:
        result, drive, aimed, runs = found[label]
        rfbench.figure(f"drive_{label}_dbm", drive)
        rfbench.figure(f"aim_{label}_dbm", aimed)
        rfbench.figure(f"runs_{label}", runs)
        rfbench.figure(f"pout_{label}_dbm", result.total_dbm)
    adaptive = found["adaptive"][0]
    rfbench.figure("imd3_dbc", adaptive.imd3_worst_dbc)
    rfbench.figure("imd3_lower_dbc", adaptive.imd3_lower_dbc)
    rfbench.figure("imd3_upper_dbc", adaptive.imd3_upper_dbc)
    rfbench.figure("asymmetry_db", adaptive.imd3_asymmetry_db)
    if compare:
        fixed = found["fixed"][0]
        rfbench.figure("imd3_fixed_dbc", fixed.imd3_worst_dbc)
        rfbench.figure("imd3_gain_db", fixed.imd3_worst_dbc - adaptive.imd3_worst_dbc)


if __name__ == "__main__":
    main()
