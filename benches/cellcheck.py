"""Two-tone runs of pa_cell at held vcg values, to check the quasi-static IMD3 calculated from the cellmap bench."""

import csv
import math

import cellmap
import rfbench
import twotone
from measure import read_wrdata

# held vcg at tt (V) and total available input power (dBm): 1.60 and 2.10 V at their own P1dB - 6 dB by the
# calculation, 1.79 and 1.99 V at the first cut's test level of 8.71 dBm
CHECKS = ((1.60, -7.40), (1.79, -5.45), (1.99, -6.00), (2.10, -5.15))

COLUMNS = ("vcg_v", "total_input_dbm", "total_dbm", "imd3_lower_dbc", "imd3_upper_dbc")


def two_tone_run(corner, vcg, vcs, total_input_dbm):
    name = f"cellcheck_{vcg * 1000:.0f}mv"
    per_tone = rfbench.emf_amplitude(total_input_dbm - 10 * math.log10(2))
    source = "\n".join([f"vlow src mid 0 sin(0 {per_tone:.6g} {twotone.LOWER:.6g})",
                        f"vhigh mid 0 0 sin(0 {per_tone:.6g} {twotone.UPPER:.6g})"])
    deck = rfbench.cell_harness(corner, source, vcg, vcs, title="pa_cell two-tone run at a held vcg")
    deck += "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(sec)",
        f"tran {twotone.STEP:.3g} {twotone.SETTLE + twotone.WINDOW:.4g} 0 {twotone.STEP:.3g}",
        f"wrdata {name}.txt v(sec)", ".endc", ".end"]) + "\n"
    rfbench.run(corner, name, deck)
    wave = read_wrdata(corner.folder / f"{name}.txt", ["v(sec)"])
    return twotone.read_two_tone(wave)


def main():
    corner = rfbench.Corner()
    offset = cellmap.VCG_OFFSET[corner.name]
    code, iq = rfbench.cell_code(corner, "cellcheck_search")
    vcs = rfbench.held_vcs(corner, code, [vcg + offset for vcg, _ in CHECKS], "cellcheck_vcs")
    rfbench.figure("trim_code", code)
    rfbench.figure("trim_iq_ma", iq * 1e3)

    rows = []
    for (vcg, drive), held in zip(CHECKS, vcs):
        result = two_tone_run(corner, vcg + offset, held, drive)
        tag = f"{(vcg + offset) * 1000:.0f}mv"
        rfbench.figure(f"pout_{tag}_dbm", result.total_dbm)
        rfbench.figure(f"imd3_lower_{tag}_dbc", result.imd3_lower_dbc)
        rfbench.figure(f"imd3_upper_{tag}_dbc", result.imd3_upper_dbc)
        rows.append((vcg + offset, drive, result.total_dbm, result.imd3_lower_dbc, result.imd3_upper_dbc))

    with open(corner.folder / "cellcheck.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(COLUMNS)
        writer.writerows([[f"{value:.6g}" for value in row] for row in rows])


if __name__ == "__main__":
    main()
