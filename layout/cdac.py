#!/usr/bin/env python3
"""Draw the cdac: the common-centroid unit array with its dummy ring, the reference switches and their drivers."""

import argparse
import math
import os
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL_GDS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
DEVICES_GDS = ROOT / "build" / "layout" / "devices.gds"
OUTPUT = ROOT / "build" / "layout" / "cdac.gds"

# LAYERS
NWELL = (31, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2), TOPMETAL1: (126, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}

# ARRAY
BITS = 8
COLUMNS, ROWS = 16, 20
VCMH_ROWS = (2, 7, 12, 17)
PITCH_X, PITCH_Y = 5.0, 4.2
CHANNEL = 3.0  # extra room between the dummy columns and the core for the top-plate spines
PLATE_X, PLATE_Y = 2.3, 1.95  # bottom-plate half sizes, wide enough to cover the column tracks
TRACK_PITCH = 0.44
TRACKS = 10  # bp0 to bp8, then vss
STRAP = 1.64
SPINE = 2.0
CORE_X0 = 6.3
BUS_Y0, BUS_PITCH, BUS_WIDTH = 13.0, 0.8, 0.4
CORE_Y0 = 26.8

# DRIVER ROW
SLICE_PITCH = 8.16
ROW_HEIGHT = 3.78
HOLD_SLICE = 9
VREF_Y, BP_Y, VSS_Y = 10.6, 11.2, 11.8
DEVICE_Y = 7.8
ABOVE = {"pgate": 4.6, "ngate_n": 5.2, "pgate_n": 5.8, "ngate": 6.4}
BELOW = {"enable": -0.9, "hold": -1.5, "local": -2.1, "late": -2.7, "rc": -3.5}
PMOS_GATE_X, NMOS_GATE_X = 2.4, 6.23
RESISTOR_Y = -4.6
VSS_DROP_X = -1.0


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def vertical(cell, layer, x, y0, y1, width=0.2, cap=0.15):
    box(cell, layer, x - width / 2, min(y0, y1) - cap, x + width / 2, max(y0, y1) + cap)


def horizontal(cell, layer, y, x0, x1, width=0.3, cap=0.15):
    box(cell, layer, min(x0, x1) - cap, y - width / 2, max(x0, x1) + cap, y + width / 2)


def via(cell, layer, x, y):
    square(cell, layer, x, y, 0.095)


def stack(cell, x, y, low, high):
    """Vias with 0.38 um landing pads from metal index low up to high (1 = Metal1 ... 5 = Metal5)."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    for level in range(low, high):
        via(cell, vias[level - 1], x, y)
        for metal in (metals[level - 1], metals[level]):
            square(cell, metal, x, y, 0.19)


def label(cell, layer, text, x, y, half=0.1):
    square(cell, PIN[layer], x, y, half)
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# PATTERN
def pattern():
    """Bit of every core position: 0 to 8 for the bottom-plate lines, 'h' for vcmh.

    Positions pair off under a half turn about the centre, and pair n goes to bit 7 - (trailing
    zeros of n), so that every bit takes its share of any run of pairs. The pairs are dealt out
    first in the rows between two vtop rows, then in the rows beside a vcmh or dummy row, each
    nearest the centre first, because a unit couples to the straps of the rows beside it too.
    The first pair holds bit 0 and the terminating unit.
    """
    grid = {}
    centre = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    pairs = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            if row in VCMH_ROWS:
                grid[row, column] = "h"
                continue
            mirror = (ROWS - 1 - row, COLUMNS - 1 - column)
            if (row, column) < mirror:
                dx, dy = column - centre[0], (row - centre[1]) * PITCH_Y / PITCH_X
                edge = any(side in VCMH_ROWS or side in (-1, ROWS) for side in (row - 1, row + 1))
                pairs.append((edge, round(math.hypot(dx, dy), 6), round(math.atan2(dy, dx) % math.pi, 6), (row, column), mirror))
    pairs.sort()
    for number, (_, _, _, first, second) in enumerate(pairs):
        if number == 0:
            grid[first], grid[second] = 0, 8
            continue
        zeros = (number & -number).bit_length() - 1
        grid[first] = grid[second] = BITS - 1 - zeros
    return grid


def column_x(column):
    return CORE_X0 + column * PITCH_X


def row_y(row):
    return CORE_Y0 + row * PITCH_Y


def track_x(centre, net):
    return centre + (net - (TRACKS - 1) / 2) * TRACK_PITCH


def bus_y(net):
    return BUS_Y0 + net * BUS_PITCH


def draw_unit(top, unit, x, y, net, tie=None):
    """One unit with its MIM centred on (x, y). A dummy's tie (dx, dy) joins its plates on that side."""
    top.add(gdstk.Reference(unit, (x - 1.0, y - 1.0)))
    box(top, METAL5, x - PLATE_X, y - PLATE_Y, x + PLATE_X, y + PLATE_Y)
    via(top, VIA4, track_x(x, net), y - 1.35)
    if tie:
        dx, dy = tie
        middle = (x + dx * 1.81, y + dy * 1.81)
        square(top, TOPVIA1, *middle, 0.21)
        square(top, METAL5, *middle, 0.31)
        if dx:
            box(top, TOPMETAL1, x - dx * 0.82, y - 0.82, middle[0] + dx * 0.63, y + 0.82)
        else:
            box(top, TOPMETAL1, x - 0.82, y - dy * 0.82, x + 0.82, middle[1] + dy * 0.63)
            box(top, METAL5, x - PLATE_X, y, x + PLATE_X, middle[1] + dy * 0.31)


def draw_array(top, unit, grid):
    vss = TRACKS - 1
    left, right = column_x(0) - PITCH_X - CHANNEL, column_x(COLUMNS - 1) + PITCH_X + CHANNEL
    bottom, ceiling = row_y(-1), row_y(ROWS)

    # CORE
    for (row, column), bit in grid.items():
        draw_unit(top, unit, column_x(column), row_y(row), vss if bit == "h" else bit)

    # DUMMY RING
    for row in range(-1, ROWS + 1):
        draw_unit(top, unit, left, row_y(row), vss, tie=(-1, 0))
        draw_unit(top, unit, right, row_y(row), vss, tie=(1, 0))
    for column in range(COLUMNS):
        draw_unit(top, unit, column_x(column), bottom, vss, tie=(0, -1))
        draw_unit(top, unit, column_x(column), ceiling, vss, tie=(0, 1))

    # COLUMN TRACKS AND BUSES
    # A track runs from its bus up to the last unit of its net in that column and no further.
    for column in range(COLUMNS):
        for net in range(TRACKS):
            rows = [row for (row, where), bit in grid.items() if where == column and (bit == "h" and net == vss or bit == net)]
            if net == vss:
                rows.append(ROWS)
            if not rows:
                continue
            x = track_x(column_x(column), net)
            vertical(top, METAL4, x, bus_y(net), row_y(max(rows)) - 1.35)
            via(top, VIA3, x, bus_y(net))
    for x in (left, right):
        vertical(top, METAL4, track_x(x, vss), bus_y(vss), ceiling - 1.35)
        via(top, VIA3, track_x(x, vss), bus_y(vss))
    for net in range(TRACKS):
        horizontal(top, METAL3, bus_y(net), min(VSS_DROP_X, track_x(left, vss)), track_x(right, vss), width=BUS_WIDTH)
    for bit in range(BITS + 1):
        label(top, METAL3, f"bp{bit}", track_x(left, vss) + 1.0, bus_y(bit))

    # TOP-PLATE STRAPS AND SPINES
    vtop_x = column_x(0) - PITCH_X / 2 - CHANNEL / 2
    vcmh_x = column_x(COLUMNS - 1) + PITCH_X / 2 + CHANNEL / 2
    for row in range(ROWS):
        y = row_y(row)
        if row in VCMH_ROWS:
            box(top, TOPMETAL1, column_x(0) - 0.82, y - STRAP / 2, vcmh_x, y + STRAP / 2)
        else:
            box(top, TOPMETAL1, vtop_x, y - STRAP / 2, column_x(COLUMNS - 1) + 0.82, y + STRAP / 2)
    top_edge = ceiling + PLATE_Y + 2.0
    for x, name in ((vtop_x, "vtop"), (vcmh_x, "vcmh")):
        box(top, TOPMETAL1, x - SPINE / 2, row_y(0) - STRAP / 2, x + SPINE / 2, top_edge)
        label(top, TOPMETAL1, name, x, top_edge - 1.0, half=0.5)


# DRIVERS
def pin_via(top, x, y, toward):
    """Via1 on a cell pin and a Metal2 line from it to the Metal3 track at y = toward."""
    via(top, VIA1, x, y)
    vertical(top, METAL2, x, y, toward)
    via(top, VIA2, x, toward)


def draw_gate(top, x, device_y, line_to):
    """Poly contact under a switch's gate and its Metal2 line down to a track."""
    pad_y = device_y - 0.63
    box(top, POLY, x - 0.065, pad_y, x + 0.065, device_y - 0.1)
    square(top, POLY, x, pad_y, 0.17)
    square(top, CONT, x, pad_y, 0.08)
    square(top, METAL1, x, pad_y, 0.17)
    pin_via(top, x, pad_y, line_to)


def draw_slice(top, cells, devices, bit, x0, widths):
    nand, nor, inverter = cells["sg13g2_nand3_1"], cells["sg13g2_nor3_1"], cells["sg13g2_inv_1"]
    for cell, offset in ((nand, 0.0), (inverter, 2.4), (nor, 3.84), (inverter, 6.24)):
        top.add(gdstk.Reference(cell, (x0 + offset, 0.0)))

    # LOCAL NETS ABOVE THE ROW
    pins = {"pgate": [(1.925, 2.9), (2.87, 1.685)], "ngate_n": [(7.21, 2.9), (0.475, 1.7)],
            "pgate_n": [(3.37, 2.9), (5.76, 1.68)], "ngate": [(5.09, 2.52), (6.71, 1.685)]}
    for net, points in pins.items():
        for x, y in points:
            pin_via(top, x0 + x, y, ABOVE[net])
    extents = {"pgate": (1.925, 2.87), "ngate_n": (0.475, 7.21), "pgate_n": (3.37, 5.76), "ngate": (5.09, 6.71)}
    for net, (a, b) in extents.items():
        horizontal(top, METAL3, ABOVE[net], x0 + a, x0 + b)

    # INPUTS BELOW THE ROW
    for x, y, net in ((1.03, 1.7, "enable"), (1.95, 1.7, "local"), (4.32, 1.68, "local"), (5.28, 1.68, "hold")):
        pin_via(top, x0 + x, y, BELOW[net])
    horizontal(top, METAL3, BELOW["local"], x0 + 1.95, x0 + 4.32)
    label(top, METAL3, f"code{bit}", x0 + 3.1, BELOW["local"])

    # SWITCHES
    pmos_width, nmos_width = widths
    pmos = devices[f"pmos_{round(pmos_width * 1000)}"]
    origin = x0 + PMOS_GATE_X - 0.405
    top.add(gdstk.Reference(pmos, (origin, DEVICE_Y)))
    box(top, NWELL, x0 + 1.0, 4.0, x0 + 3.5, DEVICE_Y + pmos_width + 0.4)
    draw_gate(top, x0 + PMOS_GATE_X, DEVICE_Y, ABOVE["pgate"])
    source, drain = origin + 0.15, origin + 0.66
    box(top, METAL1, source - 0.08, DEVICE_Y, source + 0.08, VREF_Y)
    stack(top, source, VREF_Y, 1, 3)
    box(top, METAL1, drain - 0.08, DEVICE_Y, drain + 0.08, BP_Y)
    stack(top, drain, BP_Y, 1, 2)
    nmos_drain = draw_switch_nmos(top, devices, x0, ABOVE["ngate"], nmos_width)
    horizontal(top, METAL2, BP_Y, drain, nmos_drain, width=0.2)
    return nmos_drain


def draw_switch_nmos(top, devices, x0, gate_track, width):
    device = devices[f"nmos_{round(width * 1000)}"]
    origin = x0 + NMOS_GATE_X - 0.405
    top.add(gdstk.Reference(device, (origin, DEVICE_Y)))
    draw_gate(top, x0 + NMOS_GATE_X, DEVICE_Y, gate_track)
    source, drain = origin + 0.15, origin + 0.66

    # source to vss and to a substrate tie on its left
    top.add(gdstk.Reference(devices["ptap"], (x0 + 4.6, DEVICE_Y)))
    box(top, METAL1, x0 + 4.9, DEVICE_Y + 0.05, source + 0.08, DEVICE_Y + 0.25)
    box(top, METAL1, source - 0.08, DEVICE_Y, source + 0.08, VSS_Y)
    stack(top, source, VSS_Y, 1, 3)
    box(top, METAL1, drain - 0.08, DEVICE_Y, drain + 0.08, BP_Y)
    stack(top, drain, BP_Y, 1, 2)
    return drain


def draw_hold_off(top, cells, devices, x0):
    inverter, nor2 = cells["sg13g2_inv_1"], cells["sg13g2_nor2_1"]
    for cell, offset in ((inverter, 0.0), (inverter, 1.44), (nor2, 2.88), (inverter, 4.8), (inverter, 6.24)):
        top.add(gdstk.Reference(cell, (x0 + offset, 0.0)))

    # PINS
    for x, y, net in ((0.47, 1.685, "local"), (3.395, 1.685, "local"),      # sample
                      (2.41, 0.9, "late"), (4.29, 1.685, "late"),         # sample_late
                      (3.86, 0.9, "enable"), (5.27, 1.685, "enable"),
                      (5.77, 0.9, "hold"), (6.71, 1.685, "hold"),
                      (1.91, 1.685, "rc")):
        pin_via(top, x0 + x, y, BELOW[net])
    horizontal(top, METAL3, BELOW["local"], x0 + 0.47, x0 + 3.395)
    label(top, METAL3, "sample", x0 + 1.9, BELOW["local"])
    horizontal(top, METAL3, BELOW["late"], x0 + 2.41, x0 + 4.29)
    pin_via(top, x0 + 7.21, 2.9, ABOVE["ngate"])  # term_gate

    # DELAY RESISTOR
    # The resistor lies along the row, turned a quarter, with its sample_n end under the first inverter.
    resistor = devices["delay_res"]
    near = x0 + 0.97
    top.add(gdstk.Reference(resistor, (near - 0.28, RESISTOR_Y), rotation=math.pi / 2))
    via(top, VIA1, near, 0.9)
    vertical(top, METAL2, near, 0.9, RESISTOR_Y + 0.25)
    via(top, VIA1, near, RESISTOR_Y + 0.25)
    far = near - 50.56
    stack(top, far, RESISTOR_Y + 0.25, 1, 2)
    vertical(top, METAL2, far, RESISTOR_Y + 0.25, BELOW["rc"])
    via(top, VIA2, far, BELOW["rc"])

    # DELAY CAPACITOR
    cap_x, cap_y = x0 + 10.0, BELOW["rc"] - 9.5
    top.add(gdstk.Reference(devices["delay_cap"], (cap_x, cap_y)))
    tie_x = cap_x + 4.0
    horizontal(top, METAL3, BELOW["rc"], far, tie_x)
    stack(top, tie_x, BELOW["rc"], 3, 5)
    square(top, METAL5, tie_x, BELOW["rc"], 0.31)
    square(top, TOPVIA1, tie_x, BELOW["rc"], 0.21)
    box(top, TOPMETAL1, tie_x - 0.82, cap_y + 7.5, tie_x + 0.82, BELOW["rc"] + 0.63)
    # bottom plate to the row's vss rail
    rail_x = cap_x + 1.0
    stack(top, rail_x, 0.0, 1, 2)
    vertical(top, METAL2, rail_x, 0.0, cap_y + 8.4)
    stack(top, rail_x, cap_y + 8.4, 2, 5)
    return rail_x


def draw_drivers(top, cells, devices, widths):
    # ROW RAILS AND WELL
    hold_x = HOLD_SLICE * SLICE_PITCH
    right = hold_x + 12.0
    box(top, METAL1, VSS_DROP_X - 0.3, -0.22, right, 0.22)
    box(top, METAL1, VSS_DROP_X - 0.3, ROW_HEIGHT - 0.22, right, ROW_HEIGHT + 0.22)
    box(top, NWELL, VSS_DROP_X - 0.3, 1.75, hold_x + 7.92, 4.17)
    label(top, METAL1, "vdd", VSS_DROP_X, ROW_HEIGHT)

    drops = []
    for bit in range(BITS):
        drops.append(draw_slice(top, cells, devices, bit, bit * SLICE_PITCH, widths[bit]))
    drops.append(draw_switch_nmos(top, devices, BITS * SLICE_PITCH, ABOVE["ngate"], 0.3))
    horizontal(top, METAL3, ABOVE["ngate"], BITS * SLICE_PITCH + NMOS_GATE_X, hold_x + 7.21)
    draw_hold_off(top, cells, devices, hold_x)

    # GLOBAL TRACKS
    horizontal(top, METAL3, BELOW["enable"], 1.03, hold_x + 5.27)
    horizontal(top, METAL3, BELOW["hold"], 5.28, hold_x + 6.71)
    horizontal(top, METAL3, VREF_Y, 0.0, BITS * SLICE_PITCH)
    label(top, METAL3, "vref", 1.0, VREF_Y)
    horizontal(top, METAL3, VSS_Y, VSS_DROP_X, BITS * SLICE_PITCH + 7.0)
    label(top, METAL3, "vss", 1.0, VSS_Y)

    # LINES UP TO THE BUSES
    for bit, x in enumerate(drops):
        vertical(top, METAL2, x, BP_Y, bus_y(bit))
        via(top, VIA2, x, bus_y(bit))
    stack(top, VSS_DROP_X, 0.0, 1, 2)
    vertical(top, METAL2, VSS_DROP_X, 0.0, bus_y(TRACKS - 1))
    via(top, VIA2, VSS_DROP_X, VSS_Y)
    via(top, VIA2, VSS_DROP_X, bus_y(TRACKS - 1))


def switch_widths(netlist):
    widths = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][:3] in ("XMP", "XMN") and fields[0][3:].isdigit():
            bit = int(fields[0][3:])
            width = float(next(field for field in fields if field.startswith("w=")).strip("w=u"))
            pmos, nmos = widths.get(bit, (None, None))
            widths[bit] = (width, nmos) if fields[0][:3] == "XMP" else (pmos, width)
    return widths


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--devices", type=Path, default=DEVICES_GDS)
    arguments = parser.parse_args()

    library = gdstk.Library("cdac")
    devices = {cell.name: cell for cell in gdstk.read_gds(arguments.devices).cells}
    kit = {cell.name: cell for cell in gdstk.read_gds(STDCELL_GDS).cells}
    cells = {name: kit[name] for name in ("sg13g2_inv_1", "sg13g2_nand3_1", "sg13g2_nor3_1", "sg13g2_nor2_1")}

    top = gdstk.Cell("cdac")
    draw_array(top, devices["unit"], pattern())
    draw_drivers(top, cells, devices, switch_widths(ROOT / "cells" / "cdac.spice"))

    library.add(top, *top.dependencies(True))
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
