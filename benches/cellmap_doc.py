"""Tables and plot of doc/cell-map.rst from a linearity map, with the quasi-static IMD3 of candidate trajectories.

Usage: python3 benches/cellmap_doc.py build/cellmap/CORNER.csv
"""

import csv
import pathlib
import subprocess
import sys

import numpy as np

import cellmap
import rfbench
from measure import GainMap, at_compression, drive_for_output, p1db, quasistatic_two_tone, ramp, trajectory_p1db
from twotone import BACK_OFF, LOWER, SWEEP_DBM, UPPER

ROOT = rfbench.ROOT
GENERATED = ROOT / "doc" / "generated"
PLOT = ROOT / "doc" / "cell_map.png"
SOURCES = ["circuits", "benches/baluns.spice", "benches/rfbench.py", "benches/onetone.py", "benches/twotone.py",
           "benches/cellmap.py", "benches/cellcheck.py"]

TABLE_LEVELS = (-20, -12, -8, -6, -4, -3, -2, -1, 0, 1, 2, 3, 4)
SPACING = UPPER - LOWER
VCG_HIGH = 2.00
FIRST_CUT = (1.79, 1.99)
DROPS = (0.20, 0.25, 0.30, 0.40)
REFERENCE_DROP = 0.30
KNEE_START_DB = 16.0
KNEE_STOP_DB = 5.0
LAGS = (0.0, 4e-9, 8e-9)
PLACEMENT_RUNS = 20
PLACEMENT_TOLERANCE_DB = 0.01


class DocError(RuntimeError):
    """The map or the working tree cannot give a document."""


def source_commit():
    """Commit of the circuits and benches that made the map; uncommitted changes to them are refused."""
    status = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout
    if status.strip():
        raise DocError(f"uncommitted changes in the map's sources:\n{status}")
    return subprocess.run(["git", "log", "-1", "--format=%h", "--", *SOURCES], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()


def read_rows(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise DocError(f"{path}: no rows")
    return [{key: float(value) for key, value in row.items()} for row in rows]


def per_vcg(rows):
    table = {}
    for row in rows:
        table.setdefault(row["vcg_v"], []).append(row)
    return {vcg: sorted(items, key=lambda row: row["input_dbm"]) for vcg, items in sorted(table.items())}


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *body]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def placed_ramp(gain_map, high, drop):
    """A fall of drop volts from high that lies KNEE_START_DB to KNEE_STOP_DB under its own P1dB drive."""
    drive = trajectory_p1db(gain_map, high, SWEEP_DBM).input_dbm
    for _ in range(PLACEMENT_RUNS):
        shape = ramp(high, high - drop, drive - KNEE_START_DB, drive - KNEE_STOP_DB)
        point = trajectory_p1db(gain_map, shape, SWEEP_DBM)
        if abs(point.input_dbm - drive) <= PLACEMENT_TOLERANCE_DB:
            return shape, point
        drive = point.input_dbm
    raise DocError(f"the {drop} V ramp does not settle on its own P1dB drive")


def imd3_tables(gain_map, offset):
    """Predicted IMD3 of fixed vcg values and of placed ramps at P1dB - 6 dB, vcg moved by the corner's offset."""
    high = VCG_HIGH + offset
    _, reference = placed_ramp(gain_map, high, REFERENCE_DROP)
    reference_target = reference.output_dbm - BACK_OFF

    fixed_values = sorted({*gain_map.vcg.tolist(), *[value + offset for value in FIRST_CUT]})
    fixed = []
    for vcg in fixed_values:
        point = trajectory_p1db(gain_map, vcg, SWEEP_DBM)
        own = drive_for_output(gain_map, vcg, point.output_dbm - BACK_OFF, SPACING)
        shared = drive_for_output(gain_map, vcg, reference_target, SPACING)
        label = f"{vcg:.2f}" + ("" if vcg in gain_map.vcg else " (interpolated)")
        fixed.append([label, f"{point.output_dbm:.2f}", f"{own.result.imd3_worst_dbc:.2f}",
                      f"{shared.result.imd3_worst_dbc:.2f}"])

    ramps = []
    for drop in DROPS:
        shape, point = placed_ramp(gain_map, high, drop)
        target = point.output_dbm - BACK_OFF
        held = drive_for_output(gain_map, high - drop, target, SPACING).result.imd3_worst_dbc
        for lag in LAGS:
            result = drive_for_output(gain_map, shape, target, SPACING, lag=lag).result
            ramps.append([f"{drop:.2f}", f"{lag * 1e9:.0f}", f"{point.output_dbm:.2f}", f"{target:.2f}",
                          f"{point.input_dbm - KNEE_START_DB:.1f} to {point.input_dbm - KNEE_STOP_DB:.1f}",
                          f"{result.imd3_lower_dbc:.2f}", f"{result.imd3_upper_dbc:.2f}",
                          f"{held:.2f}", f"{held - result.imd3_worst_dbc:.2f}"])
    return reference, fixed, ramps


def write_gain(path, maps, corner, commit, csv_name):
    vcgs = list(maps)
    header = ["vcg (V)", *[f"{level:+d} dBm" for level in TABLE_LEVELS]]

    def at(rows, key, level):
        for row in rows:
            if row["input_dbm"] == level:
                return row[key]
        raise DocError(f"level {level} dBm is not in the map")

    gain = [[f"{vcg:.3f}", *[f"{at(maps[vcg], 'gain_db', level):.2f}" for level in TABLE_LEVELS]] for vcg in vcgs]
    phase = [[f"{vcg:.3f}", *[f"{at(maps[vcg], 'phase_deg', level) - maps[vcg][0]['phase_deg']:+.2f}"
                              for level in TABLE_LEVELS]] for vcg in vcgs]
    summary = []
    for vcg in vcgs:
        rows = maps[vcg]
        gains = np.array([row["gain_db"] for row in rows])
        levels = np.array([row["input_dbm"] for row in rows])
        outputs = np.array([row["output_dbm"] for row in rows])
        point = p1db(levels, outputs)
        summary.append([f"{vcg:.3f}", f"{rows[0]['iq_ma']:.2f}", f"{np.mean(gains[:2]):.2f}",
                        f"{gains.max() - np.mean(gains[:2]):.2f}", f"{point.output_dbm:.2f}",
                        f"{point.input_dbm:.2f}", f"{at_compression([row['supply_ma'] for row in rows], point):.1f}",
                        f"{min(row['cs_drain_min_v'] for row in rows if row['input_dbm'] <= point.input_dbm):.2f}"])

    lines = [f".. generated by benches/cellmap_doc.py from {csv_name}; do not edit", "",
             f"Map of corner {corner} at commit {commit}, made by ``make cellmap CORNER={corner}`` "
             f"and ``make cellmap-doc CORNER={corner}``.", "",
             "Gain in dB against available input power:", "",
             *list_table(header, gain), "",
             "Phase of the output in degrees against available input power, referred to the lowest level:", "",
             *list_table(header, phase), "",
             "Quiescent current, small-signal gain (mean of the two lowest levels), largest expansion over it, "
             "P1dB read at every level of the map, cell supply current at P1dB, "
             "and the least CS drain voltage up to that drive:", "",
             *list_table(["vcg (V)", "Iq (mA)", "gain (dB)", "expansion (dB)", "P1dB (dBm)", "P1dB drive (dBm)",
                          "supply (mA)", "CS drain (V)"], summary), ""]
    path.write_text("\n".join(lines))


def check_table(gain_map, check_path, corner):
    """The cellcheck bench's two-tone runs beside the calculation at the same vcg and drive."""
    if not check_path.exists():
        return [f"The two-tone check of the calculation (``make cellcheck CORNER={corner}``) was not run "
                "for this corner.", ""]
    body = []
    for row in read_rows(check_path):
        calculated = quasistatic_two_tone(gain_map, row["vcg_v"], row["total_input_dbm"], SPACING).result
        body.append([f"{row['vcg_v']:.2f}", f"{row['total_input_dbm']:.2f}", f"{row['total_dbm']:.2f}",
                     f"{calculated.total_dbm:.2f}", f"{row['imd3_lower_dbc']:.2f}", f"{row['imd3_upper_dbc']:.2f}",
                     f"{calculated.imd3_worst_dbc:.2f}"])
    return [f"Two-tone runs of the cell at held vcg (``make cellcheck CORNER={corner}``, {check_path.name}) "
            "beside the calculation at the same vcg and total available input power:", "",
            *list_table(["vcg (V)", "drive (dBm)", "output, run (dBm)", "output, calculated (dBm)",
                         "IMD3 lower, run (dBc)", "IMD3 upper, run (dBc)", "IMD3, calculated (dBc)"], body), ""]


def write_imd3(path, gain_map, check_path, corner, commit, csv_name):
    offset = cellmap.VCG_OFFSET[corner]
    reference, fixed, ramps = imd3_tables(gain_map, offset)
    lines = [f".. generated by benches/cellmap_doc.py from {csv_name}; do not edit", "",
             f"Quasi-static calculation from the map of corner {corner} at commit {commit} "
             f"(``make cellmap-doc CORNER={corner}``). These figures are a calculation, not a simulation, "
             "except the runs of the first table.", "",
             *check_table(gain_map, check_path, corner),
             f"Fixed vcg. The reference level is P1dB - {BACK_OFF:g} dB of the {REFERENCE_DROP:.2f} V ramp, "
             f"{reference.output_dbm:.2f} - {BACK_OFF:g} = {reference.output_dbm - BACK_OFF:.2f} dBm of total "
             "output. IMD3 is the worse sideband.", "",
             *list_table(["vcg (V)", "P1dB (dBm)", "IMD3 at own P1dB - 6 dB (dBc)",
                          "IMD3 at the ramp's P1dB - 6 dB (dBc)"], fixed), "",
             f"Ramps of vcg from {VCG_HIGH + offset:.2f} V, falling linearly in dB of envelope power over the drives "
             f"{KNEE_START_DB:g} to {KNEE_STOP_DB:g} dB under the ramp's own P1dB drive, compared at their own "
             "P1dB - 6 dB with vcg held at the ramp's low end (the fixed mode):", "",
             *list_table(["drop (V)", "lag (ns)", "P1dB (dBm)", "test level (dBm)", "ramp (dBm of drive)",
                          "IMD3 lower (dBc)", "IMD3 upper (dBc)", "fixed at low end (dBc)",
                          "improvement (dB)"], ramps), ""]
    path.write_text("\n".join(lines))


def write_plot(path, maps, corner, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (gain_axis, phase_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for vcg, rows in maps.items():
        levels = [row["input_dbm"] for row in rows]
        gain_axis.plot(levels, [row["gain_db"] for row in rows], marker=".", label=f"{vcg:.2f} V")
        phase_axis.plot(levels, [row["phase_deg"] - rows[0]["phase_deg"] for row in rows], marker=".")
    gain_axis.set_xlabel("available input power (dBm)")
    gain_axis.set_ylabel("gain (dB)")
    phase_axis.set_xlabel("available input power (dBm)")
    phase_axis.set_ylabel("phase change (degrees)")
    gain_axis.legend(title="vcg", fontsize=7, title_fontsize=7)
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3)
    figure.suptitle(f"pa_cell at {corner}, commit {commit}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    path = pathlib.Path(sys.argv[1])
    corner = path.stem
    commit = source_commit()
    maps = per_vcg(read_rows(path))
    gain_map = GainMap.from_csv(path)
    csv_name = path.relative_to(ROOT) if path.is_absolute() else path

    GENERATED.mkdir(exist_ok=True)
    write_gain(GENERATED / f"cell-map-gain-{corner}.rst", maps, corner, commit, csv_name)
    write_imd3(GENERATED / f"cell-map-imd3-{corner}.rst", gain_map, path.with_name(f"{corner}-check.csv"),
               corner, commit, csv_name)
    write_plot(PLOT, maps, corner, commit)


if __name__ == "__main__":
    main()
