"""Logic bench of sar_trim: the self-checking testbench around a model of the analog side, and the reset test."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "sar_trim.sv"
SOURCES = ROOT / "benches" / "logic"

# top module: the figure it prints, the marker of the lines that the figure counts, its own sources
BENCHES = {
    "sar_bench": ("failures", "FAIL ", ["sar_analog.sv", "sar_bench.sv"]),
    "sar_reset": ("unknown_outputs", "UNKNOWN ", ["sar_reset.sv"]),
}


class BenchError(Exception):
    pass


def count(text, figure, marker):
    """The count printed as 'figure = N', which must agree with the number of lines that start with marker."""
    printed = [line for line in text.splitlines() if re.match(rf"\s*{figure}\b", line)]
    if not printed:
        raise BenchError(f"no '{figure}' line")
    if len(printed) > 1:
        raise BenchError(f"'{figure}' printed {len(printed)} times")
    match = re.fullmatch(rf"{figure} = (\d+)", printed[0].strip())
    if not match:
        raise BenchError(f"unparsed line '{printed[0].strip()}'")
    value = int(match[1])
    listed = sum(line.startswith(marker) for line in text.splitlines())
    if listed != value:
        raise BenchError(f"'{figure}' is {value} but {listed} lines start with '{marker.strip()}'")
    return value


def run_tool(argv, folder, log):
    with open(folder / log, "w") as out:
        result = subprocess.run(argv, cwd=folder, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{argv[0]} exited with {result.returncode}, see {folder / log}")
    return text


def run(folder, top, sources):
    """Compile and run one top module in folder; return what vvp printed."""
    files = [str(DESIGN), *(str(SOURCES / name) for name in sources)]
    run_tool(["iverilog", "-g2012", "-Wall", "-s", top, "-o", f"{top}.vvp", *files], folder, f"{top}.compile.log")
    text = run_tool(["vvp", "-n", f"{top}.vvp"], folder, f"{top}.log")
    # vvp exits with 0 after $error, so its messages are looked for
    if re.search(r"(?m)^(ERROR|FATAL|Error)\b", text):
        raise BenchError(f"vvp reported an error, see {folder / (top + '.log')}")
    return text


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    try:
        for top, (figure, marker, sources) in BENCHES.items():
            text = run(folder, top, sources)
            figures[figure] = count(text, figure, marker)
            for line in text.splitlines():
                if line.startswith(marker):
                    print(line)
    except (BenchError, OSError) as problem:
        print(f"logic: {problem}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
