# Layout of lna_core (cells/lna_core.sp), run through klayout -zz by make
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from drawing import METALS, Drawing, Placed, snap  # noqa: E402

# M1 and M2 as the kit's RF cells, every finger one instance after extraction. Each is one cell, so that its
# fingers run on at pitch inside one guard ring, with a dummy finger at each end.
M1_FINGERS = 60
M1_FINGER_WIDTH = 20.16
DUMMY_FINGERS = 1       # at each end of M1 and of M2
M2_FINGERS = 16
M2_FINGER_WIDTH = 13.78
GATE_LENGTH = 0.13

# passives, w and l in um
FEED = (1.0, 30.6)
CASCODE_FEED = (1.0, 3.7)
DAMPING = (4.0, 38.0)
SNUBBER_RESISTOR = (8.0, 1.4)
SUPPLY_DAMPING = (20.0, 1.0)
CASCODE_CAP = 36.5
GATE_SOURCE_CAP = 28.5
SNUBBER_CAP = 14.0
TANK_CAP = 4.0
# Each damped 10 pF is two halves, because MIM.g allows 5625 um2 a device.
SUPPLY_HALF = (81.6, 40.8)
SUPPLY_SQUARE = 73.0
SQUARES = 5

# Sources and drains are taken up at opposite ends of the fingers by buses of this width, and the kit's
# Metal2 over every strip is left out, which halves the extracted capacitance from the middle node to the source.
BUS_WIDTH = 5.0
# M1's buses are wider, since its source path is in series with Ls and its drains carry the whole current.
M1_BUS_WIDTH = 7.5
RING_GAP = 0.4
CAP_GAP = 4.0
VDD_BAR = 8.0
RAIL_GAP = 6.5          # from M1's guard ring to the VSS rail above it
RAIL_WIDTH = 4.0
GATE_VIA = (8.0, 8.0)   # width and height of the stack from M1's gate plate to the gate-source MIM


def um(value):
    return f"{value:.5g}u"


class RadioCell:
    """One RF transistor cell of the kit, measured before it is placed."""

    def __init__(self, drawing, finger_width, fingers):
        self.drawing = drawing
        params = {"w": um(finger_width * fingers), "ws": um(finger_width), "l": um(GATE_LENGTH), "ng": str(fingers),
                  "Met2Cont": "No"}
        self.cell = drawing.pcell("rfnmos", params)
        probe = Placed(drawing, self.cell, db.DTrans())
        guard = next(polygon for polygon in probe.shapes("Activ") if polygon.holes())
        ring = min(point.x for point in guard.each_point_hole(0)) - guard.bbox().left
        # pitches at which two cells share a guard bar, side by side and stacked
        self.pitch = snap(guard.bbox().width() - ring)
        self.rise = snap(guard.bbox().height() - ring)
        self.width, self.height = probe.outline().width(), probe.outline().height()

    def place(self, x, y, bus_width=BUS_WIDTH):
        return Transistor(self.drawing.device(self.cell, None, x, y), bus_width)


class Transistor:
    """A placed RF cell: its Metal1 strips, the source and drain buses at their ends, and its rings."""

    def __init__(self, placed, bus_width):
        self.placed = placed
        self.outline = placed.outline()
        metal = placed.shapes("Metal1")
        self.strips = [polygon.bbox() for polygon in metal if not polygon.holes()]
        rings = sorted((polygon for polygon in metal if polygon.holes()), key=lambda p: p.bbox().area())
        self.gate_ring, self.guard_ring = rings[0].bbox(), rings[1].bbox()
        strip = self.strips[0]
        self.source_side = (strip.left + 0.05, strip.left + 0.05 + bus_width)
        self.drain_side = (strip.right - 0.05 - bus_width, strip.right - 0.05)

    def nets(self):
        """The strips of the outer terminal and of the inner one.
        A dummy finger at each end shares its inner strip with the outer terminal, and its end strip is left
        without a via. The extraction gives a finger whose source and drain are one net the diffusion area of
        that whole net, 210 um2 of false junction on the middle node, which cost 0.18 dB of NF."""
        strips = self.strips
        return strips[1:-1:2], strips[2:-1:2]

    def tap(self, drawing, side, strips):
        """Via1s from strips to Metal2 over side; returns the strips' span."""
        for strip in strips:
            box = strip.dup()
            box.left, box.right = side
            drawing.cuts("Via1", box, 0.22, 0.05, 0.045)
        return strips[0].bottom, strips[-1].top

    def gate_straps(self, drawing):
        """Metal2 on both upright bars of the gate ring; returns the left and right strap."""
        ring, bar = self.gate_ring, 0.3
        straps = []
        for left in (ring.left, ring.right - bar):
            strap = drawing.box("Metal2", left + 0.05, ring.bottom, left + bar - 0.05, ring.top)
            drawing.cuts("Via1", db.DBox(strap.left, ring.bottom + bar, strap.right, ring.top - bar), 0.22, 0.005, 0.05)
            straps.append(strap)
        return straps

    def gate_pad(self, drawing, side):
        """Metal2 over the bottom or top bar of the gate ring."""
        ring, bar = self.gate_ring, 0.3
        bottom = ring.bottom if side == "bottom" else ring.top - bar
        pad = drawing.box("Metal2", ring.left, bottom, ring.right, bottom + bar)
        drawing.cuts("Via1", pad, 0.22, 0.5, 0.055)
        return pad


def layers(drawing, low, high, x0, y0, x1, y1):
    """The metals from low to high over one rectangle, with no cuts, beside a stack that joins them."""
    first, last = METALS.index(low), METALS.index(high)
    for metal in METALS[first:last + 1]:
        drawing.box(metal, x0, y0, x1, y1)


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
    m1_cell = RadioCell(drawing, M1_FINGER_WIDTH, M1_FINGERS + 2 * DUMMY_FINGERS)
    m2_cell = RadioCell(drawing, M2_FINGER_WIDTH, M2_FINGERS + 2 * DUMMY_FINGERS)
    m1 = m1_cell.place(0, 0, M1_BUS_WIDTH)

    # M2 beside the middle of M1, its guard ring joined to M1's on Metal1
    centre = (m1.outline.bottom + m1.outline.top) / 2
    m2 = m2_cell.place(m1.outline.right + RING_GAP, snap(centre - m2_cell.height / 2))
    for y in (m2.guard_ring.bottom, m2.guard_ring.top - 0.32):
        box("Metal1", m1.guard_ring.right - 0.32, y, m2.guard_ring.left + 0.32, y + 0.32)
    m1_source, m1_middle = m1.nets()
    m2_middle, m2_drain = m2.nets()

    # source: M1's left ends on Metal2 to Metal5, down to a bus under the array
    # The source path is in series with Ls, so every layer up to Metal5 carries it.
    source_bus = (-7.0, -1.0)
    columns = m1.source_side
    low, high = m1.tap(drawing, columns, m1_source)
    stack("Metal2", "Metal5", columns[0], low, columns[1], high)
    # Stacks overlap nowhere, since two cut arrays over one spot break the via rules.
    layers(drawing, "Metal3", "Metal5", columns[0], source_bus[1] - 0.5, columns[1], low)

    # middle: M1's right ends, bridged on Metal3 to Metal5 to M2's left ends
    side = m1.drain_side
    low, high = m1.tap(drawing, side, m1_middle)
    stack("Metal2", "Metal5", side[0], low, side[1], high)
    low, high = m2.tap(drawing, m2.source_side, m2_middle)
    stack("Metal2", "Metal5", m2.source_side[0], low, m2.source_side[1], high)
    layers(drawing, "Metal3", "Metal5", side[1], low, m2.source_side[0], high)

    # gate: Metal2 on both sides of M1's gate ring, the left one widened
    straps = m1.gate_straps(drawing)
    gate_left = -3.0
    gate = box("Metal2", gate_left, straps[0].bottom, straps[0].right, straps[0].top)
    # Metal3 and Metal4 over the plate, since its resistance to the fingers and to the MIM is input noise
    stack("Metal2", "Metal4", gate_left + 0.3, gate.bottom, gate.right, gate.top)

    # cascode gate: M2's ring and a pad on its bottom bar, down to the cascode node
    m2.gate_straps(drawing)
    pad = m2.gate_pad(drawing, "bottom")
    cascode_x = snap(pad.center().x - 1.5)
    cascode_node = (cascode_x, m1.outline.bottom + 1.0, cascode_x + 3.0, m1.outline.bottom + 4.0)
    box("Metal2", cascode_x, cascode_node[1], cascode_x + 3.0, pad.top)

    # VSS: the guard rings up to a rail over M1
    guard = m1.guard_ring
    # The rail clears the top of the gate feed beside M1.
    rail = (guard.top + RAIL_GAP, guard.top + RAIL_GAP + RAIL_WIDTH)
    # The Metal1 from the guard ring stays under 10 um tall, so that rule M1.f does not apply beside the strips.
    tie_top = rail[0] + 2.5
    box("Metal1", guard.left + 2.0, guard.top - 0.32, guard.right - 2.0, tie_top)
    stack("Metal1", "Metal4", guard.left + 2.0, rail[0], guard.right - 2.0, tie_top)

    # gate-source capacitor below left: gate on its top plate, source on its bottom plate
    cex_right, cex_top = gate_left - 4.0, source_bus[0] - 3.0
    cex_plate, cex_bottom = capacitor(drawing, GATE_SOURCE_CAP, GATE_SOURCE_CAP, cex_right - GATE_SOURCE_CAP,
                                      cex_top - GATE_SOURCE_CAP)
    rise = (cex_right - 4.0, cex_right - 1.0)
    box("Metal5", rise[0], cex_bottom.top - 1.0, rise[1], source_bus[1])
    source = stack("Metal3", "Metal5", rise[0], source_bus[0], columns[1], source_bus[1])
    # The gate reaches the MIM's top plate over a wide stack and strap, since one TopVia2 is about 2 ohm
    # and this path is in series with the MIM.
    gate_via = (gate.bottom, gate.bottom + GATE_VIA[1])
    strap = (cex_plate.left + 1.0, cex_plate.right - 1.0)
    plate_contact(drawing, cex_plate, strap[0], cex_plate.top - 8.0, strap[1], gate_via[1])
    box("TopMetal2", strap[0], gate_via[0], gate_left, gate_via[1])
    stack("Metal2", "TopMetal2", gate_left - GATE_VIA[0], gate_via[0], gate_left, gate_via[1])

    # gate feed left of the gate: gate at its bottom, vbias at its top
    feed_x = gate_left - GATE_VIA[0] - 3.0
    ends = resistor(drawing, FEED, feed_x, gate.bottom + 6.0, horizontal=False)
    end = ends[0]
    box("Metal1", end.left, end.bottom, gate_left + 1.0, end.top + 0.7)
    stack("Metal1", "Metal2", gate_left, end.bottom, gate_left + 1.0, end.top + 0.7)
    end = ends[1]
    box("Metal1", end.left, end.bottom - 0.7, end.right, end.top)
    vbias = stack("Metal1", "Metal2", end.left, end.bottom - 0.7, end.right, end.top)

    # cascode capacitor under M2: cascode gate on its top plate, VSS below
    cascode_left = m1_cell.pitch + 2.0
    cascode_plate, cascode_bottom = capacitor(drawing, CASCODE_CAP, CASCODE_CAP, cascode_left,
                                              cascode_node[1] - 3.0 - CASCODE_CAP)
    stack("Metal2", "TopMetal2", *cascode_node)
    plate_contact(drawing, cascode_plate, cascode_x, cascode_plate.top - 4.0, cascode_x + 3.0, cascode_node[3])

    # cascode feed right of the cascode node: cascode gate on the left, vcas on the right
    ends = resistor(drawing, CASCODE_FEED, cascode_x + 6.0, cascode_node[1] + 0.5)
    end = ends[0]
    box("Metal1", cascode_x + 3.5, end.bottom, end.right, end.top)
    box("Metal2", cascode_x, end.bottom, cascode_x + 4.5, end.top)
    stack("Metal1", "Metal2", cascode_x + 3.5, end.bottom, cascode_x + 4.5, end.top)
    end = ends[1]
    box("Metal1", end.left, end.bottom, end.right + 2.0, end.top)
    vcas = stack("Metal1", "Metal2", end.right + 0.5, end.bottom, end.right + 2.0, end.top)

    # snubber below the drain bus: resistor from the drain, its capacitor on the cascode capacitor's VSS
    snubber_x = m2.outline.right + 3.0
    snubber_plate, snubber_bottom = capacitor(drawing, SNUBBER_CAP, SNUBBER_CAP, snubber_x, cascode_plate.top + 2.0)
    ends = resistor(drawing, SNUBBER_RESISTOR, snubber_x, snubber_plate.top + 2.0)

    # drain: M2's right ends up to the drain bus, which runs above M2 and clears the snubber resistor
    drain_bus = snap(max(m2.outline.top, ends[0].top + 0.7))
    drain_bus = (drain_bus, drain_bus + 3.0)
    low, high = m2.tap(drawing, m2.drain_side, m2_drain)
    stack("Metal2", "Metal5", m2.drain_side[0], low, m2.drain_side[1], high)
    layers(drawing, "Metal3", "Metal5", m2.drain_side[0], high, m2.drain_side[1], drain_bus[1])

    # The snubber's wiring adds to its 50 ohm and so to the tank's loss. Its drain end is taken along the
    # whole contact head on Metal1 to Metal3 and joined to M2's drain column on Metal3, over M2's gate ring.
    end = ends[0]
    box("Metal1", end.left, end.bottom, end.right, drain_bus[1])
    stack("Metal1", "Metal3", end.left - 2.0, end.bottom, end.right, drain_bus[1])
    box("Metal3", m2.drain_side[0], end.bottom, end.right, drain_bus[1])
    end = ends[1]
    stack("Metal1", "TopMetal2", end.left, end.bottom, end.right + 4.5, end.top)
    plate_contact(drawing, snubber_plate, end.right, snubber_plate.top - 8.0, end.right + 4.5, end.top)
    box("Metal5", snubber_bottom.left, cascode_bottom.top - 1.0, snubber_bottom.right, snubber_bottom.bottom + 1.0)
    tank_x = end.right + 6.5

    # damping above the drain bus: drain on its left, VDD on its right
    ends = resistor(drawing, DAMPING, m2.drain_side[0], drain_bus[1] + 3.0)
    end = ends[0]
    box("Metal1", end.left, drain_bus[0], end.right, end.top)
    stack("Metal1", "Metal3", end.left, drain_bus[0], end.right, drain_bus[1])
    damping_end = ends[1]

    # tank capacitor at the drain bus's end: drain on its top plate, VDD on its bottom plate
    tank_plate, tank_bottom = capacitor(drawing, TANK_CAP, TANK_CAP, tank_x, snubber_plate.top + 2.5)
    # The tank's current circulates along the drain bus, so it runs on Metal3 to Metal5.
    drain = stack("Metal3", "Metal5", m2.drain_side[0], drain_bus[0], tank_x + TANK_CAP, drain_bus[1])
    stack("Metal5", "TopMetal2", tank_x, drain_bus[0], tank_x + TANK_CAP, drain_bus[1])
    plate_contact(drawing, tank_plate, tank_x, tank_plate.bottom, tank_x + TANK_CAP, drain_bus[1])

    # VDD drop right of the tank and the damping
    drop = (max(tank_bottom.right + 2.5, damping_end.right + 0.5), 0.0)
    drop = (drop[0], drop[0] + 3.0)
    box("Metal5", tank_bottom.left, tank_bottom.bottom, drop[1], tank_bottom.top)
    stack("Metal5", "TopMetal2", drop[0], tank_bottom.bottom, drop[1], tank_bottom.top)
    box("Metal1", damping_end.left, damping_end.bottom, drop[1], damping_end.top)
    stack("Metal1", "TopMetal2", drop[0], damping_end.bottom, drop[1], damping_end.top)

    # the supply capacitors: three squares right of the circuit, the halves and two squares above
    circuit = drawing.top.dbbox()
    row0 = circuit.bottom + 0.6
    squares = []
    for index in range(3):
        x = circuit.right + CAP_GAP + index * (SUPPLY_SQUARE + CAP_GAP)
        squares.append(capacitor(drawing, SUPPLY_SQUARE, SUPPLY_SQUARE, x, row0))
    first, second, third = (bottom for _, bottom in squares)
    row1 = max(circuit.top, first.top) + 8.0
    halves = []
    for index in range(2):
        x = circuit.left + 0.6 + index * (SUPPLY_HALF[0] + CAP_GAP)
        halves.append([capacitor(drawing, *SUPPLY_HALF, x, row1 + half * (SUPPLY_HALF[1] + CAP_GAP))
                       for half in range(2)])
    for index in range(SQUARES - 3):
        squares.append(capacitor(drawing, SUPPLY_SQUARE, SUPPLY_SQUARE, squares[1 + index][1].left + 0.6, row1))
    fourth, fifth = (bottom for _, bottom in squares[3:])

    # VSS: square bottom plates joined on Metal5, the cascode capacitor's too, a rail from the guard rings
    for low, high in ((first, second), (second, third)):
        box("Metal5", low.right - 1.0, low.bottom + 20.0, high.left + 1.0, low.top - 20.0)
    for low, high in ((second, fourth), (third, fifth)):
        box("Metal5", low.left + 20.0, low.top - 1.0, low.right - 20.0, high.bottom + 1.0)
    box("Metal5", cascode_bottom.right - 1.0, cascode_bottom.bottom + 2.0, first.left + 1.0, cascode_bottom.top - 2.0)
    damping_x = (guard.left + 1.0 - SUPPLY_DAMPING[0] - 0.5, first.left + 5.0)
    # The rail carries the return of the supply decoupling, which is in series with Ld, so it runs on
    # Metal4 to TopMetal1.
    vss = stack("Metal4", "TopMetal1", damping_x[0], rail[0], first.right, rail[1])
    box("Metal5", first.left, first.top - 1.0, first.right, rail[1])

    # damped halves: bottom plates joined, each pair's 16.5 ohm to VSS below it
    for index, pair in enumerate(halves):
        low, high = pair[0][1], pair[1][1]
        box("Metal5", low.left + 20.0, low.top - 1.0, low.right - 20.0, high.bottom + 1.0)
        ends = resistor(drawing, SUPPLY_DAMPING, damping_x[index], low.bottom - 5.0, horizontal=False)
        end = ends[1]
        box("Metal1", end.left, end.bottom, end.right, low.bottom + 1.5)
        stack("Metal1", "Metal5", end.left, low.bottom, end.right, low.bottom + 1.5)
        end = ends[0]
        if index == 0:
            box("Metal1", end.left, vss.bottom, end.right, end.top)
            stack("Metal1", "Metal4", end.left, vss.bottom, end.right, vss.top)
        else:
            box("Metal1", end.left, first.top - 1.5, end.right, end.top)
            stack("Metal1", "Metal5", end.left, first.top - 1.5, end.right, first.top)

    # VDD: TopMetal2 bars across the rows, a spine on the right
    spine_right = third.right + CAP_GAP + VDD_BAR
    rows = [(first.center().y, squares[:3])]
    rows += [(halves[0][half][1].center().y, [pair[half] for pair in halves] + squares[3:]) for half in range(2)]
    bars = []
    for centre_y, plates in rows:
        left = drop[0] if not bars else halves[0][0][1].left
        bar = box("TopMetal2", left, centre_y - VDD_BAR / 2, spine_right, centre_y + VDD_BAR / 2)
        for plate, _ in plates:
            drawing.cuts("TopVia2", bar & plate, 1.06, 0.5, size=0.9)
        bars.append(bar)
    vdd = box("TopMetal2", spine_right - VDD_BAR, bars[0].bottom, spine_right, bars[-1].top)
    box("TopMetal2", drop[0], bars[0].bottom, drop[1], damping_end.top)

    # ports
    label("gate", "Metal2", gate)
    label("source", "Metal3", source)
    label("drain", "Metal3", drain)
    label("vbias", "Metal2", vbias)
    label("vcas", "Metal2", vcas)
    label("vdd", "TopMetal2", vdd)
    label("vss", "Metal4", vss)
    return drawing


if __name__ == "__main__":
    path = globals().get("output", "build/layout/lna_core.gds")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    main().write(path)
