#!/usr/bin/env python3
"""Draw rom_sense, one sense amplifier, to abut at the 6.4 um pitch of the core's mux groups."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import ACTIV, GATPOLY, METAL1, METAL2, NWELL, PSD, Drawing, write_gds  # noqa: E402

# outline
WIDTH = 6.40          # the core's mux group pitch
HEIGHT = 6.70

# devices
CONTACT_TO_GATE = 0.19        # contact half width and Cnt.f
NARROW_CONTACT_TO_GATE = 0.25  # a 0.30 contact region beside a narrower band keeps Gat.d from its end caps
GATE_TO_GATE = 0.20           # the keeper pair's shared node, as the schematic's junction
CONTACT_REGION = 0.15         # Activ around a contact (Cnt.c)
SOURCE_EXTENSION = 0.23       # Act.c, where a wider band faces a narrower one across a contact
END_CAP = 0.18
PAD = 0.30                    # GatPoly around a 0.16 contact
TWO_CONTACTS = 0.80           # bands at least this wide get a second contact
STRAP = 0.16
VIA_STRAP = 0.21
PAD_METAL = 0.26              # Metal1 over a gate contact, endcaps along y

# Strips as (L, W) gates between contacts, sizes as the schematic. XMP3 and XMN3 are drawn as two
# fingers on either side of D, which LVS merges.
SENSE_ROW = ["contact", (0.50, 0.50), "contact", (0.13, 1.00), "contact",
             (2.00, 0.15), (0.13, 0.15), "contact"]
STAGE_P = ["contact", (0.13, 1.00), "contact", (0.13, 1.00), "contact"]
STAGE_N = ["contact", (0.13, 0.30), "contact", (0.13, 0.50), "contact"]
OUTPUT_P = ["contact", (0.13, 1.00), "contact", (0.13, 1.00), "contact"]
OUTPUT_N = ["contact", (0.13, 0.50), "contact", (0.13, 0.50), "contact"]

# sense node row, every gate vertical, its sources down to the VDD rail
SENSE_START = 0.86
SENSE_Y = 4.90
KEEP_PAD_Y = 4.50
SENSE_VIA_Y = 5.20

# buses, Metal1 across the cell
BUS = 0.20
BUS_Y = {"PB": 5.65, "MARGIN": 6.07, "PRE_N": 6.49}

# rails
RAIL = 0.40
VDD_Y = 3.90
VSS_Y = 0.34

# inverter chain, PMOS over NMOS on shared gate lines
INVERTER_START = 3.00
OUTPUT_START = INVERTER_START + 1.53
P_BOTTOM, P_TOP = 2.40, 3.40
N_TOP = 1.35
UPPER_PAD_Y = 2.15            # SN into the first inverter, STAGE2 into the output inverter
LOWER_PAD_Y = 1.65            # STAGE1 into the second inverter
GATE_LINE_BOTTOM = 0.67
GATE_LINE_TOP = P_TOP + END_CAP

# wells and implants
NWELL_BOTTOM = P_BOTTOM - 0.31
NWELL_TOP = 5.75
TIE = 0.30
TIE_MARGIN = 0.30             # tie Activ from the cell edges, for NW.e and a neighbour copy
TIE_PITCH = 0.80


def centred(y):
    return lambda width: (y - width / 2, y + width / 2)


def top_aligned(y):
    return lambda width: (y - width, y)


def contact_gap(width):
    return CONTACT_TO_GATE if width >= 2 * CONTACT_REGION else NARROW_CONTACT_TO_GATE


def is_gate(elements, index):
    return 0 <= index < len(elements) and elements[index] != "contact"


def draw_strip(drawing, start_x, band, elements):
    """One Activ strip of "contact" and (length, width) gate elements, left to right.

    Returns (x, contact ys) of every contact and (left, right) of every gate. Each gate's poly
    covers its band and end caps only; the caller runs it on to a pad.
    """
    positions = [start_x]
    for previous, element in zip(elements, elements[1:]):
        if element == "contact":
            step = previous[0] + contact_gap(previous[1])
        elif previous == "contact":
            step = contact_gap(element[1])
        else:
            step = previous[0] + GATE_TO_GATE
        positions.append(positions[-1] + step)

    contacts, gates = [], []
    for index, (x, element) in enumerate(zip(positions, elements)):
        if element == "contact":
            width = min(elements[i][1] for i in (index - 1, index + 1) if is_gate(elements, i))
            low, high = band(width)
            if width >= TWO_CONTACTS:
                ys = [low + CONTACT_REGION + 0.08, high - CONTACT_REGION - 0.08]
            else:
                ys = [(low + high) / 2]
            for y in ys:
                drawing.rect(ACTIV, x - CONTACT_REGION, y - CONTACT_REGION,
                             x + CONTACT_REGION, y + CONTACT_REGION)
                drawing.contact(x, y)
            contacts.append((x, ys))
            continue

        # A band stops short of a shared contact where the next band is narrower, to clear its end caps.
        length, width = element
        left, right = x, x + length
        reach = []
        for side, edge in ((-1, left), (1, right)):
            neighbour, beyond = index + side, index + 2 * side
            if not 0 <= neighbour < len(elements):
                reach.append(edge + side * SOURCE_EXTENSION)
            elif is_gate(elements, neighbour):
                reach.append(positions[neighbour] + (0 if side > 0 else elements[neighbour][0]))
            elif is_gate(elements, beyond) and elements[beyond][1] < width:
                reach.append(edge + side * SOURCE_EXTENSION)
            else:
                reach.append(positions[neighbour] + side * CONTACT_REGION)
        low, high = band(width)
        drawing.rect(ACTIV, reach[0], low, reach[1], high)
        drawing.rect(GATPOLY, left, low - END_CAP, right, high + END_CAP)
        gates.append((left, right))
    return contacts, gates


def strap(drawing, x, y0, y1, width=STRAP):
    """Vertical Metal1 from contact to contact, with 0.05 endcaps."""
    low, high = min(y0, y1), max(y0, y1)
    drawing.rect(METAL1, x - width / 2, low - 0.13, x + width / 2, high + 0.13)


def gate_pad(drawing, x, y, metal_from=None, metal_to=None):
    """Contacted poly pad, with Metal1 run sideways to the given x range."""
    drawing.rect(GATPOLY, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    drawing.contact(x, y)
    low = min(x - 0.08, metal_from if metal_from is not None else x - 0.08)
    high = max(x + 0.08, metal_to if metal_to is not None else x + 0.08)
    drawing.rect(METAL1, low, y - PAD_METAL / 2, high, y + PAD_METAL / 2)


def draw_tie_row(drawing, y):
    drawing.rect(ACTIV, TIE_MARGIN, y - TIE / 2, WIDTH - TIE_MARGIN, y + TIE / 2)
    x = TIE_MARGIN + 0.20
    while x < WIDTH - TIE_MARGIN - 0.15:
        drawing.contact(x, y)
        x += TIE_PITCH
    drawing.rect(METAL1, 0, y - RAIL / 2, WIDTH, y + RAIL / 2)


def draw_sense_row(drawing):
    """Pull-up, precharge and keeper pair in one strip, SN at both ends of the keeper."""
    contacts, gates = draw_strip(drawing, SENSE_START, centred(SENSE_Y), SENSE_ROW)
    (pull_source, _), (left_sense, _), (shared_source, _), (right_sense, _) = contacts
    pull, precharge, keeper, keeper_switch = gates

    for x in (pull_source, shared_source):
        strap(drawing, x, VDD_Y, SENSE_Y)

    # SN on Metal2 over the row, joining both ends
    for x in (left_sense, right_sense):
        drawing.rect(METAL1, x - VIA_STRAP / 2, SENSE_Y - 0.13, x + VIA_STRAP / 2, SENSE_VIA_Y + 0.145)
        drawing.via(x, SENSE_VIA_Y)
    drawing.rect(METAL2, left_sense - 0.145, SENSE_VIA_Y - 0.10, right_sense + 0.145, SENSE_VIA_Y + 0.10)

    # gates up to their buses
    for (left, right), net in ((pull, "PB"), (precharge, "PRE_N"), (keeper_switch, "MARGIN")):
        centre = (left + right) / 2
        drawing.rect(GATPOLY, left, SENSE_Y, right, BUS_Y[net])
        drawing.rect(GATPOLY, centre - PAD / 2, BUS_Y[net] - PAD / 2, centre + PAD / 2, BUS_Y[net] + PAD / 2)
        drawing.contact(centre, BUS_Y[net])

    # keeper gate down to its STAGE1 pad, the via straight over the inverter's drain strap
    left, right = keeper
    drawing.rect(GATPOLY, left, KEEP_PAD_Y - PAD / 2, right, SENSE_Y)
    contact_x = INVERTER_START + 0.40
    drawing.contact(contact_x, KEEP_PAD_Y)
    drawing.rect(METAL1, INVERTER_START - 0.145, KEEP_PAD_Y - VIA_STRAP / 2,
                 contact_x + 0.13, KEEP_PAD_Y + VIA_STRAP / 2)
    drawing.via(INVERTER_START, KEEP_PAD_Y)
    return left_sense, right_sense


def draw_inverters(drawing):
    """Three inverters on two strips: the first two share VDD and VSS, the output has two fingers."""
    p_band, n_band = centred((P_BOTTOM + P_TOP) / 2), top_aligned(N_TOP)
    stage_p, stage_gates = draw_strip(drawing, INVERTER_START, p_band, STAGE_P)
    output_p, output_gates = draw_strip(drawing, OUTPUT_START, p_band, OUTPUT_P)
    stage_n, _ = draw_strip(drawing, INVERTER_START, n_band, STAGE_N)
    output_n, _ = draw_strip(drawing, OUTPUT_START, n_band, OUTPUT_N)

    # gate lines through the gap
    for left, right in stage_gates + output_gates:
        drawing.rect(GATPOLY, left, GATE_LINE_BOTTOM, right, GATE_LINE_TOP)

    # supplies
    for x, ys in (stage_p[1], output_p[0], output_p[2]):
        strap(drawing, x, min(ys), VDD_Y)
    for x, ys in (stage_n[1], output_n[0], output_n[2]):
        strap(drawing, x, max(ys), VSS_Y)

    # drains through the gap; STAGE1 widens at its via up to the keeper
    stage1_x, stage2_x, output_x = stage_p[0][0], stage_p[2][0], output_p[1][0]
    drains = ((stage_p[0], stage_n[0]), (stage_p[2], stage_n[2]), (output_p[1], output_n[1]))
    for (x, p_ys), (_, n_ys) in drains:
        strap(drawing, x, max(p_ys), min(n_ys))
    middle = (P_BOTTOM + P_TOP) / 2
    drawing.rect(METAL1, stage1_x - VIA_STRAP / 2, middle - 0.145, stage1_x + VIA_STRAP / 2, middle + 0.145)
    drawing.via(stage1_x, middle)
    drawing.rect(METAL2, stage1_x - 0.10, middle - 0.145, stage1_x + 0.10, KEEP_PAD_Y + 0.145)

    # SN into the first inverter, offset from the STAGE1 strap
    sense_x = stage1_x + 0.35
    sense_via_x = stage1_x + 0.60
    gate_pad(drawing, sense_x, UPPER_PAD_Y, metal_to=sense_via_x + 0.145)
    drawing.via(sense_via_x, UPPER_PAD_Y)

    # STAGE1 into the second inverter
    gate_pad(drawing, stage1_x + 0.67, LOWER_PAD_Y, metal_from=stage1_x - STRAP / 2)

    # STAGE2 into both output fingers, on one poly bar
    pad_x = output_p[0][0] + 0.16
    drawing.rect(GATPOLY, pad_x - PAD / 2, UPPER_PAD_Y - PAD / 2, output_gates[1][1], UPPER_PAD_Y + PAD / 2)
    drawing.contact(pad_x, UPPER_PAD_Y)
    drawing.rect(METAL1, stage2_x - STRAP / 2, UPPER_PAD_Y - PAD_METAL / 2,
                 pad_x + 0.08, UPPER_PAD_Y + PAD_METAL / 2)

    # D down to the bottom edge
    drawing.rect(METAL1, output_x - VIA_STRAP / 2, LOWER_PAD_Y - 0.145,
                 output_x + VIA_STRAP / 2, LOWER_PAD_Y + 0.145)
    drawing.via(output_x, LOWER_PAD_Y)
    drawing.rect(METAL2, output_x - 0.10, 0, output_x + 0.10, LOWER_PAD_Y + 0.145)
    return sense_via_x, output_x


def draw_sense(name="rom_sense"):
    drawing = Drawing(name)
    left_sense, right_sense = draw_sense_row(drawing)
    sense_x, output_x = draw_inverters(drawing)

    # SN from the top edge down to the first inverter, crossing the row's Metal2
    drawing.rect(METAL2, sense_x - 0.10, UPPER_PAD_Y - 0.145, sense_x + 0.10, HEIGHT)

    # buses and rails
    for net, y in BUS_Y.items():
        drawing.rect(METAL1, 0, y - BUS / 2, WIDTH, y + BUS / 2)
    draw_tie_row(drawing, VDD_Y)
    draw_tie_row(drawing, VSS_Y)

    # wells and implants, full width so neighbouring copies merge
    drawing.rect(NWELL, 0, NWELL_BOTTOM, WIDTH, NWELL_TOP)
    drawing.rect(PSD, 0, SENSE_Y - 0.80, WIDTH, SENSE_Y + 0.80)
    drawing.rect(PSD, 0, P_BOTTOM - 0.30, WIDTH, P_TOP + 0.30)
    drawing.rect(PSD, 0, VSS_Y - TIE / 2 - 0.03, WIDTH, VSS_Y + TIE / 2 + 0.03)

    # ports
    drawing.label(METAL2, "SN", sense_x, HEIGHT - 0.10)
    drawing.label(METAL2, "D", output_x, 0.10)
    for net, y in BUS_Y.items():
        drawing.label(METAL1, net, 0.30, y)
    drawing.label(METAL1, "VDD", 0.30, VDD_Y)
    drawing.label(METAL1, "VSS", 0.30, VSS_Y)
    return drawing.cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw rom_sense, one sense amplifier.")
    parser.add_argument("--out", default="build/gds/rom_sense.gds")
    args = parser.parse_args(argv)
    write_gds(draw_sense(), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
