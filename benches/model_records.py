"""Long records of the fitted model: IMD3 against total output in both modes, and AM-AM and AM-PM against vcg."""

import argparse
import concurrent.futures
import csv
import pathlib
import re
import shutil
import sys

import numpy as np

import model
import onetone
import rfbench
from measure import MeasureError, SteppedSweep, p1db, two_tone_at_total
from twotone import BACK_OFF

OUT = rfbench.ROOT / "build" / "records"
SUMMARY = rfbench.ROOT / "doc" / "generated" / "model-records.rst"

# total output from P1dB - 20 dB to P1dB, in steps of 1 dB of drive with two more above
SPAN_DB = 20.0
EXTRA_DB = 2.0

AMAM_VCG = (1.60, 1.70, 1.80, 1.90, 2.00, 2.10)
AMAM_LEVELS = list(range(-20, 7))
PARALLEL = 4


class RecordError(RuntimeError):
    """A model run or its bench record cannot be read."""


class ModelRun:
    """What one model bench run left: the fitted card, the corner's header and its figures. Its own runs go
    to folder, with the bench run's start-up file, which loads the model."""

    def __init__(self, bench_folder):
        bench_folder = pathlib.Path(bench_folder).resolve()
        self.corner = bench_folder.name
        card = (bench_folder / "pa_cell_model.param").read_text().split()
        if card[:3] != [".model", "cell", model.MODEL]:
            raise RecordError(f"{bench_folder}: pa_cell_model.param is not a model card")
        try:
            self.parameters = {key: float(value) for key, value in (item.split("=", 1) for item in card[3:])}
        except ValueError:
            raise RecordError(f"{bench_folder}: pa_cell_model.param has a parameter that is not a number") from None
        self.header = bench_folder / "header.spice"
        log = (bench_folder / "command.log").read_text()
        self.figures = {}
        for name in ("p1db_dbm", "gain_db", "p1db_fixed_dbm", "vcg_fixed_v", "imd3_gain_db"):
            match = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
            if not match:
                raise RecordError(f"{bench_folder}: no {name} in the command log")
            self.figures[name] = float(match[-1])
        self.folder = OUT / self.corner
        self.folder.mkdir(parents=True, exist_ok=True)
        init = bench_folder.parent.parent.parent / "spice" / ".spiceinit"
        if not init.exists():
            raise RecordError(f"{init} is missing: the model run's start-up file loads the model")
        shutil.copy(init, self.folder / ".spiceinit")

    def deck(self, source, vcg, title):
        return model.model_harness(self.header, source, self.parameters, vcg=vcg, title=title)


def two_tone_record(run, mode, drive_dbm):
    vcg = None if mode == "adaptive" else run.figures["vcg_fixed_v"]
    name = f"twotone_{mode}_{drive_dbm:+.1f}".replace("+", "p").replace("-", "m").replace(".", "_")
    return model.two_tone_run(run, run.parameters, vcg, drive_dbm, name)


def amam_record(run, vcg):
    """Gain, AM-PM from the lowest level, and mean vcg at every level of a stepped sweep."""
    levels = np.array(AMAM_LEVELS, dtype=float)
    timing = SteppedSweep(len(levels), onetone.LEVEL_TIME, onetone.RAMP, onetone.WINDOW)
    name = "amam_adaptive" if vcg is None else f"amam_{vcg * 1000:.0f}mv"
    head = run.deck(onetone.stepped_source(AMAM_LEVELS, timing), vcg, "pa_cell model sweep")
    result = model.read_levels(model.stepped_run(run, name, head, model.MODEL_SAVED, timing), timing, levels,
                               ("v(vcg)",))
    phase = result["phase_deg"] - result["phase_deg"][0]
    return list(zip(levels, result["output_dbm"], result["gain_db"], phase, result["v(vcg)"]))


def transistor_gains(logs):
    """imd3_gain_db of the two-tone bench by corner, and the log it came from: the output of signoff sim
    (make twotone-corners) or a run's command.log, whose folder is named after its corner."""
    gains = {}
    for log in logs:
        path = pathlib.Path(log)
        text = path.read_text()
        summaries = re.findall(r"^twotone (\S+): (.*)$", text, re.MULTILINE)
        if summaries:
            found = [(corner, re.search(r"(?:^|, )imd3_gain_db=([^,\s]+)", figures)) for corner, figures in summaries]
            found = [(corner, match.group(1)) for corner, match in found if match]
        elif re.search(r"^imd3_dbc = ", text, re.MULTILINE):
            found = [(path.parent.name, value) for value in re.findall(r"^imd3_gain_db = (\S+)$", text, re.MULTILINE)]
        else:
            raise RecordError(f"{log} holds no figures of the two-tone bench")
        for corner, value in found:
            try:
                gains[corner] = (float(value), path)
            except ValueError:
                raise RecordError(f"{log}: imd3_gain_db is not a number: {value}") from None
    return gains


def main(folders, twotone_logs=()):
    if not folders:
        raise RecordError("no model bench runs given")
    fits = [ModelRun(folder) for folder in folders]
    transistors = transistor_gains(twotone_logs)
    imd3_rows, amam_rows, summary = [], [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=rfbench.workers(PARALLEL)) as pool:
        for fit in fits:
            top = fit.figures["p1db_dbm"] - fit.figures["gain_db"] + EXTRA_DB
            drives = np.arange(top - SPAN_DB - EXTRA_DB - 1, top + 0.01, 1.0)
            for mode in ("adaptive", "fixed"):
                results = list(pool.map(lambda drive: two_tone_record(fit, mode, drive), drives))
                for drive, result in zip(drives, results):
                    imd3_rows.append([fit.corner, mode, f"{drive:.2f}", f"{result.total_dbm:.3f}",
                                      f"{result.imd3_lower_dbc:.3f}", f"{result.imd3_upper_dbc:.3f}",
                                      f"{result.imd3_worst_dbc:.3f}"])
                target = fit.figures["p1db_dbm"] - BACK_OFF
                at_target, *_ = two_tone_at_total(results, target)
                summary.append((fit.corner, mode, target, at_target.imd3_worst_dbc, at_target.imd3_asymmetry_db))
            sweeps = list(pool.map(lambda vcg: (vcg, amam_record(fit, vcg)), [*AMAM_VCG, None]))
            for vcg, rows in sweeps:
                label = "adaptive" if vcg is None else f"{vcg:.2f}"
                for level, pout, gain, phase, mean_vcg in rows:
                    amam_rows.append([fit.corner, label, f"{level:g}", f"{pout:.3f}", f"{gain:.3f}",
                                      f"{phase:.3f}", f"{mean_vcg:.4f}"])
            points = {}
            for vcg, rows in sweeps:
                try:
                    points[vcg] = p1db([row[0] for row in rows], [row[1] for row in rows])
                except MeasureError:
                    points[vcg] = None
            fit.points = points

    with open(OUT / "model_imd3.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["corner", "mode", "total_input_dbm", "total_output_dbm", "imd3_lower_dbc",
                         "imd3_upper_dbc", "imd3_worst_dbc"])
        writer.writerows(imd3_rows)
    with open(OUT / "model_amam.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["corner", "vcg_v", "input_dbm", "output_dbm", "gain_db", "am_pm_deg", "mean_vcg_v"])
        writer.writerows(amam_rows)
    write_summary(fits, summary, transistors)


def source_of(log):
    """The command that made a log of the two-tone bench, as the records name it."""
    path = pathlib.Path(log).resolve()
    if path.parent == rfbench.ROOT / "build" / "records":
        return "``make twotone-corners``"
    return f"``signoff sim signoff/shapacg.toml twotone --corner {path.parent.name}``"


def write_summary(fits, summary, transistors):
    lines = [
        ".. generated by benches/model_records.py (make model-records); do not edit",
        "",
        "Model records",
        "=============",
        "",
        f"Made by ``make model-records`` at commit {rfbench.revision()}, from the model fitted at each corner by the",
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
    lines += ["", "Improvement of adaptive over fixed bias", "---------------------------------------", "",
              "The fixed mode's IMD3 less the adaptive mode's at the total output above. The model bench's own",
              "figure (imd3_gain_db) is read between two runs within 0.3 dB of that output, these records between",
              "runs 1 dB of drive apart. The transistors' figure is the two-tone bench's, from the run named beside",
              "it, where one was given to the records.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - model, these records (dB)", "     - model, its bench (dB)",
              "     - transistors (dB)", "     - transistors' run"]
    worst = {(corner, mode): value for corner, mode, _, value, _ in summary}
    for fit in fits:
        improvement = worst[(fit.corner, "fixed")] - worst[(fit.corner, "adaptive")]
        if fit.corner in transistors:
            value, log = transistors[fit.corner]
            known = [f"     - {value:.2f}", f"     - {source_of(log)}"]
        else:
            known = ["     - not run", "     -"]
        lines += [f"   * - {fit.corner}", f"     - {improvement:.2f}", f"     - {fit.figures['imd3_gain_db']:.2f}",
                  *known]
    lines += ["", "Compression against vcg", "-----------------------", "",
              "Stepped one-tone sweeps of the model from -20 to +6 dBm, vcg held at each value or set by the",
              "model's envelope path (adaptive).", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - vcg (V)", "     - small-signal gain (dB)", "     - P1dB (dBm)"]
    for fit in fits:
        for vcg, point in fit.points.items():
            label = "adaptive" if vcg is None else f"{vcg:.2f}"
            if point is None:
                lines += [f"   * - {fit.corner}", f"     - {label}", "     - not found", "     - not found"]
            else:
                lines += [f"   * - {fit.corner}", f"     - {label}", f"     - {point.small_signal_gain_db:.2f}",
                          f"     - {point.output_dbm:.2f}"]
    SUMMARY.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="long records of the fitted model")
    parser.add_argument("folders", nargs="*", help="run folders of the model bench, one a corner")
    parser.add_argument("--twotone", nargs="*", default=[], help="logs of the two-tone bench on transistors")
    arguments = parser.parse_args()
    try:
        main(arguments.folders, arguments.twotone)
    except (RecordError, MeasureError, rfbench.BenchError, OSError) as problem:
        print(f"model_records: {problem}", file=sys.stderr)
        sys.exit(1)
