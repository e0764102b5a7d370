"""Drawing primitives shared by the block scripts: the kit's PCells, rectangles, vias and labels

Each block script makes one Drawing, places the kit's PCells and draws its own straight wires.
Nothing here routes or places on its own.
"""
import atexit
import os
import shutil
import sys
import tempfile

# Give each drawing its own temporary folder. The kit's PCell library writes a preprocessed
# module there on import and removes it, so two drawings at once share one file and one of
# them fails.
tempfile.tempdir = tempfile.mkdtemp(prefix="wavetherm_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV, POLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, THICK_OXIDE = (31, 0), (44, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}
METALS = [METAL1, METAL2, METAL3]
CUTS = [VIA1, VIA2]
TRACK = 0.4


def snap(value):
    """Onto the 5 nm grid"""
    return round(value / 0.005) * 0.005


class Drawing:
    """One top cell in its own layout, with the kit's PCells built once per variant"""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
        self.top.shapes(self.layout.layer(*layer)).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def hwire(self, layer, y, x0, x1, width=TRACK):
        self.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=TRACK):
        self.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def via(self, x, y, lower=METAL1, upper=METAL2):
        """Stacked vias with a 0.4 um pad on each metal, enough for the minimum area"""
        for level in range(METALS.index(lower), METALS.index(upper)):
            self.rect(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            for metal in METALS[level:level + 2]:
                self.rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def contacts(self, x0, y0, x1, y1):
        """Contacts from one centre to another, at 0.36 um pitch or a little more"""
        count = max(1, int(max(abs(x1 - x0), abs(y1 - y0)) / 0.36))
        for step in range(count + 1):
            x = snap(x0 + (x1 - x0) * step / count)
            y = snap(y0 + (y1 - y0) * step / count)
            self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def label(self, layer, x, y, name):
        """A pin and a text on one metal; a label on an inner net names it in the extraction"""
        self.rect(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(pya.DText(name, x, y))

    def pcell(self, name, **params):
        """Kit PCell variant, built once and then reused"""
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def place(self, cell, x, y, mirror_x=False):
        """One instance at x, y; mirror_x flips it about its own vertical axis at x"""
        trans = pya.DTrans(pya.DTrans.M90, x, y) if mirror_x else pya.DTrans(x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def gated(self, device, left, row, width, length, side):
        """One MOS with wide source and drain metal and its gate contacted beyond the edge on side

        Returns the source and drain x and the gate edge.
        """
        right = left + length + 0.68
        edge = row + width if side > 0 else row
        self.place(device, left, row)

        # widen source and drain metal for vias, then extend the gate outwards and contact it
        self.rect(METAL1, left + 0.03, row, left + 0.3, row + width)
        self.rect(METAL1, right - 0.3, row, right - 0.03, row + width)
        self.rect(POLY, left + 0.34, edge, right - 0.34, edge + 0.75 * side)
        self.contacts(left + 0.6, edge + 0.38 * side, right - 0.6, edge + 0.38 * side)
        self.rect(METAL1, left + 0.44, edge + 0.23 * side, right - 0.44, edge + 0.53 * side)
        return left + 0.15, right - 0.15, edge

    def tap_ring(self, kind, x0, y0, x1, y1, middle=None):
        """Ring of 1 um wide ntap1 or ptap1 strips, optionally with one strip across it"""
        gap = 0.3
        width, side = round(x1 - x0, 3), round(y1 - y0 - 2 - 2 * gap, 3)
        self.place(self.pcell(kind, w=f"{width}u", l="1u"), x0, y0)
        self.place(self.pcell(kind, w=f"{width}u", l="1u"), x0, y1 - 1)
        self.place(self.pcell(kind, w="1u", l=f"{side}u"), x0, y0 + 1 + gap)
        self.place(self.pcell(kind, w="1u", l=f"{side}u"), x1 - 1, y0 + 1 + gap)
        joints = [(x, y0 + 0.5, x + 1, y0 + 1.5 + gap) for x in (x0, x1 - 1)]
        joints += [(x, y1 - 1.5 - gap, x + 1, y1 - 0.5) for x in (x0, x1 - 1)]
        if middle is not None:
            self.place(self.pcell(kind, w=f"{round(width - 2 - 2 * gap, 3)}u", l="1u"), x0 + 1 + gap, middle)
            joints += [(x0 + 0.5, middle, x0 + 1.5 + gap, middle + 1),
                       (x1 - 1.5 - gap, middle, x1 - 0.5, middle + 1)]

        # bridge the gaps between strips in Metal1, and in pSD where a gap would break its spacing
        for left, bottom, right, upper in joints:
            self.rect(METAL1, left + 0.1, bottom + 0.1, right - 0.1, upper - 0.1)
            if kind == "ptap1":
                self.rect(PSD, left - 0.03, bottom - 0.03, right + 0.03, upper + 0.03)

    def write(self, path):
        """Write the GDS and print the cell's size"""
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"wrote {path}, {box.width():.2f} x {box.height():.2f} um")
        return box
