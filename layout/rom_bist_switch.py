#!/usr/bin/env python3
"""Draw rom_bist_switch, the self-test's supply header with its gate decap."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import ACTIV, GATPOLY, METAL1, METAL2, NWELL, PSD, Drawing, write_gds  # noqa: E402

# contacts and gates
CONTACT_TO_GATE = 0.19        # contact half width and Cnt.f
CONTACT_REGION = 0.15         # Activ around a contact column
CONTACT_STEP = 0.36           # along a column, 0.20 between contacts
STRAP = 0.26                  # 0.05 past a contact, 0.035 past a via
PAD_CLEARANCE = 0.30          # Activ edge to the gate contacts' centre beyond it
END_CAP = 0.18

# decap, W/L 5/5 as the schematic, in strips of gates on shared VSS columns
DECAP_W = 5.0
DECAP_L = 5.0
DECAP_GATES = 60
DECAP_PER_STRIP = 10
DECAP_PITCH = DECAP_L + 2 * CONTACT_TO_GATE

# header, twelve 5 um fingers
HEADER_W = 5.0
HEADER_L = 0.13
HEADER_FINGERS = 12
HEADER_PITCH = HEADER_L + 2 * CONTACT_TO_GATE

# gate driver
DRIVE_W = 0.5
DRIVE_L = 0.13

# rails and rows
RAIL = 0.60
TIE_TO_DEVICE = 0.60          # VSS rail edge to the NMOS Activ, clear of the tie's pSD
STRIP_TO_RAIL = 0.45          # decap gate bar to the next strip's VSS rail
WELL_ENCLOSURE = 0.40
LEFT = 0.0
DECAP_X = 1.20                # left of the decap strips, room for the VDD_BIST spine


def contact_column(drawing, x, bottom, top):
    """Contacts up a column of a strip from bottom to top Activ edges; returns the contact ys."""
    ys = []
    y = bottom + CONTACT_REGION
    while y <= top - CONTACT_REGION + 1e-9:
        drawing.contact(x, y)
        ys.append(y)
        y += CONTACT_STEP
    return ys


def strip(drawing, left, bottom, width, length, gates):
    """Horizontal Activ with vertical gates; returns the contact column xs and gate (left, right) pairs."""
    columns = [left + CONTACT_REGION + index * (length + 2 * CONTACT_TO_GATE) for index in range(gates + 1)]
    drawing.rect(ACTIV, left, bottom, columns[-1] + CONTACT_REGION, bottom + width)
    gate_edges = []
    for x in columns:
        contact_column(drawing, x, bottom, bottom + width)
    for x in columns[:-1]:
        gate_edges.append((x + CONTACT_TO_GATE, x + CONTACT_TO_GATE + length))
    return columns, gate_edges


def vertical_strap(drawing, layer, x, y0, y1, width=STRAP):
    low, high = min(y0, y1), max(y0, y1)
    drawing.rect(layer, x - width / 2, low, x + width / 2, high)


def draw_decap(drawing, bottom):
    """Decap strips from bottom up, each on its own tied VSS rail; returns the top, the VDD_BIST bar
    ys and the rail bottoms."""
    bars, rails = [], []
    strips = -(-DECAP_GATES // DECAP_PER_STRIP)
    right = DECAP_X + 2 * CONTACT_REGION + DECAP_PER_STRIP * DECAP_PITCH
    y = bottom
    for index in range(strips):
        gates = min(DECAP_PER_STRIP, DECAP_GATES - index * DECAP_PER_STRIP)
        drawing.tie_row(LEFT, block_width(), y + RAIL / 2, (y, y + RAIL))
        rails.append(y)
        active_bottom = y + RAIL + TIE_TO_DEVICE
        columns, gate_edges = strip(drawing, DECAP_X, active_bottom, DECAP_W, DECAP_L, gates)
        active_top = active_bottom + DECAP_W

        # source and drain columns down to the rail
        for x in columns:
            vertical_strap(drawing, METAL1, x, y + RAIL / 2, active_top - CONTACT_REGION + 0.13)

        # gates run past the Activ's top onto a contacted bar of VDD_BIST
        bar_y = active_top + PAD_CLEARANCE
        for left, right_edge in gate_edges:
            drawing.rect(GATPOLY, left, active_bottom - END_CAP, right_edge, bar_y + 0.15)
            x = left + CONTACT_REGION
            while x <= right_edge - CONTACT_REGION + 1e-9:
                drawing.contact(x, bar_y)
                x += CONTACT_STEP
        drawing.rect(METAL1, LEFT + 0.40, bar_y - 0.13, right - CONTACT_REGION, bar_y + 0.13)
        bars.append(bar_y)
        y = bar_y + 0.13 + STRIP_TO_RAIL
    return y, bars, rails


def block_width():
    return DECAP_X + 2 * CONTACT_REGION + DECAP_PER_STRIP * DECAP_PITCH + 0.40


def draw_switch(name="rom_bist_switch"):
    drawing = Drawing(name)
    width = block_width()
    top_of_decap, bars, rail_ys = draw_decap(drawing, 0.0)

    # VSS rail under the driver and the header
    rail_bottom = top_of_decap
    drawing.tie_row(LEFT, width, rail_bottom + RAIL / 2, (rail_bottom, rail_bottom + RAIL))

    # driver NMOS over the rail, then the NWell with the driver PMOS and the header
    n_bottom = rail_bottom + RAIL + TIE_TO_DEVICE
    n_columns, n_gates = strip(drawing, DECAP_X, n_bottom, DRIVE_W, DRIVE_L, 1)
    well_bottom = n_bottom + DRIVE_W + WELL_ENCLOSURE
    p_bottom = well_bottom + WELL_ENCLOSURE
    p_columns, p_gates = strip(drawing, DECAP_X, p_bottom + HEADER_W - DRIVE_W, DRIVE_W, DRIVE_L, 1)
    header_left = p_columns[-1] + CONTACT_REGION + 0.60
    h_columns, h_gates = strip(drawing, header_left, p_bottom, HEADER_W, HEADER_L, HEADER_FINGERS)
    p_top = p_bottom + HEADER_W

    # VDD rail with its well tie
    vdd_y = p_top + WELL_ENCLOSURE + RAIL / 2
    well_top = vdd_y + RAIL / 2 + WELL_ENCLOSURE
    drawing.rect(NWELL, LEFT, well_bottom, width, well_top)
    drawing.well_tie(LEFT, width, vdd_y)
    drawing.rect(METAL1, LEFT, vdd_y - RAIL / 2, width, vdd_y + RAIL / 2)
    drawing.rect(PSD, DECAP_X - 0.30, p_bottom - 0.30, h_columns[-1] + CONTACT_REGION + 0.30, p_top + 0.30)

    # driver: one poly line through both devices, TEST on its pad to the left
    (gate_left, gate_right), = n_gates
    gate_x = (gate_left + gate_right) / 2
    drawing.rect(GATPOLY, gate_left, n_bottom - END_CAP, gate_right, p_top + END_CAP)
    pad_y = (n_bottom + DRIVE_W + p_bottom + HEADER_W - DRIVE_W) / 2
    test_x = DECAP_X - 0.55
    drawing.rect(GATPOLY, test_x - 0.15, pad_y - 0.15, gate_right, pad_y + 0.15)
    drawing.contact(test_x, pad_y)
    drawing.rect(METAL1, test_x - 0.15, pad_y - 0.15, test_x + 0.15, pad_y + 0.15)
    drawing.via(test_x, pad_y)
    drawing.rect(METAL2, test_x - 0.20, pad_y - 0.20, test_x + 0.20, pad_y + 0.20)
    drawing.label(METAL2, "TEST", test_x, pad_y)

    vertical_strap(drawing, METAL1, n_columns[0], rail_bottom + RAIL / 2, n_bottom + DRIVE_W)
    vertical_strap(drawing, METAL1, p_columns[0], p_bottom + HEADER_W - DRIVE_W, vdd_y)

    # header_gate from the driver's drains to the header's gate bar under its strip
    drive_x = n_columns[1]
    vertical_strap(drawing, METAL1, drive_x, n_bottom, p_top - 0.02)
    bar_y = p_bottom - PAD_CLEARANCE
    first, last = h_gates[0][0], h_gates[-1][1]
    drawing.rect(GATPOLY, first - 0.10, bar_y - 0.15, last + 0.10, bar_y + 0.15)
    for left, right in h_gates:
        drawing.rect(GATPOLY, left, bar_y, right, p_top + END_CAP)
        drawing.contact((left + right) / 2, bar_y)
    drawing.rect(METAL1, drive_x - STRAP / 2, bar_y - 0.13, last + 0.10, bar_y + 0.13)

    # sources up to VDD, drains down to the decap bars on Metal2
    for index, x in enumerate(h_columns):
        if index % 2 == 0:
            vertical_strap(drawing, METAL1, x, p_bottom + 0.02, vdd_y)
        else:
            vertical_strap(drawing, METAL1, x, p_bottom + 0.02, p_top - 0.02)
            vertical_strap(drawing, METAL2, x, bars[0] - 0.145, p_top - 0.25)
            drawing.via(x, p_top - 0.40)
            for y in bars:
                drawing.via(x, y)
    drawing.label(METAL2, "VDD_BIST", h_columns[1], bars[-1])

    # every VSS rail joined at the right edge
    spine_x = width - 0.30
    rails = [strip_rail + RAIL / 2 for strip_rail in rail_ys] + [rail_bottom + RAIL / 2]
    vertical_strap(drawing, METAL2, spine_x, rails[0] - 0.145, rails[-1] + 0.145, 0.30)
    for y in rails:
        drawing.via(spine_x, y)

    drawing.label(METAL1, "VDD", LEFT + 0.30, vdd_y)
    drawing.label(METAL1, "VSS", LEFT + 0.30, RAIL / 2)
    return drawing.cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw rom_bist_switch, the self-test's supply header.")
    parser.add_argument("--out", default="build/gds/rom_bist_switch.gds")
    args = parser.parse_args(argv)
    write_gds(draw_switch(), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
