"""Fit of the Verilog-A model of pa_cell from block runs at held vcg values, its gain against the transistors
and the whole macro, and its two-tone IMD3 in both modes."""

import concurrent.futures
import csv
import math

import numpy as np

import onetone
import rfbench
import twotone
from measure import (SteppedSweep, Spectrum, mean_value, p1db, read_wrdata, two_tone_drive_dbm,
                     two_tone_search)
from measure.compression import CompressionError
from measure.modelfit import adaptive_vcg, fit_knee, fit_surface, largest_gain_error

# held vcg values; vcg low and vcg high lie between 1.78 and 2.07 V at every corner, because the shaper's
# rsil load offsets the cg threshold's drift, so one list spans both with room to spare
VCG_HELD = (1.60, 1.74, 1.88, 2.02, 2.16)

# drives at which the adaptive vcg is found, between the lowest and the highest level
KNEE_POINTS = 60

LEVELS_DBM = onetone.LEVELS_DBM

# the model's own compression point is read over the same levels and six more, because past its fitted
# range it holds its output and so compresses within them whatever the cell
OWN_LEVELS_DBM = [*LEVELS_DBM, 4, 5, 6, 7, 8, 9]
STEP = onetone.STEP

# levels of 12 ns, read over their last 5 ns (12 carrier periods) before the ramp; against the one-tone
# bench's 20 ns levels the cell's gain moved by at most 0.015 dB and the macro's by 0.035 dB, in half the
# time (note on the cost of the model's block runs)
LEVEL_TIME = 12e-9
WINDOW = 5e-9

# the macro's sweep runs up to the first of these levels that lies MACRO_MARGIN_DB past the model's own
# compression point, since the levels near compression cost the most
MACRO_LEVELS_DBM = (-16, -12, -4, -2, 0, 1, 2, 3, 4)
MACRO_MARGIN_DB = 0.5
MACRO_SAVED = ("v(src)", "v(sec)")

# the macro's sweep takes the trapezoidal rule at 20 ps: at tt_2v5_27c its gains came within 0.026 dB and
# its P1dB within 0.01 dB of Gear's method at 10 ps, in half the time, but its AM-PM read up to 0.44 degrees
# high, so the macro's phase is not compared
MACRO_OPTIONS = "method=trap reltol=1e-3"
MACRO_STEP = 20e-12

# two-tone runs of the model: Gear at 5 ps came within 0.03 dB of 2.5 ps at tt_2v5_27c
TWO_TONE_STEP = 5e-12

# each mode's two-tone figures are read between two runs whose total outputs bracket the target, 0.15 dB
# of drive either side of the quasi-static estimate, and a third run is aimed 0.05 dB past the target
# when they do not bracket it; the model's runs cost seconds, so two of them are cheaper than an aim
BRACKET_DB = 0.15
OVERSHOOT_DB = 0.05
SEARCH_RUNS = 4

# three simulations at once: the model bench runs beside the system, envelope and vdspeak jobs near the end
# of a sign-off run, where five at once had left the machine's cores shared by about 20 simulations
PARALLEL = 3
MODEL = "pa_cell_model"

# offsets added to env at the shaper's input, for its static curve
OFFSET_STOP = 0.3
OFFSET_STEP = 0.005

# the vcg driver's output resistance is read at 1 MHz: the cell's gates, the trap's plate and the wire
# (about 7 pf) are 23 kohm there, against the driver's 160 to 210 ohm
DRIVER_HZ = 1e6

# the model's ports: the cell's input is near 600 ohm, and its output resistance is set equal; the
# embedding is calibrated by an ac run of the model, so these values move no figure
PORTS = {"rin": 600.0, "rout": 600.0, "cin": 0.0, "cout": 0.0, "freq": rfbench.CARRIER}

# lag of the model's vcg behind its drive detector: the envelope bench's 3.7 ns from rfin to vcg, less the
# detector's two 0.8 ns poles; a stepped sweep does not see it
VCG_LAG = 2.1e-9

SAVED = ("v(src)", "v(sec)", "v(env)", "v(envref)")
MODEL_SAVED = ("v(src)", "v(sec)", "v(vcg)")


def bias_points(corner, values):
    """Code search with the shaper driving vcg, the shaper's static curve against an env offset, vcg in
    fixed mode, and vcs at each held vcg."""
    code, iq = rfbench.cell_code(corner, "model_search")

    # a unit ac current into vcg reads the driver's output resistance at vcg high and at vcg low, at
    # DRIVER_HZ, where the node's capacitance is still a far higher impedance
    curve_deck = rfbench.dc_harness(corner, code, 1, title="shaper static curve") + "\n".join([
        "iprobe 0 vcg dc 0 ac 1 ; the driver's output resistance",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "op", "print v(env)-v(envref)",
        f"ac lin 1 {DRIVER_HZ:g} {DRIVER_HZ:g}", "let ohm = mag(v(vcg))", "echo \"driver_high = $&ohm\"",
        "alter venvoffset dc=" + f"{OFFSET_STOP:g}", "op",
        f"ac lin 1 {DRIVER_HZ:g} {DRIVER_HZ:g}", "let ohm = mag(v(vcg))", "echo \"driver_low = $&ohm\"",
        "alter venvoffset dc=0",
        f"dc venvoffset 0 {OFFSET_STOP:g} {OFFSET_STEP:g}",
        "wrdata shaper_curve.txt v(vcg) v(vcs)",
        "alterparam ad = 0", "reset", "op", "let fixed = v(vcg)", "echo \"vcg_fixed = $&fixed\"",
        ".endc", ".end"]) + "\n"
    text = rfbench.run(corner, "shaper_curve", curve_deck)
    rest = rfbench.logged_value(text, "v(env)-v(envref)")
    fixed = rfbench.logged_value(text, "vcg_fixed")
    driver = (rfbench.logged_value(text, "driver_high"), rfbench.logged_value(text, "driver_low"))
    curve = read_wrdata(corner.folder / "shaper_curve.txt", ("v(vcg)", "v(vcs)"), scale="v-sweep")
    vcs = rfbench.held_vcs(corner, code, values, "held_vcs")
    return code, iq, rest, curve, vcs, fixed, driver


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
        lines += ["xcbyp vcg 0 cap_cmim w=52u l=52u ; 4 pf, the plate of the cell's vcg trap as the envelope sees it"]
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


def sweep_timing(levels):
    return SteppedSweep(len(levels), LEVEL_TIME, onetone.RAMP, WINDOW)


def model_sweep(corner, parameters, name, levels, vcg=None):
    """A stepped sweep of the model, vcg held or, with vcg None, set by its own envelope path."""
    timing = sweep_timing(levels)
    head = model_harness(corner.header, onetone.stepped_source(levels, timing), parameters, vcg=vcg)
    return read_levels(stepped_run(corner, name, head, MODEL_SAVED, timing), timing, np.array(levels, dtype=float),
                       ("v(vcg)",))


def macro_levels(model_input_dbm):
    """Levels of the macro's sweep up to the first that lies MACRO_MARGIN_DB past the model's compression input."""
    beyond = [level for level in MACRO_LEVELS_DBM[2:] if level >= model_input_dbm + MACRO_MARGIN_DB]
    top = beyond[0] if beyond else MACRO_LEVELS_DBM[-1]
    return [level for level in MACRO_LEVELS_DBM if level <= top]


def macro_sweep(corner, code, levels, name="macro"):
    """The whole macro in adaptive mode through a stepped sweep, as the one-tone bench drives it."""
    timing = sweep_timing(levels)
    head = rfbench.harness(corner, onetone.stepped_source(levels, timing), code=code, adapt=1,
                           title="shapacg stepped one-tone sweep", options=MACRO_OPTIONS)
    wave = transient(corner, name, head, MACRO_SAVED, timing.stop, MACRO_STEP)
    return read_levels(wave, timing, np.array(levels, dtype=float))


def macro_comparison(corner, code, parameters, model_input_dbm):
    """The macro's one-tone sweep and the model's, with its own envelope path, at the same levels, or None
    when the macro does not compress within MACRO_LEVELS_DBM."""
    attempts = [macro_levels(model_input_dbm)]
    if len(attempts[0]) < len(MACRO_LEVELS_DBM):
        # should the model compress too early for this macro, the sweep is run again over every level
        attempts.append(list(MACRO_LEVELS_DBM))
    for levels in attempts:
        macro = macro_sweep(corner, code, levels, f"macro_{len(levels)}")
        try:
            point = p1db(levels, macro["output_dbm"])
        except CompressionError as problem:
            failure = problem
            continue
        model = model_sweep(corner, parameters, "model_macro", levels)
        return np.array(levels, dtype=float), macro, model, point
    print(f"the macro does not compress within {MACRO_LEVELS_DBM[-1]:g} dBm ({failure}), so it is not compared")
    return None


def two_tone_run(runner, parameters, vcg, drive_dbm, name):
    """IMD3 figures of one two-tone run of the model at a total available input of drive_dbm, as the two-tone
    bench runs the macro."""
    per_tone = rfbench.emf_amplitude(drive_dbm - 10 * math.log10(2))
    source = "\n".join([f"vlow src mid 0 sin(0 {per_tone:.6g} {twotone.LOWER:.6g})",
                        f"vhigh mid 0 0 sin(0 {per_tone:.6g} {twotone.UPPER:.6g})"])
    head = model_harness(runner.header, source, parameters, vcg=vcg, title="pa_cell model two-tone run")
    wave = transient(runner, name, head, ("v(sec)",), twotone.SETTLE + twotone.WINDOW, TWO_TONE_STEP)
    return twotone.read_two_tone(wave)


def two_tone_at(corner, parameters, vcg, label, levels, sweep, target_dbm):
    """IMD3 of the model at a total output of target_dbm, read between two runs that bracket it."""
    first = two_tone_drive_dbm(levels, sweep["output_dbm"], target_dbm)
    result, *_, runs = two_tone_search(
        lambda drive, index: two_tone_run(corner, parameters, vcg, drive, f"twotone_{label}_{index}"),
        first, target_dbm, BRACKET_DB, OVERSHOOT_DB, SEARCH_RUNS)
    return result, runs


def main():
    corner = rfbench.Corner()
    values = list(VCG_HELD)
    levels = np.array(LEVELS_DBM, dtype=float)
    timing = sweep_timing(LEVELS_DBM)
    source = onetone.stepped_source(LEVELS_DBM, timing)

    # transistors
    code, iq, rest, curve, vcs, fixed, driver = bias_points(corner, values)
    with concurrent.futures.ThreadPoolExecutor(max_workers=rfbench.workers(PARALLEL)) as pool:
        waves = list(pool.map(
            lambda item: stepped_run(corner, f"cell_{item[0] * 1000:.0f}mv",
                                     rfbench.cell_harness(corner, source, *item), SAVED, timing),
            zip(values, vcs)))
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
                  "nknee": knee.steepness, "tvcg": VCG_LAG, "rvcg": float(np.mean(driver))}
    card = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    (corner.folder / "pa_cell_model.param").write_text(f".model cell {MODEL} {card}\n")

    # the model through the same sweep at each held vcg, and through a longer one with its own envelope
    # path and at the fixed mode's vcg
    own_levels = np.array(OWN_LEVELS_DBM, dtype=float)
    runs = [(f"model_{vcg * 1000:.0f}mv", LEVELS_DBM, vcg) for vcg in values]
    runs += [("model_adaptive", OWN_LEVELS_DBM, None), ("model_fixed", OWN_LEVELS_DBM, fixed)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=rfbench.workers(PARALLEL)) as pool:
        models = list(pool.map(lambda run: model_sweep(corner, parameters, *run), runs))
    adaptive_model = models[len(values)]
    fixed_model = models[len(values) + 1]
    adaptive_point = p1db(own_levels, adaptive_model["output_dbm"])
    fixed_compression = p1db(own_levels, fixed_model["output_dbm"])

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
                                 f"{model['phase_deg'][index]:.3f}", f"{adaptive_model['v(vcg)'][index]:.4f}"])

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
    rfbench.figure("driver_high_ohm", driver[0])
    rfbench.figure("driver_low_ohm", driver[1])
    rfbench.figure("vcg_p1db_v", float(np.interp(adaptive_point.input_dbm, own_levels, adaptive_model["v(vcg)"])))
    rfbench.figure("knee_input_dbm", 10 * math.log10((knee.knee / unit_drive / 2) ** 2 / (2 * 50) / 1e-3))

    # the macro's own sweep beside the model's two-tone runs of both modes at its own P1dB - 6 dB
    target = adaptive_point.output_dbm - twotone.BACK_OFF
    with concurrent.futures.ThreadPoolExecutor(max_workers=rfbench.workers(2)) as pool:
        macro = pool.submit(macro_comparison, corner, code, parameters, adaptive_point.input_dbm)
        adaptive_imd3 = pool.submit(two_tone_at, corner, parameters, None, "adaptive", own_levels, adaptive_model,
                                    target)
        fixed_imd3 = pool.submit(two_tone_at, corner, parameters, fixed, "fixed", own_levels, fixed_model, target)
        (adaptive_imd3, adaptive_runs), (fixed_imd3, fixed_runs) = adaptive_imd3.result(), fixed_imd3.result()
        compared = macro.result()

    rfbench.figure("imd3_target_dbm", target)
    rfbench.figure("imd3_adaptive_dbc", adaptive_imd3.imd3_worst_dbc)
    rfbench.figure("imd3_fixed_dbc", fixed_imd3.imd3_worst_dbc)
    rfbench.figure("imd3_gain_db", fixed_imd3.imd3_worst_dbc - adaptive_imd3.imd3_worst_dbc)
    rfbench.figure("imd3_asymmetry_db", adaptive_imd3.imd3_asymmetry_db)
    rfbench.figure("imd3_runs", adaptive_runs + fixed_runs)

    if compared is not None:
        macro_levels_dbm, macro, macro_model, macro_point = compared
        error, level = largest_gain_error(macro_levels_dbm, macro["gain_db"], macro_model["gain_db"],
                                          macro_point.input_dbm)
        rfbench.figure("p1db_macro_dbm", macro_point.output_dbm)
        rfbench.figure("gain_error_macro_db", error)
        rfbench.figure("gain_error_macro_input_dbm", level)
        rfbench.figure("macro_levels", len(macro_levels_dbm))


if __name__ == "__main__":
    main()
