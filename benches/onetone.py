"""Stepped single-tone sweep of the whole macro: P1dB, PAE and gain, read at the 50 ohm load."""

import csv

import numpy as np

import rfbench
from measure import SteppedSweep, Spectrum, at_compression, mean_value, p1db, pae_percent, read_wrdata

# the two lowest levels set the small-signal gain; 1 dB steps from -3 dBm take in the compression point at
# every corner (input -0.57 dBm at ss_2v3_m40c to 2.31 dBm at ff_2v7_105c), and the deepest level, the
# costliest to simulate, is the first above it
LEVELS_DBM = [-16, -12, -5, -3, -2, -1, 0, 1, 2, 3]
LEVEL_TIME = 15e-9
WINDOW = 5e-9
RAMP = 1e-9
STEP = 10e-12


def stepped_source(levels, timing, frequency=rfbench.CARRIER):
    if len(levels) == 1:
        return f"vsrc src 0 dc 0 sin(0 {rfbench.emf_amplitude(levels[0]):.6g} {frequency:.6g})"
    corners = timing.envelope([rfbench.emf_amplitude(level) for level in levels])
    points = ", ".join(f"{time:.6g}, {amplitude:.6g}" for time, amplitude in corners)
    return f"bsrc src 0 v = pwl(time, {points}) * sin(6.283185307*{frequency:.6g}*time)"


READ = ("v(sec) i(vdd) i(vddrf) i(vdvdd) v(rfout_p) v(rfout_n) v(xdut.xpa.mid_p) v(xdut.xpa.mid_n) v(xdut.vcg) "
        "v(xdut.gate_p)").split()


def sweep(corner, code, adapt, name, levels=LEVELS_DBM, level_time=LEVEL_TIME, window=WINDOW, probes=()):
    """Run the stepped sweep and return per-level output power, DC power and node statistics.

    probes are more vectors to write; with them the result also holds the waveforms ("wave") and each
    level's window ("windows").
    """
    timing = SteppedSweep(len(levels), level_time, RAMP, window)
    deck = rfbench.harness(corner, stepped_source(levels, timing), code=code, adapt=adapt,
                           title="shapacg stepped one-tone sweep", options=rfbench.RF_OPTIONS)
    vectors = " ".join(READ + [probe for probe in dict.fromkeys(probes) if probe not in READ])
    deck += "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran {STEP:.3g} {timing.stop:.4g} 0 {STEP:.3g}",
        f"wrdata {name}.txt {vectors}",
        ".endc", ".end"]) + "\n"
    rfbench.run(corner, name, deck)
    wave = read_wrdata(corner.folder / f"{name}.txt")
    result = read_levels(wave, timing, corner.vdd, corner.dvdd)
    if probes:
        result["wave"], result["windows"] = wave, list(timing.windows())
    return result


def sweep_in_halves(pool, corner, code, adapt, name, levels, split):
    """A stepped sweep run as two halves side by side; returns a call that gives what sweep gives.

    The second half starts with the last level of the first as a settling level and drops its reading, so
    the levels after it follow the same step as in one run (a level settles within its 9 ns, see the note
    on the drift of the top level).
    """
    first = pool.submit(sweep, corner, code, adapt, f"{name}_a", levels[:split])
    second = pool.submit(sweep, corner, code, adapt, f"{name}_b", levels[split - 1:])
    return lambda: {key: np.concatenate([value, second.result()[key][1:]])
                    for key, value in first.result().items()}


def read_levels(wave, timing, vdd, dvdd):
    """Output power, DC power and node statistics of every level of a sweep's waveforms."""
    time = wave["time"]
    result = {key: [] for key in ("pout", "pdc", "drain", "cs_min", "vcg", "hv_peak", "lv_peak", "gate_swing")}
    for start, window in timing.windows():
        inside = (time >= start) & (time <= start + window)
        spectrum = Spectrum(time, wave["v(sec)"], start, window)
        result["pout"].append(spectrum.power_dbm(rfbench.CARRIER, load=50.0))
        supply = -(mean_value(time, wave["i(vdd)"], start, window) + mean_value(time, wave["i(vddrf)"], start, window))
        result["pdc"].append(vdd * supply - dvdd * mean_value(time, wave["i(vdvdd)"], start, window))
        result["drain"].append(mean_value(time, wave["v(rfout_p)"], start, window))
        mids = np.concatenate([wave["v(xdut.xpa.mid_p)"][inside], wave["v(xdut.xpa.mid_n)"][inside]])
        result["cs_min"].append(float(mids.min()))
        result["vcg"].append(mean_value(time, wave["v(xdut.vcg)"], start, window))
        hv = np.maximum(wave["v(rfout_p)"][inside] - wave["v(xdut.xpa.mid_p)"][inside],
                        wave["v(rfout_n)"][inside] - wave["v(xdut.xpa.mid_n)"][inside])
        result["hv_peak"].append(float(hv.max()))
        result["lv_peak"].append(float(mids.max()))
        gate = wave["v(xdut.gate_p)"][inside]
        result["gate_swing"].append(float(gate.max() - gate.min()) / 2)
    return {key: np.array(value) for key, value in result.items()}


def main():
    corner = rfbench.Corner()
    code, iq = rfbench.find_code(corner)
    levels = np.array(LEVELS_DBM, dtype=float)
    result = sweep(corner, code, 1, "onetone")
    point = p1db(levels, result["pout"])
    pae = pae_percent(result["pout"], levels, result["pdc"])

    # per-level record for the datasheet's curves
    with open(corner.folder / "onetone.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["input_dbm", "output_dbm", "gain_db", "pae_pct", "vcg_v"])
        for index, level in enumerate(levels):
            writer.writerow([f"{level:g}", f"{result['pout'][index]:.4f}", f"{result['pout'][index] - level:.4f}",
                             f"{pae[index]:.3f}", f"{result['vcg'][index]:.4f}"])

    rfbench.figure("trim_code", code)
    rfbench.figure("trim_iq_ma", iq * 1e3)
    rfbench.figure("p1db_dbm", point.output_dbm)
    rfbench.figure("p1db_input_dbm", point.input_dbm)
    rfbench.figure("gain_db", point.small_signal_gain_db)
    rfbench.figure("pae_pct", at_compression(pae, point))
    rfbench.figure("drain_dc_v", at_compression(result["drain"], point))
    rfbench.figure("cs_drain_min_v", at_compression(result["cs_min"], point))
    rfbench.figure("vcg_p1db_v", at_compression(result["vcg"], point))
    rfbench.figure("vcg_small_v", result["vcg"][0])


if __name__ == "__main__":
    main()
