"""Drawing helpers shared by the gdstk scripts of the macro's blocks."""

import datetime
from pathlib import Path

import gdstk

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (14, 0), (31, 0)
NSD, VIA2, METAL3 = (7, 0), (29, 0), (30, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

# ROM cell, one size for the core, rom_margin's replica string and rom_atd's dummy word line
CELL_W = 0.80         # sets the string current
CELL_L = 0.13

# A fixed date, so two builds of the same drawing are byte-identical.
TIMESTAMP = datetime.datetime(2026, 1, 1)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def polygon(self, layer, shapes):
        for polygon in gdstk.boolean(shapes, [], "or", layer=layer[0], datatype=layer[1]):
            self.cell.add(polygon)

    def contact(self, x, y):
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def via(self, x, y):
        self.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def metal2(self, x, y0, y1):
        """Vertical Metal2, 0.05 past the vias at both ends."""
        low, high = min(y0, y1), max(y0, y1)
        self.rect(METAL2, x - 0.10, low - 0.145, x + 0.10, high + 0.145)

    def jog(self, y, x0, x1):
        low, high = min(x0, x1), max(x0, x1)
        self.rect(METAL2, low - 0.10, y - 0.10, high + 0.10, y + 0.10)

    def tie_row(self, left, right, y, rail):
        """Substrate tie from left to right under a VSS rail, a contact every 0.8 um."""
        self.rect(PSD, left, y - 0.30, right, y + 0.30)
        self.rect(ACTIV, left + 0.20, y - 0.20, right - 0.20, y + 0.20)
        x = left + 0.50
        while x < right - 0.55:
            self.contact(x, y)
            x += 0.80
        self.rect(METAL1, left, rail[0], right, rail[1])

    def well_tie(self, left, right, y):
        """NWell tie from left to right along a VDD line, a contact every 0.8 um."""
        self.rect(ACTIV, left + 0.30, y - 0.15, right - 0.30, y + 0.15)
        x = left + 0.50
        while x < right - 0.55:
            self.contact(x, y)
            x += 0.80
        self.rect(METAL1, left, y - 0.14, right, y + 0.14)

    def label(self, layer, text, x, y):
        pin = PIN[layer]
        self.rect(pin, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.cell.add(gdstk.Label(text, (x, y), layer=pin[0], texttype=pin[1]))


def write_gds(cell, out):
    """Write one top cell through a partial file, so a failed run leaves no GDS behind."""
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(*([cell] + cell.dependencies(True)))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    library.write_gds(str(partial), timestamp=TIMESTAMP)
    partial.replace(out)

