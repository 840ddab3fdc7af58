"""Shared harness of the command testbenches: deck text, ngspice runs and the DC code search."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

TARGET_IQ = 12e-3
NOMINAL_CODE = 11
CARRIER = 2.4e9
CODE_BITS = 5
# output resistance of the shaper's vcg driver, a loop and not a follower: a current into vcg moves the
# replica follower's source with it, and the OTA returns five copies of its input pair's current, so the
# node sees 1/(5 gm) of that pair. An ac run of the model bench reads 172 ohm at vcg high and 187 ohm at vcg
# low at tt_2v5_27c (161 to 207 ohm over the corners); held vcg runs use this value, the model the corner's own
SHAPER_OHM = 180.0
VCS_OHM = 50.0  # the vcs diode, one tenth of the cell at 1.2 ma

# port order of each block, as its subcircuit gives it; every instance line of the benches is built here
BLOCK_PORTS = {
    "pa_cell": "rfin_p rfin_n rfout_p rfout_n gate_p gate_n vcs vcg vss trap_cs trap_cg damp_cs",
    "env_det": "gate_p gate_n env envref vdd vss",
    "cg_shaper": "env envref vcg ibsh tail vdd vss",
    "cs_bias": "vcs vcg sense_rep itrim ibsh itail trim_en adapt_en half code4 code3 code2 code1 code0 vdd dvdd vss",
    "shapacg": "rfin_p rfin_n rfout_p rfout_n vdd dvdd vss adapt_en trim_en code4 code3 code2 code1 code0 cmp_clk "
               "half cmp_out itrim trap_cs trap_cg damp_cs",
}


def workers(wanted):
    """Simulations a bench may run at once: what it wants, never more than the cores it may use.

    SHAPACG_JOBS lowers the cap further on a shared machine.
    """
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)
    limit = os.environ.get("SHAPACG_JOBS", "").strip()
    if limit:
        try:
            cores = min(cores, int(limit))
        except ValueError:
            raise BenchError(f"SHAPACG_JOBS is not a whole number: {limit!r}") from None
    return max(1, min(wanted, cores))


class BenchError(RuntimeError):
    """A simulation failed or left no usable result."""


def instance(name, block, **nets):
    """Instance line of a block, each port on the net of its own name unless nets renames it."""
    ports = BLOCK_PORTS[block].split()
    unknown = sorted(set(nets) - set(ports))
    if unknown:
        raise BenchError(f"{block} has no port {', '.join(unknown)}")
    return " ".join([name, *(nets.get(port, port) for port in ports), block])


class Corner:
    """What signoff tells a command bench about its run."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.dvdd = float(os.environ["SIGNOFF_DVDD"])
        except KeyError as missing:
            raise BenchError(f"signoff variable {missing} is not set") from None


# Solver options. The project's own, those of the [spice] table in signoff/shapacg.toml, hold for the DC
# code searches and the stability bench. The RF benches read whole tones and take reltol 1e-3: against
# 1e-4 the one-tone sweep at tt_2v5_27c moved P1dB by 0.02 dB and PAE by 0.3% of its value in less than
# half the time, and a two-tone run at 5 ps moved IMD3 by at most 0.04 dB (record of the Sign-off cost).
# The trim bench takes the same, with its own check; the envelope and system decks set theirs.
OPTIONS = "method=gear reltol=1e-4"
RF_OPTIONS = "method=gear reltol=1e-3"


def emf_amplitude(available_dbm, source_ohm=50.0):
    """Peak open-circuit voltage of a source that makes available_dbm."""
    return 2.0 * math.sqrt(2.0 * source_ohm * 1e-3 * 10.0 ** (available_dbm / 10.0))


def code_bits(code):
    if not 0 <= code < 2**CODE_BITS:
        raise BenchError(f"code {code} is out of range")
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


def supplies_and_logic(code, half, adapt, trim, strobe, params="", options=OPTIONS):
    """Options, parameters, supplies and the logic inputs, each driven through 100 ohm."""
    bits = code_bits(code)
    lines = [
        f".option {options}",
        f".param {' '.join(f'c{bit}={value}' for bit, value in enumerate(bits))} hf={half} ad={adapt} {params}",
        "",
        "vdd vdd 0 {vdd}",
        "vddrf vddrf 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        "",
        "vadapt adapt_s 0 {ad*dvdd}",
        "radapt adapt_s adapt_en 100",
        "vhalf half_s 0 {hf*dvdd}",
        "rhalf half_s half 100",
        f"vtrim trim_s 0 {trim}",
        "rtrim trim_s trim_en 100",
        f"vclk clk_s 0 {strobe}",
        "rclk clk_s cmp_clk 100",
    ]
    for bit in range(CODE_BITS):
        lines += [f"vc{bit} c{bit}s 0 {{c{bit}*dvdd}}", f"rc{bit} c{bit}s code{bit} 100"]
    return lines


# pad capacitance of every logic input, from benches/package.spice
LOGIC_PADS = "xpads adapt_en trim_en half cmp_clk code0 code1 code2 code3 code4 chip_vss logic_pads"


# the macro's supplies, traps and damping branch reach the board through the package; its pins are chip_vdd,
# chip_dvdd, chip_vss, trap_cs, trap_cg and damp_cs
PACKAGE = "xpkg vdd dvdd chip_vdd chip_dvdd chip_vss trap_cs trap_cg damp_cs package"


def deck_head(corner, title, *includes):
    """Title and includes of a deck: the corner's header and netlist, the named circuits, and the board's
    baluns and package."""
    return [title, f".include {corner.header}", f".include {corner.netlist}",
            *(f".include {ROOT}/{path}" for path in includes),
            f".include {ROOT}/benches/baluns.spice", f".include {ROOT}/benches/package.spice"]


def board_ports(source):
    """The source through 50 ohm into the input balun, and the output balun into a 50 ohm load."""
    return "\n".join([
        source,
        "rsrc src pri 50",
        "xbin pri rfin_p rfin_n ctin balun_in",
        "vctin ctin 0 0",
        "xbout rfout_p rfout_n vddrf sec balun_out",
        "rload sec 0 50",
    ])


def harness(corner, source, code=NOMINAL_CODE, half=1, adapt=1, title="shapacg testbench", ports=None,
            trim="0", strobe="0", itrim=None, params="", options=OPTIONS):
    """Deck text up to .control: the macro, supplies, logic inputs, the tester's itrim and the RF ports.

    By default the source feeds the input balun through 50 ohm and the output
    balun drives a 50 ohm load; ports replaces both. trim and strobe are the
    source values of trim_en and cmp_clk, and itrim the tester's current
    sunk from the pin. The centre tap of the output balun has its own supply
    (vddrf), so the cell current can be read apart from the rest of the macro.
    The supplies, the trap pins and damp_cs reach the macro through the package.
    """
    lines = [
        *deck_head(corner, title, "circuits/shapacg.spice"),
        *supplies_and_logic(code, half, adapt, trim, strobe, params, options),
        "ccmp cmp_out 0 25f",
        "ritrim itrim 0 100k",
    ]
    if itrim is not None:
        lines += [f"iitrim itrim 0 {itrim}"]
    lines += [""]
    if ports is None:
        ports = board_ports(source)
    lines += [
        ports,
        "",
        PACKAGE,
        LOGIC_PADS,
        instance("xdut", "shapacg", vdd="chip_vdd", dvdd="chip_dvdd", vss="chip_vss"),
    ]
    return "\n".join(lines) + "\n"


def cell_harness(corner, source, vcg, vcs, title="pa_cell block run at a held vcg"):
    """Deck text up to .control: pa_cell with its detector in the package on the board, vcs and vcg held
    from the chip's ground behind the output resistances of their drivers, at values found at DC by
    dc_harness."""
    lines = [
        *deck_head(corner, title),
        f".option {RF_OPTIONS}",
        "vdd vdd 0 {vdd}",
        "vddrf vddrf 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        f"vvcg vcg_s chip_vss {vcg:.6g}",
        f"rvcg vcg_s vcg {SHAPER_OHM:g} ; the shaper's output resistance",
        f"vvcs vcs_s chip_vss {vcs:.6g}",
        f"rvcs vcs_s vcs {VCS_OHM:g} ; the vcs diode's output resistance",
        board_ports(source),
        PACKAGE,
        instance("xpa", "pa_cell", vss="chip_vss"),
        instance("xenv", "env_det", vdd="chip_vdd", vss="chip_vss"),
        "cenv env chip_vss 20f ; the shaper's input pair and its wire, as the detector's load",
        "cref envref chip_vss 20f ; the same on the reference side",
        "cwvcs vcs chip_vss 60f ; estimated wire, as in the macro",
        "cwvcg vcg chip_vss 80f ; estimated wire, as in the macro",
        "cwgp gate_p chip_vss 15f ; estimated wire, as in the macro",
        "cwgn gate_n chip_vss 15f ; estimated wire, as in the macro",
    ]
    return "\n".join(lines) + "\n"


def dc_harness(corner, code, half, held=None, title="pa_cell with its bias, dc"):
    """The cell, detector, shaper and bias at DC. With held=None the shaper drives vcg as in the macro,
    through venvoffset in series with its env input; otherwise vcg is held at vcgset behind the shaper's
    output resistance and the shaper drives a copy of the vcg node's load."""
    shaper_out = "vcg" if held is None else "vcgsh"
    lines = [
        *deck_head(corner, title),
        *supplies_and_logic(code, half, 1, "0", "0", f"vcgset={held or 0:.6g}"),
        "ritrim itrim 0 100k ; the pin left open, as in the field",
        board_ports("vsrc src 0 0"),
        "",
        PACKAGE,
        LOGIC_PADS,
        instance("xpa", "pa_cell", vss="chip_vss"),
        instance("xenv", "env_det", vdd="chip_vdd", vss="chip_vss"),
        "venvoffset envsh env 0",
        instance("xshape", "cg_shaper", env="envsh", vcg=shaper_out, tail="itail", vdd="chip_vdd", vss="chip_vss"),
        instance("xbias", "cs_bias", vdd="chip_vdd", dvdd="chip_dvdd", vss="chip_vss"),
        "cwvcs vcs chip_vss 60f ; estimated wire, as in the macro",
        "cwvcg vcg chip_vss 80f ; estimated wire, as in the macro",
    ]
    if held is not None:
        lines += ["vvcg vcg_s chip_vss {vcgset}", f"rvcg vcg_s vcg {SHAPER_OHM:g} ; the shaper's output resistance",
                  "xcsh vcgsh chip_vss cap_cmim w=52u l=52u ; 4 pf, as the plate of the cell's vcg trap",
                  "xcgates vcgsh chip_vss cap_cmim w=30u l=30u ; 1.4 pf, about the two cg gates"]
    return "\n".join(lines) + "\n"


def cell_code(corner, name):
    """Code search of the cell's block runs, with the shaper driving vcg as in the undriven macro."""
    return find_code(corner, head=dc_harness(corner, 0, 0, title="pa_cell code search"), name=name)


def held_vcs(corner, code, values, name):
    """vcs at each held vcg, from operating points of the DC harness at the code."""
    control = [".control"]
    for index, vcg in enumerate(values):
        control += [f"alter vvcg dc = {vcg:.6g}", "op", f"let vcs{index} = v(vcs)", f"echo \"vcs_{index} = $&vcs{index}\""]
    deck = dc_harness(corner, code, 1, held=values[0], title="vcs at held vcg") + "\n".join([*control, ".endc", ".end"])
    text = run(corner, name, deck + "\n")
    return [logged_value(text, f"vcs_{index}") for index in range(len(values))]


def run(corner, name, deck):
    """Run one deck in the corner's folder and return its log; any ngspice error is fatal."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as out:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=corner.folder, stdout=out, stderr=subprocess.STDOUT
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {path}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"{path}: {line.strip()}")
    return text


def logged_value(text, key):
    match = re.findall(rf"^{re.escape(key)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"no '{key}' in the ngspice log")
    try:
        return float(match[-1])
    except ValueError:
        raise BenchError(f"'{key}' is not a number: {match[-1]}") from None


def apply_code(variable):
    """Control lines that apply the code held in the ngspice variable of that name.

    Codes are kept in variables, not vectors, because every analysis opens a new plot.
    """
    lines = []
    for bit in range(CODE_BITS):
        lines += [f"let bit{bit} = floor(${variable}/{2**bit}) - 2*floor(${variable}/{2**(bit + 1)})",
                  f"alterparam c{bit} = $&bit{bit}"]
    return lines


def search_lines(step, keep):
    """Control lines of a successive-approximation search, MSB first, with the half step off.

    step runs one trial with the code in $trial applied; keep is the condition,
    on what step measured, under which the trial bit stays set.
    """
    lines = ["alterparam hf = 0", "set code = 0"]
    for weight in (16, 8, 4, 2, 1):
        lines += [f"let trial = $code + {weight}", "set trial = \"$&trial\"", *apply_code("trial"), "reset",
                  *step(weight), f"if {keep(weight)}", "set code = $trial", "end"]
    return lines


def find_code(corner, adapt=1, target=TARGET_IQ, head=None, name=None):
    """Search of the code for the cell's quiescent current, at DC.

    The half step is off during the search and on afterwards, so the final
    current is the nearest step to the target, as the logic does at test.
    head replaces the macro's deck text (it must start at code 0 with the
    half step off), and name the run's name.
    """
    control = [".control",
               *search_lines(lambda weight: ["op", f"let icell{weight} = -i(vddrf)"],
                             lambda weight: f"icell{weight} le {target}"),
               *apply_code("code"), "alterparam hf = 1", "reset", "op", "let icell = -i(vddrf)",
               "echo \"search_code = $code\"", "echo \"search_iq = $&icell\"", ".endc", ".end"]
    if head is None:
        head = harness(corner, "vsrc src 0 0", code=0, half=0, adapt=adapt, title="shapacg dc code search",
                       options=OPTIONS + " noopiter")
    text = run(corner, name or f"search_adapt{adapt}", head + "\n".join(control) + "\n")
    return int(round(logged_value(text, "search_code"))), logged_value(text, "search_iq")


def reach_output(measure, target_dbm, first_drive_dbm, label, tolerance=0.1, attempts=4, slope=1.0):
    """Adjust the drive by secant steps until measure(drive, attempt) gives an output power
    within tolerance of target_dbm; returns the drive and what measure returned."""
    drive = first_drive_dbm
    previous = None
    for attempt in range(attempts):
        output_dbm, result = measure(drive, attempt)
        error = target_dbm - output_dbm
        if abs(error) <= tolerance:
            return drive, result
        if previous is not None and drive != previous[0]:
            slope = max((output_dbm - previous[1]) / (drive - previous[0]), 0.2)
        previous = (drive, output_dbm)
        drive += error / slope
    raise BenchError(f"{label}: output still {error:+.2f} dB from {target_dbm:.2f} dBm after {attempts} runs")


def revision():
    """The commit that records are made from, marked when the working tree differed from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        raise BenchError("the records need the commit they were made from, and git gave none")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return commit.stdout.strip() + (" with uncommitted changes" if changed else "")


def figure(name, value, digits=4):
    """Print one figure for signoff."""
    print(f"{name} = {value:.{digits}g}")
