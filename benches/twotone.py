"""Two-tone IMD3 at 2.395 and 2.405 GHz, adaptive against fixed CG bias, at P1dB - 6 dB total output."""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import onetone
import rfbench
from measure import Spectrum, p1db, read_wrdata, two_tone, two_tone_at_total, two_tone_drive_dbm

LOWER = 2.395e9
UPPER = 2.405e9
SETTLE = 30e-9
WINDOW = 200e-9
BACK_OFF = 6.0
COMPARED_CORNERS = ("tt_2v5_27c",)

# TWOTONE_COMPARE=1 runs the fixed mode at any corner, for the records of the make target twotone-corners
COMPARE_ALL = os.environ.get("TWOTONE_COMPARE", "") == "1"
ATTEMPTS = 4

# each mode's sweep runs as two halves side by side; the second half starts with the last level of the
# first as a settling level and drops its reading, so the levels after it follow the same step as in
# one run (a level settles within its 9 ns, see the note on the drift of the top level)
SWEEP_DBM = [-16, -12, -6, -2, 0, 1, 2, 3]
SWEEP_SPLIT = 5
FIXED_SWEEP_DBM = [-16, -12, -6, -2, 0, 1]
FIXED_SWEEP_SPLIT = 3

# the quasi-static first drive has no memory and has missed the total output by up to 0.1 dB either way
# at tt_2v5_27c, so the first two full runs stand 0.15 dB below and above it, side by side, and IMD3 is
# read between the two runs whose outputs bracket the target (measure.two_tone_at_total), never
# extrapolated; a run that misses the bracket is followed by one aimed 0.05 dB past the target
BRACKET_DB = 0.15
OVERSHOOT_DB = 0.05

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


def sweep_in_halves(pool, corner, code, adapt, name, levels, split):
    """Output power of every level of a stepped sweep run as two halves side by side."""
    first = pool.submit(onetone.sweep, corner, code, adapt, f"{name}_a", levels[:split])
    second = pool.submit(onetone.sweep, corner, code, adapt, f"{name}_b", levels[split - 1:])
    return lambda: np.concatenate([first.result()["pout"], second.result()["pout"][1:]])


def brackets(runs, target_dbm):
    totals = [result.total_dbm for _, result in runs]
    return min(totals) <= target_dbm <= max(totals)


class Search:
    """Full two-tone runs of one mode until two of them bracket the target total output."""

    def __init__(self, pool, corner, code, adapt, target_dbm, sweep_dbm, sweep_pout, label):
        self.pool, self.corner, self.code, self.adapt = pool, corner, code, adapt
        self.target, self.label = target_dbm, label
        self.runs = []
        first = two_tone_drive_dbm(sweep_dbm, sweep_pout, target_dbm)
        self.pending = [self.submit(first - BRACKET_DB, 0), self.submit(first + BRACKET_DB, 1)]

    def submit(self, drive, index):
        name = f"twotone_{self.label}_{index}"
        return drive, self.pool.submit(two_tone_run, self.corner, self.code, self.adapt, drive, name)

    def collect(self):
        self.runs += [(drive, future.result()) for drive, future in self.pending]
        self.pending = []

    def result(self):
        """IMD3 figures at the target, the drive read the same way, the bracketing runs and the run count."""
        self.collect()
        while not brackets(self.runs, self.target):
            if len(self.runs) >= ATTEMPTS:
                totals = ", ".join(f"{result.total_dbm:.3f}" for _, result in self.runs)
                raise rfbench.BenchError(f"{self.label}: {len(self.runs)} runs gave totals of {totals} dBm, "
                                         f"none on the far side of {self.target:.3f} dBm")

            # secant through the two runs nearest the target, aimed a little past it
            (d1, r1), (d2, r2) = sorted(self.runs, key=lambda run: abs(run[1].total_dbm - self.target))[:2]
            slope = max((r2.total_dbm - r1.total_dbm) / (d2 - d1), 0.2) if d2 != d1 else 1.0
            error = self.target - r1.total_dbm
            self.pending = [self.submit(d1 + (error + np.sign(error) * OVERSHOOT_DB) / slope, len(self.runs))]
            self.collect()
        result, low, high, weight = two_tone_at_total([result for _, result in self.runs], self.target)
        drives = {id(run): drive for drive, run in self.runs}
        drive = (1.0 - weight) * drives[id(low)] + weight * drives[id(high)]
        return result, drive, low, high, len(self.runs)


def main():
    corner = rfbench.Corner()
    code, iq = rfbench.find_code(corner)

    # the improvement over fixed bias is held at the typical corner only, so the fixed mode runs there alone
    compare = corner.name in COMPARED_CORNERS or COMPARE_ALL

    with ThreadPoolExecutor(max_workers=rfbench.workers(4 if compare else 2)) as pool:
        adaptive_pout = sweep_in_halves(pool, corner, code, 1, "twotone_sweep", SWEEP_DBM, SWEEP_SPLIT)
        if compare:
            fixed_pout = sweep_in_halves(pool, corner, code, 0, "twotone_sweep_fixed", FIXED_SWEEP_DBM,
                                         FIXED_SWEEP_SPLIT)
        point = p1db(SWEEP_DBM, adaptive_pout())
        target = point.output_dbm - BACK_OFF
        searches = {"adaptive": Search(pool, corner, code, 1, target, SWEEP_DBM, adaptive_pout(), "adaptive")}
        if compare:
            searches["fixed"] = Search(pool, corner, code, 0, target, FIXED_SWEEP_DBM, fixed_pout(), "fixed")
        found = {label: search.result() for label, search in searches.items()}

    rfbench.figure("trim_code", code)
    rfbench.figure("trim_iq_ma", iq * 1e3)
    rfbench.figure("p1db_dbm", point.output_dbm)
    rfbench.figure("target_dbm", target)
    adaptive, drive, low, high, runs = found["adaptive"]
    rfbench.figure("drive_adaptive_dbm", drive)
    rfbench.figure("runs_adaptive", runs)
    rfbench.figure("pout_adaptive_low_dbm", low.total_dbm)
    rfbench.figure("pout_adaptive_high_dbm", high.total_dbm)
    rfbench.figure("imd3_dbc", adaptive.imd3_worst_dbc)
    rfbench.figure("imd3_lower_dbc", adaptive.imd3_lower_dbc)
    rfbench.figure("imd3_upper_dbc", adaptive.imd3_upper_dbc)
    rfbench.figure("asymmetry_db", adaptive.imd3_asymmetry_db)
    if compare:
        fixed, drive, low, high, runs = found["fixed"]
        rfbench.figure("drive_fixed_dbm", drive)
        rfbench.figure("runs_fixed", runs)
        rfbench.figure("pout_fixed_low_dbm", low.total_dbm)
        rfbench.figure("pout_fixed_high_dbm", high.total_dbm)
        rfbench.figure("imd3_fixed_dbc", fixed.imd3_worst_dbc)
        rfbench.figure("imd3_gain_db", fixed.imd3_worst_dbc - adaptive.imd3_worst_dbc)


if __name__ == "__main__":
    main()
