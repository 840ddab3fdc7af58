import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location(
    "logic", pathlib.Path(__file__).resolve().parent.parent / "benches" / "logic.py"
)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

GOOD = """FAIL case 3 (e +20.92%, offset +0.108%): trim_sat 0 at code 0
FAIL coverage: no case ended at code 0
failures = 2
sar_bench.sv:355: $finish called at 342150000 (1ps)
"""


def test_good_output():
    assert logic.count(GOOD, "failures", "FAIL ") == 2


def test_clean_reset_output():
    assert logic.count("unknown_outputs = 0\n", "unknown_outputs", "UNKNOWN ") == 0


def test_missing_line():
    with pytest.raises(logic.BenchError, match="no 'failures' line"):
        logic.count(GOOD.replace("failures = 2\n", ""), "failures", "FAIL ")


@pytest.mark.parametrize("line", ["failures = 2x", "failures = ", "failures = -1", "failures 2"])
def test_garbled_line(line):
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.count(GOOD.replace("failures = 2", line), "failures", "FAIL ")


def test_count_disagrees_with_its_lines():
    with pytest.raises(logic.BenchError, match="lines start with"):
        logic.count(GOOD.replace("failures = 2", "failures = 0"), "failures", "FAIL ")


def test_repeated_line():
    with pytest.raises(logic.BenchError, match="printed 2 times"):
        logic.count(GOOD + "failures = 2\n", "failures", "FAIL ")
