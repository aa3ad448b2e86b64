#!/usr/bin/env python3
"""Draw rom_addrbuf, the address buffer of A[5:4], one cell a bit to stack in a column."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import ACTIV, GATPOLY, METAL1, METAL2, NWELL, PSD, Drawing, write_gds  # noqa: E402

# Finger widths (N, P) and finger counts, L 0.13 throughout. The select devices are single fingers,
# N and P of each inverter have the same count so their gates run straight through the gap.
SIZES = {
    "test": (0.30, 0.45, 1),
    "select": (2.00, 3.00, 1),
    "input": (1.50, 2.50, 2),
    "true": (2.00, 3.00, 3),
    "middle": (1.25, 1.75, 2),
    "complement": (2.00, 3.00, 3),
}

# outline, shared with rom_addrbuf_row so the column abuts
WIDTH = 11.90
PAD_X = WIDTH - 0.50          # AT and AC pads
TEST_X = 0.40                 # TEST line, the same x in both cells

# devices
LENGTH = 0.13
COLUMN_PITCH = 0.51           # contact, Cnt.f, gate, Cnt.f, contact
SELECT_PITCH = 0.90           # room for a gate pad between two straps
ISLAND_GAP = 0.60             # last column of one stage to the first of the next
CONTACT_REGION = 0.15
CONTACT_PITCH = 0.35           # Cnt.b after snapping to the grid
GRID = 0.005
END_CAP = 0.18
PAD = 0.30                    # GatPoly around a contact
METAL_PAD = (0.32, 0.29)      # Metal1 around a contact with a via on it, M1.d
STRAP = 0.16
VIA_STRAP = 0.21
BAR = 0.16                    # Metal1 drain bar across the gap, clear of a via strap one level off
POLY_BAR = 0.14
PORT_PAD = (0.38, 0.40)       # Metal2 under a port label, M2.d

# rails and ties, VSS along the bottom edge and VDD along the top
RAIL = 0.50
TIE = 0.30
TIE_MARGIN = 0.30
TIE_PITCH = 0.80
SUBSTRATE_TIE_Y = 0.27        # 0.12 from the edge, so a mirrored neighbour's tie keeps Act.b
N_BOTTOM = 0.75               # pSD.j from the substrate tie's implant
WELL_TIE_FROM_TOP = 0.40      # NW.e from the cell edge, where the NWell stops alone
GATE_IMPLANT = 0.30           # pSD.i and pSD.j

# gap between the N and P strips: three levels of pads and bars
GAP_EDGE = 0.25               # Cnt.e from a strip to a pad contact
LEVEL_STEP = 0.42             # Gat.b between a pad and the TEST bar


def column_contacts(low, high):
    span = high - low - 2 * CONTACT_REGION
    count = math.floor(span / CONTACT_PITCH + 1e-6) + 1
    if count == 1:
        return [(low + high) / 2]
    step = span / (count - 1)
    return [round((low + CONTACT_REGION + step * i) / GRID) * GRID for i in range(count)]


class Layout:
    """Heights of one cell, from its size table."""

    def __init__(self, sizes):
        self.sizes = sizes
        self.n_region = max(size[0] for size in sizes.values())
        self.p_region = max(size[1] for size in sizes.values())
        self.n_top = N_BOTTOM + self.n_region
        self.low = self.n_top + GAP_EDGE
        self.middle = self.low + LEVEL_STEP
        self.high = self.middle + LEVEL_STEP
        self.p_bottom = self.high + GAP_EDGE
        self.p_top = self.p_bottom + self.p_region
        self.well_tie_y = self.p_top + GATE_IMPLANT + 0.05 + TIE / 2
        self.height = self.well_tie_y + WELL_TIE_FROM_TOP
        self.address_y = N_BOTTOM + 0.50
        self.ba_y = self.p_bottom + 0.30

    def n_band(self, width):
        return N_BOTTOM, N_BOTTOM + width

    def p_band(self, width):
        return self.p_top - width, self.p_top


def strap(drawing, x, y0, y1, width=STRAP):
    """Vertical Metal1 over a contact column, 0.05 past the end contacts."""
    low, high = min(y0, y1), max(y0, y1)
    drawing.rect(METAL1, x - width / 2, low - 0.13, x + width / 2, high + 0.13)


def via_on_strap(drawing, x, y):
    drawing.rect(METAL1, x - VIA_STRAP / 2, y - 0.145, x + VIA_STRAP / 2, y + 0.145)
    drawing.via(x, y)


def port_pad(drawing, x, y):
    drawing.rect(METAL2, x - PORT_PAD[0] / 2, y - PORT_PAD[1] / 2, x + PORT_PAD[0] / 2, y + PORT_PAD[1] / 2)


def metal2_line(drawing, y, x0, x1):
    """Horizontal Metal2 between two vias, 0.05 past both."""
    low, high = min(x0, x1), max(x0, x1)
    drawing.rect(METAL2, low - 0.145, y - 0.10, high + 0.145, y + 0.10)


def poly_contact(drawing, x, y, via=False):
    drawing.rect(GATPOLY, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    drawing.contact(x, y)
    drawing.rect(METAL1, x - METAL_PAD[0] / 2, y - METAL_PAD[1] / 2, x + METAL_PAD[0] / 2, y + METAL_PAD[1] / 2)
    if via:
        drawing.via(x, y)


def draw_band(drawing, xs, low, high):
    """One Activ band with a contact column at every x; returns the contact ys."""
    drawing.rect(ACTIV, xs[0] - CONTACT_REGION, low, xs[-1] + CONTACT_REGION, high)
    ys = column_contacts(low, high)
    for x in xs:
        for y in ys:
            drawing.contact(x, y)
    return ys


def draw_inverter(drawing, layout, x0, stage, drain_first=False):
    """An inverter of equal N and P finger counts, each gate straight through the gap.

    Returns the columns as (x, is_drain) and the gate xs; the caller joins the gates. Sources
    strap out to their rails and drains straight through the gap.
    """
    n_width, p_width, fingers = layout.sizes[stage]
    xs = [x0 + COLUMN_PITCH * i for i in range(fingers + 1)]
    gates = [x + COLUMN_PITCH / 2 for x in xs[:-1]]
    n_low, n_high = layout.n_band(n_width)
    p_low, p_high = layout.p_band(p_width)
    n_ys = draw_band(drawing, xs, n_low, n_high)
    p_ys = draw_band(drawing, xs, p_low, p_high)

    columns = []
    for index, x in enumerate(xs):
        is_drain = (index % 2 == 0) == drain_first
        if is_drain:
            strap(drawing, x, n_ys[0], p_ys[-1])
        else:
            strap(drawing, x, RAIL, n_ys[-1])
            strap(drawing, x, p_ys[0], layout.height - RAIL)
        columns.append((x, is_drain))

    for x in gates:
        drawing.rect(GATPOLY, x - LENGTH / 2, n_low - END_CAP, x + LENGTH / 2, p_high + END_CAP)

    drains = [x for x, is_drain in columns if is_drain]
    if len(drains) > 1:
        drawing.rect(METAL1, drains[0] - STRAP / 2, layout.middle - BAR / 2,
                     drains[-1] + STRAP / 2, layout.middle + BAR / 2)
    return columns, gates


def gate_pad(drawing, layout, x, gates):
    """Contacted poly pad over the first source column, joined to the first gate and on along the bar."""
    y = layout.middle
    drawing.rect(GATPOLY, x - PAD / 2, y - PAD / 2, gates[0] - LENGTH / 2, y + PAD / 2)
    drawing.rect(GATPOLY, x, y - POLY_BAR / 2, gates[-1] + LENGTH / 2, y + POLY_BAR / 2)
    drawing.contact(x, y)
    drawing.rect(METAL1, x - METAL_PAD[0] / 2, y - METAL_PAD[1] / 2, x + METAL_PAD[0] / 2, y + METAL_PAD[1] / 2)


def drain_bar(drawing, layout, x0, x1):
    drawing.rect(METAL1, x0 - STRAP / 2, layout.middle - BAR / 2, x1, layout.middle + BAR / 2)


def draw_select(drawing, layout):
    """A, address and BA columns on both strips, each strapped through the gap.

    The N gates are test_n then TEST and the P gates TEST then test_n, so the two nets cross. TEST
    takes the middle level on poly, from its pad on the TEST line to the TEST inverter; test_n
    takes a pad at the low level (N) and one at the high level (P), joined on Metal2.
    """
    n_width, p_width, _ = layout.sizes["select"]
    a_x = TEST_X + 0.55
    xs = [a_x, a_x + SELECT_PITCH, a_x + 2 * SELECT_PITCH]
    function_gate, selftest_gate = (x + SELECT_PITCH / 2 for x in xs[:2])
    n_low, n_high = layout.n_band(n_width)
    p_low, p_high = layout.p_band(p_width)
    n_ys = draw_band(drawing, xs, n_low, n_high)
    p_ys = draw_band(drawing, xs, p_low, p_high)
    for x in xs:
        strap(drawing, x, n_ys[0], p_ys[-1])

    # gate lines, split at the gap
    half = LENGTH / 2
    drawing.rect(GATPOLY, function_gate - half, n_low - END_CAP, function_gate + half, layout.low)
    drawing.rect(GATPOLY, function_gate - half, layout.middle, function_gate + half, p_high + END_CAP)
    drawing.rect(GATPOLY, selftest_gate - half, n_low - END_CAP, selftest_gate + half, layout.middle)
    drawing.rect(GATPOLY, selftest_gate - half, layout.high, selftest_gate + half, p_high + END_CAP)

    # test_n pads, joined on Metal2
    poly_contact(drawing, function_gate, layout.low, via=True)
    poly_contact(drawing, selftest_gate, layout.high, via=True)
    drawing.metal2(function_gate, layout.low, layout.high)

    # TEST pad on the TEST line
    poly_contact(drawing, TEST_X, layout.middle, via=True)

    # A and BA pads, address down to the N strip for its Metal2 run
    via_on_strap(drawing, xs[0], layout.address_y)
    port_pad(drawing, xs[0], layout.address_y)
    via_on_strap(drawing, xs[2], layout.ba_y)
    port_pad(drawing, xs[2], layout.ba_y)
    via_on_strap(drawing, xs[1], layout.address_y)
    return xs, function_gate


def draw_addrbuf(name="rom_addrbuf", sizes=SIZES):
    layout = Layout(sizes)
    drawing = Drawing(name)
    half = LENGTH / 2

    # select and TEST inverter
    select_xs, function_gate = draw_select(drawing, layout)
    test_x = select_xs[-1] + ISLAND_GAP
    test_columns, test_gates = draw_inverter(drawing, layout, test_x, "test", drain_first=True)
    test_n_x = test_columns[0][0]
    drawing.rect(GATPOLY, TEST_X, layout.middle - POLY_BAR / 2, test_gates[-1] + half, layout.middle + POLY_BAR / 2)
    via_on_strap(drawing, test_n_x, layout.high)
    metal2_line(drawing, layout.high, function_gate, test_n_x)

    # input inverter, address in on Metal2
    input_x = test_columns[-1][0] + ISLAND_GAP
    input_columns, input_gates = draw_inverter(drawing, layout, input_x, "input")
    gate_pad(drawing, layout, input_x, input_gates)
    drawing.via(input_x, layout.middle)
    metal2_line(drawing, layout.address_y, select_xs[1], input_x)
    drawing.metal2(input_x, layout.address_y, layout.middle)

    # true output; its gate bar runs on into the middle inverter
    true_x = input_columns[-1][0] + ISLAND_GAP
    true_columns, true_gates = draw_inverter(drawing, layout, true_x, "true")
    drain_bar(drawing, layout, [x for x, is_drain in input_columns if is_drain][0], true_x)
    middle_x = true_columns[-1][0] + ISLAND_GAP
    middle_columns, middle_gates = draw_inverter(drawing, layout, middle_x, "middle")
    gate_pad(drawing, layout, true_x, true_gates + middle_gates)

    # complement output
    complement_x = middle_columns[-1][0] + ISLAND_GAP
    complement_columns, complement_gates = draw_inverter(drawing, layout, complement_x, "complement")
    drain_bar(drawing, layout, [x for x, is_drain in middle_columns if is_drain][0], complement_x)
    gate_pad(drawing, layout, complement_x, complement_gates)
    if complement_columns[-1][0] + CONTACT_REGION > PAD_X + 0.30:
        raise ValueError(f"{name}: the complement output runs past the AT and AC pads")

    # AT and AC out to their pads on Metal2
    at_x = [x for x, is_drain in true_columns if is_drain][-1]
    ac_x = [x for x, is_drain in complement_columns if is_drain][-1]
    via_on_strap(drawing, at_x, layout.high)
    metal2_line(drawing, layout.high, at_x, PAD_X)
    port_pad(drawing, PAD_X, layout.high)
    via_on_strap(drawing, ac_x, layout.low)
    metal2_line(drawing, layout.low, ac_x, PAD_X)
    port_pad(drawing, PAD_X, layout.low)

    # TEST line over the full height, joined by abutment in the column
    drawing.rect(METAL2, TEST_X - 0.10, 0, TEST_X + 0.10, layout.height)
    port_pad(drawing, TEST_X, layout.middle)

    # rails and ties
    height = layout.height
    drawing.rect(METAL1, 0, 0, WIDTH, RAIL)
    drawing.rect(METAL1, 0, height - RAIL, WIDTH, height)
    for y in (SUBSTRATE_TIE_Y, layout.well_tie_y):
        drawing.rect(ACTIV, TIE_MARGIN, y - TIE / 2, WIDTH - TIE_MARGIN, y + TIE / 2)
        x = TIE_MARGIN + 0.20
        while x < WIDTH - TIE_MARGIN - 0.15:
            drawing.contact(x, y)
            x += TIE_PITCH

    # wells and implants, to the edges so mirrored neighbours merge
    drawing.rect(NWELL, 0, layout.p_bottom - 0.31, WIDTH, height)
    drawing.rect(PSD, 0, layout.p_bottom - GATE_IMPLANT, WIDTH, layout.p_top + GATE_IMPLANT)
    drawing.rect(PSD, 0, 0, WIDTH, SUBSTRATE_TIE_Y + TIE / 2 + 0.03)

    # ports
    drawing.label(METAL2, "A", select_xs[0], layout.address_y)
    drawing.label(METAL2, "BA", select_xs[2], layout.ba_y)
    drawing.label(METAL2, "TEST", TEST_X, layout.middle)
    drawing.label(METAL2, "AT", PAD_X, layout.high)
    drawing.label(METAL2, "AC", PAD_X, layout.low)
    drawing.label(METAL1, "VDD", 0.30, height - RAIL / 2)
    drawing.label(METAL1, "VSS", 0.30, RAIL / 2)
    return drawing.cell


def main(argv=None, name="rom_addrbuf", sizes=SIZES):
    parser = argparse.ArgumentParser(description=f"Draw {name}, the address buffer of one bit.")
    parser.add_argument("--out", default=f"build/gds/{name}.gds")
    args = parser.parse_args(argv)
    write_gds(draw_addrbuf(name, sizes), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
