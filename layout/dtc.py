import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
sys.path[:0] = [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14, "NWell": 31,
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
TEXT = 25

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dtc")
kit_cells = db.Layout()
kit_cells.read(str(KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
wires = []  # (layer, net, box) for the short check at the end


def um(value):
    """database units on the 5 nm drawing grid"""
    return 5 * round(value * 200)


def box(layer, x1, y1, x2, y2, net=None):
    shape = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(layout.layer(LAYERS[layer], 0)).insert(shape)
    if net:
        wires.append((layer, net, shape))


def hwire(layer, x1, x2, y, width, net=None):
    box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2, net)


def vwire(layer, x, y1, y2, width, net=None):
    box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2, net)


def label(metal, name, x, y):
    top.shapes(layout.layer(LAYERS[metal], TEXT)).insert(db.Text(name, um(x), um(y)))


def device(name, x, y, rotate=0, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotate, False, um(x), um(y))))
    return cell


STACK = {}


def via(x, y, bottom, upper, columns=None, rows=1, turn=0):
    """the kit's via stack from bottom to upper metal, centred on (x, y)"""
    if columns is None:
        # two cuts give the inner metals of a stack their minimum area
        columns = 2 if METALS.index(upper) - METALS.index(bottom) > 1 else 1
    key = (bottom, upper, columns, rows)
    if key not in STACK:
        STACK[key] = layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows})
    top.insert(db.CellInstArray(STACK[key].cell_index(), db.Trans(turn, False, um(x), um(y))))
    if columns * rows < 4:
        for metal in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
            box(metal, x - 0.4, y - 0.1, x + 0.4, y + 0.1)


def standard(kind, x, y):
    source = kit_cells.cell("sg13g2_" + kind)
    if not layout.has_cell(source.name):
        target = layout.create_cell(source.name)
        target.copy_tree(source)
    top.insert(db.CellInstArray(layout.cell(source.name).cell_index(), db.Trans(um(x), um(y))))


# capacitor array
PITCH = 4.0
UNIT = 1.6
AX, AY = 24.0, 71.8
COLUMNS = 10
ROWS_TOTAL = 11
X_ROWS = [1, 2, 3, 4]
SHIELD = 5
Y_ROWS = [6, 7, 8, 9]


# pairs of places about the centre of a 4 x 8 half, as (row, column) of the first; the second is
# turned by 180 degrees. Each bit takes its share of places by the row ends and by the outer rows,
# since a unit's coupling to the strap of its own node depends on both.
PAIRS = {
    4: [(0, 0), (1, 0), (0, 1), (0, 3), (0, 5), (1, 2), (1, 4), (1, 6)],
    3: [(0, 7), (0, 4), (1, 1), (1, 5)],
    2: [(0, 2), (1, 3)],
    1: [(0, 6)],
    0: [(1, 7)],
}


def centroid_map(bits):
    """a 4 x 8 map of plate lines; the least bit's partner is the spare unit"""
    grid = {}
    for rank, places in PAIRS.items():
        for row, column in places:
            grid[row, column] = bits[rank]
            grid[3 - row, 7 - column] = bits[rank] if rank else "spare"
    return grid


def place_array():
    maps = {"x": centroid_map(["p5", "p6", "p7", "p8", "p9"]), "y": centroid_map(["p0", "p1", "p2", "p3", "p4"])}
    bits = {"x": ["p5", "p6", "p7", "p8", "p9"], "y": ["p0", "p1", "p2", "p3", "p4"]}
    units = {}
    holes = db.Region()
    for j in range(ROWS_TOTAL):
        for i in range(COLUMNS):
            x, y = AX + i * PITCH, AY + j * PITCH
            device("cmim", x, y, w="1.6u", l="1.6u")
            if j in X_ROWS or j in Y_ROWS:
                node = "x" if j in X_ROWS else "y"
                rank = (X_ROWS if node == "x" else Y_ROWS).index(j)
                units[i, j] = (node, "vss" if i in (0, COLUMNS - 1) else maps[node][rank, i - 1])

    # dummy ring: both plates on vss, so the edge units see the same neighbours as the inner ones;
    # a row of the same dummies between the x and y halves keeps their top-plate straps apart
    last = AX + (COLUMNS - 1) * PITCH
    high = AY + (ROWS_TOTAL - 1) * PITCH
    middle = AY + SHIELD * PITCH
    for x1, y1, x2, y2 in [(AX, AY, last, AY), (AX, high, last, high), (AX, middle, last, middle),
                           (AX, AY, AX, high), (last, AY, last, high)]:
        box("Metal5", x1 - 0.6, y1 - 0.6, x2 + 2.2, y2 + 2.2)
        box("TopMetal1", x1 - 0.02, y1 - 0.02, x2 + 1.62, y2 + 1.62)
    for k in range(COLUMNS - 1):
        for y in (AY, middle, high):
            box("TopVia1", AX + k * PITCH + 2.59, y + 0.59, AX + k * PITCH + 3.01, y + 1.01)
    for k in range(ROWS_TOTAL - 1):
        for x in (AX, last):
            box("TopVia1", x + 0.59, AY + k * PITCH + 2.59, x + 1.01, AY + k * PITCH + 3.01)

    # one top-plate strap a row
    for j in X_ROWS + Y_ROWS:
        node = "x" if j in X_ROWS else "y"
        y = AY + j * PITCH + 0.8
        box("TopMetal1", AX + PITCH - 0.02, y - 0.82, last - PITCH + 1.62, y + 0.82)
        lines = bits[node]
        for i in range(1, COLUMNS - 1):
            x = AX + i * PITCH
            plate = units[i, j][1]
            if plate == "spare" and node == "x":
                # the spare coarse unit is part of the fixed load: its bottom plate goes down to the vss plane
                via(x + 0.8, y, "Metal4", "Metal5", 2, 2)
                continue
            if plate == "spare":
                # the spare fine unit has both plates on y, so it is a shorted dummy
                side = 1 if i < COLUMNS - 2 else -1
                edge = x + 0.8 + side * 1.4
                box("Metal5", edge, y - 0.31, edge + side * 0.62, y + 0.31)
                centre = edge + side * 0.31
                box("TopVia1", centre - 0.21, y - 0.21, centre + 0.21, y + 0.21)
                continue
            line = y + (lines.index(plate) - 2) * 0.56
            # every unit reaches its plate line through the same via under its own plate
            via(x + 0.8, line, "Metal3", "Metal5", 2, 1)
            holes.insert(db.Box(um(x + 0.8 - 0.7), um(line - 0.4), um(x + 0.8 + 0.7), um(line + 0.4)))
        for k, plate in enumerate(lines):
            line = y + (k - 2) * 0.56
            hwire("Metal3", AX + PITCH - 0.3, TRUNK[plate], line, 0.3, plate)
            via(TRUNK[plate], line, "Metal2", "Metal3")

    # the plate lines run on third metal under a vss plane of fourth metal, so that no top-plate strap
    # sees them between the units; the plane is open only around each unit's own via
    plane = db.Region(db.Box(um(AX + PITCH - 1.0), um(AY - 0.4), um(last - PITCH + 2.6), um(high + 2.0))) - holes
    top.shapes(layout.layer(LAYERS["Metal4"], 0)).insert(plane)
    for k in range(1, COLUMNS - 1):
        for y in (AY, middle, high):
            box("Via4", AX + k * PITCH + 0.705, y + 0.705, AX + k * PITCH + 0.895, y + 0.895)
    return units


# plate lines leave the array on the right and come down to the driver rows
TRUNK = {}
for rank, bit in enumerate(["p5", "p6", "p7", "p8", "p9", "p0", "p1", "p2", "p3", "p4"]):
    TRUNK[bit] = AX + (COLUMNS - 1) * PITCH + 3.0 + 0.6 * rank


# standard cells: where a via lands on each pin, and the cell's width
PINS = {
    "inv_1": {"A": (0.47, 1.685), "Y": (0.97, 2.6), "width": 1.44},
    "inv_2": {"A": (0.445, 1.685), "Y": (1.23, 1.685), "width": 1.92},
    "inv_4": {"A": (1.24, 1.71), "Y": (2.39, 1.7), "width": 2.88},
    "inv_8": {"A": (1.65, 1.72), "Y": (3.39, 1.685), "width": 4.8},
    "inv_16": {"A": (8.385, 1.68), "Y": (2.115, 2.11), "width": 9.12},
    "nor2_1": {"A": (0.515, 1.685), "B": (1.41, 1.685), "Y": (1.41, 2.7), "width": 1.92},
    "nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.6), "width": 1.92},
    "nand2_2": {"A": (1.92, 2.025), "B": (0.96, 1.667), "Y": (1.44, 1.875), "width": 2.88},
    "dlygate4sd3_1": {"A": (0.6, 1.745), "X": (3.84, 2.62), "width": 4.32},
    "fill_1": {"width": 0.48},
    "fill_2": {"width": 0.96},
}
ROW_HEIGHT = 3.78
ROW_PITCH = 7.78
ROW_LEFT = 28.0
ROW_BASE = AY - 8.38 - 3 * ROW_PITCH
TRACK_PITCH = 0.5


def track_y(channel, track):
    """channel k lies above row k - 1; its tracks count up from the row below"""
    return ROW_BASE + (channel - 1) * ROW_PITCH + ROW_HEIGHT + 0.5 + TRACK_PITCH * track


# rows from the bottom: input and reset window, ramp control and output, fine plate drivers, coarse plate drivers
ROWS = [
    [("xi1", "inv_2"), ("xi2", "inv_1"), ("xl0", "dlygate4sd3_1"), ("xl1", "dlygate4sd3_1"), ("xl2", "dlygate4sd3_1"),
     ("xl3", "dlygate4sd3_1"), ("xi3", "nand2_2"), ("xi4", "inv_2")],
    [("xi6", "nor2_1"), ("xi14", "inv_1"), ("xi15", "inv_4"), ("xi7", "inv_1"), ("fill0", "fill_2"), ("fill1", "fill_1"), ("xi9", "inv_2"),
     ("xi10", "inv_1"), ("xi11", "nand2_2"), ("xi12", "nand2_1"), ("xi13", "nand2_2")],
    [("xg0", "nor2_1"), ("xd0", "inv_1"), ("xg1", "nor2_1"), ("xd1", "inv_2"), ("xg2", "nor2_1"), ("xd2", "inv_4"),
     ("xg3", "nor2_1"), ("xd3", "inv_8"), ("xd4", "inv_16"), ("xg4", "nor2_1")],
    [("xg5", "nor2_1"), ("xd5", "inv_1"), ("xg6", "nor2_1"), ("xd6", "inv_2"), ("xg7", "nor2_1"), ("xd7", "inv_4"),
     ("xg8", "nor2_1"), ("xd8", "inv_8"), ("xd9", "inv_16"), ("xg9", "nor2_1")],
]

# each net's pins as instance.pin, with the channel and track that join them. rb has a channel track
# with no switching neighbour: when r ran there beside run and dump, which switch at the start of the
# ramp, they kicked r below ground and made the early codes late.
# inb and short, and run and dump, switch at once in opposite directions, so a free track lies
# between each pair.
NETS = {
    "in": (0, 6, ["xi1.A", "xl0.A"]),
    "rstn": (0, 5, ["xi3.Y", "xi4.A"]),
    "late0": (1, 0, ["xl0.X", "xl1.A"]),
    "late1": (1, 0, ["xl1.X", "xl2.A"]),
    "late2": (1, 0, ["xl2.X", "xl3.A"]),
    "late": (1, 0, ["xl3.X", "xi3.B"]),
    "inb": (1, 1, ["xi1.Y", "xi2.A", "xi3.A", "xi6.A"]),
    "run": (1, 3, ["xi15.Y", "xi7.A"]),
    "short": (1, 4, ["xi2.Y", "xi12.A"]),
    "ry": (1, 5, ["xi6.B", "xi9.Y", "xi11.A"]),
    "dump": (1, 6, ["xi7.Y"]),
    "enb": (1, 0, ["xi4.Y"]),
    "go": (2, 0, ["xi6.Y", "xi14.A"]),
    "rb": (2, 5, ["xi9.A"]),
    "sel2": (2, 0, ["xi12.Y", "xi13.B"]),
    "gob": (2, 1, ["xi14.Y", "xi15.A"]),
    "bypassb": (2, 1, ["xi10.Y", "xi11.B"]),
    "bypass": (2, 2, ["xi10.A", "xi12.B"]),
    "sel1": (2, 3, ["xi11.Y", "xi13.A"]),
    "enb.2": (2, 6, ["xg0.B", "xg1.B", "xg2.B", "xg3.B", "xg4.B"]),
    "enb.3": (3, 6, ["xg5.B", "xg6.B", "xg7.B", "xg8.B", "xg9.B"]),
}
for bit in range(10):
    channel = 3 if bit < 5 else 4
    NETS[f"q{bit}"] = (channel, 0, [f"xg{bit}.Y", f"xd{bit}.A"])
    NETS[f"p{bit}"] = (channel, 5 - bit % 5, [f"xd{bit}.Y"])
ENB_SPINE = ROW_LEFT + 30.5


def place_rows():
    pins = {}
    for number, row in enumerate(ROWS):
        x, y = ROW_LEFT, ROW_BASE + number * ROW_PITCH
        for name, kind in row:
            standard(kind, x, y)
            for pin, place in PINS[kind].items():
                if pin != "width":
                    pins[f"{name}.{pin}"] = (x + place[0], y + place[1], number)
            x += PINS[kind]["width"]
    return pins


def route_rows(pins):
    ends = {}
    for net, (channel, track, members) in NETS.items():
        name = net.split(".")[0]
        y = track_y(channel, track)
        xs = []
        for member in members:
            x, pin_y, row = pins[member]
            via(x, pin_y, "Metal1", "Metal2", turn=1)
            vwire("Metal2", x, pin_y, y, 0.24, name)
            via(x, y, "Metal2", "Metal3")
            xs.append(x)
        ends[net] = (min(xs), max(xs), y)
    return ends


def tracks(ends):
    """channel tracks, with their reach to the plate lines, the analog devices and the enb spine"""
    reach = {"run": 12.99, "dump": 10.99, "rb": XI8[0] + 0.97, "rstn": 15.905, "enb": ENB_SPINE, "enb.2": ENB_SPINE, "enb.3": ENB_SPINE}
    for net, (low, high, y) in ends.items():
        name = net.split(".")[0]
        if name in TRUNK:
            high = TRUNK[name]
        if net in reach:
            low, high = min(low, reach[net]), max(high, reach[net])
        if net == "rstn":
            high = XP2[0] + 0.405
        hwire("Metal3", low, high, y, 0.24, name)
    for bit, x in TRUNK.items():
        rows = X_ROWS if bit in ("p5", "p6", "p7", "p8", "p9") else Y_ROWS
        node = ["p5", "p6", "p7", "p8", "p9"] if bit in ("p5", "p6", "p7", "p8", "p9") else ["p0", "p1", "p2", "p3", "p4"]
        top_line = AY + max(rows) * PITCH + 0.8 + (node.index(bit) - 2) * 0.56
        vwire("Metal2", x, ends[bit][2], top_line, 0.3, bit)
        via(x, ends[bit][2], "Metal2", "Metal3")
    for net in ("enb", "enb.2", "enb.3"):
        via(ENB_SPINE, ends[net][2], "Metal3", "Metal4")
    vwire("Metal4", ENB_SPINE, ends["enb"][2], ends["enb.3"][2], 0.3, "enb")


def supplies():
    rows = [ROW_LEFT + sum(PINS[kind]["width"] for _, kind in row) for row in ROWS]
    bottom, high = ROW_BASE - 4.0, ROW_BASE + 3 * ROW_PITCH + 4.1
    # vdd strap left of the rows, vss strap right of them, both wide first metal
    box("Metal1", 25.0, bottom, 27.0, high)
    box("Metal1", 59.0, bottom, 61.0, AY + 1.1)
    for number, end in enumerate(rows):
        y = ROW_BASE + number * ROW_PITCH
        box("Metal1", 27.0, y + 3.56, ROW_LEFT, y + 4.0)
        box("Metal1", end, y - 0.22, 59.0, y + 0.22)
    label("Metal1", "vdd", 26.0, ROW_BASE + 2.0)
    label("Metal1", "vss", 60.0, ROW_BASE + 2.0)

    # vss: the dummy ring, the decoupling plate, the fixed load and the analog devices share one fourth-metal net
    via(60.0, AY + 0.8, "Metal1", "Metal5", 2, 2)
    via(60.0, bottom + 0.6, "Metal1", "Metal4", 2, 2)
    vwire("Metal4", 60.0, 1.0, bottom + 0.6, 0.6, "vss")
    hwire("Metal4", 2.0, 60.0, 1.0, 0.6, "vss")
    vwire("Metal4", 2.0, 1.0, 75.8, 0.6, "vss")
    via(40.0, 3.8, "Metal4", "Metal5", 2, 2)
    vwire("Metal4", 40.0, 1.0, 3.8, 0.6, "vss")

    # vdd for the analog devices and the reference resistor
    via(26.0, 62.5, "Metal1", "Metal4", 2, 2)
    via(26.0, 64.0, "Metal1", "Metal4", 2, 2)
    hwire("Metal4", 10.5, 26.0, 62.5, 0.6, "vdd")
    hwire("Metal4", 26.0, XP2[0] + 1.9, 64.0, 0.6, "vdd")
    via(26.0, high - 0.4, "Metal1", "Metal4", 2, 2)
    vwire("Metal4", 26.0, high - 0.4, 99.28, 0.6, "vdd")
    hwire("Metal4", 1.0, 26.0, 99.28, 0.6, "vdd")


def mos(kind, x, y, w, l, gate, spans=None):
    """one finger with its strips on second metal and its gate on third metal above or below it;
    spans limits the second metal of a strip to (start, end) along it"""
    device(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
    a, b, centre = x + 0.15, x + l + 0.53, x + 0.34 + l / 2
    for strip, span in zip((a, b), spans or [(0, w), (0, w)]):
        low, high = y + span[0], y + span[1]
        count = max(1, int((high - low - 0.1) / 0.8))
        box("Metal1", strip - 0.145, low, strip + 0.145, high)
        vwire("Metal2", strip, low, high, 0.3)
        for k in range(count):
            via(strip, low + (k + 0.5) * (high - low) / count, "Metal1", "Metal2")
    # the contact pad starts clear of the diffusion, beyond the gate's own end cap
    pad = max(l, 0.36)
    if gate == "top":
        box("GatPoly", centre - pad / 2, y + w + 0.18, centre + pad / 2, y + w + 0.88)
        contact = y + w + 0.53
    else:
        box("GatPoly", centre - pad / 2, y - 0.88, centre + pad / 2, y - 0.18)
        contact = y - 0.53
    box("Cont", centre - 0.08, contact - 0.08, centre + 0.08, contact + 0.08)
    box("Metal1", centre - 0.18, contact - 0.13, centre + 0.18, contact + 0.13)
    return a, b, (centre, contact)


XP2 = (76.0, 58.0)
XI8 = (21.7, 50.0)


def analog():
    # reference: the long rppd runs up the left edge, its vb end at the bottom
    device("rppd", 0.5, 3.0, w="1u", l="96u")
    via(1.0, 2.72, "Metal1", "Metal3")
    via(1.0, 99.28, "Metal1", "Metal4")
    vwire("Metal3", 1.0, 1.9, 2.72, 0.3, "vb")
    hwire("Metal3", 1.0, 4.5, 1.9, 0.3, "vb")
    device("rppd", 2.5, 3.0, w="1u", l="50.8u")
    via(3.0, 2.72, "Metal1", "Metal4")
    vwire("Metal4", 2.0, 2.72, 2.72, 0.6, "vss")
    hwire("Metal4", 2.0, 3.0, 2.72, 0.6, "vss")

    # current source m1 and its replica m4 side by side, so they track in process and temperature
    s4, vb4, gate4 = mos("nmos", 5.0, 54.0, 2, 1, "top")
    s, d, gate1 = mos("nmos", 7.5, 40.0, 16, 1, "bottom")
    via(3.0, 54.08, "Metal1", "Metal2")
    hwire("Metal2", 3.0, s4, 54.08, 0.26, "s4")
    device("rppd", 5.0, 42.0, w="1u", l="6.35u")
    via(5.5, 48.63, "Metal1", "Metal2")
    hwire("Metal2", 5.5, s, 48.63, 0.26, "s")
    via(5.5, 41.72, "Metal1", "Metal4")
    hwire("Metal4", 2.0, 5.5, 41.72, 0.6, "vss")
    vwire("Metal3", 4.5, 1.9, gate4[1], 0.3, "vb")
    via(gate4[0], gate4[1], "Metal1", "Metal3")
    hwire("Metal3", 4.5, gate4[0], gate4[1], 0.3, "vb")
    via(vb4, 55.0, "Metal2", "Metal3")
    hwire("Metal3", 4.5, vb4, 55.0, 0.3, "vb")
    via(gate1[0], gate1[1], "Metal1", "Metal3")
    hwire("Metal3", 4.5, gate1[0], gate1[1], 0.3, "vb")

    # decoupling on vb: its top plate reaches over the edge of its own bottom plate to a fifth-metal island
    hwire("Metal3", 4.5, 22.5, 20.0, 0.3, "vb")
    via(22.5, 20.0, "Metal3", "Metal5", 2, 2)
    box("Metal5", 22.0, 19.5, 23.0, 20.5)
    box("TopVia1", 22.29, 19.79, 22.71, 20.21)
    box("TopMetal1", 21.5, 19.18, 27.5, 20.82)
    device("cmim", 26.0, 4.0, w="30u", l="30u")

    # steering pair over the current source
    d_dump, vdd_dump, gate_dump = mos("nmos", 10.5, 44.0, 12, 0.3, "bottom")
    # second metal only at the two ends of the switch to x keeps x's coupling to d small
    d_run, x_run, gate_run = mos("nmos", 12.5, 44.0, 12, 0.3, "bottom", [(5.3, 6.7), (10.5, 12.0)])
    for strip in (d, d_dump, d_run):
        via(strip, 50.0, "Metal2", "Metal3")
    hwire("Metal3", d, d_run, 50.0, 0.3, "d")
    via(gate_dump[0], gate_dump[1], "Metal1", "Metal3")
    vwire("Metal3", gate_dump[0], gate_dump[1], track_y(1, 6), 0.24, "dump")
    via(gate_run[0], gate_run[1], "Metal1", "Metal3")
    vwire("Metal3", gate_run[0], gate_run[1], track_y(1, 3), 0.24, "run")
    vwire("Metal2", vdd_dump, 56.0, 62.5, 0.26, "vdd")
    via(vdd_dump, 62.5, "Metal2", "Metal4")
    via(10.39, 38.39, "Metal1", "Metal4")
    device("ptap1", 10.0, 38.0, w="0.78u", l="0.78u")
    hwire("Metal4", 2.0, 10.39, 38.39, 0.6, "vss")

    # reset of x and the receiver, under the fixed load and close to the x hub
    x_reset, vdd_reset, gate_reset = mos("pmos", 15.5, 44.0, 16, 0.13, "bottom")
    device("ntap1", 16.0, 60.5, w="1u", l="0.78u")
    box("Metal1", 16.08, 59.9, 16.3, 60.7)
    via(16.6, 60.9, "Metal1", "Metal4")
    vwire("Metal4", 16.6, 60.9, 62.5, 0.6, "vdd")
    via(gate_reset[0], gate_reset[1], "Metal1", "Metal3")
    vwire("Metal3", gate_reset[0], track_y(0, 5), gate_reset[1], 0.24, "rstn")

    # the receiver sits above the channel tracks of run and dump
    vss_receiver, r_low, gate_low = mos("nmos", 19.5, 49.0, 0.5, 0.13, "top")
    vdd_receiver, r_high, gate_high = mos("pmos", 19.5, 53.0, 1, 0.13, "bottom")
    # taps keep their buried layer clear of the p+ diffusion, which would otherwise read as a pnp
    device("ntap1", 19.3, 54.6, w="1u", l="0.78u")
    box("NWell", 19.19, 54.0, 20.62, 55.0)
    box("Metal1", vdd_receiver - 0.145, 53.9, vdd_receiver + 0.145, 54.8)
    via(19.8, 54.99, "Metal1", "Metal4")
    vwire("Metal4", 19.8, 54.99, 62.5, 0.6, "vdd")
    vwire("Metal2", vss_receiver, 48.0, 49.0, 0.26, "vss")
    via(vss_receiver, 48.0, "Metal2", "Metal4")
    hwire("Metal4", 2.0, vss_receiver, 48.0, 0.6, "vss")
    for gate in (gate_low, gate_high):
        via(gate[0], gate[1], "Metal1", "Metal2")
    vwire("Metal2", gate_low[0], gate_low[1], gate_high[1], 0.26, "x")
    hwire("Metal2", r_low, 20.8, 49.25, 0.26, "r")
    hwire("Metal2", r_high, 20.8, 53.5, 0.26, "r")
    vwire("Metal2", 20.8, 49.25, 53.5, 0.26, "r")

    # the receiver's first inverter stands beside it, so that r stays short; rb takes the long way
    standard("inv_1", *XI8)
    box("Metal1", XI8[0] + 1.44, XI8[1] + 3.56, 25.0, XI8[1] + 4.0)
    via(XI8[0] + 0.7, XI8[1], "Metal1", "Metal4", 2, 1)
    hwire("Metal4", vss_receiver, XI8[0] + 0.7, 48.0, 0.6, "vss")
    vwire("Metal4", XI8[0] + 0.7, 48.0, XI8[1], 0.6, "vss")
    via(XI8[0] + 0.47, XI8[1] + 1.685, "Metal1", "Metal2", turn=1)
    hwire("Metal2", 20.8, XI8[0] + 0.47, XI8[1] + 1.685, 0.26, "r")
    via(XI8[0] + 0.97, XI8[1] + 2.6, "Metal1", "Metal2", turn=1)
    vwire("Metal2", XI8[0] + 0.97, XI8[1] + 2.6, track_y(2, 5), 0.24, "rb")
    via(XI8[0] + 0.97, track_y(2, 5), "Metal2", "Metal3")
    via(x_reset, 51.2, "Metal2", "Metal3")
    via(gate_low[0], 51.2, "Metal2", "Metal3")
    hwire("Metal3", x_reset, gate_low[0], 51.2, 0.3, "x")

    # x hub: drains of the reset and the steering switch straight up to the x bus
    vwire("Metal2", x_run, 56.0, 70.5, 0.26, "x")
    vwire("Metal2", x_reset, 60.0, 70.5, 0.26, "x")
    hwire("Metal2", x_run, 15.5, 70.5, 0.26, "x")
    via(15.5, 70.5, "Metal2", "TopMetal1", 2, 2)
    top_via(15.5, 70.5)

    # y reset, right of the plate lines under the y bus
    y_reset, vdd_y, gate_y = mos("pmos", XP2[0], XP2[1], 2, 0.13, "bottom")
    device("ntap1", XP2[0] + 1.4, XP2[1] + 0.6, w="1u", l="0.78u")
    box("NWell", XP2[0] + 0.9, XP2[1] + 0.3, XP2[0] + 1.5, XP2[1] + 1.7)
    box("Metal1", vdd_y, XP2[1] + 0.69, XP2[0] + 1.6, XP2[1] + 1.29)
    via(XP2[0] + 1.9, XP2[1] + 0.99, "Metal1", "Metal4")
    vwire("Metal4", XP2[0] + 1.9, XP2[1] + 0.99, 64.0, 0.6, "vdd")
    via(gate_y[0], gate_y[1], "Metal1", "Metal3")
    vwire("Metal3", gate_y[0], track_y(0, 5), gate_y[1], 0.24, "rstn")
    vwire("Metal2", y_reset, XP2[1] + 2.0, 66.5, 0.26, "y")
    via(y_reset, 66.5, "Metal2", "TopMetal1", 2, 2)


def top_via(x, y):
    """second top via on a pad of first top metal"""
    box("TopMetal1", x - 0.95, y - 0.95, x + 0.95, y + 0.95)
    box("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    box("TopMetal2", x - 1.0, y - 1.0, x + 1.0, y + 1.0)




def buses():
    # fixed load under the x bus, whose bottom plate shields x from the substrate
    device("cmim", 9.0, 76.0, w="8.3u", l="8.3u")
    via(9.0, 75.8, "Metal4", "Metal5", 2, 2)
    hwire("Metal4", 2.0, 9.0, 75.8, 0.6, "vss")
    top_via(X_BUS, 80.5)
    vwire("TopMetal2", X_BUS, 70.5, BRIDGE[1], 2.0, "x")
    for j in X_ROWS:
        top_via(AX + PITCH + 0.8, AY + j * PITCH + 0.8)
    box("TopMetal2", X_BUS - 1.0, AY + X_ROWS[0] * PITCH - 0.2, AX + PITCH + 1.8, AY + X_ROWS[-1] * PITCH + 1.8)
    label("TopMetal2", "x", X_BUS, 90.0)

    # y bus on the far side, so that no x wire runs beside a y wire
    top_via(Y_BUS, 66.5)
    for j in Y_ROWS:
        top_via(AX + (COLUMNS - 2) * PITCH + 0.8, AY + j * PITCH + 0.8)
    box("TopMetal2", AX + (COLUMNS - 2) * PITCH - 0.2, AY + Y_ROWS[0] * PITCH - 0.2, Y_BUS + 1.0, AY + Y_ROWS[-1] * PITCH + 1.8)
    vwire("TopMetal2", Y_BUS, 66.5, AY + Y_ROWS[0] * PITCH, 2.0, "y")
    label("TopMetal2", "y", Y_BUS, 75.0)

    # bridge capacitor level with the dummy row: x reaches its bottom plate on third metal under the
    # vss plane and the dummy row, y comes straight down to its top plate from the y rows
    x, y = BRIDGE
    device("cmim", x - 0.83, y - 0.83, w="1.66u", l="1.66u")
    top_via(x, y)
    box("TopMetal2", x - 1.0, y, x + 1.0, AY + Y_ROWS[0] * PITCH)
    top_via(X_BUS, y)
    via(X_BUS, y, "Metal3", "TopMetal1", 2, 2)
    hwire("Metal3", X_BUS, x - 2.3, y, 0.3, "x")
    # vss lines beside the x run keep it from the plate lines of the rows on either side
    for side in (-1.3, 1.3):
        hwire("Metal3", AX + PITCH - 0.3, x - 3.2, y + side, 0.3, "vss")
        for k in range(1, COLUMNS - 1):
            via(AX + k * PITCH + 0.8, y + side, "Metal3", "Metal4")
    via(x - 2.3, y, "Metal3", "Metal5", 2, 2)
    box("Metal5", x - 2.65, y - 0.31, x - 1.4, y + 0.31)


X_BUS, Y_BUS = 15.5, 76.5
BRIDGE = (71.5, AY + SHIELD * PITCH + 0.8)


def labels(pins):
    for name in ["in", "out", "bypass"] + [f"c{bit}" for bit in range(10)]:
        member = {"in": "xi1.A", "out": "xi13.Y", "bypass": "xi10.A"}.get(name, f"xg{name[1:]}.A")
        x, y, _ = pins[member]
        label("Metal1", name, x, y)
    for name in ["inb", "short", "sel2", "go", "gob", "run", "rb", "ry", "sel1", "rstn", "enb"]:
        low, high, y = ENDS[name]
        label("Metal3", name, (low + high) / 2, y)
    label("Metal2", "r", 20.8, 51.0)


def check_wires():
    """no two named wires of different nets touch on one layer"""
    for layer in {layer for layer, _, _ in wires}:
        nets = {}
        for same, net, shape in wires:
            if same == layer:
                nets.setdefault(net, db.Region()).insert(shape)
        names = sorted(nets)
        for k, first in enumerate(names):
            for second in names[k + 1:]:
                touching = nets[first].interacting(nets[second])
                if not touching.is_empty():
                    raise SystemExit(f"{first} touches {second} on {layer} at {touching.bbox().center().to_dtype(layout.dbu)}")


def main(target):
    global ENDS
    pins = place_rows()
    place_array()
    ENDS = route_rows(pins)
    tracks(ENDS)
    supplies()
    analog()
    buses()
    labels(pins)
    check_wires()
    for cell in list(layout.top_cells()):
        if cell.name != "dtc":
            layout.delete_cell_rec(cell.cell_index())
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dtc.gds"))
