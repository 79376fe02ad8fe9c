# Shapes, via stacks, labels and kit PCells for the layout scripts
import klayout.db as db

GRID = 0.005

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
NUMBERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19, "Via2": 29,
           "Metal3": 30, "NWell": 31, "MIM": 36, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
           "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134}

# cut between METALS[i] and METALS[i + 1]: name, size, space, enclosure
CUTS = [("Via1", 0.19, 0.29, 0.05), ("Via2", 0.19, 0.29, 0.05), ("Via3", 0.19, 0.29, 0.05),
        ("Via4", 0.19, 0.29, 0.05), ("TopVia1", 0.42, 0.42, 0.42), ("TopVia2", 0.9, 1.06, 0.5)]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, name, purpose=0):
        return self.layout.layer(NUMBERS[name], purpose)

    def box(self, name, x0, y0, x1, y1):
        box = db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
        self.top.shapes(self.layer(name)).insert(box)
        return box

    def cuts(self, name, box, space, enclosure_x, enclosure_y=None, size=0.19):
        """An array of cuts centred in box."""
        enclosure_y = enclosure_x if enclosure_y is None else enclosure_y
        pitch = size + space
        columns = int((box.width() - 2 * enclosure_x + space) / pitch + 1e-6)
        rows = int((box.height() - 2 * enclosure_y + space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {name} in {box}")
        x = snap(box.center().x - (columns * pitch - space) / 2)
        y = snap(box.center().y - (rows * pitch - space) / 2)
        for column in range(columns):
            for row in range(rows):
                self.box(name, x + column * pitch, y + row * pitch, x + column * pitch + size, y + row * pitch + size)

    def stack(self, low, high, x0, y0, x1, y1):
        """Metal from low to high over one rectangle, joined by cut arrays."""
        box = db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
        first, last = METALS.index(low), METALS.index(high)
        for metal in METALS[first:last + 1]:
            self.box(metal, box.left, box.bottom, box.right, box.top)
        for name, size, space, enclosure in CUTS[first:last]:
            self.cuts(name, box, space, enclosure, size=size)
        return box

    def label(self, text, metal, box):
        self.top.shapes(self.layer(metal, 2)).insert(box)
        self.top.shapes(self.layer(metal, 25)).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))

    def pcell(self, pcell, params):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit's PCell {pcell} is not available (KLAYOUT_PATH, technology sg13g2)")
        return cell

    def device(self, pcell, params, x, y, rotation=0):
        """Place a kit PCell with the lower left corner of its box at (x, y)."""
        cell = pcell if isinstance(pcell, db.Cell) else self.pcell(pcell, params)
        turn = db.DTrans(rotation, False, 0, 0)
        outline = cell.dbbox().transformed(turn)
        trans = db.DTrans(rotation, False, snap(x - outline.left), snap(y - outline.bottom))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return Placed(self, cell, trans)

    def write(self, path):
        self.layout.write(path)


class Placed:
    """A placed PCell: its merged shapes on a layer, in the top cell's coordinates."""

    def __init__(self, drawing, cell, trans):
        self.drawing, self.cell, self.trans = drawing, cell, trans

    def shapes(self, name, purpose=0):
        layer = self.drawing.layer(name, purpose)
        region = db.Region(self.cell.begin_shapes_rec(layer)).merged()
        dbu = self.drawing.layout.dbu
        return sorted((polygon.to_dtype(dbu).transformed(self.trans) for polygon in region.each()),
                      key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))

    def box(self, name):
        return self.cell.dbbox_per_layer(self.drawing.layer(name)).transformed(self.trans)

    def outline(self):
        return self.cell.dbbox().transformed(self.trans)
