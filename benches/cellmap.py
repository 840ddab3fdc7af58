"""Linearity map of pa_cell: gain, AM-PM and supply current against drive at a set of held vcg values."""

import concurrent.futures
import csv
import math
import os

import numpy as np

import onetone
import rfbench
from measure import Spectrum, SteppedSweep, mean_value, p1db, read_wrdata
from measure.compression import CompressionError

VCG_TT = (1.60, 1.70, 1.80, 1.90, 2.00, 2.10)

# vcg tracks the threshold of the cg device, so every corner moves the whole list by the shift of its vgs
# at 6 ma with the source at 0.86 v (a dc operating point of the device alone)
VCG_OFFSET = {"tt_2v5_27c": 0.0, "ss_2v3_m40c": 0.076, "ff_2v7_105c": -0.075}

LEVELS_DBM = (-20, -18, -16, -14, -12, -10, -8, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4)
LEVEL_TIME = 40e-9
WINDOW = 20e-9
STEP = 5e-12
PARALLEL = 2

COLUMNS = ("vcg_v", "input_dbm", "output_dbm", "gain_db", "phase_deg", "supply_ma", "iq_ma", "cs_drain_min_v")
SAVED = ("v(src)", "v(sec)", "i(vddrf)", "v(xpa.mid_p)", "v(xpa.mid_n)")


def vcg_list(corner):
    """The held vcg values at this corner: CELLMAP_VCG (tt values, blank-separated) or VCG_TT, moved by the offset."""
    if corner.name not in VCG_OFFSET:
        raise rfbench.BenchError(f"no vcg offset for corner {corner.name}")
    text = os.environ.get("CELLMAP_VCG", "").strip()
    try:
        values = [float(item) for item in text.replace(",", " ").split()] if text else list(VCG_TT)
    except ValueError:
        raise rfbench.BenchError(f"CELLMAP_VCG is not a list of voltages: {text!r}") from None
    if len(values) < 2:
        raise rfbench.BenchError("the map needs at least two vcg values")
    return sorted(value + VCG_OFFSET[corner.name] for value in values)


def sweep(corner, code, vcg, vcs):
    """One stepped sweep at a held vcg; the first level is undriven and gives Iq."""
    name = f"cellmap_{vcg * 1000:.0f}mv"
    levels = [-math.inf, *LEVELS_DBM]
    timing = SteppedSweep(len(levels), LEVEL_TIME, onetone.RAMP, WINDOW)
    deck = rfbench.cell_harness(corner, onetone.stepped_source(levels, timing), vcg, vcs,
                                title="pa_cell stepped one-tone sweep at a held vcg")
    deck += "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(SAVED)}",
        f"tran {STEP:.3g} {timing.stop:.4g} 0 {STEP:.3g}",
        f"wrdata {name}.txt {' '.join(SAVED)}",
        ".endc", ".end"]) + "\n"
    rfbench.run(corner, name, deck)

    wave = read_wrdata(corner.folder / f"{name}.txt", SAVED)
    time = wave["time"]
    supply = [-1e3 * mean_value(time, wave["i(vddrf)"], start, WINDOW) for start, _ in timing.windows()]
    rows = []
    for index, level in enumerate(LEVELS_DBM, 1):
        start = timing.window_start(index)
        output = Spectrum(time, wave["v(sec)"], start, WINDOW)
        source = Spectrum(time, wave["v(src)"], start, WINDOW)
        phasor = output.phasor(rfbench.CARRIER) / source.phasor(rfbench.CARRIER)
        inside = (time >= start) & (time <= start + WINDOW)
        drains = np.concatenate([wave["v(xpa.mid_p)"][inside], wave["v(xpa.mid_n)"][inside]])
        pout = output.power_dbm(rfbench.CARRIER, load=50.0)
        rows.append({"vcg_v": vcg, "input_dbm": float(level), "output_dbm": pout, "gain_db": pout - level,
                     "phase_deg": math.degrees(np.angle(phasor)), "supply_ma": supply[index],
                     "iq_ma": supply[0], "cs_drain_min_v": float(drains.min())})

    phase = np.degrees(np.unwrap(np.radians([row["phase_deg"] for row in rows])))
    for row, value in zip(rows, phase):
        row["phase_deg"] = float(value)
    return rows


def align_phase(maps):
    """Move each vcg's phase by whole turns so its lowest level lies within half a turn of the first vcg's."""
    reference = maps[0][0]["phase_deg"]
    for rows in maps[1:]:
        turns = round((rows[0]["phase_deg"] - reference) / 360.0)
        for row in rows:
            row["phase_deg"] -= 360.0 * turns


def main():
    corner = rfbench.Corner()
    values = vcg_list(corner)

    code, iq = rfbench.cell_code(corner, "cellmap_search")
    vcs = rfbench.held_vcs(corner, code, values, "cellmap_vcs")

    with concurrent.futures.ThreadPoolExecutor(max_workers=rfbench.workers(PARALLEL)) as pool:
        maps = list(pool.map(lambda item: sweep(corner, code, *item), zip(values, vcs)))
    align_phase(maps)

    with open(corner.folder / "cellmap.csv", "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=COLUMNS)
        writer.writeheader()
        for rows in maps:
            for row in rows:
                writer.writerow({key: f"{row[key]:.6g}" for key in COLUMNS})

    rfbench.figure("trim_code", code)
    rfbench.figure("trim_iq_ma", iq * 1e3)
    for vcg, rows in zip(values, maps):
        tag = f"{vcg * 1000:.0f}mv"
        gain = np.array([row["gain_db"] for row in rows])
        rfbench.figure(f"iq_{tag}_ma", rows[0]["iq_ma"])
        rfbench.figure(f"gain_{tag}_db", float(np.mean(gain[:2])))
        rfbench.figure(f"expansion_{tag}_db", float(gain.max() - np.mean(gain[:2])))
        try:
            point = p1db(LEVELS_DBM, [row["output_dbm"] for row in rows])
        except CompressionError as error:
            print(f"p1db at vcg {vcg:.3f} V not found: {error}")
            continue
        rfbench.figure(f"p1db_{tag}_dbm", point.output_dbm)
        rfbench.figure(f"p1db_input_{tag}_dbm", point.input_dbm)


if __name__ == "__main__":
    main()
