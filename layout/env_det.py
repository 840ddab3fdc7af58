import os

import pya

# device sizes, set here and nowhere else
SIZES = {
    "follower": {"w": "16u", "l": "0.45u", "ng": "2"},
    "load": {"w": "1u", "l": "9.6u"},
    "section": {"w": "1u", "l": "12u"},
    "cap": {"w": "7.3u", "l": "7.3u"},
    "common": {"w": "1u", "l": "38u"},
}

# follower row, left to right: name, gate, source
ROW = [
    ("dummy", "vss", "vss"),
    ("xfp", "gate_p", "srf"),
    ("xrp", "gcm", "sref"),
    ("xrn", "gcm", "sref"),
    ("xfn", "gate_n", "srf"),
    ("dummy", "vss", "vss"),
]
GATE_TRACKS = ["gate_p", "gcm", "gate_n"]
GATE_PORTS = ["gate_p", "gate_n"]

OUTPUT = "build/gds/env_det.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("env_det")

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal3": (30, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "ThickGateOx": (44, 0),
}


def microns(text):
    return float(text.rstrip("u"))


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer])
    top.shapes(index).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def place(pcell, params, x=0.0, y=0.0, rotation=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    trans = pya.DTrans(rotation, False, snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, trans, layer):
    index = layout.layer(*LAYERS[layer])
    found = []
    shape = cell.begin_shapes_rec(index)
    while not shape.at_end():
        found.append(shape.shape().dbbox().transformed(shape.dtrans()).transformed(trans))
        shape.next()
    return sorted(found, key=lambda item: (item.left, item.bottom))


def via(bottom, upper, x, y, columns=1, rows=2):
    params = {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows}
    return place("via_stack", params, x, y)


def label(layer, net, x1, y1, x2, y2):
    box(layer + ".pin", x1, y1, x2, y2)
    index = layout.layer(*LAYERS[layer + ".pin"])
    top.shapes(index).insert(pya.DText(net, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


def resistor(params, left, y):
    length = microns(params["l"])
    cell, trans = place("rppd", params, left + length, y - 0.5, rotation=1)
    heads = shapes_of(cell, trans, "Metal1")
    return heads[0], heads[-1]


def tap(x1, y1, x2, y2):
    cell, trans = place("ptap1", {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, x1, y1)
    return shapes_of(cell, trans, "Metal1")[0]


# follower row
device = layout.create_cell("nmosHV", "SG13_dev", SIZES["follower"])
active = device.dbbox(layout.layer(*LAYERS["Activ"]))
columns = shapes_of(device, pya.DTrans(), "Metal1")
fingers = shapes_of(device, pya.DTrans(), "GatPoly")
width = active.height()
pitch = snap(active.width() + 1.1)
center = snap(active.width() / 2)
row_right = (len(ROW) - 1) * pitch + active.width()

# the three straps cross the fingers, so fingers must be 3 um or taller
strap_y = {"srf": width / 2 - 1.1, "sref": width / 2, "vdd": width / 2 + 1.1}
contact_y = width + 0.38
track_y = {net: width + 1.2 + 0.8 * index for index, net in enumerate(GATE_TRACKS)}
row_tap = tap(-1.5, -1.7, row_right + 1.5, -0.92)

for index, (name, gate, source) in enumerate(ROW):
    x = index * pitch
    top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(snap(x), 0)))
    box("GatPoly", x + fingers[0].left, width + 0.18, x + fingers[-1].right, width + 0.58)
    via("GatPoly", "Metal1", x + center, contact_y, columns=2, rows=1)

    if name == "dummy":
        for column in columns:
            box("Metal1", x + column.left, row_tap.top, x + column.right, 0)
        for column in columns[::2]:
            box("Metal1", x + column.left, width, x + column.right, contact_y + 0.08)
        box("Metal1", x + columns[0].left, contact_y - 0.08, x + columns[-1].right, contact_y + 0.08)
        continue

    for number, column in enumerate(columns):
        net = source if number % 2 == 0 else "vdd"
        via("Metal1", "Metal2", x + column.center().x, strap_y[net])
    box("Metal1", x + center - 0.08, contact_y, x + center + 0.08, track_y[gate])
    via("Metal1", "Metal2", x + center, track_y[gate], columns=2, rows=1)

box("ThickGateOx", -0.27, -0.52, row_right + 0.27, width + 0.52)

# gate tracks and vdd strap run left to the port labels
port_x = -5.6
riser_x = {"gate_p": -3.6, "gate_n": -4.4}
for net in GATE_PORTS:
    ends = [index * pitch + center for index, entry in enumerate(ROW) if entry[1] == net]
    box("Metal2", port_x, track_y[net] - 0.2, max(ends) + 0.35, track_y[net] + 0.2)
    label("Metal2", net, port_x, track_y[net] - 0.2, port_x + 0.6, track_y[net] + 0.2)
box("Metal2", port_x, strap_y["vdd"] - 0.35, row_right, strap_y["vdd"] + 0.35)
label("Metal2", "vdd", port_x, strap_y["vdd"] - 0.35, port_x + 0.6, strap_y["vdd"] + 0.35)

# rc filters, drawn alike side by side
section_length = microns(SIZES["section"]["l"])
cap_size = microns(SIZES["cap"]["w"])
block_width = max(section_length + 3.0, 2 * cap_size + 3.5)
filter_x = row_right + 3.0
lower_y = strap_y["srf"]
upper_y = strap_y["sref"] + 1.5
cap_y = upper_y + 3.5
cap_via_y = cap_y - 1.5


def rc_filter(x, source, output):
    input_head, lower_mid = resistor(SIZES["section"], x, lower_y)
    output_head, upper_mid = resistor(SIZES["section"], x, upper_y)

    # same input stub in both filters, only the via height differs
    box("Metal1", input_head.left, input_head.bottom, input_head.right, strap_y["sref"] + 0.35)
    via("Metal1", "Metal2", input_head.center().x, strap_y[source])

    caps = []
    for offset in (0.0, cap_size + 2.0):
        cell, trans = place("cmim", SIZES["cap"], x + offset, cap_y)
        caps.append((shapes_of(cell, trans, "Metal5")[0], x + offset + 1.4))

    for head, (plate, via_x) in ((output_head, caps[0]), (upper_mid, caps[1])):
        via("Metal1", "TopMetal1", via_x, cap_via_y, columns=2, rows=2)
        box("TopMetal1", via_x - 0.82, cap_via_y, via_x + 0.82, cap_y + 1.0)
        box("Metal1", head.left, head.bottom, head.right, cap_via_y + 0.31)
        box("Metal1", head.center().x, cap_via_y - 0.31, via_x, cap_via_y + 0.31)
    box("Metal1", lower_mid.left, lower_mid.bottom, upper_mid.right, upper_mid.top)
    label("Metal1", output, output_head.left, output_head.bottom, output_head.right, output_head.top)
    return [plate for plate, _ in caps], input_head


plates, inputs = [], {}
for index, (source, output) in enumerate((("srf", "env"), ("sref", "envref"))):
    filter_plates, inputs[source] = rc_filter(filter_x + index * block_width, source, output)
    plates += filter_plates

# loads run under the row, fed at their left ends through metal3
load_x = -2.0
link_x = {"sref": load_x, "srf": load_x - 0.8}
load_y = {"sref": row_tap.bottom - 2.0, "srf": row_tap.bottom - 4.5}
load_ends = []
for net in ("sref", "srf"):
    feed, end = resistor(SIZES["load"], load_x + 0.28, load_y[net])
    box("Metal2", link_x[net] - 0.35, strap_y[net] - 0.35, inputs[net].right, strap_y[net] + 0.35)
    via("Metal2", "Metal3", link_x[net], strap_y[net])
    box("Metal3", link_x[net] - 0.1, feed.center().y, link_x[net] + 0.1, strap_y[net])
    via("Metal1", "Metal3", link_x[net], feed.center().y, columns=2, rows=2)
    box("Metal1", link_x[net], feed.bottom, feed.right, feed.top)
    load_ends.append(end)

# common-mode resistors drawn alike under the loads, gate ends left and gcm ends joined at the right
common_y = {"gate_p": load_y["srf"] - 2.5, "gate_n": load_y["srf"] - 5.0}
common_ends = []
for net in GATE_PORTS:
    head, end = resistor(SIZES["common"], load_x + 0.28, common_y[net])
    x = riser_x[net]
    via("Metal1", "Metal3", x, head.center().y, columns=2, rows=2)
    box("Metal1", x, head.bottom, head.right, head.top)
    box("Metal3", x - 0.1, head.center().y, x + 0.1, track_y[net])
    via("Metal2", "Metal3", x, track_y[net])
    common_ends.append(end)

# gcm rises beside the first filter to its own gate track
gcm_x = max(end.right for end in common_ends) + 0.7
box("Metal1", common_ends[0].left, common_ends[1].bottom, gcm_x + 0.39, common_ends[0].top)
via("Metal1", "Metal3", gcm_x, common_ends[0].center().y, columns=2, rows=2)
box("Metal3", gcm_x - 0.1, common_ends[0].center().y, gcm_x + 0.1, track_y["gcm"])
via("Metal2", "Metal3", gcm_x, track_y["gcm"])
gcm_left = min(index * pitch + center for index, entry in enumerate(ROW) if entry[1] == "gcm")
box("Metal2", gcm_left - 0.35, track_y["gcm"] - 0.2, gcm_x + 0.35, track_y["gcm"] + 0.2)

# substrate ring and its vss ties
bounds = top.dbbox()
left = bounds.left - 1.5
right = bounds.right + 1.5
bottom = bounds.bottom - 1.5
upper = max(plate.top for plate in plates) + 2.0
tap(left, bottom, left + 0.78, upper + 0.78)
tap(right - 0.78, bottom, right, upper + 0.78)
tap(left + 1.2, bottom, right - 1.2, bottom + 0.78)
tap(left + 1.2, upper, right - 1.2, upper + 0.78)
box("Metal1", left, bottom + 0.2, right, bottom + 0.58)
box("Metal1", left, upper + 0.2, right, upper + 0.58)
box("Metal1", left, row_tap.bottom, row_tap.left, row_tap.top)
for end in load_ends:
    box("Metal1", end.left, end.bottom, right, end.top)
for plate in plates:
    box("Metal5", plate.left + 1.0, plate.top, plate.left + 2.0, upper + 0.39)
    via("Metal1", "Metal5", plate.left + 1.5, upper + 0.39, columns=2, rows=2)
label("Metal1", "vss", left, bottom + 0.2, left + 0.78, bottom + 0.58)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
