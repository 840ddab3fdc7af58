"""Two-tone records of the macro on transistors: both modes at 2, 10 and 20 MHz tone spacing at P1dB - 6 dB,
and IMD3 against total output at 10 MHz.

Usage: python3 benches/spacing.py (as a signoff command bench), or
python3 benches/spacing.py --summary RUN_FOLDER SIGNOFF_LOG to write its document.
"""

import argparse
import csv
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import onetone
import rfbench
import twotone
from model import BRACKET_DB, OVERSHOOT_DB, SEARCH_RUNS
from measure import MeasureError, Spectrum, p1db, two_tone, two_tone_at_total, two_tone_drive_dbm, two_tone_search

# tones (Hz) and reading window (s) of each spacing; every window holds a whole number of periods of both
# tones and of both third-order products. The records keep the reading they were made with, 30 ns of
# settling and a whole period, where the two-tone bench now reads one beat period after 100 ns
SETTLE = 30e-9
TONES = {
    2: (2.399e9, 2.401e9, 1e-6),
    10: (twotone.LOWER, twotone.UPPER, 200e-9),
    20: (2.39e9, 2.41e9, 100e-9),
}
MODES = {"adaptive": 1, "fixed": 0}

# the sweep against output reads IMD3 at whole back-offs from P1dB, between runs 1 dB of drive apart that
# reach half a dB past both ends
BACK_OFFS_DB = tuple(range(12, 1, -1))
SWEEP_EDGE_DB = 0.5
PARALLEL = 2

SUMMARY = rfbench.ROOT / "doc" / "generated" / "spacing-{corner}.rst"
POINT_COLUMNS = ("spacing_mhz", "mode", "total_dbm", "drive_dbm", "imd3_lower_dbc", "imd3_upper_dbc",
                 "imd3_worst_dbc", "runs")
SWEEP_COLUMNS = ("mode", "reading", "back_off_db", "total_input_dbm", "total_dbm", "imd3_lower_dbc",
                 "imd3_upper_dbc", "imd3_worst_dbc")


class RecordError(RuntimeError):
    """A run folder that cannot give the records' document."""


def run(corner, code, mode, spacing, drive_dbm, name):
    lower, upper, window = TONES[spacing]
    wave = twotone.simulate(corner, code, MODES[mode], drive_dbm, name, tones=(lower, upper),
                            stop=SETTLE + window)
    return two_tone(Spectrum(wave["time"], wave["v(sec)"], SETTLE, window), lower, upper, load=50.0)


def search(corner, code, mode, spacing, first_drive_dbm, target_dbm):
    """IMD3 at target_dbm of total output, read between two runs that bracket it."""
    result, low, high, weight, drive, runs = two_tone_search(
        lambda drive, index: run(corner, code, mode, spacing, drive, f"spacing_{spacing}mhz_{mode}_{index}"),
        first_drive_dbm, target_dbm, BRACKET_DB, OVERSHOOT_DB, SEARCH_RUNS)
    return result, drive, runs


def sweep_drives(levels, pout, p1db_dbm):
    """Total input powers 1 dB apart whose quasi-static outputs run from SWEEP_EDGE_DB past the highest
    back-off to SWEEP_EDGE_DB past the lowest."""
    first = two_tone_drive_dbm(levels, pout, p1db_dbm - max(BACK_OFFS_DB) - SWEEP_EDGE_DB)
    last = two_tone_drive_dbm(levels, pout, p1db_dbm - min(BACK_OFFS_DB) + SWEEP_EDGE_DB)
    return list(np.arange(first, last + 1.0, 1.0))


def readings(results, p1db_dbm):
    """IMD3 at each whole back-off from P1dB, read between the two runs whose outputs bracket it."""
    return [(back_off, two_tone_at_total(results, p1db_dbm - back_off)[0]) for back_off in BACK_OFFS_DB]


def products(result):
    return [f"{result.imd3_lower_dbc:.3f}", f"{result.imd3_upper_dbc:.3f}", f"{result.imd3_worst_dbc:.3f}"]


def main():
    corner = rfbench.Corner()
    code, iq = rfbench.find_code(corner)
    rfbench.figure("trim_code", code)
    rfbench.figure("trim_iq_ma", iq * 1e3)

    with ThreadPoolExecutor(max_workers=rfbench.workers(PARALLEL)) as pool:
        # one-tone sweeps, for P1dB and the first drive of each mode
        sweeps = {mode: onetone.sweep_in_halves(pool, corner, code, adapt, f"spacing_sweep_{mode}", twotone.SWEEP_DBM,
                                                twotone.SWEEP_SPLIT) for mode, adapt in MODES.items()}
        pout = {mode: sweep()["pout"] for mode, sweep in sweeps.items()}
        point = p1db(twotone.SWEEP_DBM, pout["adaptive"])
        target = point.output_dbm - twotone.BACK_OFF
        rfbench.figure("p1db_dbm", point.output_dbm)
        rfbench.figure("target_dbm", target)

        # 10 mhz at the target first, since its drives start the other spacings
        first = {mode: two_tone_drive_dbm(twotone.SWEEP_DBM, pout[mode], target) for mode in MODES}
        ten = {mode: pool.submit(search, corner, code, mode, 10, first[mode], target) for mode in MODES}
        found = {(10, mode): future.result() for mode, future in ten.items()}

        # the longest runs are queued first
        pending = {(spacing, mode): pool.submit(search, corner, code, mode, spacing, found[(10, mode)][1], target)
                   for spacing in (2, 20) for mode in MODES}
        sweep_runs = {mode: [(drive, pool.submit(run, corner, code, mode, 10, drive, f"spacing_sweep_{mode}_{index}"))
                             for index, drive in enumerate(sweep_drives(twotone.SWEEP_DBM, pout[mode], point.output_dbm))]
                      for mode in MODES}
        found.update({key: future.result() for key, future in pending.items()})
        swept = {mode: [(drive, future.result()) for drive, future in runs] for mode, runs in sweep_runs.items()}

    with open(corner.folder / "spacing.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(POINT_COLUMNS)
        for (spacing, mode), (result, drive, runs) in sorted(found.items()):
            writer.writerow([spacing, mode, f"{result.total_dbm:.4f}", f"{drive:.4f}", *products(result), runs])
    with open(corner.folder / "spacing_sweep.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(SWEEP_COLUMNS)
        for mode, runs in swept.items():
            for drive, result in runs:
                writer.writerow([mode, "run", "", f"{drive:.4f}", f"{result.total_dbm:.4f}", *products(result)])
            for back_off, result in readings([result for _, result in runs], point.output_dbm):
                writer.writerow([mode, "read", back_off, "", f"{result.total_dbm:.4f}", *products(result)])

    for spacing in TONES:
        adaptive, fixed = found[(spacing, "adaptive")][0], found[(spacing, "fixed")][0]
        rfbench.figure(f"imd3_adaptive_{spacing}mhz_dbc", adaptive.imd3_worst_dbc)
        rfbench.figure(f"imd3_fixed_{spacing}mhz_dbc", fixed.imd3_worst_dbc)
        rfbench.figure(f"imd3_gain_{spacing}mhz_db", fixed.imd3_worst_dbc - adaptive.imd3_worst_dbc)


def read_table(path, columns):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != columns:
                raise RecordError(f"{path}: columns {reader.fieldnames}, expected {list(columns)}")
            rows = list(reader)
    except OSError as problem:
        raise RecordError(f"{path}: {problem}") from None
    if not rows:
        raise RecordError(f"{path}: no rows")
    for row in rows:
        for key in columns:
            if key in ("mode", "reading") or row[key] == "":
                continue
            try:
                row[key] = float(row[key])
            except (TypeError, ValueError):
                raise RecordError(f"{path}: {key} is not a number: {row[key]!r}") from None
    return rows


def logged(text, name):
    match = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not match:
        raise RecordError(f"no {name} in the command log")
    return float(match[-1])


def summary(folder, signoff_log):
    """The document of one run: its readings, or the failure that it ended in."""
    folder = pathlib.Path(folder)
    corner = folder.name
    title = f"Two-tone records at {corner}"
    lines = [".. generated by benches/spacing.py (make spacing); do not edit", "", title, "=" * len(title), "",
             "Made by ``make spacing``, which runs",
             f"``signoff sim signoff/records/spacing.toml spacing --corner {corner}``, at commit {rfbench.revision()}."]
    log = pathlib.Path(signoff_log).read_text(errors="replace") if pathlib.Path(signoff_log).exists() else ""
    if not (folder / "spacing.csv").exists():
        if not log:
            raise RecordError(f"neither {folder / 'spacing.csv'} nor {signoff_log} exists")
        reasons = [line for line in log.splitlines() if "exited" in line or "rror" in line] or log.splitlines()[-3:]
        return "\n".join([*lines, "The run failed and left no readings. Its log ends with:", "", "::", "",
                          *(f"   {line}" for line in reasons[-5:])]) + "\n"

    points = read_table(folder / "spacing.csv", POINT_COLUMNS)
    sweep = read_table(folder / "spacing_sweep.csv", SWEEP_COLUMNS)
    if not (folder / "command.log").exists():
        raise RecordError(f"{folder / 'command.log'} is missing")
    text = (folder / "command.log").read_text(errors="replace")
    p1db_dbm, target = logged(text, "p1db_dbm"), logged(text, "target_dbm")
    by_key = {(int(row["spacing_mhz"]), row["mode"]): row for row in points}
    missing = [key for key in ((spacing, mode) for spacing in TONES for mode in MODES) if key not in by_key]
    if missing:
        raise RecordError(f"{folder / 'spacing.csv'}: no reading for {missing}")

    lines += ["Every figure here is the transistors' (the whole macro, with the extracted detector and shaper),",
              f"read as the two-tone bench reads its own. P1dB is {p1db_dbm:.2f} dBm in adaptive mode, so P1dB - 6 dB",
              f"is {target:.2f} dBm of total output.", "",
              "Tone spacing at P1dB - 6 dB", "---------------------------", "",
              "Each figure is read between two runs whose total outputs bracket P1dB - 6 dB. The tones are 2.399",
              "and 2.401 GHz read over 1 us, 2.395 and 2.405 GHz over 200 ns, and 2.39 and 2.41 GHz over 100 ns,",
              "each after 30 ns of settling.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - spacing (MHz)", "     - adaptive IMD3 (dBc)", "     - fixed IMD3 (dBc)",
              "     - improvement (dB)", "     - adaptive asymmetry (dB)"]
    for spacing in TONES:
        adaptive, fixed = by_key[(spacing, "adaptive")], by_key[(spacing, "fixed")]
        lines += [f"   * - {spacing}", f"     - {adaptive['imd3_worst_dbc']:.2f}", f"     - {fixed['imd3_worst_dbc']:.2f}",
                  f"     - {fixed['imd3_worst_dbc'] - adaptive['imd3_worst_dbc']:.2f}",
                  f"     - {abs(adaptive['imd3_lower_dbc'] - adaptive['imd3_upper_dbc']):.2f}"]

    read = {(row["mode"], int(row["back_off_db"])): row for row in sweep if row["reading"] == "read"}
    lines += ["", "IMD3 against output at 10 MHz spacing", "--------------------------------------", "",
              "Runs 1 dB of drive apart in each mode, read at whole back-offs from P1dB between the two runs",
              "that bracket each.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - back-off (dB)", "     - total output (dBm)", "     - adaptive IMD3 (dBc)",
              "     - fixed IMD3 (dBc)", "     - improvement (dB)"]
    for back_off in BACK_OFFS_DB:
        if ("adaptive", back_off) not in read or ("fixed", back_off) not in read:
            raise RecordError(f"{folder / 'spacing_sweep.csv'}: no reading at {back_off} dB of back-off")
        adaptive, fixed = read[("adaptive", back_off)], read[("fixed", back_off)]
        lines += [f"   * - {back_off}", f"     - {adaptive['total_dbm']:.2f}", f"     - {adaptive['imd3_worst_dbc']:.2f}",
                  f"     - {fixed['imd3_worst_dbc']:.2f}",
                  f"     - {fixed['imd3_worst_dbc'] - adaptive['imd3_worst_dbc']:.2f}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="two-tone records at several tone spacings")
    parser.add_argument("--summary", nargs=2, metavar=("RUN_FOLDER", "SIGNOFF_LOG"),
                        help="write the document of a finished run")
    arguments = parser.parse_args()
    if arguments.summary is None:
        main()
    else:
        try:
            folder = pathlib.Path(arguments.summary[0])
            document = summary(folder, arguments.summary[1])
            path = pathlib.Path(str(SUMMARY).format(corner=folder.name))
            path.write_text(document)
            print(f"wrote {path.relative_to(rfbench.ROOT)}")
        except (RecordError, MeasureError, rfbench.BenchError) as problem:
            print(f"spacing: {problem}", file=sys.stderr)
            sys.exit(1)
