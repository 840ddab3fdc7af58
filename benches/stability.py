"""Rollett K and |Delta| of the power cell from 0.1 to 10 GHz, K at the cell's own ports from 10 MHz to 0.1 GHz,
and the damping of vcg and vcs after a supply step.

The damping is that of the ringing mode fitted to the settling after the step (measure.settling), so a
slow bias tail that never rings does not count as ringing.

Each vcg level is reached through adapt_en: high gives vcg high, low holds vcg at its compression value.
K is taken three times at each level: at the 50 ohm ports through the baluns, and in differential and in
common mode at the cell's own ports, where no balun loss and no centre tap can hide a conditionally stable
cell. Every port is referred to the board's ground, so the package's vss, supply and trap wires are part of
what is measured.
"""

import numpy as np

import rfbench
from measure import mixed_mode, read_sparameters, read_wrdata, settling, stability_factors

SWEEP = "dec 40 0.1g 10g"

# the cell's own ports are also swept down to the envelope band, where K is printed and judges nothing.
# 200 points a decade: the supply pads resonate with their wires near 8.5 GHz, a dip in the common mode's
# K about 4% wide that 40 points a decade stepped over
CELL_SWEEP = "dec 200 10meg 10g"
BAND_EDGE = 0.1e9
CM_STEP = 50e-3
CM_STEP_TIME = 10e-9
CM_STOP = 300e-9


def sparameters(corner, code, adapt, ports, count, name, title, sweep=SWEEP):
    deck = rfbench.harness(corner, None, code=code, adapt=adapt, ports=ports, title=title)
    entries = " ".join(f"s_{row}_{column}" for row in range(1, count + 1) for column in range(1, count + 1))
    deck += "\n".join([".control", "set wr_singlescale", "set wr_vecnames", f"sp {sweep}",
                       f"wrdata {name}.txt {entries}", ".endc", ".end"]) + "\n"
    rfbench.run(corner, name, deck)
    return read_sparameters(corner.folder / f"{name}.txt")


def balun_ports(corner, code, adapt):
    ports = "\n".join([
        "vp1 pri 0 dc 0 ac 1 portnum 1 z0 50",
        "xbin pri rfin_p rfin_n ctin balun_in",
        "vctin ctin 0 0",
        "xbout rfout_p rfout_n vddrf sec balun_out",
        "vp2 sec 0 dc 0 ac 1 portnum 2 z0 50",
    ])
    return sparameters(corner, code, adapt, ports, 2, f"sp_balun_adapt{adapt}",
                       "shapacg s-parameters through the baluns")


def cell_ports(corner, code, adapt):
    """Four single-ended ports on rfin_p/n and rfout_p/n. The drains are fed through an ideal bias tee
    of the test fixture (1 mH, 10 uF), which is transparent from 10 MHz up."""
    ports = "\n".join([
        "vp1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50",
        "vp2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50",
        "lfeedp vddrf rfout_p 1m",
        "lfeedn vddrf rfout_n 1m",
        "cblockp rfout_p outp 10u",
        "cblockn rfout_n outn 10u",
        "vp3 outp 0 dc 0 ac 1 portnum 3 z0 50",
        "vp4 outn 0 dc 0 ac 1 portnum 4 z0 50",
    ])
    frequency, s = sparameters(corner, code, adapt, ports, 4, f"sp_cell_adapt{adapt}",
                               "shapacg s-parameters at the cell's own ports", CELL_SWEEP)
    return frequency, mixed_mode(s)


def common_mode_loop(corner, code, adapt):
    """A 50 mV step on both supplies, the common-mode disturbance that reaches every bias node,
    read on vcg and vcs."""
    probes = {"vcg": "v(xdut.vcg)", "vcs": "v(xdut.vcs)"}
    step = f"pwl(0 {{vdd}} {CM_STEP_TIME:.3g} {{vdd}} {CM_STEP_TIME + 1e-9:.4g} {{vdd+{CM_STEP:.3g}}})"
    deck = rfbench.harness(corner, "vsrc src 0 0", code=code, adapt=adapt, title="shapacg bias-node step")
    deck = deck.replace("vdd vdd 0 {vdd}", f"vdd vdd 0 {step}").replace("vddrf vddrf 0 {vdd}", f"vddrf vddrf 0 {step}")
    name = f"cm_step_adapt{adapt}"
    deck += "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                       f"save {' '.join(probes.values())}", f"tran 0.1n {CM_STOP:.3g}",
                       f"wrdata {name}.txt {' '.join(probes.values())}", ".endc", ".end"]) + "\n"
    rfbench.run(corner, name, deck)
    wave = read_wrdata(corner.folder / f"{name}.txt")
    return {probe: settling(wave["time"], wave[vector], CM_STEP_TIME).damping for probe, vector in probes.items()}


def main():
    corner = rfbench.Corner()
    code, iq = rfbench.find_code(corner)
    rfbench.figure("trim_code", code)
    rfbench.figure("trim_iq_ma", iq * 1e3)

    worst_k, worst_delta, worst_damping, worst_vcg, worst_low = np.inf, 0.0, np.inf, np.inf, np.inf
    worst_cm_k, worst_cm_delta = np.inf, 0.0
    for adapt in (1, 0):
        frequency, cell = cell_ports(corner, code, adapt)
        band = frequency >= BAND_EDGE * (1 - 1e-9)
        low = ~band

        # the common mode at the cell's own ports has rows of its own beside the differential ones
        for label, (frequency_band, s) in (("balun", balun_ports(corner, code, adapt)),
                                           ("cell", (frequency[band], cell.sdd[band])),
                                           ("cell_cm", (frequency[band], cell.scc[band]))):
            k, delta = stability_factors(s)
            rfbench.figure(f"k_min_{label}_adapt{adapt}", float(np.min(k)))
            rfbench.figure(f"k_min_{label}_adapt{adapt}_ghz", float(frequency_band[np.argmin(k)] / 1e9))
            rfbench.figure(f"delta_max_{label}_adapt{adapt}", float(np.max(delta)))
            if label == "cell_cm":
                worst_cm_k = min(worst_cm_k, float(np.min(k)))
                worst_cm_delta = max(worst_cm_delta, float(np.max(delta)))
            else:
                worst_k = min(worst_k, float(np.min(k)))
                worst_delta = max(worst_delta, float(np.max(delta)))

        # below the band, from 10 MHz, differential and common mode
        for label, s in (("cell_low", cell.sdd[low]), ("cell_cm_low", cell.scc[low])):
            k, delta = stability_factors(s)
            rfbench.figure(f"k_min_{label}_adapt{adapt}", float(np.min(k)))
            rfbench.figure(f"k_min_{label}_adapt{adapt}_mhz", float(frequency[low][np.argmin(k)] / 1e6))
            rfbench.figure(f"delta_max_{label}_adapt{adapt}", float(np.max(delta)))
            worst_low = min(worst_low, float(np.min(k)))

        for label, zeta in common_mode_loop(corner, code, adapt).items():
            rfbench.figure(f"cm_damping_{label}_adapt{adapt}", zeta)
            worst_damping = min(worst_damping, zeta)
            if label == "vcg":
                worst_vcg = min(worst_vcg, zeta)

    rfbench.figure("k_min", worst_k)
    rfbench.figure("k_min_low", worst_low)
    rfbench.figure("delta_max", worst_delta)
    rfbench.figure("k_min_cm", worst_cm_k)
    rfbench.figure("delta_max_cm", worst_cm_delta)
    rfbench.figure("cm_damping_min", worst_damping)
    rfbench.figure("vcg_damping", worst_vcg)


if __name__ == "__main__":
    main()
