"""Two-tone IMD3 at 2.395 and 2.405 GHz, adaptive against fixed CG bias, at P1dB - 6 dB total output."""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import onetone
import rfbench
from measure import Spectrum, p1db, read_wrdata, two_tone, two_tone_drive_dbm, two_tone_search

LOWER = 2.395e9
UPPER = 2.405e9
BACK_OFF = 6.0
COMPARED_CORNERS = ("tt_2v5_27c",)

# one beat period is read, after 100 ns of settling. The tones and all their odd-order products are odd
# multiples of 5 MHz, so each changes sign over 100 ns and the window is read as half of their 200 ns period
# (measure.Spectrum, antiperiodic); the cell's even-order output leaks in at about -57 dB of its own level.
# A run of 230 ns at tt_2v5_27c read over windows of 100 ns from 30 to 130 ns shows the settling: the
# adaptive mode's IMD3 moved from -40.98 to -42.5 dBc and held within 0.05 dB of that from 90 ns on
# (record of the Sign-off cost)
SETTLE = 100e-9
WINDOW = 100e-9

# TWOTONE_COMPARE=1 runs the fixed mode at any corner, for the records of the make target twotone-corners
COMPARE_ALL = os.environ.get("TWOTONE_COMPARE", "") == "1"

# each mode's sweep runs as two halves side by side (onetone.sweep_in_halves)
SWEEP_DBM = [-16, -12, -6, -2, 0, 1, 2, 3]
SWEEP_SPLIT = 5

# each mode's two first runs stand BRACKET_DB of drive either side of the quasi-static drive from the mode's
# own sweep, lowered by AIM_DB: that drive has given a total output 0.07 to 0.13 dB above the target over one
# beat period after 30 ns (signoff sim at each corner on the circuits of 5da66dc), and 0.02 dB more after
# 100 ns. A pair that does not bracket the target gets a third run aimed OVERSHOOT_DB past it; IMD3 is read
# at the target by interpolation between the runs that bracket it (measure.two_tone_search), never
# extrapolated
AIM_DB = 0.12
BRACKET_DB = 0.15
OVERSHOOT_DB = 0.05
ATTEMPTS = 3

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


def read_two_tone(wave, tones=(LOWER, UPPER), window=WINDOW):
    """Two-tone figures of the load voltage v(sec) over one beat period (window) after SETTLE."""
    spectrum = Spectrum(wave["time"], wave["v(sec)"], SETTLE, window, antiperiodic=True)
    return two_tone(spectrum, *tones, load=50.0)


def two_tone_run(corner, code, adapt, total_input_dbm, name):
    return read_two_tone(simulate(corner, code, adapt, total_input_dbm, name))


def search(pool, corner, code, adapt, target_dbm, first_dbm, label):
    """IMD3 of one mode at the target total output, read between two runs that bracket it.

    Returns the figures there, the drive read the same way and the number of runs.
    """
    run = lambda drive, index: two_tone_run(corner, code, adapt, drive, f"twotone_{label}_{index}")
    result, _, _, _, drive, runs = two_tone_search(run, first_dbm - AIM_DB, target_dbm, BRACKET_DB, OVERSHOOT_DB,
                                                   ATTEMPTS, pool=pool)
    return result, drive, runs


def main():
    corner = rfbench.Corner()
    code, iq = rfbench.find_code(corner)

    # the improvement over fixed bias is held at the typical corner only, so the fixed mode runs there alone
    compare = corner.name in COMPARED_CORNERS or COMPARE_ALL
    modes = {"adaptive": 1, "fixed": 0} if compare else {"adaptive": 1}

    # every simulation goes through one pool; each mode has a sweep of its own for its first drive, both
    # modes' sweeps and then both modes' pairs of runs side by side
    with ThreadPoolExecutor(max_workers=rfbench.workers(4)) as pool, \
            ThreadPoolExecutor(max_workers=len(modes)) as searches:
        sweeps = {label: onetone.sweep_in_halves(pool, corner, code, adapt, f"twotone_sweep_{label}", SWEEP_DBM,
                                                 SWEEP_SPLIT) for label, adapt in modes.items()}
        pout = {label: sweep()["pout"] for label, sweep in sweeps.items()}
        point = p1db(SWEEP_DBM, pout["adaptive"])
        target = point.output_dbm - BACK_OFF
        first = {label: two_tone_drive_dbm(SWEEP_DBM, pout[label], target) for label in modes}
        found = {label: searches.submit(search, pool, corner, code, adapt, target, first[label], label)
                 for label, adapt in modes.items()}
        found = {label: future.result() for label, future in found.items()}

    rfbench.figure("trim_code", code)
    rfbench.figure("trim_iq_ma", iq * 1e3)
    rfbench.figure("p1db_dbm", point.output_dbm)
    rfbench.figure("target_dbm", target)
    for label in modes:
        result, drive, runs = found[label]
        rfbench.figure(f"first_drive_{label}_dbm", first[label])
        rfbench.figure(f"drive_{label}_dbm", drive)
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
