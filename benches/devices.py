"""Every MOS device of the macro read from the top level: its path, its kind and the nets of its drain and
source as ngspice names them, from the netlists that a run simulates (schematics and extracted layouts)."""

import rfbench

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# the kit's passives that the blocks use, which hold no MOS device
PASSIVES = ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim")


def statements(text):
    """Statements of a SPICE text: continuations joined, comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if line.startswith("+"):
            if not joined:
                raise rfbench.BenchError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """Each .subckt of the text as (ports, instance lines), by name."""
    found, current = {}, None
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise rfbench.BenchError(f".subckt {words[1]} opens inside .subckt {current}")
            current = words[1].lower()
            if current in found:
                raise rfbench.BenchError(f".subckt {current} is defined twice")
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise rfbench.BenchError(".ends without .subckt")
            current = None
        elif current is not None and keyword[0] == "x":
            found[current][1].append([word.lower() for word in words if "=" not in word])
    if current is not None:
        raise rfbench.BenchError(f".subckt {current} is not closed")
    return found


def mos_devices(text, top, prefix, nets):
    """Every MOS device under the instance prefix of subcircuit top, whose ports are on the nets given.

    Returns (path, model, drain, source) with drain and source as ngspice names the nodes; a subcircuit
    that is neither defined in the text nor a MOS model stops the walk, so no device goes unread.
    """
    cells = subcircuits(text)
    devices = []

    def walk(name, path, mapping):
        ports, instances = cells[name]

        def net(node):
            return mapping.get(node, node if node == "0" else f"{path}.{node}")

        for words in instances:
            instance, nodes, model = words[0], words[1:-1], words[-1]
            child = f"{path}.{instance}"
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise rfbench.BenchError(f"{child}: a MOS device needs four nodes, it has {len(nodes)}")
                devices.append((child, model, net(nodes[0]), net(nodes[2])))
            elif model in PASSIVES:
                continue
            elif model not in cells:
                raise rfbench.BenchError(f"{child} is an instance of {model}, which the netlists do not define")
            elif len(cells[model][0]) != len(nodes):
                raise rfbench.BenchError(f"{child}: {len(nodes)} nodes against {len(cells[model][0])} ports of {model}")
            else:
                walk(model, child, dict(zip(cells[model][0], (net(node) for node in nodes))))

    if top not in cells:
        raise rfbench.BenchError(f"the netlists do not define the top {top}")
    walk(top, prefix, {port: nets.get(port, port) for port in cells[top][0]})
    return devices


def macro_devices(corner):
    """Every MOS device of the macro as the harness places it (xdut), from the corner's netlists."""
    text = read_text(corner.netlist) + "\n" + read_text(rfbench.ROOT / "circuits" / "shapacg.spice")
    return mos_devices(text, "shapacg", "xdut", {"vdd": "chip_vdd", "dvdd": "chip_dvdd", "vss": "chip_vss"})


def read_text(path):
    try:
        with open(path) as source:
            return source.read()
    except OSError as error:
        raise rfbench.BenchError(f"netlist {path} can't be read: {error}") from None

