#!/usr/bin/env python3
"""Draw rom_margin, the margin-read bias: a replica string and mux under a PMOS diode."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimstone.codefile import CELLS, CodeFileError, read_code, replica_bits  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import ACTIV, CELL_L, CELL_W, GATPOLY, METAL1, METAL2, NWELL, PSD, Drawing, write_gds  # noqa: E402
from rom_core import (  # noqa: E402
    CELL_PITCH, CONTACT_STEP, END_CAP, GATE_W, PAD, PAD_GAP, SELECT_LINE, SELECT_Y, STRIP_N1,
    STRIP_P1, TOP_RAIL, TOP_TIE_Y, VDD_Y, WORD_LINE, draw_strip, draw_string)

# replica string, drawn as a core string from the code file
SPINE_X = CELL_W / 2 + PAD_GAP + PAD / 2   # over the gate pad contacts on each side
SPINE_TOP = (CELLS - 1) * CELL_PITCH + WORD_LINE / 2

# replica mux: both transmission gates in the core's first-level strips
MUX_CONTACTS = [0.0, CONTACT_STEP, 2 * CONTACT_STEP]    # REPLICA_BL, REPLICA_M, PB
ARRAY_VIA_Y = -0.605
N1_VIA_Y, P1_VIA_Y = STRIP_N1 + GATE_W / 2, STRIP_P1 + GATE_W / 2

# PMOS row under the NWell tie, gates vertical
ROW_Y = -6.80
SOURCE_TO_GATE = 0.19     # contact half width and Cnt-to-gate space
DIFFUSION = 0.34          # Activ past the gate, as the schematic's junction areas
DIODE_L = 0.50
DIODE_W = 0.50
DIODE_SOURCE_X = (-0.40,)
RESET_DRAIN_X = 2.76      # XMREST faces the other way, so its drain meets the PB line
RESET_W = 0.30
ENABLE_SOURCE_X = 4.00
ENABLE_P_W = 0.60
ENABLE_N_W = 0.30
ENABLE_N_Y = -8.35
PB_LINE_Y = -7.30         # diode gate contacts, on the poly 0.17 below Activ
MARGIN_LINE_Y = -7.80
PAD_OFFSET = 0.20         # enable gate pad to the left, clear of the drain strap
MARGIN_N_VIA_Y = -6.45
METAL_LINE = 0.26
MARGIN_X = 3.60
PB_X = MUX_CONTACTS[2]

# outline, wells and rails
LEFT, RIGHT = -1.20, 5.60
BOTTOM = -9.50
NWELL_TOP = STRIP_N1 - 0.40
NWELL_BOTTOM = -7.45
BOTTOM_TIE_Y = -9.10
BOTTOM_RAIL = (-9.45, -8.75)
VSS_JOIN_X = RIGHT - 0.40


def metal1_strap(drawing, x, y0, y1):
    low, high = min(y0, y1), max(y0, y1)
    drawing.rect(METAL1, x - METAL_LINE / 2, low - METAL_LINE / 2, x + METAL_LINE / 2, high + METAL_LINE / 2)


def metal1_line(drawing, y, x0, x1):
    low, high = min(x0, x1), max(x0, x1)
    drawing.rect(METAL1, low - METAL_LINE / 2, y - METAL_LINE / 2, high + METAL_LINE / 2, y + METAL_LINE / 2)


def draw_device(drawing, left_x, y, width, length):
    """Activ with one contact on each side of a vertical gate; returns the gate x and the right contact x."""
    gate_x = left_x + SOURCE_TO_GATE + length / 2
    right_x = gate_x + length / 2 + SOURCE_TO_GATE
    overhang = DIFFUSION - SOURCE_TO_GATE
    drawing.rect(ACTIV, left_x - overhang, y - width / 2, right_x + overhang, y + width / 2)
    drawing.contact(left_x, y)
    drawing.contact(right_x, y)
    return gate_x, right_x


def draw_replica(drawing, bits):
    draw_string(drawing, 0, bits)

    # word lines, all at VDD through the spines over the pad contacts
    edge = SPINE_X + METAL_LINE / 2
    for cell in range(len(bits)):
        y = cell * CELL_PITCH
        drawing.rect(METAL1, -edge, y - WORD_LINE / 2, edge, y + WORD_LINE / 2)
    drawing.rect(METAL1, SPINE_X - METAL_LINE / 2, -WORD_LINE / 2, edge, SPINE_TOP)
    drawing.rect(METAL1, -edge, VDD_Y, -SPINE_X + METAL_LINE / 2, SPINE_TOP)

    # mux, the core's first-level strips with every gate on MARGIN or MARGIN_N
    draw_strip(drawing, STRIP_N1, MUX_CONTACTS, "N1")
    draw_strip(drawing, STRIP_P1, MUX_CONTACTS, "P1")
    drawing.rect(PSD, MUX_CONTACTS[0] - 0.40, STRIP_P1 - 0.30, MUX_CONTACTS[2] + 0.43, STRIP_P1 + GATE_W + 0.30)
    drawing.metal2(MUX_CONTACTS[0], ARRAY_VIA_Y, P1_VIA_Y)
    drawing.metal2(MUX_CONTACTS[1], N1_VIA_Y, P1_VIA_Y)
    drawing.metal2(PB_X, N1_VIA_Y, BOTTOM + 0.145)
    drawing.via(PB_X, PB_LINE_Y)

    first_pad = MUX_CONTACTS[0] + CONTACT_STEP / 2
    for y in SELECT_Y["N1"]:
        drawing.rect(METAL1, first_pad - 0.20, y - SELECT_LINE / 2, MARGIN_X + 0.15, y + SELECT_LINE / 2)
        drawing.via(MARGIN_X, y)
    for y in SELECT_Y["P1"]:
        drawing.rect(METAL1, first_pad - 0.20, y - SELECT_LINE / 2, ENABLE_SOURCE_X + CONTACT_STEP + 0.15,
                     y + SELECT_LINE / 2)


def draw_bias(drawing):
    # diode, one unit of the sense pull-up's size
    for source_x in DIODE_SOURCE_X:
        gate_x, drain_x = draw_device(drawing, source_x, ROW_Y, DIODE_W, DIODE_L)
        drawing.rect(GATPOLY, gate_x - DIODE_L / 2, PB_LINE_Y - 0.15, gate_x + DIODE_L / 2,
                     ROW_Y + DIODE_W / 2 + END_CAP)
        drawing.contact(gate_x, PB_LINE_Y)
        metal1_strap(drawing, source_x, ROW_Y, VDD_Y)
        metal1_strap(drawing, drain_x, ROW_Y, PB_LINE_Y)

    # reset, drain on the left
    gate_x, source_x = draw_device(drawing, RESET_DRAIN_X, ROW_Y, RESET_W, CELL_L)
    drawing.rect(GATPOLY, gate_x - CELL_L / 2, MARGIN_LINE_Y, gate_x + CELL_L / 2, ROW_Y + RESET_W / 2 + END_CAP)
    drawing.rect(GATPOLY, gate_x - PAD / 2, MARGIN_LINE_Y - PAD / 2, gate_x + PAD / 2, MARGIN_LINE_Y + PAD / 2)
    drawing.contact(gate_x, MARGIN_LINE_Y)
    metal1_strap(drawing, RESET_DRAIN_X, ROW_Y, PB_LINE_Y)
    metal1_strap(drawing, source_x, ROW_Y, VDD_Y)
    metal1_line(drawing, PB_LINE_Y, DIODE_SOURCE_X[0] + SOURCE_TO_GATE + DIODE_L / 2, RESET_DRAIN_X)
    reset_gate_x = gate_x

    # enable inverter on one vertical gate
    gate_x, drain_x = draw_device(drawing, ENABLE_SOURCE_X, ROW_Y, ENABLE_P_W, CELL_L)
    draw_device(drawing, ENABLE_SOURCE_X, ENABLE_N_Y, ENABLE_N_W, CELL_L)
    drawing.rect(GATPOLY, gate_x - CELL_L / 2, ENABLE_N_Y - ENABLE_N_W / 2 - END_CAP, gate_x + CELL_L / 2,
                 ROW_Y + ENABLE_P_W / 2 + END_CAP)
    pad_x = gate_x - PAD_OFFSET
    drawing.rect(GATPOLY, pad_x - PAD / 2, MARGIN_LINE_Y - PAD / 2, gate_x + CELL_L / 2, MARGIN_LINE_Y + PAD / 2)
    drawing.contact(pad_x, MARGIN_LINE_Y)
    metal1_strap(drawing, ENABLE_SOURCE_X, ROW_Y, VDD_Y)
    metal1_strap(drawing, ENABLE_SOURCE_X, ENABLE_N_Y, BOTTOM_RAIL[1])
    # The strap runs 0.03 past the via, so Metal1 keeps its 0.05 end enclosure there (V1.c1).
    metal1_strap(drawing, drain_x, ENABLE_N_Y, MARGIN_N_VIA_Y + 0.03)
    metal1_line(drawing, MARGIN_LINE_Y, reset_gate_x, pad_x)

    # MARGIN and MARGIN_N up to the mux gates
    drawing.via(drain_x, MARGIN_N_VIA_Y)
    drawing.metal2(drain_x, MARGIN_N_VIA_Y, SELECT_Y["P1"][0])
    for y in SELECT_Y["P1"]:
        drawing.via(drain_x, y)
    drawing.via(MARGIN_X, MARGIN_LINE_Y)
    drawing.metal2(MARGIN_X, BOTTOM + 0.145, SELECT_Y["N1"][1])

    drawing.rect(PSD, DIODE_SOURCE_X[0] - 0.40, ROW_Y - ENABLE_P_W / 2 - 0.30, drain_x + 0.40,
                 ROW_Y + ENABLE_P_W / 2 + 0.30)


def draw_margin(words, name="rom_margin"):
    drawing = Drawing(name)
    draw_replica(drawing, replica_bits(words))
    draw_bias(drawing)

    # NWell, tied along the VDD rail
    drawing.rect(NWELL, LEFT, NWELL_BOTTOM, RIGHT, NWELL_TOP)
    drawing.well_tie(LEFT, RIGHT, VDD_Y)

    # VSS: string end and top ties, bottom ties, joined at the right edge
    drawing.tie_row(LEFT, RIGHT, TOP_TIE_Y, TOP_RAIL)
    drawing.tie_row(LEFT, RIGHT, BOTTOM_TIE_Y, BOTTOM_RAIL)
    bottom_middle, top_middle = sum(BOTTOM_RAIL) / 2, sum(TOP_RAIL) / 2
    drawing.rect(METAL2, VSS_JOIN_X - 0.15, bottom_middle - 0.355, VSS_JOIN_X + 0.15, top_middle + 0.355)
    for middle in (bottom_middle, top_middle):
        for dy in (-0.21, 0.21):
            drawing.via(VSS_JOIN_X, middle + dy)

    drawing.label(METAL2, "MARGIN", MARGIN_X, BOTTOM + 0.10)
    drawing.label(METAL2, "PB", PB_X, BOTTOM + 0.10)
    drawing.label(METAL1, "VDD", LEFT + 0.20, VDD_Y)
    drawing.label(METAL1, "VSS", LEFT + 0.20, (TOP_RAIL[0] + TOP_RAIL[1]) / 2)
    return drawing.cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw rom_margin, its replica string from a code file.")
    parser.add_argument("--code", default="rom/code.hex")
    parser.add_argument("--out", default="build/gds/rom_margin.gds")
    args = parser.parse_args(argv)
    try:
        words = read_code(args.code)
    except CodeFileError as error:
        print(f"rom_margin: {error}", file=sys.stderr)
        return 1

    write_gds(draw_margin(words), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
