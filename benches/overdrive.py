"""Device voltages of the cascode driven 6 dB past its own P1dB, in adaptive and in fixed mode."""

import numpy as np

import onetone
import rfbench
from measure import p1db

OVERDRIVE_DB = 6.0
SEARCH_LEVELS_DBM = [-16, -12, -6, -2, 0, 1, 2, 3, 4]


def main():
    corner = rfbench.Corner()
    code, iq = rfbench.find_code(corner)
    levels = np.array(SEARCH_LEVELS_DBM, dtype=float)
    sweep = onetone.sweep(corner, code, 1, "overdrive_sweep", SEARCH_LEVELS_DBM)
    point = p1db(levels, sweep["pout"])
    drive = point.input_dbm + OVERDRIVE_DB

    rfbench.figure("trim_code", code)
    rfbench.figure("p1db_dbm", point.output_dbm)
    rfbench.figure("drive_dbm", drive)
    for adapt, label in ((1, "adaptive"), (0, "fixed")):
        run = onetone.sweep(corner, code, adapt, f"overdrive_{label}", [drive])
        rfbench.figure(f"pout_{label}_dbm", run["pout"][0])
        rfbench.figure(f"vds_hv_{label}_v", run["hv_peak"][0])
        rfbench.figure(f"vds_lv_{label}_v", run["lv_peak"][0])
        rfbench.figure(f"gate_swing_{label}_v", run["gate_swing"][0])


if __name__ == "__main__":
    main()
