# Layout of bank (cells/bank.sp), run through klayout -zz by make
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, snap  # noqa: E402

# arms, left to right: node, MIM unit w and l, MIM units, switch units, series rppd w and l
ARMS = [
    ("pad", 7.0, 7.0, 10, 15, None),
    ("pad", 7.0, 7.0, 13, 19, None),
    ("pad", 7.0, 7.0, 29, 42, None),
    ("plane", 7.0, 7.0, 9, 13, None),
    ("plane", 7.0, 7.0, 18, 26, (4.1, 1.0)),
]
# Arms by slice, left to right. The arms whose switches have the least Ron sit nearest the VSS port in
# the middle of the strap, so that each arm's return stays under a fifth of its Ron.
ORDER = [1, 2, 3, 5, 4]
DC_BLOCK = 50.5
# A switch unit is two 5 um fingers with the drain between them, so the units of a row share their sources.
UNIT_FINGERS = 2
FINGER_WIDTH = 5.0
ROW_UNITS = 16          # switch units in one row, short so that the drain strap adds little to Ron
DUMMY_UNITS = 4         # switch units of the dummy at each end, beside one MIM unit
MIM_GAP = 2.0
SPINE = 20.0            # width of the TopMetal2 from an arm's MIMs to its bus
DRAIN_RISER = 4.0       # width, for each switch row, of the Metal2 and Metal3 that joins an arm's rows
# The VSS strap runs under the switch rows along the whole bank, Metal4 to TopMetal2. TopMetal2 stops
# well below the plane bus (TM2.bR), and no layer of it is wider than 30 um, the width that needs slits.
STRAP = (5.0, 25.0)
# The strap's Metal4 covers every switch row up to the top row's sources and stops 0.8 um below its drains,
# so that the top row's drains climb straight to Metal5 and the bottom plate.
SHEET_MARGIN = 2.2
DRAIN_CLIMB = 3.0       # from the top row's base to its drains' Metal4
TAB = 5.0               # width of the tabs along Cdc's sides; TopMetal2 any wider would need 5 um of space
GATE_RESISTOR = (0.5, 38.0)
LENGTH = 0.13
# driver devices: (w, fingers) of the first and second inverter
FIRST_INVERTER = ((0.5, 1), (1.0, 1))
SECOND_INVERTER = ((2.0, 1), (4.0, 2))

PITCH = 44.0            # least width of one arm's slice
FINGER_PITCH = 0.51     # of the kit's nmos PCell
VIA1_PITCH = 0.41       # four Via1s on each source strip and five on each drain strip, since each Via1 is about 9 ohm

# rows of a slice, from the bottom
VSS_RAIL = (0.0, 0.5)
NMOS_Y = 1.2
PMOS_Y = 5.2
VDD_RAIL = (10.0, 10.5)
RESISTOR_Y = 12.5
SWITCH_Y = 17.0
ROW_HEIGHT = 7.0


def um(value):
    return f"{value:.5g}u"


def tie(drawing, x0, x1, y, well=False):
    """A substrate tie (or an NWell tie) strip with its Metal1, 0.36 um tall."""
    box = drawing.box("Activ", x0, y, x1, y + 0.36)
    if not well:
        drawing.box("pSD", x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.46)
    drawing.cuts("Cont", box, 0.18, 0.07, 0.1, size=0.16)
    return drawing.box("Metal1", x0, y, x1, y + 0.36)


def poly_contact(drawing, x, y):
    """A contacted poly pad whose right edge is at x and centre at y; returns its Metal1."""
    drawing.box("GatPoly", x - 0.3, y - 0.15, x, y + 0.15)
    drawing.box("Cont", x - 0.23, y - 0.08, x - 0.07, y + 0.08)
    return drawing.box("Metal1", x - 0.28, y - 0.2, x - 0.02, y + 0.2)


def mos(drawing, kind, width, fingers, x, y):
    return drawing.device(kind, {"w": um(width), "l": um(LENGTH), "ng": str(fingers)}, x, y)


def driver(drawing, x):
    """Two inverters from the arm input to the switch's gate drive; returns the input pad and the drive point."""
    box = drawing.box
    (n1, _), (p1, _) = FIRST_INVERTER
    (n2, _), (p2, p2_fingers) = SECOND_INVERTER
    x1, x2 = x + 1.0, x + 3.0
    middle1, middle2 = NMOS_Y + n1 + 1.1, NMOS_Y + n2 + 0.9
    bar2 = PMOS_Y - 0.48

    # first inverter
    mos(drawing, "nmos", n1, 1, x1, NMOS_Y - 0.18)
    mos(drawing, "pmos", p1, 1, x1 - 0.31, PMOS_Y - 0.31)
    box("GatPoly", x1 + 0.34, NMOS_Y + n1, x1 + 0.47, PMOS_Y)
    pad = poly_contact(drawing, x1 + 0.04, middle1)
    box("GatPoly", x1 - 0.26, middle1 - 0.15, x1 + 0.47, middle1 + 0.15)
    box("Metal1", x1 + 0.07, VSS_RAIL[0], x1 + 0.23, NMOS_Y + n1)
    box("Metal1", x1 + 0.07, PMOS_Y, x1 + 0.23, VDD_RAIL[1])
    box("Metal1", x1 + 0.58, NMOS_Y, x1 + 0.74, PMOS_Y + p1)

    # second inverter, its two PMOS gates joined below the device
    mos(drawing, "nmos", n2, 1, x2, NMOS_Y - 0.18)
    mos(drawing, "pmos", p2, p2_fingers, x2 - 0.31, PMOS_Y - 0.31)
    box("GatPoly", x2 + 0.34, NMOS_Y + n2, x2 + 0.47, PMOS_Y)
    box("GatPoly", x2 + 0.34, bar2, x2 + 0.34 + FINGER_PITCH * (p2_fingers - 1) + 0.13, PMOS_Y - 0.18)
    poly_contact(drawing, x2 + 0.04, middle2)
    box("GatPoly", x2 - 0.26, middle2 - 0.15, x2 + 0.47, middle2 + 0.15)
    box("Metal1", x1 + 0.58, middle2 - 0.13, x2 + 0.2, middle2 + 0.13)
    box("Metal1", x2 + 0.07, VSS_RAIL[0], x2 + 0.23, NMOS_Y + n2)
    for finger in range(0, p2_fingers + 1, 2):
        box("Metal1", x2 + 0.07 + FINGER_PITCH * finger, PMOS_Y, x2 + 0.23 + FINGER_PITCH * finger, VDD_RAIL[1])
    box("Metal1", x2 + 0.58, NMOS_Y, x2 + 0.74, PMOS_Y + p2)

    # drive out to the right on Metal1, then up on Metal2
    drive = box("Metal1", x2 + 0.58, NMOS_Y + 0.3, x2 + 2.0, NMOS_Y + 0.6)
    return pad, drive


def switch_rows(drawing, units, x_right, y):
    """The switch as rows of units in one orientation, right-aligned at x_right, the top row's base at y.
    Returns the gate bar, drain strap, source strap and left end of each row, the top row first."""
    box = drawing.box
    rows = []
    remaining, count = units, math.ceil(units / ROW_UNITS)
    for row in range(count):
        row_units = math.ceil(remaining / (count - row))
        remaining -= row_units
        here = row_units * UNIT_FINGERS
        width = FINGER_PITCH * here + 0.3
        x0 = snap(x_right - width)
        top = y - row * ROW_HEIGHT
        mos(drawing, "nmos", FINGER_WIDTH * here, here, x0, top - 0.18)
        strips = [x0 + 0.15 + FINGER_PITCH * k for k in range(here + 1)]
        gates = (x0 + 0.34, x0 + 0.34 + FINGER_PITCH * (here - 1) + 0.13)

        # gate bar below the fingers
        bar = box("GatPoly", gates[0], top - 0.58, gates[1], top - 0.18)
        drawing.cuts("Cont", bar, 0.34, 0.07, 0.12, size=0.16)
        gate = box("Metal1", gates[0], top - 0.5, x_right + 2.0, top - 0.26)

        # source and drain straps on Metal2
        for k, centre in enumerate(strips):
            low, cuts = (top + 0.45, 4) if k % 2 == 0 else (top + 2.9, 5)
            box("Metal1", centre - 0.105, low - 0.05, centre + 0.105, low + (cuts - 1) * VIA1_PITCH + 0.24)
            for step in range(cuts):
                box("Via1", centre - 0.095, low + VIA1_PITCH * step, centre + 0.095, low + VIA1_PITCH * step + 0.19)
        # The sources go up to the VSS sheet on Metal4 along the whole row, and the drains run on
        # Metal2 and Metal3, so that neither strap adds much to the switch's Ron.
        source = drawing.stack("Metal2", "Metal4", x0, top + 0.4, x_right, top + 2.2)
        drain = box("Metal2", x0 - 4.0, top + 2.85, x_right, top + 5.0)

        # the source strap reaches the substrate tie below the gate bar between the fingers
        for k in range(0, here + 1, 8):
            drop = box("Metal2", strips[k] - 0.3, top - 1.6, strips[k] + 0.3, top + 0.4)
            drawing.cuts("Via1", db.DBox(drop.left, top - 1.6, drop.right, top - 1.24), 0.22, 0.05, 0.085)
        rows.append((gate, drain, source, x0))
    return rows


def capacitor(drawing, width, length, x, y):
    """A cmim with its MIM's lower left corner at (x, y); returns its top plate and its bottom plate."""
    placed = drawing.device("cmim", {"w": um(width), "l": um(length)}, x - 0.6, y - 0.6)
    return placed.box("TopMetal1"), placed.box("Metal5")


def plate_contact(drawing, plate, x0, y0, x1, y1):
    strap = drawing.box("TopMetal2", x0, y0, x1, y1)
    drawing.cuts("TopVia2", strap & plate, 1.06, 0.5, size=0.9)
    return strap


def mim_grid(drawing, unit_w, unit_l, units, x_centre, y):
    """An arm's MIM as units on a near-square grid over one bottom plate; returns the top plates by row and the bottom plate."""
    columns = math.ceil(math.sqrt(units))
    rows = math.ceil(units / columns)
    width = columns * unit_w + (columns - 1) * MIM_GAP
    x0 = snap(x_centre - width / 2)
    plates = [[] for _ in range(rows)]
    for unit in range(units):
        row, column = divmod(unit, columns)
        plate, _ = capacitor(drawing, unit_w, unit_l, x0 + column * (unit_w + MIM_GAP), y + row * (unit_l + MIM_GAP))
        plates[row].append(plate)
    bottom = drawing.box("Metal5", x0 - 0.6, y - 0.6, x0 + width + 0.6, y + rows * unit_l + (rows - 1) * MIM_GAP + 0.6)
    return plates, bottom


def connect_plates(drawing, plates, side, reach):
    """TopMetal2 bands over each row of top plates, joined by a spine that runs on to reach."""
    left, right = plates[0][0].left + 1.0, max(plate.right for row in plates for plate in row) - 1.0
    bands = []
    for row in plates:
        edge = row[0].top if side == "top" else row[0].bottom
        y0, y1 = (edge - 4.0, edge) if side == "top" else (edge, edge + 4.0)
        band = drawing.box("TopMetal2", left, y0, right, y1)
        for plate in row:
            drawing.cuts("TopVia2", band & plate, 1.06, 0.5, size=0.9)
        bands.append(band)
    # TopMetal2 wider than 30 um would need slits, so the spine is narrower than the bands.
    spine = min(right, left + SPINE)
    low, high = min([reach] + [band.bottom for band in bands]), max([reach] + [band.top for band in bands])
    return drawing.box("TopMetal2", left, low, spine, high)


def grid_width(unit_w, units):
    columns = math.ceil(math.sqrt(units))
    return columns * unit_w + (columns - 1) * MIM_GAP


def main():
    drawing = Drawing("bank")
    box, stack, label = drawing.box, drawing.stack, drawing.label
    slices = [None] + [ARMS[number - 1] for number in ORDER] + [None]
    numbers = [None] + ORDER + [None]
    pitch = snap(max(PITCH, max(grid_width(unit_w, units) + 14.0 for _, unit_w, _, units, _, _ in ARMS)))
    left = 0.0
    right = left + pitch * len(slices)
    rows_needed = max(math.ceil(switches / ROW_UNITS) for *_, switches, _ in ARMS)
    top_row = SWITCH_Y + (rows_needed - 1) * ROW_HEIGHT
    sheet_top = top_row + SHEET_MARGIN
    mim_y = SWITCH_Y + rows_needed * ROW_HEIGHT + 5.0
    largest = max(math.ceil(units / math.ceil(math.sqrt(units))) * (length + MIM_GAP) - MIM_GAP
                  for _, _, length, units, _, _ in ARMS)
    lossy = [math.ceil(units / math.ceil(math.sqrt(units))) * (length + MIM_GAP) - MIM_GAP
             for _, _, length, units, _, series in ARMS if series]
    plane_bus = (mim_y - 6.0, mim_y - 3.0)
    pad_bus = (mim_y + max([largest + 6.0] + [height + 11.0 for height in lossy]), 0)
    pad_bus = (pad_bus[0], pad_bus[0] + 3.0)

    # rails, ties and the NWell along the whole bank
    tie(drawing, left, right, VSS_RAIL[0] + 0.07)
    box("Metal1", left, VSS_RAIL[0], right, VSS_RAIL[1])
    box("NWell", left - 0.5, PMOS_Y - 0.6, right + 0.5, VDD_RAIL[1] + 0.5)
    tie(drawing, left, right, VDD_RAIL[0] + 0.07, well=True)
    vdd = box("Metal1", left, VDD_RAIL[0], right, VDD_RAIL[1])

    for index, arm in enumerate(slices):
        x = left + pitch * index
        x_right = x + pitch - 4.0
        if arm is None:
            # dummy: switch and MIM with every terminal on VSS
            (gate, drain, source, x0), = switch_rows(drawing, DUMMY_UNITS, x_right, SWITCH_Y)
            box("Metal2", x_right - 0.6, source.top, x_right, drain.bottom)
            box("Metal1", x_right + 1.4, SWITCH_Y - 1.6, x_right + 2.0, gate.top)
            unit = ARMS[0][1]
            plate, bottom = capacitor(drawing, unit, unit, x + (pitch - unit) / 2, mim_y)
            riser = (x0 - 4.0, x0 - 2.5)
            stack("Metal2", "Metal3", riser[0], drain.bottom, drain.right, drain.top)
            box("Metal3", riser[0], drain.bottom, riser[1], mim_y + 1.0)
            box("Metal5", riser[0], mim_y - 1.0, bottom.right, bottom.bottom + 1.0)
            stack("Metal3", "Metal5", riser[0], mim_y - 1.0, riser[1], mim_y + 1.0)
            low, high = plate.bottom + 2.0, plate.top - 2.0
            box("Metal5", bottom.right - 1.0, low, bottom.right + 4.5, high)
            stack("Metal5", "TopMetal2", bottom.right + 2.0, low, bottom.right + 4.5, high)
            plate_contact(drawing, plate, plate.left + 1.0, low, bottom.right + 4.5, high)
            continue
        node, unit_w, unit_l, units, switches, series = arm
        pad, drive = driver(drawing, x)
        label(f"arm{numbers[index]}", "Metal1", pad)

        # gate resistor from the drive to the switch's gate riser
        resistor = drawing.device("rppd", {"w": um(GATE_RESISTOR[0]), "l": um(GATE_RESISTOR[1])}, x + 1.0, RESISTOR_Y, 1)
        ends = sorted((p.bbox() for p in resistor.shapes("Metal1")), key=lambda b: b.left)
        stack("Metal1", "Metal2", drive.right - 0.6, drive.bottom, drive.right, drive.top)
        box("Metal2", drive.right - 0.6, drive.bottom, drive.right, ends[0].top)
        box("Metal2", ends[0].left, ends[0].bottom, drive.right, ends[0].top)
        drawing.cuts("Via1", ends[0], 0.22, 0.01, 0.05)

        rows = switch_rows(drawing, switches, x_right, top_row)
        riser = (x_right + 1.2, x_right + 2.0)
        stack("Metal1", "Metal3", riser[0], ends[1].bottom - 0.3, riser[1], ends[1].top + 0.3)
        box("Metal1", ends[1].left, ends[1].bottom, riser[1], ends[1].top)
        box("Metal3", riser[0], ends[1].bottom - 0.3, riser[1], rows[0][0].top)
        for gate, drain, source, x0 in rows:
            stack("Metal1", "Metal3", riser[0], gate.bottom - 0.1, riser[1], gate.top + 0.1)

        # drains: the lower rows join the top row on a riser of Metal2 and Metal3 on the left, and the top
        # row's drains climb along the whole row to Metal5, which fills the space up to the bottom plate.
        # Each Via2 to Via4 is about 9 ohm, so the climb uses the whole strap.
        left_end = min(row[3] for row in rows) - 4.0
        drain_riser = (left_end - DRAIN_RISER * len(rows), left_end)
        for gate, drain, source, x0 in rows:
            stack("Metal2", "Metal3", drain_riser[0], drain.bottom, drain.right, drain.top)
        for metal in ("Metal2", "Metal3"):
            box(metal, drain_riser[0], rows[-1][1].bottom, drain_riser[1], rows[0][1].top)
        plates, bottom = mim_grid(drawing, unit_w, unit_l, units, x + pitch / 2, mim_y)
        climb = top_row + DRAIN_CLIMB
        stack("Metal3", "Metal5", drain_riser[0], climb, rows[0][1].right, rows[0][1].top)
        box("Metal5", min(drain_riser[0], bottom.left), climb, max(rows[0][1].right, bottom.right), bottom.bottom + 1.0)

        # top plate to its node, through the series resistor where there is one
        if node == "plane" and series is None:
            connect_plates(drawing, plates, "bottom", plane_bus[0])
        elif series is None:
            connect_plates(drawing, plates, "top", pad_bus[1])
        else:
            # The resistor sits above the MIMs, with a stack at each end far enough apart for TM1.b.
            low_offset = 0.18
            resistor = drawing.device("rppd", {"w": um(series[0]), "l": um(series[1])}, bottom.left + 0.6,
                                      pad_bus[0] - 6.4 - low_offset)
            low, high = sorted((p.bbox() for p in resistor.shapes("Metal1")), key=lambda b: b.bottom)
            box("Metal1", low.left, low.bottom - 2.2, low.right, low.top)
            stack("Metal1", "TopMetal2", low.left, low.bottom - 2.2, low.right, low.bottom)
            connect_plates(drawing, plates, "top", low.bottom)
            far = (low.bottom + 2.1, low.bottom + 4.3)
            box("Metal1", high.left, high.bottom, high.right, far[1])
            stack("Metal1", "TopMetal2", high.left, far[0], high.right, far[1])
            if node == "pad":
                box("TopMetal2", high.left, far[0], high.right, pad_bus[1])
            else:
                # down to the plane bus on the right of the MIMs
                route = (bottom.right + 3.0, bottom.right + 5.0)
                box("TopMetal2", high.left, far[0], route[1], far[1])
                box("TopMetal2", route[0], plane_bus[0], route[1], far[1])

    # DC block left of the arms, tapped along a whole side on each plate: the pad on a column left of its
    # bottom plate, the plane on a tab over the right side of its top plate. The ports sit on these taps,
    # so that the through path from the pad to the core plane crosses Cdc alone.
    dc_x = left - 8.0 - DC_BLOCK
    plate, bottom = capacitor(drawing, DC_BLOCK, DC_BLOCK, dc_x, plane_bus[1] - DC_BLOCK + 10.0)
    column = (bottom.left - 2.0 - TAB, bottom.left - 2.0)
    box("Metal5", column[0], bottom.bottom, bottom.left + 1.0, bottom.top)
    pad_tap = stack("Metal5", "TopMetal2", column[0], bottom.bottom, column[1], bottom.top)
    box("TopMetal2", column[0], bottom.top, column[1], pad_bus[1])
    pad = box("TopMetal2", column[0], pad_bus[0], right, pad_bus[1])
    plane_tap = plate_contact(drawing, plate, plate.right - TAB, plate.bottom, plate.right, plate.top)
    plane = box("TopMetal2", plane_tap.left, plane_bus[0], right, plane_bus[1])

    # VSS: a substrate tie under every switch row, joined to the rail at both ends of the bank
    ends = (left - 1.5, right + 0.5)
    box("Metal1", ends[0], VSS_RAIL[0], ends[1] + 1.0, VSS_RAIL[1])
    for row in range(rows_needed):
        y = SWITCH_Y + row * ROW_HEIGHT - 1.6
        tie(drawing, ends[0], ends[1] + 1.0, y)
        for x in ends:
            drawing.cuts("Via1", db.DBox(x, y, x + 1.0, y + 0.36), 0.22, 0.05, 0.085)
    for x in ends:
        box("Metal2", x, VSS_RAIL[0], x + 1.0, SWITCH_Y + (rows_needed - 1) * ROW_HEIGHT - 1.24)
        stack("Metal1", "Metal2", x, VSS_RAIL[0], x + 1.0, VSS_RAIL[1])

    # VSS strap under the switch rows, from the ties' ends across the bank
    sheet = box("Metal4", ends[0], STRAP[0], ends[1] + 1.0, sheet_top)
    strap = stack("Metal4", "TopMetal2", ends[0], STRAP[0], ends[1] + 1.0, STRAP[1])
    middle = snap(strap.center().x)

    label("pad", "TopMetal2", pad_tap)
    label("plane", "TopMetal2", plane_tap)
    label("vdd", "Metal1", vdd)
    label("vss", "TopMetal2", db.DBox(middle - 2.5, STRAP[0], middle + 2.5, STRAP[1]))
    return drawing


if __name__ == "__main__":
    path = globals().get("output", "build/layout/bank.gds")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    main().write(path)
