"""Fit of the Verilog-A model of pa_cell from block runs at held vcg values, and its gain against the transistors."""

import concurrent.futures
import csv
import math

import numpy as np

import onetone
import rfbench
from measure import SteppedSweep, Spectrum, mean_value, p1db, read_wrdata
from measure.compression import CompressionError
from measure.modelfit import adaptive_vcg, fit_knee, fit_surface, largest_gain_error

# held vcg values; vcg low and vcg high lie between 1.8 and 2.05 V at every corner, because the shaper's
# rsil load offsets the cg threshold's drift, so one list spans both with room to spare
VCG_HELD = (1.60, 1.74, 1.88, 2.02, 2.16)

# drives at which the adaptive vcg is found, between the lowest and the highest level
KNEE_POINTS = 60

LEVELS_DBM = onetone.LEVELS_DBM

# the model's own compression point is read over the same levels and six more, because past its fitted
# range it holds its output and so compresses within them whatever the cell
OWN_LEVELS_DBM = [*LEVELS_DBM, 4, 5, 6, 7, 8, 9]
STEP = onetone.STEP
PARALLEL = 5
MODEL = "pa_cell_model"

# the vcs diode is one tenth of the cell at 1.2 ma, about 50 ohm
VCS_OHM = 50.0

# offsets added to env at the shaper's input, for its static curve
OFFSET_STOP = 0.3
OFFSET_STEP = 0.005

# the model's ports: the cell's input is near 600 ohm, and its output resistance is set equal; the
# embedding is calibrated by an ac run of the model, so these values move no figure
PORTS = {"rin": 600.0, "rout": 600.0, "cin": 0.0, "cout": 0.0, "freq": rfbench.CARRIER}

# lag of the model's vcg behind its drive detector: the envelope bench's 3.7 ns from rfin to vcg, less the
# detector's two 0.8 ns poles; a stepped sweep does not see it
VCG_LAG = 2.1e-9

SAVED = ("v(src)", "v(sec)", "v(env)", "v(envref)")
MODEL_SAVED = ("v(src)", "v(sec)", "v(vcg)")


def dc_harness(corner, code, half, held=None, title="pa_cell with its bias, dc"):
    """The cell, detector, shaper and bias at DC. With held=None the shaper drives vcg as in the macro,
    through envoffset in series with its env input; otherwise vcg is held at vcgset behind the shaper's
    output resistance and the shaper drives a copy of the vcg node's load."""
    shaper_out = "vcg" if held is None else "vcgsh"
    lines = [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {rfbench.ROOT}/benches/baluns.spice",
        *rfbench.supplies_and_logic(code, half, 1, "0", "0", f"vcgset={held or 0:.6g}"),
        "ritrim itrim 0 100k ; the pin left open, as in the field",
        rfbench.board_ports("vsrc src 0 0"),
        "",
        "xpa rfin_p rfin_n rfout_p rfout_n gate_p gate_n vcs vcg 0 0 0 pa_cell",
        "xenv gate_p gate_n env envref vdd 0 env_det",
        "venvoffset envsh env 0",
        f"xshape envsh envref {shaper_out} ibsh itail vdd 0 cg_shaper",
        "xbias vcs vcg sense_rep itrim ibsh itail trim_en adapt_en half code4 code3 code2 code1 code0 vdd dvdd 0 cs_bias",
        "cwvcs vcs 0 60f ; estimated wire, as in the macro",
        "cwvcg vcg 0 80f ; estimated wire, as in the macro",
    ]
    if held is not None:
        lines += ["vvcg vcg_s 0 {vcgset}", f"rvcg vcg_s vcg {rfbench.SHAPER_OHM:g} ; the shaper's output resistance",
                  "xcsh vcgsh 0 cap_cmim w=52u l=52u ; 4 pf, as the cell's vcg bypass",
                  "xcgates vcgsh 0 cap_cmim w=30u l=30u ; 1.4 pf, about the two cg gates"]
    return "\n".join(lines) + "\n"


def bias_points(corner, values):
    """Code search with the shaper driving vcg, the shaper's static curve against an env offset, vcg in
    fixed mode, and vcs at each held vcg."""
    code, iq = rfbench.find_code(corner, head=dc_harness(corner, 0, 0, title="pa_cell code search"),
                                 name="model_search")

    curve_deck = dc_harness(corner, code, 1, title="shaper static curve") + "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames",
        "op", "print v(env)-v(envref)",
        f"dc venvoffset 0 {OFFSET_STOP:g} {OFFSET_STEP:g}",
        "wrdata shaper_curve.txt v(vcg) v(vcs)",
        "alterparam ad = 0", "reset", "op", "let fixed = v(vcg)", "echo \"vcg_fixed = $&fixed\"",
        ".endc", ".end"]) + "\n"
    text = rfbench.run(corner, "shaper_curve", curve_deck)
    rest = rfbench.logged_value(text, "v(env)-v(envref)")
    fixed = rfbench.logged_value(text, "vcg_fixed")
    curve = read_wrdata(corner.folder / "shaper_curve.txt", ("v(vcg)", "v(vcs)"), scale="v-sweep")

    control = [".control"]
    for index, vcg in enumerate(values):
        control += [f"alterparam vcgset = {vcg:.6g}", "reset", "op", f"let vcs{index} = v(vcs)",
                    f"echo \"vcs_{index} = $&vcs{index}\""]
    text = rfbench.run(corner, "held_vcs", dc_harness(corner, code, 1, held=values[0], title="vcs at held vcg")
                       + "\n".join([*control, ".endc", ".end"]) + "\n")
    vcs = [rfbench.logged_value(text, f"vcs_{index}") for index in range(len(values))]
    return code, iq, rest, curve, vcs, fixed


def cell_harness(corner, source, vcg, vcs, title="pa_cell block run at a held vcg"):
    """pa_cell with its detector on the board, vcs and vcg held behind the output resistances of their drivers."""
    lines = [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {rfbench.ROOT}/benches/baluns.spice",
        f".option {rfbench.RF_OPTIONS}",
        "vdd vdd 0 {vdd}",
        "vddrf vddrf 0 {vdd}",
        f"vvcg vcg_s 0 {vcg:.6g}",
        f"rvcg vcg_s vcg {rfbench.SHAPER_OHM:g} ; the shaper's output resistance",
        f"vvcs vcs_s 0 {vcs:.6g}",
        f"rvcs vcs_s vcs {VCS_OHM:g} ; the vcs diode's output resistance",
        rfbench.board_ports(source),
        "xpa rfin_p rfin_n rfout_p rfout_n gate_p gate_n vcs vcg 0 0 0 pa_cell",
        "xenv gate_p gate_n env envref vdd 0 env_det",
        "cenv env 0 20f ; the shaper's input pair and its wire, as the detector's load",
        "cref envref 0 20f ; the same on the reference side",
        "cwvcs vcs 0 60f ; estimated wire, as in the macro",
        "cwvcg vcg 0 80f ; estimated wire, as in the macro",
        "cwgp gate_p 0 15f ; estimated wire, as in the macro",
        "cwgn gate_n 0 15f ; estimated wire, as in the macro",
    ]
    return "\n".join(lines) + "\n"


def model_harness(header, source, parameters, vcg=None, title="pa_cell model"):
    """The model on the board with the corner's header; vcg held as in the block runs, or driven by the
    model's own envelope path into the vcg node's bypass when vcg is None."""
    card = " ".join(f"{key}={value:.9g}" for key, value in parameters.items() if key != "adapt")
    lines = [
        title,
        f".include {header}",
        f".include {rfbench.ROOT}/benches/baluns.spice",
        f".option {rfbench.RF_OPTIONS}",
        "vddrf vddrf 0 {vdd}",
        f".model cell {MODEL} {card} adapt={0 if vcg is not None else 1}",
        rfbench.board_ports(source),
        "npa rfin_p rfin_n rfout_p rfout_n vcg 0 cell",
    ]
    if vcg is None:
        lines += ["xcbyp vcg 0 cap_cmim w=52u l=52u ; 4 pf, the cell's vcg bypass"]
    else:
        lines += [f"vvcg vcg_s 0 {vcg:.6g}", f"rvcg vcg_s vcg {rfbench.SHAPER_OHM:g} ; the shaper's output resistance"]
    return "\n".join(lines) + "\n"


def transient(runner, name, head, saved, stop, step):
    """One transient in runner.folder, its saved vectors read back."""
    deck = head + "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved)}",
        f"tran {step:.3g} {stop:.4g} 0 {step:.3g}",
        f"wrdata {name}.txt {' '.join(saved)}", ".endc", ".end"]) + "\n"
    rfbench.run(runner, name, deck)
    return read_wrdata(runner.folder / f"{name}.txt", saved)


def stepped_run(runner, name, head, saved, timing):
    return transient(runner, name, head, saved, timing.stop, STEP)


def read_levels(wave, timing, levels, means=()):
    """Gain, phase and the mean of each named vector at every level of a stepped sweep."""
    time = wave["time"]
    result = {key: [] for key in ("output_dbm", "gain_db", "phase_deg", *means)}
    for (start, window), level in zip(timing.windows(), levels):
        output = Spectrum(time, wave["v(sec)"], start, window)
        source = Spectrum(time, wave["v(src)"], start, window)
        pout = output.power_dbm(rfbench.CARRIER, load=50.0)
        result["output_dbm"].append(pout)
        result["gain_db"].append(pout - level)
        phasor = output.phasor(rfbench.CARRIER) / source.phasor(rfbench.CARRIER)
        result["phase_deg"].append(math.degrees(np.angle(phasor)))
        for key in means:
            result[key].append(mean_value(time, wave[key], start, window))
    result = {key: np.array(value) for key, value in result.items()}
    result["phase_deg"] = np.degrees(np.unwrap(np.radians(result["phase_deg"])))
    return result


def calibrate(corner):
    """Gain from the available source power to the load with the model's transconductance at 1 ms and
    no compression, and the amplitude at the model's input per volt of source emf."""
    deck = model_harness(corner.header, "vsrc src 0 dc 0 ac 1", {**PORTS, "gm": 1e-3}, vcg=0.0,
                         title="pa_cell model, ac calibration") + "\n".join([
        ".control", "ac lin 1 2.4e9 2.4e9",
        "let emfgain = 2*mag(v(sec))", "let drive = mag(v(rfin_p)-v(rfin_n))",
        "echo \"unit_gain = $&emfgain\"", "echo \"unit_drive = $&drive\"", ".endc", ".end"]) + "\n"
    text = rfbench.run(corner, "model_ac", deck)
    return 20 * math.log10(rfbench.logged_value(text, "unit_gain")), rfbench.logged_value(text, "unit_drive")


def compression_input(levels, output_dbm):
    """Input level of the 1 dB compression point, or +inf when the sweep does not reach it."""
    try:
        return p1db(levels, output_dbm).input_dbm
    except CompressionError:
        return math.inf


def main():
    corner = rfbench.Corner()
    values = list(VCG_HELD)
    levels = np.array(LEVELS_DBM, dtype=float)
    timing = SteppedSweep(len(LEVELS_DBM), onetone.LEVEL_TIME, onetone.RAMP, onetone.WINDOW)
    source = onetone.stepped_source(LEVELS_DBM, timing)

    # transistors
    code, iq, rest, curve, vcs, fixed = bias_points(corner, values)
    with concurrent.futures.ThreadPoolExecutor(max_workers=rfbench.workers(PARALLEL)) as pool:
        waves = list(pool.map(
            lambda item: stepped_run(corner, f"cell_{item[0] * 1000:.0f}mv", cell_harness(corner, source, *item),
                                     SAVED, timing), zip(values, vcs)))
    cells = [read_levels(wave, timing, levels, ("v(env)", "v(envref)")) for wave in waves]

    # gain and phase surfaces
    unit_gain_db, unit_drive = calibrate(corner)
    amplitude = unit_drive * np.array([rfbench.emf_amplitude(level) for level in levels])
    amax = float(amplitude[-1])
    vref = float(np.mean(values))
    s = np.tile((amplitude / amax) ** 2, len(values))
    u = np.repeat(np.array(values) - vref, len(levels))
    gain = fit_surface(s, u, np.concatenate([cell["gain_db"] for cell in cells]) - unit_gain_db)
    phase_data = np.concatenate([cell["phase_deg"] for cell in cells])
    phase = fit_surface(s, u, phase_data - phase_data[0])

    # envelope path: the vcg at which the shaper's static curve meets the detector's output
    shaper = curve["v-sweep"], curve["v(vcg)"]
    high, low = float(shaper[1][0]), float(shaper[1][-1])
    if not values[0] < min(low, fixed) < high < values[-1]:
        raise rfbench.BenchError(f"vcg low {low:.3f} V, fixed {fixed:.3f} V and high {high:.3f} V are not inside "
                                 "the held values")
    detector = np.array([cell["v(env)"] - cell["v(envref)"] - rest for cell in cells])
    drives = np.geomspace(amplitude[0], amplitude[-1], KNEE_POINTS)
    adaptive = adaptive_vcg(drives, amplitude, values, detector, lambda offset: np.interp(offset, *shaper))
    knee = fit_knee(drives, adaptive, high, low)

    parameters = {**PORTS, "gm": 1e-3, "amax": amax, "vref": vref, **gain.parameters("g"),
                  **phase.parameters("p", skip_constant=True), "vhigh": high, "vlow": low, "aknee": knee.knee,
                  "nknee": knee.steepness, "tvcg": VCG_LAG, "rvcg": rfbench.SHAPER_OHM}
    card = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    (corner.folder / "pa_cell_model.param").write_text(f".model cell {MODEL} {card}\n")

    # the model through the same sweep at each held vcg, and through a longer one with its own envelope
    # path and at the fixed mode's vcg
    own_levels = np.array(OWN_LEVELS_DBM, dtype=float)
    own_timing = SteppedSweep(len(own_levels), onetone.LEVEL_TIME, onetone.RAMP, onetone.WINDOW)
    own_source = onetone.stepped_source(OWN_LEVELS_DBM, own_timing)
    runs = [(f"model_{vcg * 1000:.0f}mv", source, vcg, timing, levels) for vcg in values]
    runs += [("model_adaptive", own_source, None, own_timing, own_levels),
             ("model_fixed", own_source, fixed, own_timing, own_levels)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=rfbench.workers(PARALLEL)) as pool:
        def model_sweep(run):
            name, drive, vcg, run_timing, run_levels = run
            head = model_harness(corner.header, drive, parameters, vcg=vcg)
            return read_levels(stepped_run(corner, name, head, MODEL_SAVED, run_timing), run_timing, run_levels,
                               ("v(vcg)",))

        models = list(pool.map(model_sweep, runs))

    # agreement up to the transistors' compression point at each held vcg
    worst = (-1.0, 0.0, 0.0)
    for vcg, cell, model in zip(values, cells, models):
        limit = compression_input(levels, cell["output_dbm"])
        error, level = largest_gain_error(levels, cell["gain_db"], model["gain_db"], limit)
        if error > worst[0]:
            worst = (error, level, vcg)
    phase_error = max(float(np.max(np.abs((model["phase_deg"] - model["phase_deg"][0]) -
                                          (cell["phase_deg"] - cell["phase_deg"][0]))))
                      for cell, model in zip(cells, models))

    with open(corner.folder / "model.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["vcg_v", "input_dbm", "transistor_gain_db", "model_gain_db", "transistor_phase_deg",
                         "model_phase_deg", "model_adaptive_vcg_v"])
        for vcg, cell, model in zip(values, cells, models):
            for index, level in enumerate(levels):
                writer.writerow([f"{vcg:.4f}", f"{level:g}", f"{cell['gain_db'][index]:.4f}",
                                 f"{model['gain_db'][index]:.4f}", f"{cell['phase_deg'][index]:.3f}",
                                 f"{model['phase_deg'][index]:.3f}", f"{models[len(values)]['v(vcg)'][index]:.4f}"])

    adaptive_model = models[len(values)]
    fixed_model = models[len(values) + 1]
    adaptive_point = p1db(own_levels, adaptive_model["output_dbm"])
    fixed_compression = p1db(own_levels, fixed_model["output_dbm"])

    rfbench.figure("trim_code", code)
    rfbench.figure("trim_iq_ma", iq * 1e3)
    rfbench.figure("gain_error_db", worst[0])
    rfbench.figure("gain_error_input_dbm", worst[1])
    rfbench.figure("gain_error_vcg_v", worst[2])
    rfbench.figure("phase_error_deg", phase_error)
    rfbench.figure("p1db_dbm", adaptive_point.output_dbm)
    rfbench.figure("gain_db", adaptive_point.small_signal_gain_db)
    rfbench.figure("p1db_fixed_dbm", fixed_compression.output_dbm)
    rfbench.figure("vcg_high_v", high)
    rfbench.figure("vcg_low_v", low)
    rfbench.figure("vcg_fixed_v", fixed)
    rfbench.figure("vcg_p1db_v", float(np.interp(adaptive_point.input_dbm, own_levels, adaptive_model["v(vcg)"])))
    rfbench.figure("knee_input_dbm", 10 * math.log10((knee.knee / unit_drive / 2) ** 2 / (2 * 50) / 1e-3))


if __name__ == "__main__":
    main()
