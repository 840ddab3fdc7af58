"""Impedance of the two common nodes of pa_cell, the CS sources and vcg, from 1 to 6 GHz with and without their traps.

The undriven macro sits in its package at its operating point. A 1 A ac current into the node gives the
node's driving-point impedance, which takes in the cell's own devices, the traps and the package's wires.
Bonded, the package's wires are taken at their nominal length and 10% short and long; open, the trap pads
are left unbonded, which is the cell without its traps.
"""

import rfbench
from measure import impedance_at, parallel_resonance, read_impedance, worst_magnitude

SECOND_HARMONIC = 2 * rfbench.CARRIER
SWEEP = "lin 1001 1g 6g"
WIRES = {"short": 0.9, "nominal": 1.0, "long": 1.1}
NODES = {"cs": "xdut.xpa.source", "cg": "xdut.vcg"}


def deck(corner, code, wire, bonded, name):
    text = rfbench.harness(corner, "vsrc src 0 0", code=code, title="shapacg common-node impedance")
    package = f"{rfbench.PACKAGE} wire={wire:g}"
    if not bonded:
        # the unbonded pads keep a path to dc through 1 gohm, so the operating point is found
        package = "\n".join([package.replace("trap_cs trap_cg", "unbonded_cs unbonded_cg"),
                             "ropencs trap_cs 0 1g", "ropencg trap_cg 0 1g"])
    text = text.replace(rfbench.PACKAGE, package)
    lines = [f"iinj{label} 0 {node} dc 0 ac 0" for label, node in NODES.items()]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for label, node in NODES.items():
        others = [f"alter @iinj{other}[acmag] = 0" for other in NODES if other != label]
        lines += [*others, f"alter @iinj{label}[acmag] = 1", f"ac {SWEEP}",
                  f"let z_re = real(v({node}))", f"let z_im = imag(v({node}))",
                  f"wrdata {name}_{label}.txt z_re z_im"]
    return text + "\n".join([*lines, ".endc", ".end"]) + "\n"


def sweep(corner, code, wire, bonded, name):
    """Impedance of each node against frequency for one package."""
    rfbench.run(corner, name, deck(corner, code, wire, bonded, name))
    return {label: read_impedance(corner.folder / f"{name}_{label}.txt", "z_re", "z_im") for label in NODES}


def main():
    corner = rfbench.Corner()
    code, iq = rfbench.find_code(corner)
    rfbench.figure("trim_code", code)
    rfbench.figure("trim_iq_ma", iq * 1e3)

    bonded = {label: sweep(corner, code, wire, True, f"z_{label}") for label, wire in WIRES.items()}
    open_pads = sweep(corner, code, WIRES["nominal"], False, "z_open")

    for node in NODES:
        at_harmonic = {}
        for label, result in bonded.items():
            frequency, z = result[node]
            at_harmonic[label] = impedance_at(frequency, z, SECOND_HARMONIC)
            rfbench.figure(f"z_{node}_{label}_ohm", abs(at_harmonic[label]))
        wire, worst = worst_magnitude(at_harmonic)
        rfbench.figure(f"z_{node}_ohm", worst)
        rfbench.figure(f"z_{node}_worst_wire", WIRES[wire])

        # a negative real part anywhere would be a negative resistance that the board's terminations see
        rfbench.figure(f"z_{node}_real_min_ohm", min(float(result[node][1].real.min()) for result in bonded.values()))

        frequency, z = open_pads[node]
        rfbench.figure(f"z_{node}_open_ohm", abs(impedance_at(frequency, z, SECOND_HARMONIC)))

        # the highest parallel resonance over the three wire lengths; a node without one prints none
        peaks = [peak for peak in (parallel_resonance(*result[node]) for result in bonded.values()) if peak]
        if peaks:
            peak = max(peaks, key=lambda found: found.magnitude)
            rfbench.figure(f"resonance_{node}_ohm", peak.magnitude)
            rfbench.figure(f"resonance_{node}_ghz", peak.frequency / 1e9)


if __name__ == "__main__":
    main()
