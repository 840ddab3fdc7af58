"""Peak drain-source voltages at 12 dBm output, in adaptive and in fixed mode: of the cascode, and of every
sg13_lv and sg13_hv device of the macro."""

import csv
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import devices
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


def device_peaks(run, mos):
    """Peak of abs(vds) of every device over the run's window, as (peak, path, model, drain, source)."""
    wave = run["wave"]
    start, window = run["windows"][-1]
    inside = (wave["time"] >= start) & (wave["time"] <= start + window)

    def node(name):
        return 0.0 if name == "0" else wave[f"v({name})"][inside]

    return [(float(np.max(np.abs(node(drain) - node(source)))), path, model, drain, source)
            for path, model, drain, source in mos]


def worst(peaks, kind):
    """The device of one kind (lv or hv) with the largest peak."""
    return max(peak for peak in peaks if f"_{kind}_" in peak[2])


def peaks_at_output(corner, code, adapt, label, mos):
    """Find the drive for OUTPUT_DBM, then return the cascode's peaks and every device's of a run at that
    drive."""
    sweep = onetone.sweep(corner, code, adapt, f"vdspeak_sweep_{label}", SEARCH_LEVELS_DBM)
    if not sweep["pout"][0] < OUTPUT_DBM < sweep["pout"][-1]:
        raise rfbench.BenchError(f"{label}: {OUTPUT_DBM} dBm is outside the sweep's output range")
    first = first_drive(SEARCH_LEVELS_DBM, sweep["pout"], OUTPUT_DBM)

    def measure(drive, attempt):
        run = onetone.sweep(corner, code, adapt, f"vdspeak_{label}_{attempt}", [drive], level_time=RUN_TIME,
                            probes=probes)
        return run["pout"][0], run

    probes = sorted({f"v({net})" for _, _, drain, source in mos for net in (drain, source) if net != "0"})
    _, run = rfbench.reach_output(measure, OUTPUT_DBM, first, label, TOLERANCE, ATTEMPTS)
    return run["pout"][0], run["hv_peak"][0], run["lv_peak"][0], device_peaks(run, mos)


def main():
    corner = rfbench.Corner()
    code, iq = rfbench.find_code(corner)
    mos = devices.macro_devices(corner)

    # the two modes run side by side, which halves the job's time at the end of a CI run
    with ThreadPoolExecutor(max_workers=rfbench.workers(2)) as pool:
        adaptive = pool.submit(peaks_at_output, corner, code, 1, "adaptive", mos)
        fixed = pool.submit(peaks_at_output, corner, code, 0, "fixed", mos)
        adaptive, fixed = adaptive.result(), fixed.result()

    # every device's peak in both modes, largest first, for the record
    with open(corner.folder / "vdspeak_devices.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["device", "model", "drain", "source", "adaptive_v", "fixed_v"])
        rows = sorted(zip(adaptive[3], fixed[3]), key=lambda pair: -max(pair[0][0], pair[1][0]))
        for (peak_a, path, model, drain, source), (peak_f, *_) in rows:
            writer.writerow([path, model, drain, source, f"{peak_a:.4f}", f"{peak_f:.4f}"])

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
    for kind in ("lv", "hv"):
        peaks = {"adaptive": worst(adaptive[3], kind), "fixed": worst(fixed[3], kind)}
        for mode, (peak, path, _, drain, source) in peaks.items():
            print(f"worst sg13_{kind} device, {mode} mode: {path} (drain {drain}, source {source}), {peak:.4f} V")
        rfbench.figure(f"vds_{kind}_all_v", max(peak[0] for peak in peaks.values()))


if __name__ == "__main__":
    main()
