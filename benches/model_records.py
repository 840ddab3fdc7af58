"""Long records of the fitted model: IMD3 against total output in both modes, and AM-AM and AM-PM against vcg."""

import concurrent.futures
import csv
import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

import onetone
import rfbench
from measure import MeasureError, SteppedSweep, Spectrum, p1db, read_wrdata, two_tone, two_tone_at_total
from twotone import BACK_OFF, LOWER, SETTLE, UPPER, WINDOW

OUT = rfbench.ROOT / "build" / "records"
SUMMARY = rfbench.ROOT / "doc" / "generated" / "model-records.rst"

# total output from P1dB - 20 dB to P1dB, in steps of 1 dB of drive with two more above
SPAN_DB = 20.0
EXTRA_DB = 2.0
STEP = 5e-12
OPTIONS = "method=gear reltol=1e-3"

AMAM_VCG = (1.60, 1.70, 1.80, 1.90, 2.00, 2.10)
AMAM_LEVELS = list(range(-20, 7))
PARALLEL = 4


class RecordError(RuntimeError):
    """A model run or its bench record cannot be read."""


class ModelRun:
    """What one model bench run left: the fitted card, the corner's header and its figures."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder).resolve()
        self.corner = self.folder.name
        card = (self.folder / "pa_cell_model.param").read_text().split()
        if card[:3] != [".model", "cell", "pa_cell_model"]:
            raise RecordError(f"{self.folder}: pa_cell_model.param is not a model card")
        self.parameters = dict(item.split("=", 1) for item in card[3:])
        self.header = self.folder / "header.spice"
        log = (self.folder / "command.log").read_text()
        self.figures = {}
        for name in ("p1db_dbm", "gain_db", "p1db_fixed_dbm", "vcg_fixed_v"):
            match = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
            if not match:
                raise RecordError(f"{self.folder}: no {name} in the command log")
            self.figures[name] = float(match[-1])
        self.work = OUT / self.corner
        self.work.mkdir(parents=True, exist_ok=True)
        init = self.folder.parent.parent.parent / "spice" / ".spiceinit"
        if not init.exists():
            raise RecordError(f"{init} is missing: the model run's start-up file loads the model")
        shutil.copy(init, self.work / ".spiceinit")

    def deck(self, source, vcg, title):
        """The model on the board; vcg held behind the shaper's output resistance, or by the model (None)."""
        card = " ".join(f"{key}={value}" for key, value in self.parameters.items() if key != "adapt")
        lines = [title, f".include {self.header}", f".include {rfbench.ROOT}/benches/baluns.spice",
                 f".option {OPTIONS}", "vddrf vddrf 0 {vdd}",
                 f".model cell pa_cell_model {card} adapt={1 if vcg is None else 0}",
                 rfbench.board_ports(source), "npa rfin_p rfin_n rfout_p rfout_n vcg 0 cell"]
        if vcg is None:
            lines += ["xcbyp vcg 0 cap_cmim w=52u l=52u ; 4 pf, the cell's vcg bypass"]
        else:
            lines += [f"vvcg vcg_s 0 {vcg:.6g}", f"rvcg vcg_s vcg {rfbench.SHAPER_OHM:g}"]
        return "\n".join(lines) + "\n"

    def run(self, name, deck, saved, stop, step):
        path = self.work / f"{name}.sp"
        path.write_text(deck + "\n".join([
            ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved)}",
            f"tran {step:.3g} {stop:.4g} 0 {step:.3g}", f"wrdata {name}.txt {' '.join(saved)}",
            ".endc", ".end"]) + "\n")
        with open(self.work / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.work, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise RecordError(f"ngspice exited with {result.returncode} on {path}")
        return read_wrdata(self.work / f"{name}.txt", saved)


def two_tone_record(model, mode, drive_dbm):
    per_tone = rfbench.emf_amplitude(drive_dbm - 10 * math.log10(2))
    source = "\n".join([f"vlow src mid 0 sin(0 {per_tone:.6g} {LOWER:.6g})",
                        f"vhigh mid 0 0 sin(0 {per_tone:.6g} {UPPER:.6g})"])
    vcg = None if mode == "adaptive" else model.figures["vcg_fixed_v"]
    name = f"twotone_{mode}_{drive_dbm:+.1f}".replace("+", "p").replace("-", "m").replace(".", "_")
    wave = model.run(name, model.deck(source, vcg, "pa_cell model two-tone run"), ("v(sec)",), SETTLE + WINDOW, STEP)
    return two_tone(Spectrum(wave["time"], wave["v(sec)"], SETTLE, WINDOW), LOWER, UPPER, load=50.0)


def amam_record(model, vcg):
    levels = np.array(AMAM_LEVELS, dtype=float)
    timing = SteppedSweep(len(levels), onetone.LEVEL_TIME, onetone.RAMP, onetone.WINDOW)
    name = "amam_adaptive" if vcg is None else f"amam_{vcg * 1000:.0f}mv"
    wave = model.run(name, model.deck(onetone.stepped_source(AMAM_LEVELS, timing), vcg, "pa_cell model sweep"),
                     ("v(src)", "v(sec)", "v(vcg)"), timing.stop, onetone.STEP)
    rows = []
    for (start, window), level in zip(timing.windows(), levels):
        output = Spectrum(wave["time"], wave["v(sec)"], start, window)
        source = Spectrum(wave["time"], wave["v(src)"], start, window)
        phasor = output.phasor(rfbench.CARRIER) / source.phasor(rfbench.CARRIER)
        inside = (wave["time"] >= start) & (wave["time"] <= start + window)
        rows.append((level, output.power_dbm(rfbench.CARRIER, load=50.0), math.degrees(np.angle(phasor)),
                     float(np.mean(wave["v(vcg)"][inside]))))
    phase = np.degrees(np.unwrap(np.radians([row[2] for row in rows])))
    return [(level, pout, pout - level, value - phase[0], mean_vcg)
            for (level, pout, _, mean_vcg), value in zip(rows, phase)]


def main(folders):
    if not folders:
        raise RecordError("no model bench runs given")
    models = [ModelRun(folder) for folder in folders]
    imd3_rows, amam_rows, summary = [], [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for model in models:
            top = model.figures["p1db_dbm"] - model.figures["gain_db"] + EXTRA_DB
            drives = np.arange(top - SPAN_DB - EXTRA_DB - 1, top + 0.01, 1.0)
            for mode in ("adaptive", "fixed"):
                results = list(pool.map(lambda drive: two_tone_record(model, mode, drive), drives))
                for drive, result in zip(drives, results):
                    imd3_rows.append([model.corner, mode, f"{drive:.2f}", f"{result.total_dbm:.3f}",
                                      f"{result.imd3_lower_dbc:.3f}", f"{result.imd3_upper_dbc:.3f}",
                                      f"{result.imd3_worst_dbc:.3f}"])
                target = model.figures["p1db_dbm"] - BACK_OFF
                at_target, *_ = two_tone_at_total(results, target)
                summary.append((model.corner, mode, target, at_target.imd3_worst_dbc, at_target.imd3_asymmetry_db))
            sweeps = list(pool.map(lambda vcg: (vcg, amam_record(model, vcg)), [*AMAM_VCG, None]))
            for vcg, rows in sweeps:
                label = "adaptive" if vcg is None else f"{vcg:.2f}"
                for level, pout, gain, phase, mean_vcg in rows:
                    amam_rows.append([model.corner, label, f"{level:g}", f"{pout:.3f}", f"{gain:.3f}",
                                      f"{phase:.3f}", f"{mean_vcg:.4f}"])
            points = {}
            for vcg, rows in sweeps:
                try:
                    points[vcg] = p1db([row[0] for row in rows], [row[1] for row in rows])
                except MeasureError:
                    points[vcg] = None
            model.points = points

    with open(OUT / "model_imd3.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["corner", "mode", "total_input_dbm", "total_output_dbm", "imd3_lower_dbc",
                         "imd3_upper_dbc", "imd3_worst_dbc"])
        writer.writerows(imd3_rows)
    with open(OUT / "model_amam.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["corner", "vcg_v", "input_dbm", "output_dbm", "gain_db", "am_pm_deg", "mean_vcg_v"])
        writer.writerows(amam_rows)
    write_summary(models, summary)


def revision():
    """The commit the records were made from, marked when the working tree differed from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=rfbench.ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        raise RecordError("the records need the commit they were made from, and git gave none")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=rfbench.ROOT,
                             capture_output=True, text=True).stdout.strip()
    return commit.stdout.strip() + (" with uncommitted changes" if changed else "")


def write_summary(models, summary):
    lines = [
        ".. generated by benches/model_records.py (make model-records); do not edit",
        "",
        "Model records",
        "=============",
        "",
        f"Made by ``make model-records`` at commit {revision()}, from the model fitted at each corner by the",
        "model bench (its runs in build/signoff/records-model-CORNER). Every figure here is the model's, not",
        "the transistors'.",
        "",
        "IMD3 at the specification's test point",
        "--------------------------------------",
        "",
        "Two-tone runs of the model at 2.395 and 2.405 GHz, read at a total output 6 dB under the model's own",
        "P1dB in adaptive mode, between the two runs that bracket it. The fixed mode holds vcg at its value in",
        "the macro's fixed mode at that corner.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - mode",
        "     - total output (dBm)",
        "     - IMD3 (dBc)",
        "     - sideband asymmetry (dB)",
    ]
    for corner, mode, target, worst, asymmetry in summary:
        lines += [f"   * - {corner}", f"     - {mode}", f"     - {target:.2f}", f"     - {worst:.2f}",
                  f"     - {asymmetry:.2f}"]
    lines += ["", "Compression against vcg", "-----------------------", "",
              "Stepped one-tone sweeps of the model from -20 to +6 dBm, vcg held at each value or set by the",
              "model's envelope path (adaptive).", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - vcg (V)", "     - small-signal gain (dB)", "     - P1dB (dBm)"]
    for model in models:
        for vcg, point in model.points.items():
            label = "adaptive" if vcg is None else f"{vcg:.2f}"
            if point is None:
                lines += [f"   * - {model.corner}", f"     - {label}", "     - not found", "     - not found"]
            else:
                lines += [f"   * - {model.corner}", f"     - {label}", f"     - {point.small_signal_gain_db:.2f}",
                          f"     - {point.output_dbm:.2f}"]
    SUMMARY.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, MeasureError, OSError) as problem:
        print(f"model_records: {problem}", file=sys.stderr)
        sys.exit(1)
