# Layout of lna_core (cells/lna_core.sp), run through klayout -zz by make
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from drawing import Drawing, Placed, snap  # noqa: E402

# M1 and M2 as the kit's RF cells
M1_CELLS = 42
M1_FINGER_WIDTH = 3.2
M1_FINGERS = 9
M1_DUMMIES = 1          # at each end of M1's row
M2_CELLS = 9
M2_FINGER_WIDTH = 3.5
M2_FINGERS = 7
GATE_LENGTH = 0.13

# passives, w and l in um
FEED = (1.0, 30.6)
CASCODE_FEED = (1.0, 3.7)
DAMPING = (4.0, 38.0)
SNUBBER_RESISTOR = (8.0, 1.4)
SUPPLY_DAMPING = (20.0, 1.0)
CASCODE_CAP = 36.5
GATE_SOURCE_CAP = 18.0
SNUBBER_CAP = 14.0
TANK_CAP = 4.0
# Each 81.6 um supply capacitor is drawn as two halves in parallel, because MIM.g allows 5625 um2 a device.
SUPPLY_CAP = (81.6, 40.8)

STRIPE_GAP = 0.3
BUS_GAP = 1.5
VSS_SPINE = (-3.0, -1.0)


def um(value):
    return f"{value:.5g}u"


class RadioCell:
    """One RF transistor cell of the kit, measured before it is placed."""

    def __init__(self, drawing, finger_width, fingers):
        self.drawing = drawing
        params = {"w": um(finger_width * fingers), "ws": um(finger_width), "l": um(GATE_LENGTH), "ng": str(fingers)}
        self.cell = drawing.pcell("rfnmos", params)
        probe = Placed(drawing, self.cell, db.DTrans())
        guard = next(polygon for polygon in probe.shapes("Activ") if polygon.holes())
        ring = min(point.x for point in guard.each_point_hole(0)) - guard.bbox().left
        self.pitch = snap(guard.bbox().width() - ring)
        self.width, self.height = probe.outline().width(), probe.outline().height()

    def row(self, count, x, y):
        return [Transistor(self.drawing.device(self.cell, None, x + self.pitch * i, y)) for i in range(count)]


class Transistor:
    """A placed RF cell: its strips, the source and drain columns over them, and its rings."""

    def __init__(self, placed):
        self.placed = placed
        self.outline = placed.outline()
        self.strips = [polygon.bbox() for polygon in placed.shapes("Metal2")]
        rings = sorted((polygon for polygon in placed.shapes("Metal1") if polygon.holes()), key=lambda p: p.bbox().area())
        self.gate_ring, self.guard_ring = rings[0].bbox(), rings[1].bbox()
        strip = self.strips[0]
        width = snap((strip.width() - STRIPE_GAP) / 2)
        self.source_columns = (strip.left, strip.left + width)
        self.drain_columns = (strip.right - width, strip.right)

    def top_source(self):
        return self.strips[(len(self.strips) - 1) // 2 * 2]

    def tap(self, drawing, columns, parity):
        """Via2s from the chosen strips to Metal3 over columns."""
        for strip in self.strips[parity::2]:
            box = strip.dup()
            box.left, box.right = columns
            drawing.cuts("Via2", box, 0.22, 0.05, 0.005)

    def gate_pad(self, drawing, side):
        ring, thickness = self.gate_ring, 0.3
        bottom = ring.bottom if side == "bottom" else ring.top - thickness
        pad = drawing.box("Metal2", ring.left, bottom, ring.right, bottom + thickness)
        drawing.cuts("Via1", pad, 0.22, 0.05, 0.055)
        return pad


def resistor(drawing, size, x, y, horizontal=True):
    """An rppd with its box's lower left corner at (x, y); returns its two Metal1 ends, left or bottom first."""
    width, length = size
    placed = drawing.device("rppd", {"w": um(width), "l": um(length)}, x, y, 1 if horizontal else 0)
    return sorted((polygon.bbox() for polygon in placed.shapes("Metal1")), key=lambda box: (box.left, box.bottom))


def capacitor(drawing, width, length, x, y):
    """A cmim with its MIM's lower left corner at (x, y); returns its top plate and its bottom plate."""
    placed = drawing.device("cmim", {"w": um(width), "l": um(length)}, x - 0.6, y - 0.6)
    return placed.box("TopMetal1"), placed.box("Metal5")


def plate_contact(drawing, plate, x0, y0, x1, y1):
    """TopMetal2 over part of a top plate, with TopVia2s where they lie inside the plate."""
    strap = drawing.box("TopMetal2", x0, y0, x1, y1)
    drawing.cuts("TopVia2", strap & plate, 1.06, 0.5, size=0.9)
    return strap


def main():
    drawing = Drawing("lna_core")
    box, stack, label = drawing.box, drawing.stack, drawing.label
    m1_cell = RadioCell(drawing, M1_FINGER_WIDTH, M1_FINGERS)
    m2_cell = RadioCell(drawing, M2_FINGER_WIDTH, M2_FINGERS)

    # rows and buses, from the bottom
    source_bus = (-5.0, -1.0)
    gate_bus = (-9.0, -6.0)
    m1 = m1_cell.row(M1_CELLS + 2 * M1_DUMMIES, 0, 0)
    active, dummies = m1[M1_DUMMIES:-M1_DUMMIES], m1[:M1_DUMMIES] + m1[-M1_DUMMIES:]
    middle_bus = (m1_cell.height + BUS_GAP, m1_cell.height + BUS_GAP + 3.0)
    m2_y = middle_bus[1] + BUS_GAP
    m2_width = (M2_CELLS - 1) * m2_cell.pitch + m2_cell.width
    m2_x = snap((m1[0].outline.left + m1[-1].outline.right - m2_width) / 2)
    m2 = m2_cell.row(M2_CELLS, m2_x, m2_y)
    drain_bus = (m2_y + m2_cell.height + BUS_GAP, m2_y + m2_cell.height + BUS_GAP + 3.0)
    cascode_bus = (drain_bus[1] + 1.0, drain_bus[1] + 3.0)

    # M1: sources down, drains up, gates down on Metal2
    for cell in active:
        (sx0, sx1), (dx0, dx1) = cell.source_columns, cell.drain_columns
        box("Metal3", sx0, source_bus[1] - 0.5, sx1, cell.top_source().top)
        cell.tap(drawing, cell.source_columns, 0)
        box("Metal3", dx0, cell.strips[1].bottom, dx1, middle_bus[0] + 0.5)
        cell.tap(drawing, cell.drain_columns, 1)
        pad = cell.gate_pad(drawing, "bottom")
        box("Metal2", pad.left, gate_bus[1] - 0.5, pad.left + 0.4, pad.top)

    # M1 dummies: every terminal on the guard ring
    for cell in dummies:
        columns = (cell.source_columns[0], cell.drain_columns[1])
        guard, gate = cell.guard_ring, cell.gate_ring
        box("Metal3", columns[0], cell.strips[0].bottom, columns[1], guard.top)
        cell.tap(drawing, columns, 0)
        cell.tap(drawing, columns, 1)
        stack("Metal1", "Metal3", columns[0], guard.top - 0.32, columns[1], guard.top)
        box("Metal1", guard.left, gate.center().y - 0.5, gate.left + 0.1, gate.center().y + 0.5)

    # M2: sources down, drains up, gates up on Metal2
    for cell in m2:
        (sx0, sx1), (dx0, dx1) = cell.source_columns, cell.drain_columns
        box("Metal3", sx0, middle_bus[1] - 0.5, sx1, cell.top_source().top)
        cell.tap(drawing, cell.source_columns, 0)
        box("Metal3", dx0, cell.strips[1].bottom, dx1, drain_bus[0] + 0.5)
        cell.tap(drawing, cell.drain_columns, 1)
        pad = cell.gate_pad(drawing, "top")
        box("Metal2", pad.left, pad.bottom, pad.left + 0.4, cascode_bus[0] + 0.5)

    source = box("Metal3", active[0].source_columns[0], source_bus[0], active[-1].source_columns[1], source_bus[1])
    gate = box("Metal2", active[0].gate_ring.left, gate_bus[0], active[-1].gate_ring.left + 0.4, gate_bus[1])
    box("Metal3", min(active[0].drain_columns[0], m2[0].source_columns[0]), middle_bus[0],
        max(active[-1].drain_columns[1], m2[-1].source_columns[1]), middle_bus[1])

    # guard rings to VSS: M2's row through M1's, M1's to the Metal4 spine
    top_guard = m1[0].guard_ring.top
    for x in (m2[0].guard_ring.left - 1.0, m2[-1].guard_ring.right - 0.32):
        box("Metal1", x, top_guard - 0.32, x + 1.32, m2[0].guard_ring.bottom + 0.32)
    guard = m1[0].guard_ring
    box("Metal1", VSS_SPINE[0], guard.bottom + 0.5, guard.left + 0.32, guard.top - 0.5)
    stack("Metal1", "Metal4", VSS_SPINE[0], guard.bottom + 0.5, VSS_SPINE[1], guard.top - 0.5)

    # gate feed below the gate bus: vbias on the left, gate on the right
    ends = resistor(drawing, FEED, m1[1].outline.left, gate_bus[0] - 4.0)
    end = ends[1]
    box("Metal1", end.left, end.bottom, end.left + 1.0, gate_bus[0] + 1.0)
    stack("Metal1", "Metal2", end.left, gate_bus[0], end.left + 1.0, gate_bus[0] + 1.0)
    end = ends[0]
    box("Metal1", end.left - 2.0, end.bottom, end.right, end.top)
    vbias = stack("Metal1", "Metal2", end.left - 2.0, end.bottom, end.left - 0.5, end.top)

    # gate-source capacitor below the feed, centred on M1: gate on its top plate, source below
    centre = snap((m1[0].outline.left + m1[-1].outline.right) / 2)
    extra_plate, extra_bottom = capacitor(drawing, GATE_SOURCE_CAP, GATE_SOURCE_CAP, centre - GATE_SOURCE_CAP / 2,
                                          gate_bus[0] - 4.0 - GATE_SOURCE_CAP)
    strap = (centre - GATE_SOURCE_CAP / 2 + 1.0, centre - GATE_SOURCE_CAP / 2 + 4.0)
    plate_contact(drawing, extra_plate, strap[0], extra_plate.top - 4.0, strap[1], gate_bus[1])
    stack("Metal2", "TopMetal2", strap[0], gate_bus[0], strap[1], gate_bus[1])
    rise = (centre + GATE_SOURCE_CAP / 2 - 4.0, centre + GATE_SOURCE_CAP / 2 - 1.0)
    box("Metal5", rise[0], extra_bottom.top - 1.0, rise[1], source_bus[1])
    stack("Metal3", "Metal5", rise[0], source_bus[0], rise[1], source_bus[1])

    # cascode capacitor left of everything: cascode gate on top, VSS below
    cascode_left = VSS_SPINE[0] - 5.0 - 0.6 - CASCODE_CAP
    cascode_plate, cascode_bottom = capacitor(drawing, CASCODE_CAP, CASCODE_CAP, cascode_left, cascode_bus[1] - 0.5 - CASCODE_CAP)
    box("Metal2", cascode_bottom.right + 0.5, cascode_bus[0], m2[-1].outline.right, cascode_bus[1])
    stack("Metal2", "TopMetal2", cascode_bottom.right + 1.5, cascode_bus[0] - 0.5, cascode_bottom.right + 4.0, cascode_bus[1] + 0.5)
    plate_contact(drawing, cascode_plate, cascode_plate.left + 1.0, cascode_bus[0] - 3.0, cascode_bottom.right + 4.0, cascode_bus[1] + 0.5)
    box("Metal5", cascode_bottom.right - 1.0, cascode_bottom.bottom, VSS_SPINE[1], cascode_bottom.bottom + 18.0)
    stack("Metal4", "Metal5", VSS_SPINE[0], cascode_bottom.bottom, VSS_SPINE[1], cascode_bottom.bottom + 18.0)

    # cascode feed above the cascode bus: cascode gate on the left, vcas on the right
    ends = resistor(drawing, CASCODE_FEED, m2[2].outline.left, cascode_bus[1] + 1.5)
    end = ends[0]
    box("Metal1", end.right - 1.0, cascode_bus[0] + 0.5, end.right, end.top)
    stack("Metal1", "Metal2", end.right - 1.0, cascode_bus[0] + 0.5, end.right, cascode_bus[1] - 0.5)
    end = ends[1]
    box("Metal1", end.left, end.bottom, end.right + 2.0, end.top)
    vcas = stack("Metal1", "Metal2", end.right + 0.5, end.bottom, end.right + 2.0, end.top)

    # snubber left of M2: capacitor, then resistor with drain on its right
    snubber_plate, snubber_bottom = capacitor(drawing, SNUBBER_CAP, SNUBBER_CAP, 2.0, m2_y)
    box("Metal5", VSS_SPINE[0], snubber_bottom.bottom, snubber_bottom.left, snubber_bottom.bottom + 7.0)
    stack("Metal4", "Metal5", VSS_SPINE[0], snubber_bottom.bottom, VSS_SPINE[1], snubber_bottom.bottom + 7.0)
    ends = resistor(drawing, SNUBBER_RESISTOR, snubber_bottom.right + 4.5, m2_y)
    end = ends[0]
    box("Metal1", end.left - 2.2, end.bottom, end.right, end.top)
    stack("Metal1", "TopMetal2", end.left - 2.2, end.bottom, end.left, end.top)
    plate_contact(drawing, snubber_plate, snubber_plate.left + 1.0, end.bottom, end.left, end.top)
    end = ends[1]
    box("Metal1", end.left, end.bottom, end.right + 2.0, end.top)
    stack("Metal1", "Metal3", end.right, end.bottom, end.right + 2.0, end.top)
    box("Metal3", end.right, end.top - 1.0, end.right + 2.0, drain_bus[1])
    drain_left = end.right

    # damping right of M2: drain on its left, vdd on its right
    ends = resistor(drawing, DAMPING, m2[-1].outline.right + 4.0, m2_y)
    end = ends[0]
    box("Metal1", end.left - 2.0, end.bottom, end.right, end.top)
    stack("Metal1", "Metal3", end.left - 2.0, end.bottom, end.left, end.top)
    box("Metal3", end.left - 2.0, end.top - 1.0, end.left, drain_bus[1])
    drain = box("Metal3", drain_left, drain_bus[0], end.left + 12.0, drain_bus[1])
    end = ends[1]
    box("Metal1", end.left, end.bottom, end.right + 2.5, end.top)
    damping_vdd = stack("Metal1", "TopMetal2", end.right, end.bottom, end.right + 2.5, end.top)

    # tank capacitor above the drain bus: drain on its top plate, vdd below
    vdd_spine = (damping_vdd.right + 1.0, damping_vdd.right + 7.0)
    tank_plate, tank_bottom = capacitor(drawing, TANK_CAP, TANK_CAP, drain.right - 4.0, cascode_bus[1] + 1.0)
    strap = plate_contact(drawing, tank_plate, drain.right - 9.0, tank_plate.bottom, tank_plate.right, tank_plate.top)
    stack("Metal3", "TopMetal2", drain.right - 9.0, drain_bus[0], drain.right - 6.0, drain_bus[1])
    box("TopMetal2", drain.right - 9.0, drain_bus[0], drain.right - 6.0, strap.top)
    box("Metal5", tank_bottom.left, tank_bottom.bottom, tank_bottom.right + 4.5, tank_bottom.top)
    stack("Metal5", "TopMetal2", tank_bottom.right + 2.0, tank_bottom.bottom, tank_bottom.right + 4.5, tank_bottom.top)
    box("TopMetal2", tank_bottom.right + 2.0, tank_bottom.bottom, vdd_spine[1], tank_bottom.top)
    box("TopMetal2", damping_vdd.left, damping_vdd.bottom, vdd_spine[1], damping_vdd.top)

    # VSS spine and rail under the supply capacitors
    rail = (cascode_bus[1] + 6.0, cascode_bus[1] + 8.5)
    box("Metal4", VSS_SPINE[0], gate_bus[0] - 4.0, VSS_SPINE[1], rail[1])

    # supply capacitors, two halves each, with their damping resistors below
    supply_y = rail[1] + 5.5
    supply_right = 0.0
    for x in (0.0, SUPPLY_CAP[0] + 4.0):
        plates = []
        for half in range(2):
            plate, bottom = capacitor(drawing, SUPPLY_CAP[0], SUPPLY_CAP[1], x, supply_y + half * (SUPPLY_CAP[1] + 2.0))
            plates.append(plate)
        bottom = box("Metal5", x - 0.6, supply_y - 0.6, x + SUPPLY_CAP[0] + 0.6, supply_y + 2 * SUPPLY_CAP[1] + 2.6)
        ends = resistor(drawing, SUPPLY_DAMPING, x + 10.0, rail[1] + 1.0, horizontal=False)
        low, high = ends[0], ends[1]
        box("Metal1", low.left, rail[0], low.right, low.top)
        stack("Metal1", "Metal4", low.left, rail[0], low.right, rail[1])
        box("Metal1", high.left, high.bottom, high.right, bottom.bottom + 0.5)
        stack("Metal1", "Metal5", high.left, high.top, high.right, bottom.bottom + 0.5)
        for plate in plates:
            plate_contact(drawing, plate, plate.left + 1.0, plate.center().y - 3.0, vdd_spine[1], plate.center().y + 3.0)
        supply_right = bottom.right
    box("Metal4", VSS_SPINE[0], rail[0], supply_right, rail[1])
    vdd = box("TopMetal2", vdd_spine[0], damping_vdd.bottom, vdd_spine[1], supply_y + 2 * SUPPLY_CAP[1])

    # ports
    label("gate", "Metal2", gate)
    label("source", "Metal3", source)
    label("drain", "Metal3", drain)
    label("vbias", "Metal2", vbias)
    label("vcas", "Metal2", vcas)
    label("vdd", "TopMetal2", vdd)
    label("vss", "Metal4", drawing.box("Metal4", VSS_SPINE[0], gate_bus[0] - 4.0, VSS_SPINE[1], gate_bus[0]))
    return drawing


if __name__ == "__main__":
    path = globals().get("output", "build/layout/lna_core.gds")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    main().write(path)
