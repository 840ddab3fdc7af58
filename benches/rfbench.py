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
SHAPER_OHM = 120.0  # output resistance of the shaper's vcg follower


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


# the macro's supplies and traps reach the board through the package; its pins are chip_vdd, chip_dvdd,
# chip_vss, trap_cs and trap_cg
PACKAGE = "xpkg vdd dvdd chip_vdd chip_dvdd chip_vss trap_cs trap_cg package"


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
    The supplies and the trap pins reach the macro through the package.
    """
    lines = [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT}/circuits/shapacg.spice",
        f".include {ROOT}/benches/baluns.spice",
        f".include {ROOT}/benches/package.spice",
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
        "xdut rfin_p rfin_n rfout_p rfout_n chip_vdd chip_dvdd chip_vss adapt_en trim_en code4 code3 code2 code1 code0 cmp_clk half cmp_out itrim trap_cs trap_cg shapacg",
    ]
    return "\n".join(lines) + "\n"


def cell_harness(corner, source, vcg, code=NOMINAL_CODE, half=1, title="pa_cell testbench"):
    """Deck text up to .control: pa_cell on the board with cs_bias and env_det as in the macro.

    cg_shaper is left out. Its follower is replaced by the source vcgset behind
    SHAPER_OHM, and the shaper's current inputs return to vdd. vcg is a
    parameter (vcgset), so a control block can move it with alterparam.
    """
    lines = [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT}/benches/baluns.spice",
        *supplies_and_logic(code, half, 1, "0", "0", f"vcgset={vcg:.6g}"),
        "ritrim itrim 0 100k",
        "",
        "vvcg vcg_s 0 {vcgset}",
        f"rvcg vcg_s vcg {SHAPER_OHM:g}",
        "",
        board_ports(source),
        "",
        "xpa rfin_p rfin_n rfout_p rfout_n gate_p gate_n vcs vcg 0 0 0 pa_cell",
        "xenv gate_p gate_n vcs env envref vdd 0 env_det",
        "xbias vcs vcg sense_rep itrim vdd vdd vdd trim_en adapt_en half code4 code3 code2 code1 code0 vdd dvdd 0 cs_bias",
        "",
        "cwvcs vcs 0 60f",
        "cwvcg vcg 0 80f",
        "cwenv env 0 10f",
        "cwref envref 0 10f",
        "cwrep sense_rep 0 40f",
        "cwtrim itrim 0 40f",
        "cwgp gate_p 0 15f",
        "cwgn gate_n 0 15f",
    ]
    return "\n".join(lines) + "\n"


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
        head = harness(corner, "vsrc src 0 0", code=0, half=0, adapt=adapt, title="shapacg dc code search")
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


def figure(name, value, digits=4):
    """Print one figure for signoff."""
    print(f"{name} = {value:.{digits}g}")
