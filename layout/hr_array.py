#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hr_array.py   gdstk layout of the gain-cell array
# ---------------------------------------------------------------------------
"""Draw hr_array and write build/layout/hr_array.gds.

Run from anywhere: python3 layout/hr_array.py
"""

import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "hr_array.gds"

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA   = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)

LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------
ROWS    = 16
COLUMNS = 16
PITCH_X = 6.2
PITCH_Y = 4.0
TAP_W   = 1.2
CONTACT = 0.34                  # licon and mcon pitch

# met1 tracks and met2 bitlines of one cell
RAIL = (0.0, 0.30)
WWL  = (1.18, 1.47)
RWL  = (3.23, 3.52)
RBL  = (0.565, 0.825)
WBL  = (2.215, 2.475)

# contact columns, left edge and first licon
RBL_X   = 0.61
MID_X   = 1.04
VSS_X   = 1.47
WBL_X   = 2.26
SN_X    = 2.69
STACK_Y = 0.665
WRITE_Y = 1.675


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size=0.17):
    rect(cell, layer, x, y, x + size, y + size)


def licons(cell, x, y, count):
    for index in range(count):
        square(cell, LICON, x, y + index * CONTACT)


# ---------------------------------------------------------------------------
# Cell body shared by every variant
# ---------------------------------------------------------------------------
def draw_base(cell):
    # read stack: rbl | MR | mid | MS | vss
    rect(cell, DIFF, 0.55, 0.6, 1.70, 2.6)
    licons(cell, RBL_X, STACK_Y, 6)
    licons(cell, VSS_X, STACK_Y, 6)
    rect(cell, POLY, 0.835, 0.47, 0.985, 3.54)
    rect(cell, POLY, 0.775, 3.21, 1.045, 3.54)
    square(cell, LICON, 0.825, 3.29)
    rect(cell, POLY, 1.265, 0.47, 1.415, 3.06)
    rect(cell, POLY, 1.205, 2.73, 1.475, 3.06)
    square(cell, LICON, 1.255, 2.81)
    rect(cell, NPC, 0.725, 2.71, 1.525, 3.56)

    # write device: wbl | MW | sn
    rect(cell, DIFF, 2.2, 1.6, 2.92, 2.6)
    licons(cell, WBL_X, WRITE_Y, 3)
    licons(cell, SN_X, WRITE_Y, 3)
    rect(cell, POLY, 2.485, 1.16, 2.635, 2.73)
    rect(cell, POLY, 2.425, 1.16, 2.695, 1.49)
    square(cell, LICON, 2.475, 1.24)
    rect(cell, NPC, 2.375, 1.14, 2.745, 1.51)
    rect(cell, LVTN, 2.305, 1.42, 2.815, 2.78)

    # implants
    rect(cell, NSDM, 0.425, 0.475, 3.045, 2.725)

    # local interconnect
    rect(cell, LI, RBL_X, 0.585, RBL_X + 0.17, 2.615)
    rect(cell, LI, VSS_X, 0.065, VSS_X + 0.17, 2.615)
    rect(cell, LI, 0.745, 3.275, 1.075, 3.475)
    rect(cell, LI, 1.175, 2.81, 2.86, 2.98)
    rect(cell, LI, WBL_X, 1.595, WBL_X + 0.17, 2.605)
    rect(cell, LI, SN_X, 1.595, SN_X + 0.17, 2.98)
    rect(cell, LI, 2.39, 1.24, 2.73, 1.41)
    square(cell, MCON, VSS_X, 0.065)

    # substrate tap under the rail
    rect(cell, TAP, 3.3, 0.0, 3.9, 0.30)
    square(cell, LICON, 3.515, 0.065)
    rect(cell, LI, 3.43, 0.065, 3.77, 0.235)
    square(cell, MCON, 3.515, 0.065)
    rect(cell, PSDM, 3.175, -0.125, 4.025, 0.425)

    # rail, word lines and bitlines
    for low, high in (RAIL, WWL, RWL):
        rect(cell, MET1, 0.0, low, PITCH_X, high)
    for low, high in (RBL, WBL):
        rect(cell, MET2, low, 0.0, high, PITCH_Y)

    # rail to the met3 plate
    rect(cell, VIA, 5.875, 0.075, 6.025, 0.225)
    rect(cell, MET2, 5.765, 0.02, 6.135, 0.59)
    rect(cell, VIA2, 5.85, 0.35, 6.05, 0.55)

    # storage node up to its own met3 island
    square(cell, MCON, SN_X, 2.015)
    rect(cell, MET1, 2.63, 1.955, 5.135, 2.245)
    rect(cell, VIA, 4.875, 2.025, 5.025, 2.175)
    rect(cell, MET2, 4.765, 1.94, 5.135, 2.54)
    rect(cell, VIA2, 4.85, 2.3, 5.05, 2.5)
    rect(cell, MET3, 4.75, 2.235, 5.15, 2.915)
    rect(cell, VIA3, 4.85, 2.625, 5.05, 2.825)

    # MIM plate and its strap
    # The island lies 1.35 um from every plate, since the kit keeps other met3
    # 1.34 um from capm. That spacing, not the devices, sets the cell width.
    rect(cell, CAPM, 0.3, 0.45, 3.4, 3.55)
    rect(cell, VIA3, 3.0, 2.625, 3.2, 2.825)
    rect(cell, MET4, 2.935, 2.56, 5.115, 2.89)

    # grounded met3 plate with a hole around the island
    rect(cell, MET3, 0.0, 0.0, 4.3, PITCH_Y)
    rect(cell, MET3, 5.6, 0.0, PITCH_X, PITCH_Y)
    rect(cell, MET3, 4.3, 0.0, 5.6, 1.785)
    rect(cell, MET3, 4.3, 3.365, 5.6, PITCH_Y)


# ---------------------------------------------------------------------------
# Variants
# ---------------------------------------------------------------------------
def bitline_contact(cell, x):
    square(cell, MCON, x, 2.355)
    rect(cell, VIA, x + 0.01, 2.365, x + 0.16, 2.515)


def write_gate_to_rail(cell):
    rect(cell, LI, 2.475, 0.065, 2.645, 1.41)
    square(cell, MCON, 2.475, 0.065)


def bitline_to_storage(cell):
    square(cell, MCON, WBL_X, 2.355)
    rect(cell, MET1, 2.185, 2.2, 2.86, 2.6)


def draw_data(cell):
    square(cell, MCON, 2.475, 1.24)
    square(cell, MCON, 0.825, 3.29)
    bitline_contact(cell, RBL_X)
    rect(cell, MET1, 0.535, 2.28, 0.855, 2.6)
    bitline_contact(cell, WBL_X)
    rect(cell, MET1, 2.185, 2.28, 2.48, 2.6)


def draw_replica(cell):
    # MW gate on vss and sn on the wbl line, which carries vrep
    square(cell, MCON, 0.825, 3.29)
    bitline_contact(cell, RBL_X)
    rect(cell, MET1, 0.535, 2.28, 0.855, 2.6)
    bitline_contact(cell, WBL_X)
    write_gate_to_rail(cell)
    bitline_to_storage(cell)


def draw_dummy(cell):
    # Every node goes to vss inside the cell, so LVS drops its devices as
    # shorted dummies and the lines that cross it see no load.
    write_gate_to_rail(cell)
    bitline_to_storage(cell)
    rect(cell, LI, RBL_X, 0.065, RBL_X + 0.17, 0.585)
    square(cell, MCON, RBL_X, 0.065)
    licons(cell, MID_X, STACK_Y, 6)
    rect(cell, LI, MID_X, 0.065, MID_X + 0.17, 2.615)
    square(cell, MCON, MID_X, 0.065)
    rect(cell, LI, 0.745, 2.81, 1.505, 3.475)
    rect(cell, LI, VSS_X, 2.6, VSS_X + 0.17, 2.82)


def variant(library, name, base, extra):
    cell = library.new_cell(name)
    cell.add(gdstk.Reference(base))
    extra(cell)
    return cell


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------
def draw_tap_column(top, x, height):
    """A ptap strip over the full height, tied to every rail."""
    rect(top, TAP, x + 0.39, 0.0, x + 0.81, height)
    rect(top, PSDM, x + 0.265, -0.125, x + 0.935, height + 0.125)
    rect(top, LI, x + 0.435, 0.0, x + 0.765, height)
    for row in range(ROWS + 2):
        y = row * PITCH_Y
        rect(top, MET1, x, y + RAIL[0], x + TAP_W, y + RAIL[1])
        square(top, LICON, x + 0.515, y + 0.065)
        square(top, MCON, x + 0.515, y + 0.065)
        square(top, LICON, x + 0.515, y + 2.0)


def draw_array(library, cells):
    top = library.new_cell("hr_array")
    data, replica, dummy = cells
    columns = COLUMNS + 3
    rows = ROWS + 2
    width, height = columns * PITCH_X, rows * PITCH_Y

    # columns: dummy, data 0 to 15, replica, dummy
    for row in range(rows):
        for column in range(columns):
            if row in (0, rows - 1) or column in (0, columns - 1):
                cell = dummy
            elif column == columns - 2:
                cell = replica
            else:
                cell = data
            top.add(gdstk.Reference(cell, (column * PITCH_X, row * PITCH_Y)))

    # substrate strap on both sides
    draw_tap_column(top, -TAP_W, height)
    draw_tap_column(top, width, height)

    # dummy bitlines and dummy word lines to vss
    for column in (0, columns - 1):
        x = column * PITCH_X
        for low, _ in (RBL, WBL):
            rect(top, VIA, x + low + 0.055, 0.095, x + low + 0.205, 0.245)
    for row in (0, rows - 1):
        y = row * PITCH_Y
        for low, high in (WWL, RWL):
            rect(top, MET1, -TAP_W, y + low, 0.0, y + high)
            square(top, MCON, -TAP_W + 0.515, y + low + 0.06)

    # word lines reach the left edge
    labels = []
    for index in range(ROWS):
        y = (index + 1) * PITCH_Y
        for name, (low, high) in (("wwl", WWL), ("rwl", RWL)):
            rect(top, MET1, -TAP_W, y + low, 0.0, y + high)
            labels.append((f"{name}{index}", MET1, -TAP_W + 0.1, y + (low + high) / 2))

    # bitlines are labelled in the bottom dummy row
    for index in range(COLUMNS + 1):
        x = (index + 1) * PITCH_X
        names = (f"rbl{index}", f"wbl{index}") if index < COLUMNS else ("rbl_rep", "vrep")
        for name, (low, high) in zip(names, (RBL, WBL)):
            labels.append((name, MET2, x + (low + high) / 2, 1.0))
    labels.append(("vss", MET1, -TAP_W + 0.1, 0.15))

    for text, layer, x, y in labels:
        number, kind = LABEL[layer]
        top.add(gdstk.Label(text, (round(x, 3), round(y, 3)), layer=number, texttype=kind))
    return top


def main():
    library = gdstk.Library("hr_array", unit=1e-6, precision=1e-9)
    base = library.new_cell("hr_cell_base")
    draw_base(base)
    cells = [variant(library, name, base, extra) for name, extra in
             (("hr_cell", draw_data), ("hr_cell_replica", draw_replica), ("hr_cell_dummy", draw_dummy))]
    draw_array(library, cells)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)


if __name__ == "__main__":
    main()
