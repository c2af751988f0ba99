#!/usr/bin/env python3
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path.insert(0, os.path.join(KIT, "libs.tech", "klayout", "python"))
sys.path.insert(0, os.path.join(KIT, "libs.tech", "klayout", "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TAPS = 32

# pitches and offsets, um
PITCH = 7.4
HALF = PITCH / 2
TAP_X = 0.6

# element finger widths, as cells/puftick_element.spice: main 3.5u and 2.1u, starving 20u and 12.4u, two and four fingers
MAIN_P_F = 1.75
MAIN_N_F = 1.05
STARVE_P_F = 5.0
STARVE_N_F = 3.1
# the element's heights follow from its fingers: joins of the starved sources, then the starving devices
MAIN_P_Y = 0.31
MAIN_N_Y = -0.31 - MAIN_N_F
P_JOIN = MAIN_P_Y + MAIN_P_F + 0.19
STARVE_P_Y = P_JOIN + 0.4
P_TOP = STARVE_P_Y + STARVE_P_F
N_JOIN = MAIN_N_Y - 0.19
STARVE_N_Y = N_JOIN - 0.38 - STARVE_N_F
N_BOTTOM = STARVE_N_Y
VSS_Y = N_BOTTOM - 1.03
VDD_Y = P_TOP + 1.2
LATCH_Y = max(P_TOP + 3.5, -(N_BOTTOM - 3.62) + 0.5)
# vbp and vbn straps, as (bottom, right edge, top) of a column
VBP_STRAP = (P_TOP + 2.0, PITCH / 2, P_TOP + 3.0)
VBN_STRAP = (N_BOTTOM - 3.62, PITCH / 2, N_BOTTOM - 1.62)
PAD_X = 2.93
HOP_N_Y = 2.3
HOP_P_Y = -2.0
HOP_P_FAR_Y = -3.0
HOP_P_TURN = 1.6
WIRE_X = 1.0
RAIL_X = 2.2
LATCH_VDD_X = 1.6
SPINE_Y = (2.75, 3.15)
INV_Y = 7.35
INV_X = -1.55
Q_Y = 10.2
REF_P_Y = -3.8
REF_N_Y = 3.1
REF_BRANCH_Y = 1.0
LOAD_WIDTH = 0.8
SHIELD_TOP = -(LATCH_Y + INV_Y + 4.0) - 0.75
CHANNEL = {"shield": [SHIELD_TOP, SHIELD_TOP - 1.6, SHIELD_TOP - 3.2], "p": SHIELD_TOP - 0.8, "n": SHIELD_TOP - 2.4}
EDGE_BOTTOM = SHIELD_TOP - 5.8
EDGE_TOP = LATCH_Y + 13.6

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
}
METAL_NUMBER = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67}

layout = db.Layout()
layout.dbu = 0.001
library = db.Library.library_by_name("SG13_dev")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def wire(cell, name, x0, y0, x1, y1, width=0.2):
    # a straight wire between two centre points
    half = width / 2
    if x0 == x1:
        box(cell, name, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        box(cell, name, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)


def pcell(name, **params):
    declaration = library.layout().pcell_declaration(name)
    return layout.add_pcell_variant(library, declaration.id(), params)


def place(cell, child, x, y, rotation=0, mirror=False):
    cell.insert(db.CellInstArray(child, db.Trans(rotation, mirror, um(x), um(y))))


# vias, each with landing metal that meets the minimum area
def make_via(lower, cut, upper):
    via = layout.create_cell(f"via_{lower}_{upper}")
    box(via, cut, -0.095, -0.095, 0.095, 0.095)
    box(via, lower, -0.145, -0.145, 0.145, 0.145)
    box(via, upper, -0.145, -0.145, 0.145, 0.145)
    return via


VIA = {
    ("m1", "m2"): make_via("m1", "v1", "m2"),
    ("m2", "m3"): make_via("m2", "v2", "m3"),
    ("m3", "m4"): make_via("m3", "v3", "m4"),
    ("m4", "m5"): make_via("m4", "v4", "m5"),
}
STACK = ["m1", "m2", "m3", "m4", "m5"]


def via(cell, x, y, lower, upper):
    # a stack; its inner landings are widened to the metal area rule
    for inner in STACK[STACK.index(lower) + 1:STACK.index(upper)]:
        box(cell, inner, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    for bottom, top in zip(STACK[STACK.index(lower):STACK.index(upper)], STACK[STACK.index(lower) + 1:STACK.index(upper) + 1]):
        place(cell, VIA[(bottom, top)].cell_index(), x, y)


def gate_pad(cell, x, y):
    # poly landing with contact; Metal1 at 0.3 x 0.3 meets the 0.09 um2 area rule
    box(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def label(cell, metal, text, x, y, size=0.2):
    number = METAL_NUMBER[metal]
    pin = layout.layer(number, 2)
    box(cell, metal, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    cell.shapes(pin).insert(db.Box(um(x - size / 2), um(y - size / 2), um(x + size / 2), um(y + size / 2)))
    cell.shapes(layout.layer(number, 25)).insert(db.Text(text, db.Trans(um(x), um(y))))


# stripe x positions of an upright PCell device, as in the kit's layout
def stripes(width, fingers):
    if width < 0.3:
        return [0.15 + 0.57 * i for i in range(fingers + 1)]
    return [0.15 + 0.51 * i for i in range(fingers + 1)]


def gates(width, fingers):
    if width < 0.3:
        return [0.435 + 0.57 * i for i in range(fingers)]
    return [0.405 + 0.51 * i for i in range(fingers)]


# element half: the starved inverter in_n to out_p and the keeper that drives out_n
def draw_element_half():
    cell = layout.create_cell("puftick_element_half")
    starve_p = pcell("pmos", w=f"{4 * STARVE_P_F:g}u", l="0.13u", ng="4")
    main_p = pcell("pmos", w=f"{2 * MAIN_P_F:g}u", l="0.13u", ng="2")
    main_n = pcell("nmos", w=f"{2 * MAIN_N_F:g}u", l="0.13u", ng="2")
    starve_n = pcell("nmos", w=f"{4 * STARVE_N_F:g}u", l="0.13u", ng="4")
    keep_p = pcell("pmos", w="0.15u", l="0.13u", ng="1")
    keep_n = pcell("nmos", w="0.15u", l="0.13u", ng="1")

    starve_x, main_x, keep_x = -3.0, -2.6, -1.0
    place(cell, main_p, main_x, MAIN_P_Y)
    place(cell, main_n, main_x, MAIN_N_Y)
    place(cell, starve_p, starve_x, STARVE_P_Y)
    place(cell, starve_n, starve_x, STARVE_N_Y)
    place(cell, keep_p, keep_x, 0.31)
    place(cell, keep_n, keep_x, -0.61)

    main = [main_x + s for s in stripes(1, 2)]
    starve = [starve_x + s for s in stripes(4, 4)]
    keep = [keep_x + s for s in stripes(0.15, 1)]

    # input gates and pad
    last = main_x + gates(1, 2)[1]
    box(cell, "poly", -PAD_X, -0.13, last + 0.065, 0.13)
    gate_pad(cell, -PAD_X, 0)
    via(cell, -PAD_X, 0, "m1", "m4")

    # output and keeper gate
    box(cell, "m1", main[1] - 0.08, -0.31, main[1] + 0.08, 0.31)
    box(cell, "m1", main[1] - 0.08, -0.08, -TAP_X, 0.08)
    keep_gate = keep_x + gates(0.15, 1)[0]
    box(cell, "poly", keep_gate - 0.065, -0.31, keep_gate + 0.065, 0.31)
    gate_pad(cell, -TAP_X, 0)
    via(cell, -TAP_X, 0, "m1", "m3")

    # starved sources
    for x in (main[0], main[2]):
        box(cell, "m1", x - 0.08, P_JOIN - 0.3, x + 0.08, P_JOIN + 0.2)
        box(cell, "m1", x - 0.08, N_JOIN - 0.2, x + 0.08, MAIN_N_Y + 0.11)
    for x in (starve[1], starve[3]):
        box(cell, "m1", x - 0.08, P_JOIN, x + 0.08, P_JOIN + 0.5)
        box(cell, "m1", x - 0.08, N_JOIN - 0.48, x + 0.08, N_JOIN)
    box(cell, "m1", keep[0] - 0.08, 0.5, keep[0] + 0.08, P_JOIN + 0.2)
    box(cell, "m1", keep[0] - 0.08, N_JOIN - 0.2, keep[0] + 0.08, -0.5)
    box(cell, "m1", main[0] - 0.08, P_JOIN, keep[0] + 0.08, P_JOIN + 0.2)
    box(cell, "m1", main[0] - 0.08, N_JOIN - 0.2, keep[0] + 0.08, N_JOIN)

    # rails
    for x in (starve[0], starve[2], starve[4]):
        box(cell, "m1", x - 0.08, P_TOP - 0.1, x + 0.08, P_TOP + 0.8)
        box(cell, "m1", x - 0.08, N_BOTTOM - 0.82, x + 0.08, N_BOTTOM + 0.08)

    # bias gates, pads and jumpers to the straps
    bias_last = starve_x + gates(4, 4)[-1]
    top_pad, bottom_pad = P_TOP + 0.22, N_BOTTOM - 0.22
    box(cell, "poly", -3.48, top_pad - 0.15, bias_last + 0.065, top_pad + 0.15)
    box(cell, "poly", -3.48, bottom_pad - 0.15, bias_last + 0.065, bottom_pad + 0.15)
    gate_pad(cell, -3.33, top_pad)
    gate_pad(cell, -3.33, bottom_pad)
    via(cell, -3.33, top_pad, "m1", "m3")
    via(cell, -3.33, bottom_pad, "m1", "m3")
    wire(cell, "m3", -3.33, top_pad, -3.33, P_TOP + 2.5)
    wire(cell, "m3", -3.33, bottom_pad, -3.33, N_BOTTOM - 2.62)
    via(cell, -3.33, P_TOP + 2.5, "m2", "m3")
    via(cell, -3.33, N_BOTTOM - 2.62, "m2", "m3")
    return cell


def draw_element():
    cell = layout.create_cell("puftick_element")
    half = draw_element_half()
    place(cell, half.cell_index(), 0, 0)
    place(cell, half.cell_index(), 0, 0, mirror=True, rotation=2)

    # keeper drains cross to the far tap, each at its own height
    for side, height in ((-1, 0.9), (1, 1.45)):
        drain = side * (1.0 - stripes(0.15, 1)[1])
        for y in (height, -height):
            box(cell, "m1", drain - 0.08, 0.5 if y > 0 else y, drain + 0.08, y if y > 0 else -0.5)
            via(cell, drain, y, "m1", "m2")
            wire(cell, "m2", drain, y, -side * WIRE_X, y)
            via(cell, -side * WIRE_X, y, "m2", "m3")
    for sign in (-1, 1):
        wire(cell, "m3", sign * TAP_X, 0, sign * WIRE_X, 0, width=0.3)
        wire(cell, "m3", sign * WIRE_X, -1.6, sign * WIRE_X, 1.6)

    # wells, implants, taps, rails and straps
    box(cell, "nwell", -HALF, 0, HALF, P_TOP + 1.94)
    box(cell, "psd", -3.25, 0.13, 3.25, P_TOP + 0.4)
    place(cell, pcell("ntap1", w=f"{PITCH - 0.4:.2f}u", l="1u"), -HALF + 0.2, P_TOP + 0.7)
    place(cell, pcell("ptap1", w=f"{PITCH - 0.4:.2f}u", l="0.78u"), -HALF + 0.2, N_BOTTOM - 1.42)
    box(cell, "m2", -HALF, VDD_Y - 0.4, HALF, VDD_Y + 0.4)
    box(cell, "m2", -HALF, VSS_Y - 0.29, HALF, VSS_Y + 0.29)
    for x in (-2.5, -1.0, 1.0, 2.5):
        via(cell, x, VDD_Y, "m1", "m2")
        via(cell, x, VSS_Y, "m1", "m2")
    box(cell, "m2", -HALF, *VBP_STRAP)
    box(cell, "m2", -HALF, *VBN_STRAP)
    return cell


# latch half: input device, clock switch, regeneration pair and precharge of one side,
# each turned so its gate runs across the column and the stack is joined straight up
LATCH_STACK = [
    # kind, width, bottom of active, gate pad side
    ("nmos", 0.4, 1.1, "inner"),
    ("nmos", 0.6, 2.21, "outer"),
    ("nmos", 0.6, 3.32, "inner"),
    ("pmos", 0.4, 4.77, "inner"),
    ("pmos", 0.3, 5.88, "outer"),
]
STACK_RIGHT = -0.93
CROSS_LOW = 3.95
CROSS_HIGH = 4.5
INNER_PAD = STACK_RIGHT + 0.33
OUTER_PAD = -2.1


def draw_latch_half():
    cell = layout.create_cell("puftick_latch_half")
    for kind, width, bottom, side in LATCH_STACK:
        device = pcell(kind, w=f"{width}u", l="0.13u", ng="1")
        place(cell, device, STACK_RIGHT, bottom, rotation=1)
        gate = bottom + 0.405
        if side == "inner":
            box(cell, "poly", STACK_RIGHT, gate - 0.065, INNER_PAD, gate + 0.065)
            gate_pad(cell, INNER_PAD, gate)
        else:
            box(cell, "poly", OUTER_PAD, gate - 0.065, STACK_RIGHT - width, gate + 0.065)
            gate_pad(cell, OUTER_PAD, gate)

    # series joins between neighbouring devices
    for (_, _, lower_y, _), (_, _, upper_y, _) in zip(LATCH_STACK, LATCH_STACK[1:]):
        box(cell, "m1", STACK_RIGHT - 0.3, lower_y + 0.58, STACK_RIGHT, upper_y + 0.23)

    # source of the input device to the tap strip
    box(cell, "m1", STACK_RIGHT - 0.4, 0.6, STACK_RIGHT, 1.33)

    # input from the tap wire
    via(cell, INNER_PAD, 1.505, "m1", "m3")

    # regeneration gates and clock gates
    box(cell, "m1", INNER_PAD - 0.08, 3.575, INNER_PAD + 0.08, 5.325)
    box(cell, "m1", OUTER_PAD - 0.15, 2.465, OUTER_PAD + 0.15, 6.435)
    via(cell, OUTER_PAD, 2.95, "m1", "m2")

    # supply of the load and precharge devices
    box(cell, "m1", -LATCH_VDD_X - 0.145, 5.35, STACK_RIGHT, 5.835)
    via(cell, -LATCH_VDD_X, 5.73, "m1", "m2")
    wire(cell, "m2", -LATCH_VDD_X, 5.73, -LATCH_VDD_X, INV_Y)
    via(cell, -LATCH_VDD_X, INV_Y, "m1", "m2")

    # output node up to the precharge drain
    box(cell, "m1", STACK_RIGHT - 0.3, 6.36, STACK_RIGHT, 6.69)
    via(cell, -1.08, 6.54, "m1", "m2")
    return cell


def draw_latch():
    cell = layout.create_cell("puftick_latch")
    half = draw_latch_half()
    place(cell, half.cell_index(), 0, 0)
    place(cell, half.cell_index(), 0, 0, mirror=True, rotation=2)

    # cross coupling, each side at its own height
    via(cell, INNER_PAD, CROSS_LOW, "m1", "m2")
    wire(cell, "m2", INNER_PAD, CROSS_LOW, 1.08, CROSS_LOW)
    via(cell, 1.08, CROSS_LOW, "m1", "m2")
    wire(cell, "m2", 1.08, CROSS_LOW, 1.08, 6.54)
    via(cell, -INNER_PAD, CROSS_HIGH, "m1", "m2")
    wire(cell, "m2", -INNER_PAD, CROSS_HIGH, -1.08, CROSS_HIGH)
    via(cell, -1.08, CROSS_HIGH, "m1", "m2")
    wire(cell, "m2", -1.08, CROSS_HIGH, -1.08, 9.445)

    # output inverter at the outer edge, its supply rail towards the stack
    inverter = layout.cell(INVERTER)
    cell.insert(db.CellInstArray(inverter.cell_index(), db.Trans(0, True, um(INV_X), um(INV_Y + 3.78))))
    via(cell, -1.08, 9.445, "m1", "m2")
    via(cell, -0.58, Q_Y, "m1", "m3")

    # wells, implants, taps and rails
    box(cell, "nwell", -HALF, 4.46, HALF, INV_Y + 2.03)
    box(cell, "psd", -HALF + 0.2, 4.59, HALF - 0.2, 6.87)
    place(cell, pcell("ptap1", w=f"{PITCH - 0.4:.2f}u", l="0.78u"), -HALF + 0.2, 0)
    box(cell, "m1", -HALF, INV_Y - 0.22, HALF, INV_Y + 0.22)
    box(cell, "m1", -HALF, INV_Y + 3.56, HALF, INV_Y + 4.0)
    box(cell, "m2", -HALF, SPINE_Y[0], HALF, SPINE_Y[1])
    return cell


def read_inverter():
    kit_cells = db.Layout()
    kit_cells.read(os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
    source = kit_cells.cell("sg13g2_inv_1")
    target = layout.create_cell("sg13g2_inv_1")
    target.copy_tree(source)
    return target.cell_index()


INVERTER = read_inverter()


# stand-in for a tap's two latch inputs: one gate a side where the start latch's input sits
def draw_load():
    half = layout.create_cell("puftick_load_half")
    bottom = LATCH_STACK[0][2]
    gate = bottom + 0.405
    place(half, pcell("nmos", w=f"{LOAD_WIDTH}u", l="0.13u", ng="1"), STACK_RIGHT, bottom, rotation=1)
    box(half, "poly", STACK_RIGHT, gate - 0.065, INNER_PAD, gate + 0.065)
    gate_pad(half, INNER_PAD, gate)
    via(half, INNER_PAD, gate, "m1", "m3")

    # source and drain down to the tap strip
    box(half, "m1", STACK_RIGHT - 0.3, 0.6, STACK_RIGHT, bottom + 0.89)

    cell = layout.create_cell("puftick_load")
    place(cell, half.cell_index(), 0, 0)
    place(cell, half.cell_index(), 0, 0, mirror=True, rotation=2)
    place(cell, pcell("ptap1", w=f"{PITCH - 0.4:.2f}u", l="0.78u"), -HALF + 0.2, 0)
    return cell


def draw_column(element, latch, with_latches, load=None):
    name = "puftick_column" if with_latches else "puftick_dummy_load" if load else "puftick_dummy"
    cell = layout.create_cell(name)
    place(cell, element.cell_index(), 0, 0)

    # tap pair, spread away from the shield between the element and the latches
    reach = LATCH_Y + 1.505
    for sign in (-1, 1):
        wire(cell, "m3", sign * WIRE_X, -reach, sign * WIRE_X, reach)
        for y in (-reach, reach):
            wire(cell, "m3", sign * TAP_X, y, sign * WIRE_X, y, width=0.3)
    wire(cell, "m3", 0, -LATCH_Y - 0.39, 0, LATCH_Y + 0.39)
    via(cell, 0, VSS_Y, "m2", "m3")

    if load:
        place(cell, load.cell_index(), 0, LATCH_Y)
        via(cell, 0, LATCH_Y + 0.39, "m1", "m3")
    if with_latches:
        place(cell, latch.cell_index(), 0, LATCH_Y)
        place(cell, latch.cell_index(), 0, -LATCH_Y, mirror=True)
        top = LATCH_Y + INV_Y + 3.78
        for sign in (1, -1):
            via(cell, 0, sign * (LATCH_Y + 0.39), "m1", "m3")
            via(cell, -RAIL_X, sign * (LATCH_Y + 0.39), "m1", "m3")
            via(cell, -RAIL_X, sign * top, "m1", "m3")
            via(cell, RAIL_X, sign * (LATCH_Y + INV_Y), "m1", "m3")
        wire(cell, "m3", -RAIL_X, -top, -RAIL_X, top)
        wire(cell, "m3", RAIL_X, -LATCH_Y - INV_Y, RAIL_X, LATCH_Y + INV_Y)
        via(cell, RAIL_X, VDD_Y, "m2", "m3")
        via(cell, -RAIL_X, VSS_Y, "m2", "m3")
    return cell


def hop(cell, x, source_x):
    # element inputs from the previous column's taps, crossing over between the columns
    p_turn = x - HOP_P_TURN
    wire(cell, "m4", source_x - WIRE_X, HOP_P_FAR_Y, p_turn, HOP_P_FAR_Y)
    wire(cell, "m4", p_turn, HOP_P_FAR_Y, p_turn, HOP_P_Y)
    wire(cell, "m4", p_turn, HOP_P_Y, x + PAD_X, HOP_P_Y)
    wire(cell, "m4", x + PAD_X, HOP_P_Y, x + PAD_X, 0)
    wire(cell, "m4", source_x + WIRE_X, HOP_N_Y, x - PAD_X, HOP_N_Y)
    wire(cell, "m4", x - PAD_X, 0, x - PAD_X, HOP_N_Y)
    via(cell, source_x - WIRE_X, HOP_P_FAR_Y, "m3", "m4")
    via(cell, source_x + WIRE_X, HOP_N_Y, "m3", "m4")


# input end: the pfd's input dummy, the pfd's reference dummy, the line's input dummy
PFD_IN, PFD_REF, LINE_IN, FIRST = 0, 1, 2, 3


def draw_array(path, columns=TAPS + 4):
    element = draw_element()
    latch = draw_latch()
    column = draw_column(element, latch, True)
    dummy = draw_column(element, latch, False)
    loaded = draw_column(element, latch, False, load=draw_load())
    top = layout.create_cell("puftick_array")
    xs = [k * PITCH for k in range(columns)]
    for k, x in enumerate(xs):
        kind = column if FIRST <= k < columns - 1 else loaded if k in (PFD_IN, LINE_IN) else dummy
        place(top, kind.cell_index(), x, 0)
    left, right = xs[0] - HALF, xs[-1] + HALF

    # reference pair enters at the input end and branches at the middle of its two dummies,
    # so both reach their pads over equal wire
    entry = left - 2.5
    middle_in = (xs[PFD_IN] + xs[LINE_IN]) / 2
    for name, pad, trunk, branch in (("ref_p", PAD_X, REF_P_Y, -REF_BRANCH_Y), ("ref_n", -PAD_X, REF_N_Y, REF_BRANCH_Y)):
        via(top, entry, trunk, "m4", "m5")
        label(top, "m4", name, entry, trunk)
        wire(top, "m5", entry, trunk, middle_in + pad, trunk)
        wire(top, "m5", middle_in + pad, trunk, middle_in + pad, branch)
        wire(top, "m5", xs[PFD_IN] + pad, branch, xs[LINE_IN] + pad, branch)
        for x in (xs[PFD_IN], xs[LINE_IN]):
            via(top, x + pad, branch, "m4", "m5")
            wire(top, "m4", x + pad, branch, x + pad, 0)
    hop(top, xs[PFD_REF], xs[PFD_IN])
    for k in range(FIRST, columns):
        hop(top, xs[k], xs[k - 1])

    # straps and rails out to the edge
    for low, high, name in ((VBP_STRAP[0], VBP_STRAP[2], "vbp"), (VBN_STRAP[0], VBN_STRAP[2], "vbn"),
                            (VDD_Y - 0.4, VDD_Y + 0.4, "vdd")):
        box(top, "m2", entry, low, left, high)
        label(top, "m2", name, entry + 0.3, (low + high) / 2)

    # row clock spines enter at the middle of their rows
    middle = (xs[PFD_REF] + xs[-1]) / 2
    spine = LATCH_Y + sum(SPINE_Y) / 2
    for sign, name, edge in ((1, "row_start", EDGE_TOP), (-1, "row_stop", EDGE_BOTTOM)):
        via(top, middle, sign * spine, "m2", "m4")
        wire(top, "m4", middle, sign * spine, middle, edge)
        label(top, "m4", name, middle, edge - sign * 0.3)

    # thermometer outputs leave on their own metal
    q = LATCH_Y + Q_Y
    for k in range(TAPS):
        x = xs[k + FIRST] - 0.58
        wire(top, "m3", x, q, x, EDGE_TOP)
        label(top, "m3", f"therm_start{k}", x, EDGE_TOP - 0.3)
        wire(top, "m3", x, -q, x, EDGE_BOTTOM)
        label(top, "m3", f"therm_stop{k}", x, EDGE_BOTTOM + 0.3)

    # refd and fb meet at one exit below the stop row, mirrored about the middle so that
    # both pairs run equal lengths; Metal5 and wide gaps keep the dummies' load down
    for y in CHANNEL["shield"]:
        box(top, "m5", left - 1.9, y - 0.15, right, y + 0.15)
        via(top, left - 1.2 - 0.39, y, "m1", "m5")
    for x in (xs[PFD_REF], xs[-1]):
        for sign in (-1, 1):
            wire(top, "m3", x + sign * TAP_X, -LATCH_Y - 1.505, x + sign * TAP_X, CHANNEL["p" if sign < 0 else "n"])
            wire(top, "m3", x + sign * WIRE_X, -LATCH_Y - 1.505, x + sign * TAP_X, -LATCH_Y - 1.505, width=0.3)
        wire(top, "m3", 0 + x, -LATCH_Y - 0.39, x, CHANNEL["shield"][-1])
        for y in CHANNEL["shield"]:
            via(top, x, y, "m3", "m5")
    exits = {"refd_p": middle - TAP_X - 2.4, "fb_p": middle - TAP_X + 2.4,
             "refd_n": middle + TAP_X - 1.8, "fb_n": middle + TAP_X + 1.8}
    for name, exit_x in exits.items():
        side = name[-1]
        y = CHANNEL[side]
        source = (xs[PFD_REF] if name.startswith("refd") else xs[-1]) + (-TAP_X if side == "p" else TAP_X)
        wire(top, "m5", source, y, exit_x, y, width=0.3)
        via(top, source, y, "m3", "m5")
        via(top, exit_x, y, "m3", "m5")
        wire(top, "m3", exit_x, y, exit_x, EDGE_BOTTOM)
        label(top, "m3", name, exit_x, EDGE_BOTTOM + 0.3)

    # guard ring
    ring_bottom, ring_top = CHANNEL["shield"][-1] - 1.2, LATCH_Y + INV_Y + 4.0 + 0.6
    ring_left, ring_right = left - 1.2, right + 0.6
    ring = 0.78
    for x0, y0, width, height in (
        (ring_left - ring, ring_bottom - ring, ring_right - ring_left + 2 * ring, ring),
        (ring_left - ring, ring_top, ring_right - ring_left + 2 * ring, ring),
        (ring_left - ring, ring_bottom, ring, ring_top - ring_bottom),
        (ring_right, ring_bottom, ring, ring_top - ring_bottom),
    ):
        place(top, pcell("ptap1", w=f"{width:.2f}u", l=f"{height:.2f}u"), x0, y0)
    box(top, "m1", ring_left - ring + 0.09, ring_bottom - ring + 0.09, ring_right + ring - 0.09, ring_bottom - 0.09)
    box(top, "m1", ring_left - ring + 0.09, ring_top + 0.09, ring_right + ring - 0.09, ring_top + ring - 0.09)
    box(top, "m1", ring_left - ring + 0.09, ring_bottom - ring + 0.09, ring_left - 0.09, ring_top + ring - 0.09)
    box(top, "m1", ring_right + 0.09, ring_bottom - ring + 0.09, ring_right + ring - 0.09, ring_top + ring - 0.09)
    box(top, "m1", ring_left - ring + 0.1, VSS_Y - 0.29, ring_left + 0.4, VSS_Y + 0.29)
    box(top, "m2", ring_left - ring + 0.1, VSS_Y - 0.29, left, VSS_Y + 0.29)
    via(top, ring_left - ring / 2, VSS_Y, "m1", "m2")
    label(top, "m1", "vss", ring_left - ring / 2, 0)

    layout.write(path)
    return top


def schematic(path):
    # the array netlist with the cells it instantiates, for LVS
    lines = []
    for name in ("puftick_element", "puftick_latch", "puftick_array"):
        with open(os.path.join(ROOT, "cells", f"{name}.spice")) as handle:
            lines += handle.read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_test(kind, path):
    # a single element, latch or column with its own ports labelled, for checking each part alone
    element = draw_element()
    if kind == "element":
        cell = element
        ports = [("m4", "in_n", -PAD_X, 0), ("m4", "in_p", PAD_X, 0), ("m3", "out_p", -WIRE_X, 0),
                 ("m3", "out_n", WIRE_X, 0), ("m2", "vbp", 0, P_TOP + 2.5), ("m2", "vbn", 0, N_BOTTOM - 2.62),
                 ("m2", "vdd", 0, VDD_Y), ("m2", "vss", 0, VSS_Y)]
    elif kind == "latch":
        cell = draw_latch()
        ports = [("m3", "in_p", INNER_PAD, 1.505), ("m3", "in_n", -INNER_PAD, 1.505), ("m2", "clk", 0, sum(SPINE_Y) / 2),
                 ("m3", "q", -0.58, Q_Y), ("m1", "vdd", 0, INV_Y), ("m1", "vss", 0, 0.39), ("m1", "vss", 0, INV_Y + 3.78)]
    else:
        cell = draw_column(element, draw_latch(), True)
        ports = [("m4", "in_n", -PAD_X, 0), ("m4", "in_p", PAD_X, 0), ("m3", "out_p", -WIRE_X, 0),
                 ("m3", "out_n", WIRE_X, 0), ("m2", "vbp", 0, P_TOP + 2.5), ("m2", "vbn", 0, N_BOTTOM - 2.62),
                 ("m2", "vdd", 0, VDD_Y), ("m2", "vss", 0, VSS_Y),
                 ("m2", "clk_start", 0, LATCH_Y + sum(SPINE_Y) / 2), ("m2", "clk_stop", 0, -LATCH_Y - sum(SPINE_Y) / 2),
                 ("m3", "q_start", -0.58, LATCH_Y + Q_Y), ("m3", "q_stop", -0.58, -LATCH_Y - Q_Y)]
        cell.name = "puftick_column"
    for metal, name, x, y in ports:
        label(cell, metal, name, x, y)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


def picture(gds, path, width=1800, height=420):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, width, height)


if __name__ == "__main__":
    if len(sys.argv) > 2 and sys.argv[1] == "picture":
        picture(os.path.join(ROOT, "build", "gds", "puftick_array.gds"), sys.argv[2])
        sys.exit()
    if len(sys.argv) > 2 and sys.argv[1] in ("element", "latch", "column"):
        write_test(sys.argv[1], sys.argv[2])
        sys.exit()
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "puftick_array.gds")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    draw_array(gds)
    netlist = os.path.join(ROOT, "build", "lvs", "puftick_array.spice")
    os.makedirs(os.path.dirname(netlist), exist_ok=True)
    schematic(netlist)
