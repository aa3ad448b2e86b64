#!/usr/bin/env python3
"""Draw rom_core, the NAND cell array with its four tree muxes, from a code file."""

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimstone.codefile import BITS, CELLS, STRINGS, CodeFileError, read_code, string_contents, words_for  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import ACTIV, CELL_L, CELL_W, GATPOLY, METAL1, METAL2, NWELL, PSD, Drawing, write_gds  # noqa: E402

# array
CELL_PITCH = 0.50     # word line pitch, so gate pads of neighbouring rows keep Gat.b
STRING_PITCH = 1.60   # a gate pad and the next string's end cap fit between two strings
END_CAP = 0.18
PAD = 0.30            # GatPoly around a 0.16 contact
PAD_GAP = 0.10        # Activ edge to gate pad, keeps the contact 0.17 from Activ (Cnt.e)
WORD_LINE = 0.20
BL_CONTACT_Y = -0.38

# mux
GATE_W = 1.00         # both devices of a transmission gate, as the schematic
CONTACT_STEP = 0.51   # contact, 0.11, gate, 0.11, contact
SELECT_LINE = 0.22    # room for a Via1 where the two copies of a select net are joined
# An NMOS and a PMOS strip sit 0.80 apart, so the NWell edge keeps 0.40 from both (NW.c, NW.d)
# and pSD keeps 0.50 from the NMOS gates (pSD.j).
STRIP_N1, STRIP_P1, STRIP_P2, STRIP_N2 = -2.85, -4.65, -8.15, -9.95
SELECT_Y = {"N1": (-1.60, -1.10), "P1": (-4.90, -5.40), "P2": (-6.90, -6.40), "N2": (-10.20, -10.70)}
SELECT_NET = {"N1": ("A4C", "A4T"), "P1": ("A4T", "A4C"), "P2": ("A5T", "A5C"), "N2": ("A5C", "A5T")}
VDD_Y = -5.90
NODE_JOG_Y = -6.00
BL_JOG_Y = -1.35

# outline and rails
LEFT, RIGHT = -2.60, (STRINGS - 1) * STRING_PITCH + 1.60
TOP_TIE_Y, BOTTOM_TIE_Y = 8.57, -11.47
TOP_RAIL = (7.83, 8.72)        # 0.9 um wide, so 0.23 from WL15 (M1.e)
BOTTOM_RAIL = (-11.95, -11.04)
BOTTOM = -12.00
JOIN_X = {"A4T": -1.30, "A5T": -1.30, "A4C": -1.80, "A5C": -1.80}


def vss_contact_y(cells):
    return (cells - 1) * CELL_PITCH + 0.42


def top_shift(cells):
    """How far the string ends, the top ties and the top rail move up for a longer string."""
    return (cells - CELLS) * CELL_PITCH


def string_x(index):
    return index * STRING_PITCH


def word_line_y(cell):
    return cell * CELL_PITCH


def draw_cell_gate(drawing, x, y, side):
    """One stored 0: a gate across the string, its pad on the given side (+1 right, -1 left)."""
    half = CELL_W / 2
    near, far = x + side * (half + PAD_GAP), x + side * (half + PAD_GAP + PAD)
    line = gdstk.rectangle((x - side * (half + END_CAP), y - CELL_L / 2), (near, y + CELL_L / 2))
    pad = gdstk.rectangle((near, y - PAD / 2), (far, y + PAD / 2))
    drawing.polygon(GATPOLY, [line, pad])
    drawing.contact((near + far) / 2, y)


def draw_string(drawing, index, bits):
    x = string_x(index)
    half = CELL_W / 2
    vss_y = vss_contact_y(len(bits))
    drawing.rect(ACTIV, x - half, BL_CONTACT_Y - 0.15, x + half, vss_y + 0.15)

    # bitline contact, then up to the mux in Metal2
    for dx in (-0.2, 0.2):
        drawing.contact(x + dx, BL_CONTACT_Y)
        drawing.contact(x + dx, vss_y)
    drawing.rect(METAL1, x - 0.33, -0.76, x + 0.33, BL_CONTACT_Y + 0.08)
    drawing.via(x, -0.605)

    # pads alternate sides, so rows can sit at the word line pitch
    for cell, bit in enumerate(bits):
        if not bit:
            draw_cell_gate(drawing, x, word_line_y(cell), 1 if cell % 2 == 0 else -1)


def draw_strip(drawing, bottom, contacts, stage):
    """Three contacts and two gates across a W = 1 um strip; the gates run to their select lines."""
    drawing.rect(ACTIV, contacts[0] - 0.15, bottom, contacts[-1] + 0.15, bottom + GATE_W)
    for x in contacts:
        drawing.contact(x, bottom + 0.23)
        drawing.contact(x, bottom + 0.77)
        drawing.rect(METAL1, x - 0.11, bottom + 0.10, x + 0.11, bottom + 0.90)
        drawing.via(x, bottom + 0.50)

    for gate, pad_y in enumerate(SELECT_Y[stage]):
        x = contacts[0] + 0.255 + gate * CONTACT_STEP
        if pad_y > bottom:
            drawing.rect(GATPOLY, x - CELL_L / 2, bottom - END_CAP, x + CELL_L / 2, pad_y)
        else:
            drawing.rect(GATPOLY, x - CELL_L / 2, pad_y, x + CELL_L / 2, bottom + GATE_W + END_CAP)
        drawing.rect(GATPOLY, x - PAD / 2, pad_y - PAD / 2, x + PAD / 2, pad_y + PAD / 2)
        drawing.contact(x, pad_y)


def draw_mux(drawing, bit):
    """Tree mux of one data bit under its four strings (4b .. 4b + 3)."""
    c = [string_x(4 * bit + position) for position in range(4)]
    centre = (c[1] + c[2]) / 2
    near = [c[0], c[0] + CONTACT_STEP, c[0] + 2 * CONTACT_STEP]        # BL0, M0, BL1
    far = [c[3] - 2 * CONTACT_STEP, c[3] - CONTACT_STEP, c[3]]         # BL2, M1, BL3
    second = [centre - CONTACT_STEP, centre, centre + CONTACT_STEP]    # M0, SN, M1
    for strips, bottom, stage in ((
            (near, far), STRIP_N1, "N1"), ((near, far), STRIP_P1, "P1"),
            ((second,), STRIP_P2, "P2"), ((second,), STRIP_N2, "N2")):
        for contacts in strips:
            draw_strip(drawing, bottom, contacts, stage)

    first_via, second_via = STRIP_P1 + 0.5, STRIP_N2 + 0.5
    array_via = -0.605

    # bitlines: the outer two straight down, the inner two jog onto their strip ends
    drawing.metal2(c[0], array_via, first_via)
    drawing.metal2(c[3], array_via, first_via)
    for string, contact in ((c[1], near[2]), (c[2], far[0])):
        drawing.metal2(string, array_via, BL_JOG_Y)
        drawing.jog(BL_JOG_Y, string, contact)
        drawing.metal2(contact, BL_JOG_Y, first_via)

    # first-level outputs down to the second level
    for top, bottom in ((near[1], second[0]), (far[1], second[2])):
        drawing.metal2(top, STRIP_N1 + 0.5, NODE_JOG_Y)
        drawing.jog(NODE_JOG_Y, top, bottom)
        drawing.metal2(bottom, NODE_JOG_Y, second_via)

    drawing.metal2(centre, STRIP_P2 + 0.5, BOTTOM + 0.145)
    drawing.label(METAL2, f"SN{bit}", centre, BOTTOM + 0.10)


def draw_core(words, name="rom_core", cells=CELLS):
    drawing = Drawing(name)
    for index, bits in enumerate(string_contents(words, cells)):
        draw_string(drawing, index, bits)
    for cell in range(cells):
        y = word_line_y(cell)
        drawing.rect(METAL1, LEFT, y - WORD_LINE / 2, RIGHT, y + WORD_LINE / 2)
        drawing.label(METAL1, f"WL{cell}", LEFT + 0.20, y)

    for bit in range(BITS):
        draw_mux(drawing, bit)

    # select lines, each net drawn twice and joined by Metal2 at the left edge
    lines = {}
    for stage, ys in SELECT_Y.items():
        for net, y in zip(SELECT_NET[stage], ys):
            drawing.rect(METAL1, LEFT, y - SELECT_LINE / 2, RIGHT, y + SELECT_LINE / 2)
            lines.setdefault(net, []).append(y)
    for net, ys in lines.items():
        drawing.metal2(JOIN_X[net], ys[0], ys[1])
        for y in ys:
            drawing.via(JOIN_X[net], y)
        drawing.label(METAL1, net, LEFT + 0.20, ys[0])

    # wells: one NWell over both PMOS rows, tied along the VDD line between them
    drawing.rect(NWELL, LEFT, STRIP_N2 + GATE_W + 0.40, RIGHT, STRIP_N1 - 0.40)
    for bottom in (STRIP_P1, STRIP_P2):
        drawing.rect(PSD, -0.40, bottom - 0.30, RIGHT - 1.20, bottom + GATE_W + 0.30)
    drawing.well_tie(LEFT, RIGHT, VDD_Y)
    drawing.label(METAL1, "VDD", LEFT + 0.20, VDD_Y)

    # VSS: string ends and top ties, bottom ties, joined at the right edge
    shift = top_shift(cells)
    top_rail = (TOP_RAIL[0] + shift, TOP_RAIL[1] + shift)
    drawing.tie_row(LEFT, RIGHT, TOP_TIE_Y + shift, top_rail)
    drawing.tie_row(LEFT, RIGHT, BOTTOM_TIE_Y, BOTTOM_RAIL)
    join = RIGHT - 0.40
    drawing.rect(METAL2, join - 0.15, BOTTOM_RAIL[0] + 0.105, join + 0.15, top_rail[0] + 0.845)
    for rail in (top_rail, BOTTOM_RAIL):
        for dy in (0.25, 0.70):
            drawing.via(join, rail[0] + dy)
    drawing.label(METAL1, "VSS", LEFT + 0.20, (top_rail[0] + top_rail[1]) / 2)
    return drawing.cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw rom_core from a code file.")
    parser.add_argument("--code", default="rom/code.hex")
    parser.add_argument("--out", default="build/gds/rom_core.gds")
    parser.add_argument("--cells", type=int, default=CELLS,
                        help="cells in each string; other lengths name the cell rom_coreN, as the netlist writer does")
    args = parser.parse_args(argv)
    if args.cells < 2:
        parser.error("--cells must be at least 2")
    try:
        words = read_code(args.code, words_for(args.cells))
    except CodeFileError as error:
        print(f"rom_core: {error}", file=sys.stderr)
        return 1

    name = "rom_core" if args.cells == CELLS else f"rom_core{args.cells}"
    write_gds(draw_core(words, name, args.cells), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
