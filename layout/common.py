"""Drawing helpers shared by the KIRS layout scripts: shapes, vias, IHP's PCells and tap rings."""

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0), "nwell": (31, 0),
    "thickox": (44, 0), "extblock": (111, 0), "mim": (36, 0), "vmim": (129, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "m1.text": (8, 25), "m2.text": (10, 25), "m3.text": (30, 25), "m4.text": (50, 25), "m5.text": (67, 25),
    "tm1.text": (126, 25),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1"}
RING = 0.5  # width of a guard ring bar


class Sheet:
    """One top cell drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layer[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, net, x, y):
        self.top.shapes(self.layer[metal + ".text"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def instance(self, cell, x, y, rotation=0, mirror=False):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, db.DVector(x, y))))

    def shapes_of(self, cell, layer):
        """Merged shapes of a cell on one layer, left to right, in the cell's own um."""
        region = db.Region(cell.begin_shapes_rec(self.layer[layer])).merged()
        return sorted((shape.bbox().to_dtype(self.layout.dbu) for shape in region.each()), key=lambda b: b.left)

    def via1(self, x, y):
        self.square("via1", x, y, 0.19)
        self.box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def via_stack(self, x, y, lower, upper, pad=0.4):
        """Single cuts from metal lower up to metal upper at (x, y), with a square landing pad on every metal
        between. The end metals get a pad too, so a stack may land on a track of any direction."""
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in levels[:-1]:
            cut = CUTS[metal]
            if cut == "topvia1":
                self.square(cut, x, y, 0.42)
                self.square(metal, x, y, 0.62)
            else:
                self.square(cut, x, y, 0.19)
                self.square(metal, x, y, 0.29 if metal == "m1" else pad)
        top_pad = 1.64 if levels[-1] == "tm1" else pad
        self.square(levels[-1], x, y, top_pad)

    def gate_contact(self, x, y, length):
        width = max(0.3, length)
        self.box("poly", x - width / 2, y - 0.15, x + width / 2, y + 0.15)
        self.square("cont", x, y, 0.16)
        self.box("m1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)

    def tap_ring(self, x0, y0, x1, y1, tap):
        """A full ring of tap bars outside the box (x0, y0, x1, y1): ptap (tap "p") or ntap in NWell (tap "n").
        Returns the four bars as (x0, y0, x1, y1), bottom, top, left, right."""
        bars = [(x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
                (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)]
        for index, (bx0, by0, bx1, by1) in enumerate(bars):
            self.box("activ", bx0, by0, bx1, by1)
            self.box("m1", bx0, by0, bx1, by1)
            horizontal = index < 2
            low, high = (bx0, bx1) if horizontal else (by0 + 0.3, by1 - 0.3)
            count = int((high - low - 0.36) / 0.42) + 1
            start = (low + high) / 2 - (count - 1) * 0.21
            for i in range(count):
                along = start + 0.42 * i
                middle = (by0 + by1) / 2 if horizontal else (bx0 + bx1) / 2
                if horizontal:
                    self.square("cont", along, middle, 0.16)
                else:
                    self.square("cont", middle, along, 0.16)
        if tap == "p":
            self.box("psd", x0 - RING - 0.1, y0 - RING - 0.1, x1 + RING + 0.1, y0 + 0.1)
            self.box("psd", x0 - RING - 0.1, y1 - 0.1, x1 + RING + 0.1, y1 + RING + 0.1)
            self.box("psd", x0 - RING - 0.1, y0, x0 + 0.1, y1)
            self.box("psd", x1 - 0.1, y0, x1 + RING + 0.1, y1)
        else:
            self.box("nwell", x0 - RING - 0.4, y0 - RING - 0.4, x1 + RING + 0.4, y1 + RING + 0.4)
        return bars

    def tap_ring_tracked(self, x0, y0, x1, y1, tap, net, track):
        """A tap ring with a Via1 at each corner and a Metal2 track of net along its bottom and top bars, drawn by
        the script's own track(net, y, x0, x1)."""
        self.tap_ring(x0, y0, x1, y1, tap)
        for bar_y in (y0 - RING / 2, y1 + RING / 2):
            for bar_x in (x0 - RING / 2, x1 + RING / 2):
                self.via1(bar_x, bar_y)
            track(net, bar_y, x0 - RING / 2 - 0.3, x1 + RING / 2 + 0.3)

    def strap_to_ring(self, bars, centre, x0, x1):
        """Metal1 straps from dummy bars (left, right, y) out to the nearer side of a ring whose inside runs from x0
        to x1, so a dummy's gate and strips sit on the ring's net."""
        for left, right, bar_y in bars:
            if left < centre:
                self.box("m1", x0 - 0.1, bar_y - 0.13, right, bar_y + 0.13)
            else:
                self.box("m1", left, bar_y - 0.13, x1 + 0.1, bar_y + 0.13)

    def write(self, default):
        output = sys.argv[1] if len(sys.argv) > 1 else default
        os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
        self.layout.write(output)
