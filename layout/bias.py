#!/usr/bin/env python3
"""Draws the bias block (cells/puftick_bias.spice) into build/gds/puftick_bias.gds.

Each transistor stands upright in one row, NMOS on the left and PMOS in one well on the
right, with the resistor last. Every terminal climbs on its own Metal3 wire to a Metal2
bus of its net above the row, so no two wires of different nets share a layer where they
cross. The block has nothing to match: its replica sets vbp for every column alike.
"""

import importlib.util
import os
import sys

import klayout.db as db

# the array script's layout, PCells and drawing helpers, under a name of its own
_spec = importlib.util.spec_from_file_location("array_layout", os.path.join(os.path.dirname(os.path.abspath(__file__)), "array.py"))
drawn = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(drawn)

box, via, gate_pad, label, pcell, place = drawn.box, drawn.via, drawn.gate_pad, drawn.label, drawn.pcell, drawn.place
layout, um = drawn.layout, drawn.um

# Metal2 buses above the row, one a net, 0.8 um apart
BUSES = ["vss", "vdd", "pd", "pd_n", "vbp", "rsp", "rsn", "vctrl", "vbn"]
BUS_Y = {net: 7.0 + 0.8 * k for k, net in enumerate(BUSES)}
PORTS = ["vctrl", "pd", "vbn", "vbp", "vdd", "vss"]

# kind, width, length, fingers, gate, and the nets of the diffusion stripes from left to right
NMOS = [
    ("xpd_n", 0.15, 0.13, 1, "pd", ["vss", "pd_n"]),
    ("xrn", 1.05, 0.13, 1, "pd_n", ["rsn", "vbp"]),
    ("xrsn", 6.2, 0.13, 2, "vctrl", ["vss", "rsn", "vss"]),
    ("xvbp_off", 0.3, 0.13, 1, "pd", ["vss", "vbp"]),
]
PMOS = [
    ("xpd_p", 0.3, 0.13, 1, "pd", ["vdd", "pd_n"]),
    ("xrsp", 10.0, 0.13, 2, "vbp", ["vdd", "rsp", "vdd"]),
    ("xrp", 1.75, 0.13, 1, "pd", ["rsp", "vbp"]),
    ("xpreset", 0.3, 0.5, 1, "pd_n", ["vdd", "vctrl"]),
]
GAP = 2.2
GATE_X = -0.6


def climb(cell, x, y, net, lower="m1"):
    """A via stack from the terminal up to Metal3 and a Metal3 wire up to its bus."""
    via(cell, x, y, lower, "m3")
    drawn.wire(cell, "m3", x, y, x, BUS_Y[net])
    via(cell, x, BUS_Y[net], "m2", "m3")


def device(cell, kind, x, width, length, fingers, gate, stripes):
    variant = pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=f"{fingers}")
    place(cell, variant, x, 0)
    shapes = layout.cell(variant)
    contacts = db.Region(shapes.begin_shapes_rec(drawn.layer["cont"])).merged()
    poly = db.Region(shapes.begin_shapes_rec(drawn.layer["poly"])).merged()
    columns = sorted({round((b.left + b.right) / 2000, 3) for b in (p.bbox() for p in contacts.each())})
    if len(columns) != len(stripes):
        raise SystemExit(f"{kind} {width}/{length}: {len(columns)} stripes, {len(stripes)} nets")
    top = db.Region(shapes.begin_shapes_rec(drawn.layer["activ"])).bbox().top / 1000
    poly_bottom = poly.bbox().bottom / 1000

    # diffusion stripes, each lifted above the device, odd ones higher so the landings clear
    for index, (column, net) in enumerate(zip(columns, stripes)):
        landing = top + (0.45 if index % 2 == 0 else 1.1)
        box(cell, "m1", x + column - 0.08, top - 0.1, x + column + 0.08, landing)
        climb(cell, x + column, landing, net)

    # gates joined by a poly bar below the active, to a pad on the left
    right = poly.bbox().right / 1000
    pad_y = poly_bottom - 0.15
    box(cell, "poly", x + GATE_X - 0.15, pad_y - 0.15, x + right, poly_bottom)
    gate_pad(cell, x + GATE_X, pad_y)
    climb(cell, x + GATE_X, pad_y, gate)
    return x + max(b.right for b in (p.bbox() for p in contacts.each())) / 1000 + 0.07


def draw(path):
    cell = layout.create_cell("puftick_bias")
    x = 0.0
    tap_columns = []

    # NMOS, then their substrate contact below, climbing between two devices
    for name, width, length, fingers, gate, stripes in NMOS:
        right = device(cell, "nmos", x, width, length, fingers, gate, stripes)
        x = right + GAP
        tap_columns.append(x - 1.4)
    nmos_right = x - GAP
    place(cell, pcell("ptap1", w=f"{nmos_right + 1.2:.2f}u", l="0.78u"), -1.2, -2.4)
    climb(cell, tap_columns[0], -2.01, "vss")

    # PMOS in one well, with its contact below
    x += 1.5
    well_left = x - 2.0
    for name, width, length, fingers, gate, stripes in PMOS:
        right = device(cell, "pmos", x, width, length, fingers, gate, stripes)
        x = right + GAP
    well_right = x - GAP + 0.6
    box(cell, "nwell", well_left, -3.1, well_right, 10.0 / 2 + 0.31)
    place(cell, pcell("ntap1", w=f"{well_right - well_left - 0.6:.2f}u", l="1u"), well_left + 0.3, -2.7)
    climb(cell, well_left + 0.6, -2.2, "vdd")

    # the resistor from vctrl to vbn, a wire in effect
    x += 0.5
    place(cell, pcell("rsil", w="1u", l="1u"), x, 0)
    climb(cell, x + 0.2, -0.18, "vctrl")
    climb(cell, x + 0.8, 1.18, "vbn")
    right = x + 1.6

    # buses, labelled at the left end
    left = -2.4
    for net, y in BUS_Y.items():
        box(cell, "m2", left, y - 0.2, right, y + 0.2)
        if net in PORTS:
            label(cell, "m2", net, left + 0.3, y)

    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path, options)
    return cell


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    draw(sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "gds", "puftick_bias.gds"))
    netlist = os.path.join(root, "build", "lvs", "puftick_bias.spice")
    os.makedirs(os.path.dirname(netlist), exist_ok=True)
    with open(os.path.join(root, "cells", "puftick_bias.spice")) as source, open(netlist, "w") as target:
        target.write(source.read())
