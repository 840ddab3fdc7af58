"""Peak drain-source voltages of the cascode at 12 dBm output, in adaptive and in fixed mode."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

import onetone
import rfbench

OUTPUT_DBM = 12.0
# 12 dBm lies between -3 and -0.3 dBm of drive at the three corners
SEARCH_LEVELS_DBM = [-4, -1.5, 1]
TOLERANCE = 0.1
ATTEMPTS = 4

# a run at one drive starts from the undriven state, and vcg still falls by about 1 mV in 5 ns
# after 10 ns, which raises the CS peak by 1% in a window from 9 ns; the window starts at 19 ns
RUN_TIME = 30e-9


def first_drive(levels, output_dbm, target_dbm):
    """Drive at which the parabola through the three levels reaches the target output; a straight line
    between levels 2.5 dB apart near compression missed by 0.1 dB."""
    coefficients = np.polyfit(levels, output_dbm, 2)
    coefficients[-1] -= target_dbm
    roots = [float(root.real) for root in np.roots(coefficients)
             if abs(root.imag) < 1e-9 and levels[0] <= root.real <= levels[-1]]
    if len(roots) != 1:
        raise rfbench.BenchError(f"the sweep's parabola reaches {target_dbm} dBm {len(roots)} times inside it")
    return roots[0]


def peaks_at_output(corner, code, adapt, label):
    """Find the drive for OUTPUT_DBM, then return the device peaks of a run at that drive."""
    sweep = onetone.sweep(corner, code, adapt, f"vdspeak_sweep_{label}", SEARCH_LEVELS_DBM)
    if not sweep["pout"][0] < OUTPUT_DBM < sweep["pout"][-1]:
        raise rfbench.BenchError(f"{label}: {OUTPUT_DBM} dBm is outside the sweep's output range")
    first = first_drive(SEARCH_LEVELS_DBM, sweep["pout"], OUTPUT_DBM)

    def measure(drive, attempt):
        run = onetone.sweep(corner, code, adapt, f"vdspeak_{label}_{attempt}", [drive], level_time=RUN_TIME)
        return run["pout"][0], run

    _, run = rfbench.reach_output(measure, OUTPUT_DBM, first, label, TOLERANCE, ATTEMPTS)
    return run["pout"][0], run["hv_peak"][0], run["lv_peak"][0]


def main():
    corner = rfbench.Corner()
    code, iq = rfbench.find_code(corner)

    # the two modes run side by side, which halves the job's time at the end of a CI run
    with ThreadPoolExecutor(max_workers=rfbench.workers(2)) as pool:
        adaptive = pool.submit(peaks_at_output, corner, code, 1, "adaptive")
        fixed = pool.submit(peaks_at_output, corner, code, 0, "fixed")
        adaptive, fixed = adaptive.result(), fixed.result()

    rfbench.figure("trim_code", code)
    rfbench.figure("trim_iq_ma", iq * 1e3)
    rfbench.figure("pout_adaptive_dbm", adaptive[0])
    rfbench.figure("pout_fixed_dbm", fixed[0])
    rfbench.figure("vds_hv_adaptive_v", adaptive[1])
    rfbench.figure("vds_hv_fixed_v", fixed[1])
    rfbench.figure("vds_lv_adaptive_v", adaptive[2])
    rfbench.figure("vds_lv_fixed_v", fixed[2])
    rfbench.figure("vds_hv_v", max(adaptive[1], fixed[1]))
    rfbench.figure("vds_lv_v", max(adaptive[2], fixed[2]))


if __name__ == "__main__":
    main()
