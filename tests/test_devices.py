import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import devices  # noqa: E402
import rfbench  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "devices_macro.spice").read_text()


def test_every_device_is_found_with_its_nets_named_as_ngspice_names_them():
    found = devices.mos_devices(CASE, "top", "xdut", {"vdd": "chip_vdd", "vss": "chip_vss"})
    assert found == [
        ("xdut.xb.xp1", "sg13_hv_pmos", "out", "chip_vdd"),
        ("xdut.xb.xl1.xm1", "sg13_lv_nmos", "out", "chip_vss"),
        ("xdut.xb.x3", "sg13_hv_nmos", "xdut.xb.mid", "0"),
    ]


def test_an_undefined_block_stops_the_walk():
    text = CASE.replace("xl1 out mid vss leaf", "xl1 out mid vss nosuchcell")
    with pytest.raises(rfbench.BenchError, match="nosuchcell"):
        devices.mos_devices(text, "top", "xdut", {})


def test_a_wrong_node_count_stops_the_walk():
    text = CASE.replace("xl1 out mid vss leaf", "xl1 out mid leaf")
    with pytest.raises(rfbench.BenchError, match="ports of leaf"):
        devices.mos_devices(text, "top", "xdut", {})


def test_an_unclosed_subcircuit_stops_the_walk():
    with pytest.raises(rfbench.BenchError, match="not closed"):
        devices.mos_devices(CASE.replace(".ends top", ""), "top", "xdut", {})



def test_an_undefined_top_stops_the_walk():
    with pytest.raises(rfbench.BenchError, match="top notop"):
        devices.mos_devices(CASE, "notop", "xdut", {})
