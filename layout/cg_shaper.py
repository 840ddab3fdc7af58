import os
from collections import Counter

import pya

# device sizes, set here and nowhere else
SIZES = {
    "xpp": {"w": "40u", "l": "2u", "ng": "4"},
    "xpp2": {"w": "40u", "l": "2u", "ng": "4"},
    "xpa": {"w": "64u", "l": "2u", "ng": "8"},
    "xpk": {"w": "32u", "l": "0.45u", "ng": "4"},
    "xpb": {"w": "40u", "l": "2u", "ng": "4"},
    "xpt": {"w": "10u", "l": "2u", "ng": "2"},
    "xpc": {"w": "10u", "l": "2u", "ng": "2"},
    "xtd": {"w": "16u", "l": "2u", "ng": "2"},
    "xtt": {"w": "16u", "l": "2u", "ng": "2"},
    "xa1": {"w": "10u", "l": "0.13u", "ng": "2"},
    "xa2": {"w": "10u", "l": "0.13u", "ng": "2"},
    "xb1": {"w": "10u", "l": "0.13u", "ng": "2"},
    "xb2": {"w": "10u", "l": "0.13u", "ng": "2"},
    "xpp3": {"w": "40u", "l": "2u", "ng": "4"},
    "xg1": {"w": "10u", "l": "0.13u", "ng": "2"},
    "xg2": {"w": "10u", "l": "0.13u", "ng": "2"},
    "xq1": {"w": "20u", "l": "0.45u", "ng": "4"},
    "xq2": {"w": "20u", "l": "0.45u", "ng": "4"},
    "xrep": {"w": "16u", "l": "0.45u", "ng": "2"},
    "xnt": {"w": "4u", "l": "0.25u", "ng": "1"},
    "xet": {"w": "32u", "l": "0.25u", "ng": "8"},
    "xe1": {"w": "20u", "l": "0.25u", "ng": "4"},
    "xe2": {"w": "20u", "l": "0.25u", "ng": "4"},
    "xc1": {"w": "20u", "l": "0.45u", "ng": "4"},
    "xc2": {"w": "20u", "l": "0.45u", "ng": "4"},
    "xk1": {"w": "10u", "l": "1u", "ng": "2"},
    "xk2": {"w": "10u", "l": "1u", "ng": "2"},
    "xda": {"w": "40u", "l": "0.45u", "ng": "4"},
    "xdm": {"w": "40u", "l": "0.45u", "ng": "4"},
    "xdb": {"w": "40u", "l": "0.45u", "ng": "4"},
    "xnd": {"w": "12u", "l": "0.45u", "ng": "2"},
    "xnb": {"w": "3u", "l": "0.5u", "ng": "1"},
    "xm2": {"w": "200u", "l": "0.45u", "ng": "20"},
    "xsk": {"w": "60u", "l": "0.45u", "ng": "10"},
    "xrt": {"w": "0.5u", "l": "22.5u"},
    "xre": {"w": "1u", "l": "25u"},
    "xrr": {"w": "1u", "l": "25u"},
    "xrpe": {"w": "1u", "l": "30u"},
    "xrpr": {"w": "1u", "l": "30u"},
    "xrqe": {"w": "1u", "l": "17u"},
    "xrqr": {"w": "1u", "l": "17u"},
    "xrl": {"w": "2u", "l": "2u"},
    "xrls": {"w": "0.5u", "l": "35.5u", "b": "9"},
    "xrs": {"w": "2u", "l": "37.7u"},
    "xcib": {"w": "26u", "l": "26u"},
    "xcpa": {"w": "26u", "l": "26u"},
}

# drain, gate and source of every transistor, the two ends of every resistor (upper first on a straight one)
NETS = {
    "xpp": ("sp", "ibsh", "vdd"),
    "xpp2": ("sb", "ibsh", "vdd"),
    "xpa": ("pa", "ibsh", "vdd"),
    "xpk": ("lvl", "pcg", "pa"),
    "xpb": ("pcg", "ibsh", "vdd"),
    "xpt": ("nt", "ibsh", "vdd"),
    "xpc": ("vcas", "ibsh", "vdd"),
    "xtd": ("tail", "tail", "vdd"),
    "xtt": ("ss", "tail", "vdd"),
    "xa1": ("oe", "env", "sp"),
    "xa2": ("or", "envref", "st"),
    "xb1": ("pe", "or", "sb"),
    "xb2": ("pr", "oe", "sb"),
    "xpp3": ("sc", "ibsh", "vdd"),
    "xg1": ("qr", "pe", "sc"),
    "xg2": ("qe", "pr", "sc"),
    "xq1": ("lvl", "qr", "ss"),
    "xq2": ("vss", "qe", "ss"),
    "xrep": ("vdd", "vcg", "srep"),
    "xnt": ("nt", "nt", "vss"),
    "xet": ("etail", "nt", "vss"),
    "xe1": ("ca", "srep", "etail"),
    "xe2": ("cb", "lvl", "etail"),
    "xc1": ("ea", "vcas", "ca"),
    "xc2": ("eb", "vcas", "cb"),
    "xk1": ("vcas", "vcas", "k1"),
    "xk2": ("k1", "k1", "vss"),
    "xda": ("ea", "ea", "vdd"),
    "xdm": ("nd", "ea", "vdd"),
    "xdb": ("eb", "eb", "vdd"),
    "xnd": ("nd", "nd", "vss"),
    "xnb": ("pcg", "pcg", "vss"),
    "xm2": ("vcg", "eb", "vdd"),
    "xsk": ("vcg", "nd", "vss"),
    "xrt": ("sp", "st"),
    "xre": ("oe", "vss"),
    "xrr": ("or", "vss"),
    "xrpe": ("pe", "vss"),
    "xrpr": ("pr", "vss"),
    "xrqe": ("qe", "vss"),
    "xrqr": ("qr", "vss"),
    "xrl": ("lvl", "lm"),
    "xrls": ("lm", "vss"),
    "xrs": ("srep", "vss"),
    "xcib": ("ibsh", "vdd"),
    "xcpa": ("pa", "vss"),
}

PORTS = ["env", "envref", "vcg", "ibsh", "tail", "vdd", "vss"]

# a device named twice in a row is drawn as two halves, and the rows of one line stand side by side;
# every pmos row has its own well on the net given, which is also the bulk of its devices
PMOS_LINES = [
    [("pmos", "sp", ["dummy", "xa1", "xa2", "xa2", "xa1", "dummy"]),
     ("pmos", "sb", ["dummy", "xb1", "xb2", "xb2", "xb1", "dummy"]),
     ("pmos", "sc", ["dummy", "xg1", "xg2", "xg2", "xg1", "dummy"]),
     ("pmosHV", "pa", ["xpk"]),
     ("pmosHV", "vdd", ["dummy", "xq1", "xq2", "xq2", "xq1", "dummy"]),
     ("pmosHV", "vdd", ["dummy", "xdm", "xda", "xdb", "xm2", "dummy"])],
    [("pmosHV", "vdd", ["dummy", "xpt", "xpp", "xpa", "xpa", "xpp2", "xpp3", "xpc", "xpb", "dummy"]),
     ("pmosHV", "vdd", ["dummy", "xtd", "xtt", "dummy"])],
]
NMOS_LINES = [
    [("nmosHV", ["dummy", "xc1", "xc2", "xc2", "xc1", "dummy"]),
     ("nmosHV", ["xrep", "xsk", "xnd", "xk1", "xk2"])],
    [("nmos", ["xnt", "xet", "dummy", "xe1", "xe2", "xe2", "xe1", "dummy"]),
     ("nmos", ["xnb"])],
]
CAPS = ["xcpa", "xcib"]
RESISTORS = ["dummy", "xre", "xrr", "dummy", "xrpe", "xrpr", "dummy", "xrqe", "xrqr", "dummy", "xrt", "xrs", "xrl",
             "xrls"]
RSIL = {"xrt", "xrls"}

OUTPUT = "build/gds/cg_shaper.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cg_shaper")

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "RES": (24, 0),
    "PolyRes": (128, 0),
    "EXTBlock": (111, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

DEVICE_GAP = 1.1
RESISTOR_GAP = 1.2
ROW_GAP = 1.2
LINE_GAP = 3.0
CAP_GAP = 2.0
WELL_GAP = 4.0
INNER_PITCH = 0.9
TRACK_PITCH = 0.8
BUS_PITCH = 0.9
RISER_SPACE = 0.3


def microns(text):
    return float(text.rstrip("u"))


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer])
    top.shapes(index).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


cells = {}


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def shapes_of(cell, layer, x=0.0, y=0.0):
    index = layout.layer(*LAYERS[layer])
    found = []
    shape = cell.begin_shapes_rec(index)
    while not shape.at_end():
        found.append(shape.shape().dbbox().transformed(shape.dtrans()).moved(x, y))
        shape.next()

    # some pcells draw a shape twice
    return sorted(set(found), key=lambda item: (item.left, item.bottom))


def via(lower, upper, x, y, columns=1, rows=1):
    if STACK.index(lower) > STACK.index(upper):
        lower, upper = upper, lower
    params = {"b_layer": lower, "t_layer": upper, "vn_columns": columns, "vn_rows": rows}
    place(pcell("via_stack", params), x, y)


def tap(kind, x1, y1, x2, height):
    cell = pcell(kind, {"w": f"{x2 - x1:.3f}u", "l": f"{height:.3f}u"})
    place(cell, x1, y1)
    return shapes_of(cell, "Metal1", x1, y1)[0]


def split(name, parts):
    size = dict(SIZES[name])
    size["w"] = f"{microns(size['w']) / parts:g}u"
    if "ng" in size:
        size["ng"] = str(int(size["ng"]) // parts)
    return size


def dummy_size(entries, index):
    # a dummy copies one finger of its neighbour, the split device where there are two
    neighbours = [entries[item] for item in (index - 1, index + 1) if 0 <= item < len(entries)]
    neighbour = max((name for name in neighbours if name != "dummy"), key=entries.count)
    size = split(neighbour, entries.count(neighbour))
    if "ng" in size:
        return {"w": f"{microns(size['w']) / int(size['ng']):g}u", "l": size["l"], "ng": "1"}
    return size


def union(spans, net, left, right):
    old = spans.get(net, (left, right))
    spans[net] = (min(old[0], left), max(old[1], right))


def allocate(spans, gap):
    slots, ends = {}, []
    for net in sorted(spans, key=lambda name: spans[name]):
        left, right = spans[net]
        free = [index for index, end in enumerate(ends) if end + gap <= left]
        slots[net] = free[0] if free else len(ends)
        if free:
            ends[free[0]] = right
        else:
            ends.append(right)
    return slots


# rows of transistors
def plan_devices(kind, rail, entries):
    row = {"kind": kind, "rail": rail, "parts": [], "inner": {}, "above": {}}
    x = 0.0
    for index, name in enumerate(entries):
        dummy = name == "dummy"
        size = dummy_size(entries, index) if dummy else split(name, entries.count(name))
        cell = pcell(kind, size)
        active = cell.dbbox(layout.layer(*LAYERS["Activ"]))
        nets = (rail, rail, rail) if dummy else NETS[name]
        columns = shapes_of(cell, "Metal1", x)
        part = {"cell": cell, "x": x, "dummy": dummy, "nets": nets, "height": active.height(),
                "columns": columns, "fingers": shapes_of(cell, "GatPoly", x)}
        row["parts"].append(part)
        x += active.width() + DEVICE_GAP
        if dummy:
            continue
        drain, gate, source = nets
        for net in (drain, source):
            if net != rail:
                union(row["inner"], net, columns[0].left, columns[-1].right)
        union(row["above"], gate, columns[0].left, columns[-1].right)

    # a gate track reaches over the strap of its own net, so that one riser meets both
    for net in set(row["inner"]) & set(row["above"]):
        union(row["above"], net, *row["inner"][net])

    lowest = min(part["height"] for part in row["parts"])
    highest = max(part["height"] for part in row["parts"])
    inner = allocate(row["inner"], 0.5)
    above = allocate(row["above"], 0.5)
    row["inner_y"] = {net: 0.55 + INNER_PITCH * slot for net, slot in inner.items()}
    row["above_y"] = {net: highest + 1.0 + TRACK_PITCH * slot for net, slot in above.items()}
    assert max(row["inner_y"].values(), default=0) <= lowest - 0.45, f"too many straps in {entries}"
    row["width"] = x - DEVICE_GAP
    row["top"] = max(row["above_y"].values(), default=highest) + 0.6
    row["bottom"] = -2.3 if kind.startswith("pmos") else -1.7
    return row


def draw_devices(row, x0, y0):
    rail = row["rail"]
    row["y"] = y0
    pieces = []
    if row["kind"].startswith("pmos"):
        strip = tap("ntap1", x0 - 0.5, y0 - 2.3, x0 + row["width"] + 0.5, 1.0)
        pieces.append((rail, "Metal1", strip.center().y, strip.left, strip.right))
    else:
        strip = tap("ptap1", x0 - 0.5, y0 - 1.7, x0 + row["width"] + 0.5, 0.78)
    row["strip"] = strip

    for part in row["parts"]:
        place(part["cell"], x0 + part["x"], y0)
        height = part["height"]
        columns = [column.moved(x0, y0) for column in part["columns"]]
        fingers = [finger.moved(x0, y0) for finger in part["fingers"]]
        center = (columns[0].left + columns[-1].right) / 2
        contact_y = y0 + height + 0.38
        box("GatPoly", fingers[0].left, y0 + height + 0.18, fingers[-1].right, y0 + height + 0.58)
        via("GatPoly", "Metal1", center, contact_y, columns=2)

        if part["dummy"]:
            for column in columns[::2]:
                box("Metal1", column.left, y0 + height, column.right, contact_y + 0.08)
            box("Metal1", columns[0].left, contact_y - 0.08, columns[-1].right, contact_y + 0.08)

        drain, gate, source = part["nets"]
        if not part["dummy"]:
            gate_y = y0 + row["above_y"][gate]
            box("Metal1", center - 0.08, contact_y, center + 0.08, gate_y)
            via("Metal1", "Metal2", center, gate_y)
        # columns on the rail drop straight to the tap strip
        for number, column in enumerate(columns):
            net = source if number % 2 == 0 else drain
            if net == rail:
                box("Metal1", column.left, strip.top - 0.1, column.right, column.bottom + 0.1)
            else:
                via("Metal1", "Metal2", column.center().x, y0 + row["inner_y"][net])

    for zone in ("inner", "above"):
        for net, (left, right) in row[zone].items():
            y = y0 + row[zone + "_y"][net]
            box("Metal2", x0 + left - 0.07, y - 0.2, x0 + right + 0.07, y + 0.2)
            pieces.append((net, "Metal2", y, x0 + left, x0 + right))

    if row["kind"].endswith("HV"):
        oxide = [shapes_of(part["cell"], "ThickGateOx", x0 + part["x"], y0)[0] for part in row["parts"]]
        box("ThickGateOx", oxide[0].left, min(item.bottom for item in oxide),
            oxide[-1].right, max(item.top for item in oxide))

    # one well for the row and its tap strip
    if row["kind"].startswith("pmos"):
        wells = [shape for part in row["parts"] for shape in shapes_of(part["cell"], "NWell", x0 + part["x"], y0)]
        box("NWell", strip.left - 0.5, strip.bottom - 0.3, strip.right + 0.5,
            max(item.top for item in wells))
    return pieces


# the kit's rsil pcell draws no bends, so a bent one is drawn here: its stripes and bends follow
# the kit model's geometry (b bends at the minimum poly space), with the heads of a straight pcell
def bent_rsil(size):
    width, length, bends = microns(size["w"]), microns(size["l"]), int(size["b"])
    space = 0.18
    pitch = width + space
    cell = layout.create_cell(f"rsil_bent_{width:g}_{length:g}_{bends}")
    body = pya.Region()
    for stripe in range(bends + 1):
        body.insert(pya.DBox(stripe * pitch, 0, stripe * pitch + width, length).to_itype(layout.dbu))
    for bend in range(bends):
        y = length if bend % 2 == 0 else -width
        body.insert(pya.DBox(bend * pitch, y, bend * pitch + 2 * width + space, y + width).to_itype(layout.dbu))
    body.merge()
    for layer in ("PolyRes", "RES"):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(body)
    blocked = body.sized(int(0.18 / layout.dbu))

    # an odd bend count ends at the bottom, an even one at the top
    straight = pcell("rsil", {"w": size["w"], "l": size["l"]})
    last = bends * pitch
    heads = [(0.0, False), (last, bends % 2 == 0)]
    for layer in ("GatPoly", "Cont", "Metal1"):
        index = layout.layer(*LAYERS[layer])
        for shape in shapes_of(straight, layer):
            for x, upper in heads:
                if (shape.bottom >= length - 0.001) if upper else (shape.top <= 0.001):
                    cell.shapes(index).insert(shape.moved(x, 0))
                    if layer == "GatPoly":
                        blocked.insert(shape.moved(x, 0).enlarged(0.18, 0.18).to_itype(layout.dbu))
    cell.shapes(layout.layer(*LAYERS["EXTBlock"])).insert(blocked.merged())
    return cell


# interdigitated resistor group
def plan_resistors(entries):
    group = {"parts": [], "above": {}}
    x = 0.0
    for index, name in enumerate(entries):
        dummy = name == "dummy"
        size = dummy_size(entries, index) if dummy else split(name, entries.count(name))
        nets = ("vss", "vss") if dummy else NETS[name]
        if "b" in size:
            cell = bent_rsil(size)
            extent = cell.dbbox()
            offset = x - extent.left
            heads = shapes_of(cell, "Metal1", offset)
            ends = [(net, head, head.bottom > 0) for net, head in zip(nets, (heads[0], heads[-1]))]
            advance = extent.width()
        else:
            cell = pcell("rsil" if name in RSIL else "rppd", size)
            offset = x
            lower, upper = shapes_of(cell, "Metal1", offset)
            ends = [(nets[0], upper, True), (nets[1], lower, False)]
            advance = microns(size["w"]) + 0.4
        group["parts"].append({"cell": cell, "x": offset, "dummy": dummy, "ends": ends})

        # an upper strap reaches past its head, to leave room for the riser of the lower end
        for net, head, upper in ends:
            if upper and not dummy:
                assert net != "vss", f"{name} has vss at its upper end"
                union(group["above"], net, head.left - 1.5, head.right + 1.5)
        x += advance + RESISTOR_GAP
    highest = max(head.top for part in group["parts"] for _, head, _ in part["ends"])
    group["above_y"] = {net: highest + 1.0 + TRACK_PITCH * slot
                        for net, slot in allocate(group["above"], 0.5).items()}
    group["width"] = x - RESISTOR_GAP - 0.4
    group["top"] = max(group["above_y"].values()) + 0.6
    group["bottom"] = -2.0
    return group


def draw_resistors(group, x0, y0):
    pieces = []
    strip = tap("ptap1", x0 - 0.5, y0 - 2.0, x0 + group["width"] + 0.5, 0.78)
    group["strip"] = strip
    lower_ends = {}
    for part in group["parts"]:
        place(part["cell"], x0 + part["x"], y0)
        heads = [(net, head.moved(x0, y0), upper) for net, head, upper in part["ends"]]
        if part["dummy"]:
            box("Metal1", heads[1][1].left, heads[1][1].bottom, heads[0][1].right, heads[0][1].top)
        for net, head, upper in heads:
            if upper and not part["dummy"]:
                y = y0 + group["above_y"][net]
                center = head.center().x
                box("Metal1", center - 0.15, head.bottom, center + 0.15, y)
                via("Metal1", "Metal2", center, y)
            elif net == "vss":
                box("Metal1", head.left, strip.top - 0.1, head.right, head.bottom + 0.1)
            elif not upper:
                lower_ends.setdefault(net, []).append(head)

    # lower ends of one net are neighbours, joined at the height of their heads
    centers = [head.center().x + x0 for part in group["parts"] for _, head, upper in part["ends"] if not upper]
    for net, heads in lower_ends.items():
        left, right = heads[0].center().x, heads[-1].center().x
        assert sum(left <= center <= right for center in centers) == len(heads), f"ends of {net} are apart"
        if len(heads) > 1:
            box("Metal1", heads[0].left, max(head.bottom for head in heads),
                heads[-1].right, min(head.top for head in heads))
        pieces.append((net, "Metal1", heads[0].center().y, left, right))

    for net, (left, right) in group["above"].items():
        y = y0 + group["above_y"][net]
        box("Metal2", x0 + left - 0.07, y - 0.2, x0 + right + 0.07, y + 0.2)
        pieces.append((net, "Metal2", y, x0 + left + 0.2, x0 + right - 0.2))
    return pieces


# caps over the pmos lines, both plates brought down on tabs
def draw_cap(name, x0, taps, tab_y):
    y0 = tab_y + 2.5
    place(pcell("cmim", SIZES[name]), x0, y0)
    upper, lower = NETS[name]
    top_x, bottom_x = taps
    box("TopMetal1", top_x - 0.82, tab_y - 0.82, top_x + 0.82, y0 + 1.5)
    box("Metal5", bottom_x - 0.5, tab_y - 0.35, bottom_x + 0.5, y0)
    return [(upper, "TopMetal1", tab_y, top_x, top_x), (lower, "Metal5", tab_y, bottom_x, bottom_x)]


# nmos lines and resistors under the bus
def line_up(line, gap=LINE_GAP):
    x = 0.0
    for row in line:
        row["x"] = x
        x += row["width"] + gap
    return x - gap


nmos_lines = [[plan_devices(kind, "vss", entries) for kind, entries in line] for line in NMOS_LINES]
pmos_lines = [[plan_devices(kind, rail, entries) for kind, rail, entries in line] for line in PMOS_LINES]
resistors = plan_resistors(RESISTORS)

groups = []
y = 0.0
for line in nmos_lines:
    line_up(line)
    base = y - max(row["top"] for row in line)
    for row in line:
        groups.append(draw_devices(row, row["x"], base))
    y = base + min(row["bottom"] for row in line) - ROW_GAP
resistor_x = max(line_up(line) for line in nmos_lines) + 4.0
groups.append(draw_resistors(resistors, resistor_x, -resistors["top"]))

# metal4 bus, one track for every port and every net that leaves its group
pmos_right = max(line_up(line, WELL_GAP) for line in pmos_lines)
caps = {}
cap_right = pmos_right
for name in CAPS[::-1]:
    size = microns(SIZES[name]["w"])
    cap_x = cap_right - size
    caps[name] = (cap_x, (cap_x + 2.0, cap_x + size - 2.0))
    cap_right = cap_x - CAP_GAP
port_x = -3.0
planned = list(groups)
for line in pmos_lines:
    for row in line:
        pieces = [(net, "", 0, row["x"] + left, row["x"] + right)
                  for zone in ("inner", "above") for net, (left, right) in row[zone].items()]
        planned.append(pieces + [(row["rail"], "", 0, row["x"] - 0.5, row["x"] + row["width"] + 0.5)])
for name, (_, taps) in caps.items():
    planned.append([(net, "", 0, x, x) for net, x in zip(NETS[name], taps)])
found = Counter(net for pieces in planned for net in {piece[0] for piece in pieces})
bus_spans = {}
for pieces in planned:
    for net, _, _, left, right in pieces:
        if found[net] > 1 or net in PORTS:
            union(bus_spans, net, left, right)
for net in PORTS:
    union(bus_spans, net, port_x, port_x)
bus_y = {net: 1.5 + BUS_PITCH * slot for net, slot in allocate(bus_spans, 0.8).items()}
bus_top = max(bus_y.values()) + 1.5

# pmos lines over the bus
y = bus_top
for line in pmos_lines:
    base = y - min(row["bottom"] for row in line)
    for row in line:
        groups.append(draw_devices(row, row["x"], base))
    y = base + max(row["top"] for row in line) + ROW_GAP
for name, (cap_x, taps) in caps.items():
    groups.append(draw_cap(name, cap_x, taps, bus_top))

# one metal3 riser per group and net, through its pieces to the bus
risers = []
for pieces in groups:
    for net in sorted({piece[0] for piece in pieces}):
        own = [piece for piece in pieces if piece[0] == net]
        if net not in bus_y and len(own) < 2:
            continue
        left = max(piece[3] + (0.1 if piece[4] > piece[3] else 0) for piece in own)
        right = min(piece[4] - (0.1 if piece[4] > piece[3] else 0) for piece in own)
        assert left <= right, f"pieces of {net} do not overlap"
        levels = [piece[2] for piece in own] + ([bus_y[net]] if net in bus_y else [])
        wide = any(piece[1] in ("Metal5", "TopMetal1") for piece in own)
        risers.append({"net": net, "pieces": own, "left": left, "right": right,
                       "low": min(levels), "high": max(levels), "half": 0.35 if wide else 0.15})

# each riser takes the leftmost free place in its span, the one whose span ends first going first
placed = []
for riser in sorted(risers, key=lambda item: (item["right"], item["left"])):
    steps = int((riser["right"] - riser["left"]) / 0.1) + 1
    for step in range(steps):
        x = snap(riser["left"] + 0.1 * step) if steps > 1 else (riser["left"] + riser["right"]) / 2
        clear = all(abs(x - other["x"]) >= riser["half"] + other["half"] + RISER_SPACE
                    or riser["low"] > other["high"] + 0.5 or other["low"] > riser["high"] + 0.5
                    for other in placed)
        if clear:
            riser["x"] = x
            placed.append(riser)
            break
    else:
        raise RuntimeError(f"no room for the riser of {riser['net']}")

bus_ends = {}
for riser in placed:
    x = riser["x"]
    box("Metal3", x - 0.1, riser["low"] - 0.1, x + 0.1, riser["high"] + 0.1)
    for net, layer, y, _, _ in riser["pieces"]:
        wide = layer in ("Metal5", "TopMetal1")
        via(layer, "Metal3", x, y, columns=2 if wide else 1, rows=1 if layer == "Metal2" else 2)

        # the stack's own metal2 pad is under the minimum area, so a larger one is added
        if layer == "Metal1":
            box("Metal2", x - 0.15, y - 0.35, x + 0.15, y + 0.35)
    if riser["net"] in bus_y:
        via("Metal3", "Metal4", x, bus_y[riser["net"]])
        union(bus_ends, riser["net"], x, x)

# substrate ring, tied to vss at its left side
bounds = top.dbbox()
left = port_x - 2.5
right = bounds.right + 1.5
bottom = bounds.bottom - 1.5
upper = bounds.top + 1.5
tap("ptap1", left, bottom, left + 0.78, upper - bottom + 0.78)
tap("ptap1", right - 0.78, bottom, right, upper - bottom + 0.78)
tap("ptap1", left + 1.2, bottom, right - 1.2, 0.78)
tap("ptap1", left + 1.2, upper, right - 1.2, 0.78)
box("Metal1", left, bottom + 0.2, right, bottom + 0.58)
box("Metal1", left, upper + 0.2, right, upper + 0.58)
for line in nmos_lines:
    strip = line[-1]["strip"]
    box("Metal1", left, strip.bottom, strip.left, strip.top)
box("Metal1", resistors["strip"].right, resistors["strip"].bottom, right, resistors["strip"].top)
via("Metal1", "Metal4", left + 0.39, bus_y["vss"], columns=2, rows=2)
union(bus_ends, "vss", left + 0.39, left + 0.39)

# bus tracks and port labels
for net, y in bus_y.items():
    if net in PORTS:
        union(bus_ends, net, port_x, port_x)
    start, end = bus_ends[net]
    box("Metal4", start - 0.35, y - 0.2, end + 0.35, y + 0.2)
for net in PORTS:
    y = bus_y[net]
    box("Metal4.pin", port_x - 0.35, y - 0.2, port_x + 0.35, y + 0.2)
    top.shapes(layout.layer(*LAYERS["Metal4.pin"])).insert(pya.DText(net, pya.DTrans(snap(port_x), snap(y))))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
