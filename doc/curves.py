"""Datasheet curves of shapacg, drawn from a sign-off run and the model records (OUT defaults to doc/)."""

import csv
import math
import pathlib
import re
import sys
import tomllib

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from matplotlib.ticker import MaxNLocator

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "shapacg.limits.toml"

CORNERS = ("tt_2v5_27c", "ss_2v3_m40c", "ff_2v7_105c")
TYPICAL = "tt_2v5_27c"
LOW_SUPPLY = "vdd_2.3"
COLOURS = {"tt_2v5_27c": "tab:blue", "ss_2v3_m40c": "tab:green", "ff_2v7_105c": "tab:red"}
MODES = {"adaptive": "-", "fixed": "--"}
BIN_PCT = 0.25

SIZE = (6.4, 4.2)
DPI = 100
TRANSISTORS = "transistors, sign-off run"
MODEL = "model"


class CurveError(RuntimeError):
    """An input of the curves is missing, incomplete or cannot be read."""


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CurveError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CurveError(f"{where}: {text!r} is not a finite number")
    return value


def read_table(path, numeric, text=()):
    """Rows of a CSV file as dictionaries, the numeric columns as floats."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        absent = [name for name in (*numeric, *text) if name not in header]
        if absent:
            raise CurveError(f"{path}: no column {', '.join(absent)}")
        rows = []
        for row in reader:
            line = reader.line_num
            if None in row or None in row.values():
                raise CurveError(f"{path}, line {line}: {len(header)} fields expected")
            for name in numeric:
                row[name] = number(row[name], f"{path}, line {line}, {name}")
            rows.append(row)
    if not rows:
        raise CurveError(f"{path}: no rows")
    return rows


def spec_limit(name, key):
    with open(LIMITS, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    for spec in specs:
        if spec.get("name") == name and key in spec:
            return float(spec[key])
    raise CurveError(f"{LIMITS}: no {key} for {name}")


def ordered(rows, key, where):
    """Rows in order of drive; a level given twice would fold the curve back on itself."""
    rows = sorted(rows, key=lambda row: row[key])
    for first, second in zip(rows, rows[1:]):
        if first[key] == second[key]:
            raise CurveError(f"{where}: {key} {first[key]:g} is given twice")
    return rows


def onetone_sets(run):
    """Per corner, the sweep at its own supply and at 2.3 V, whichever of them exist."""
    sets = {}
    for corner in CORNERS:
        for folder, style in ((corner, "-"), (f"{corner}_{LOW_SUPPLY}", "--")):
            path = pathlib.Path(run) / "spec" / "onetone" / folder / "onetone.csv"
            if path.parent.is_dir():
                rows = read_table(path, ("input_dbm", "output_dbm", "gain_db", "pae_pct"))
                sets[corner, style] = ordered(rows, "input_dbm", path)
        if not any(key[0] == corner for key in sets):
            own = pathlib.Path(run) / "spec" / "onetone" / corner / "onetone.csv"
            raise CurveError(f"{own}: no such file, and no {LOW_SUPPLY} sweep of {corner} either")
    return sets


def imd3_sets(records):
    path = pathlib.Path(records) / "model_imd3.csv"
    rows = read_table(path, ("total_input_dbm", "total_output_dbm", "imd3_worst_dbc"), ("corner", "mode"))
    sets = {}
    for row in rows:
        if row["corner"] not in CORNERS or row["mode"] not in MODES:
            raise CurveError(f"{path}: unknown corner or mode {row['corner']} {row['mode']}")
        sets.setdefault((row["corner"], row["mode"]), []).append(row)
    for corner in CORNERS:
        for mode in MODES:
            if (corner, mode) not in sets:
                raise CurveError(f"{path}: no {mode} rows at {corner}")
    return {key: ordered(items, "total_input_dbm", f"{path}, {key[0]} {key[1]}") for key, items in sets.items()}


def amam_sets(records):
    path = pathlib.Path(records) / "model_amam.csv"
    rows = read_table(path, ("input_dbm", "gain_db", "am_pm_deg"), ("corner", "vcg_v"))
    sets = {}
    for row in rows:
        if row["corner"] != TYPICAL:
            continue
        label = row["vcg_v"]
        if label != "adaptive":
            label = f"{number(label, f'{path}, vcg_v'):.2f}"
        sets.setdefault(label, []).append(row)
    if "adaptive" not in sets or len(sets) < 2:
        raise CurveError(f"{path}: at {TYPICAL}, the adaptive sweep and at least one held vcg are needed")
    held = sorted((label for label in sets if label != "adaptive"), key=float)
    return {label: ordered(sets[label], "input_dbm", f"{path}, vcg {label}") for label in [*held, "adaptive"]}


def trim_sets(run):
    path = pathlib.Path(run) / "spec" / "values.csv"
    rows = read_table(path, (), ("row", "where", "value", "unit"))
    sets = {"iq_trim": [], "iq_untrimmed": []}
    for row in rows:
        if row["row"] not in sets:
            continue
        where = f"{path}, {row['row']} at {row['where']}"
        if not re.fullmatch(r"\S+ sample \d+", row["where"]) or row["unit"] != "%":
            raise CurveError(f"{where} in {row['unit']!r}: one sample in percent expected")
        sets[row["row"]].append(number(row["value"], where))
    for name, values in sets.items():
        if not values:
            raise CurveError(f"{path}: no {name} rows")
    return sets


def corner_legend(axis, title, styles, place="best"):
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="grey", linestyle=style, label=label) for style, label in styles]
    axis.legend(handles=handles, title=title, loc=place, fontsize=7, title_fontsize=7)


def draw_onetone(sets, path):
    figure, axes = plt.subplots(1, 3, figsize=SIZE, dpi=DPI, sharex=True)
    panels = (("output_dbm", "output power (dBm)"), ("gain_db", "gain (dB)"), ("pae_pct", "PAE (%)"))
    for axis, (column, label) in zip(axes, panels):
        for (corner, style), rows in sets.items():
            axis.plot([row["input_dbm"] for row in rows], [row[column] for row in rows],
                      color=COLOURS[corner], linestyle=style, marker=".", markersize=3, linewidth=1)
        axis.set_xlabel("available input power (dBm)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    corner_legend(axes[1], TRANSISTORS, (("-", "corner's supply"), ("--", "2.3 V")), "lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_imd3(sets, limit, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for (corner, mode), rows in sets.items():
        axis.plot([row["total_output_dbm"] for row in rows], [row["imd3_worst_dbc"] for row in rows],
                  color=COLOURS[corner], linestyle=MODES[mode], marker=".", markersize=3, linewidth=1)
    axis.axhline(limit, color="black", linewidth=0.6)
    axis.annotate(f"limit {limit:g} dBc", (0.01, limit), xycoords=("axes fraction", "data"),
                  xytext=(0, 2), textcoords="offset points", fontsize=7)
    axis.set_xlabel("total output power (dBm)", fontsize=9)
    axis.set_ylabel("IMD3, worse sideband (dBc)", fontsize=9)
    axis.tick_params(labelsize=8)
    axis.grid(alpha=0.3)
    corner_legend(axis, MODEL, [(style, mode) for mode, style in MODES.items()])
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_amam(sets, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharex=True)
    held = [label for label in sets if label != "adaptive"]
    shades = dict(zip(held, plt.cm.viridis(np.linspace(0.0, 0.85, len(held)))))
    for axis, column, label in ((axes[0], "gain_db", "gain (dB)"), (axes[1], "am_pm_deg", "AM-PM (deg)")):
        for vcg, rows in sets.items():
            adaptive = vcg == "adaptive"
            axis.plot([row["input_dbm"] for row in rows], [row[column] for row in rows],
                      color="black" if adaptive else shades[vcg], linewidth=1.6 if adaptive else 1,
                      label="adaptive" if adaptive else f"vcg {vcg} V")
        axis.set_xlabel("available input power (dBm)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].legend(title=f"{MODEL}, {TYPICAL}", fontsize=7, title_fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_trim(sets, limit, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    values = [value for items in sets.values() for value in items]
    low = min(0.0, math.floor(min(values) / BIN_PCT) * BIN_PCT)
    high = math.ceil(max(*values, limit) / BIN_PCT) * BIN_PCT + BIN_PCT
    bins = np.arange(low, high + BIN_PCT / 2, BIN_PCT)
    for name, label, colour in (("iq_untrimmed", "untrimmed (nominal code)", "tab:grey"),
                                ("iq_trim", "after trim", "tab:blue")):
        axis.hist(sets[name], bins=bins, color=colour, alpha=0.6,
                  label=f"{label}, {len(sets[name])} samples")
    axis.axvline(limit, color="tab:red", linewidth=1, label=f"limit {limit:g} %")
    axis.set_xlabel("magnitude of quiescent current error (%)", fontsize=9)
    axis.set_ylabel("samples per bin", fontsize=9)
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    axis.tick_params(labelsize=8)
    axis.legend(title=TRANSISTORS, fontsize=7, title_fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(run, records, out=ROOT / "doc"):
    # every input is read before the first figure is written
    onetone = onetone_sets(run)
    imd3 = imd3_sets(records)
    amam = amam_sets(records)
    trim = trim_sets(run)
    imd3_limit = spec_limit("imd3", "max")
    iq_limit = spec_limit("iq_trim", "max")

    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    draw_onetone(onetone, out / "curves_onetone.png")
    draw_imd3(imd3, imd3_limit, out / "curves_imd3.png")
    draw_amam(amam, out / "curves_amam.png")
    draw_trim(trim, iq_limit, out / "curves_trim.png")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print("usage: python3 doc/curves.py RUN RECORDS [OUT]", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except (CurveError, OSError, tomllib.TOMLDecodeError) as problem:
        print(f"curves: {problem}", file=sys.stderr)
        sys.exit(1)
