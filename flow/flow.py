"""Stock OpenROAD flow of sar_trim on the sg13g2 cells, and the figures read from its routed design."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sar_trim.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_trim"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# one corner in each session, timed on the flow's own extraction
TIMING_TCL = """\
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# the fanout count alone crashes this openroad (signal 11 in CheckFanouts::check), the report first does not
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"

check_antennas
"""


class ReportError(Exception):
    pass


def find(text, pattern, what, last=False):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found or (len(found) > 1 and not last):
        raise ReportError(f"{what}: {len(found)} lines match '{pattern}'")
    return found[-1]


def count(text, pattern, what, last=False):
    value = find(text, pattern, what, last)
    if not value.isdigit():
        raise ReportError(f"{what}: '{value}' is not a count")
    return int(value)


def slack(text, pattern, what):
    value = find(text, pattern, what)
    try:
        number = float(value)
    except ValueError:
        raise ReportError(f"{what}: '{value}' is not a number") from None
    # an unconstrained design reports INF
    if not math.isfinite(number):
        raise ReportError(f"{what}: {value}")
    return number


def read_route(text):
    """Violations left by the detailed router, from its last pass."""
    find(text, r"^\[INFO DRT-0198\] (Complete detail routing)\.$", "route completion", last=True)
    return count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", "route violations", last=True)


def read_corner(text, corner):
    # a warning here is an SDC name that matches nothing, a missing view or an unread SPEF
    warning = re.search(r"^\[(WARNING|ERROR) .*$", text, re.MULTILINE)
    if warning:
        raise ReportError(f"{corner} timing: {warning.group(0)}")
    return {
        "setup": slack(text, r"^worst slack max (\S+)$", f"{corner} setup slack"),
        "hold": slack(text, r"^worst slack min (\S+)$", f"{corner} hold slack"),
        "slew": count(text, r"^max slew violations (\S+)$", f"{corner} max slew"),
        "capacitance": count(text, r"^max capacitance violations (\S+)$", f"{corner} max capacitance"),
        "fanout": count(text, r"^max fanout violations (\S+)$", f"{corner} max fanout"),
        "antennas": count(text, r"\[INFO ANT-0002\] Found (\S+) net violations", f"{corner} antennas"),
    }


def figures(route_log, corner_logs):
    """Violations and worst slacks over the corners, from the route log and one timing log for each corner."""
    if not corner_logs:
        raise ReportError("no corner was timed")
    corners = {name: read_corner(text, name) for name, text in corner_logs.items()}
    violations = read_route(route_log)
    violations += max(corner["antennas"] for corner in corners.values())
    violations += sum(corner["slew"] + corner["capacitance"] + corner["fanout"] for corner in corners.values())
    setup = min(corner["setup"] for corner in corners.values())
    hold = min(corner["hold"] for corner in corners.values())
    return violations, setup, hold


def run(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        sys.exit(f"{command[0]} failed with exit {result.returncode}, see {log}\n" + "\n".join(tail))


def main():
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            sys.exit(f"missing tool: {tool}")

    # every run starts from synthesis, because the flow's own targets do not follow changes
    # to config.mk or its Tcl files
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # the flow's own lvs target fails as installed, so the run stops at finish
    run(
        ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         "NUM_CORES=2", "finish"],
        work / "flow.log",
    )

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    script = work / "timing.tcl"
    script.write_text(TIMING_TCL)
    corner_logs = {}
    for corner, liberty in CORNERS.items():
        environment = dict(
            os.environ,
            TIMING_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
            TIMING_ODB=str(results / "6_final.odb"),
            TIMING_SDC=str(SDC),
            TIMING_SPEF=str(results / "6_final.spef"),
        )
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "2", str(script)], log, environment)
        corner_logs[corner] = log.read_text()

    try:
        violations, setup, hold = figures((logs / "5_2_route.log").read_text(), corner_logs)
    except (OSError, ReportError) as error:
        sys.exit(f"flow reports: {error}")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
