import os
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import rfbench  # noqa: E402

CELLS = ("pa_cell", "env_det", "cg_shaper", "cs_bias", "trim_cmp")
KIT_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def statements(text):
    """Statements of a SPICE text with continuations joined and comments dropped, .control blocks left out."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    kept, control = [], False
    for statement in joined:
        word = statement.split()[0].lower()
        control = (control or word == ".control") and word != ".endc"
        if not control and word != ".endc":
            kept.append(statement)
    return kept


def ports(path):
    """Port count of every subcircuit defined in a SPICE file."""
    found = {}
    for statement in statements(pathlib.Path(path).read_text(errors="replace")):
        words = statement.split()
        if words[0].lower() == ".subckt":
            found[words[1].lower()] = len([word for word in words[2:] if "=" not in word and word != "params:"])
    return found


def module_ports(path):
    match = re.search(r"^module\s+(\w+)\s*\(([^)]*)\)", pathlib.Path(path).read_text(), re.MULTILINE)
    return match.group(1), len([item for item in match.group(2).split(",") if item.strip()])


def known_ports():
    found = {}
    if not KIT_MODELS.is_dir():
        pytest.fail(f"the kit's ngspice models are not at {KIT_MODELS}")
    for library in sorted(KIT_MODELS.glob("*.lib")):
        found.update(ports(library))
    for path in [*(ROOT / "circuits").glob("*.spice"), *(ROOT / "benches").glob("*.spice")]:
        found.update(ports(path))
    return found


def instances(deck, subcircuits, models=None, seen=None):
    """(name, nodes, cell) of every subcircuit and Verilog-A instance in a deck and in the project files that
    it includes, with the port count that the cell has, or None for a cell that is not known. An included
    file has no title line."""
    top = seen is None
    seen = set() if seen is None else seen
    models = {} if models is None else models
    found = []
    lines = deck.splitlines()
    for statement in statements("\n".join(lines[1:] if top else lines)):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".include":
            path = pathlib.Path(words[1].strip("'\""))
            if path.resolve() not in seen and path.exists():
                seen.add(path.resolve())
                found += instances(path.read_text(errors="replace"), subcircuits, models, seen)
        elif keyword == ".model":
            models[words[1].lower()] = words[2].lower()
        elif keyword[0] in "xn":
            fields = [word for word in words[1:] if "=" not in word]
            cell = fields[-1].lower() if keyword[0] == "x" else models.get(fields[-1].lower(), fields[-1].lower())
            found.append((words[0], len(fields) - 1, cell, subcircuits.get(cell)))
    return found


def mismatches(deck, subcircuits):
    return [(name, nodes, cell, count) for name, nodes, cell, count in instances(deck, subcircuits)
            if count != nodes]


class FakeCorner:
    def __init__(self, folder):
        self.name = "tt_2v5_27c"
        self.folder = folder
        self.vdd = 2.5
        self.dvdd = 1.2
        self.header = folder / "header.spice"
        self.header.write_text("* corner header\n")
        self.netlist = folder / "cells.spice"
        self.netlist.write_text("".join((ROOT / "circuits" / f"{cell}.spice").read_text() + "\n" for cell in CELLS))


@pytest.fixture
def corner(tmp_path):
    return FakeCorner(tmp_path)


@pytest.fixture(scope="module")
def subcircuits():
    found = known_ports()
    name, count = module_ports(ROOT / "model" / "pa_cell_model.va")
    found[name] = count
    return found


def decks(corner):
    parameters = {**model.PORTS, "gm": 1e-3}
    return {
        "macro": rfbench.harness(corner, "vsrc src 0 0"),
        "cell": rfbench.cell_harness(corner, "vsrc src 0 0", 1.88, 0.53),
        "dc": rfbench.dc_harness(corner, 11, 1),
        "dc held": rfbench.dc_harness(corner, 11, 1, held=1.88),
        "model": model.model_harness(corner.header, "vsrc src 0 0", parameters),
        "model held": model.model_harness(corner.header, "vsrc src 0 0", parameters, vcg=1.88),
    }


@pytest.mark.parametrize("kind", ["macro", "cell", "dc", "dc held", "model", "model held"])
def test_every_instance_has_its_cells_port_count(corner, subcircuits, kind):
    deck = decks(corner)[kind]
    found = instances(deck, subcircuits)
    assert found, "the deck has no instances"
    assert [item for item in found if item[3] is None] == []
    assert mismatches(deck, subcircuits) == []


def test_each_harness_places_its_blocks(corner, subcircuits):
    placed = {kind: {cell for _, _, cell, _ in instances(deck, subcircuits)} for kind, deck in decks(corner).items()}
    assert {"shapacg", "pa_cell", "env_det", "cg_shaper", "cs_bias", "trim_cmp", "balun_in", "balun_out"} <= placed["macro"]
    assert {"pa_cell", "env_det"} <= placed["cell"] and not {"cg_shaper", "cs_bias"} & placed["cell"]
    assert {"pa_cell", "env_det", "cg_shaper", "cs_bias"} <= placed["dc held"]
    assert "pa_cell_model" in placed["model"] and "pa_cell" not in placed["model"]


def test_a_stale_instance_is_caught(subcircuits):
    deck = "stale\nxenv gate_p gate_n vcs env envref vdd 0 env_det\nxpa a b c pa_cell\nxq a b c d nowhere\n"
    assert mismatches(deck, subcircuits) == [("xenv", 7, "env_det", 6), ("xpa", 3, "pa_cell", 12),
                                             ("xq", 4, "nowhere", None)]


def test_instance_puts_renamed_nets_on_their_ports():
    line = rfbench.instance("xshape", "cg_shaper", env="envsh", tail="itail", vss="0")
    assert line == "xshape envsh envref vcg ibsh itail vdd 0 cg_shaper"
    with pytest.raises(rfbench.BenchError, match="no port trap"):
        rfbench.instance("xpa", "pa_cell", trap="0")
