#!/usr/bin/env python3
"""Draw rom_rowdec, sixteen word-line rows with the eight predecoders beside half of them."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import ACTIV, GATPOLY, METAL1, METAL2, NWELL, PSD, Drawing, write_gds  # noqa: E402

# Each word line is one slot. Odd slots are mirrored, so neighbouring slots share their VSS or VDD
# rail and the PMOS of a pair share one NWell.
WORD_LINES = 16

# slot cross-section, from the VSS rail up (slot-local y)
BAND_MARGIN = 0.28    # band edge to rail centre, so facing gate end caps keep Gat.b
N_WIDTH_MAX = 0.60
P_WIDTH_MAX = 0.75
GAP = 0.86            # room for two Metal1 tracks of gate contacts between the bands
N_TOP = BAND_MARGIN + N_WIDTH_MAX
P_BOTTOM = N_TOP + GAP
PITCH = P_BOTTOM + P_WIDTH_MAX + BAND_MARGIN
N_Y = N_TOP - 0.30
P_Y = (P_BOTTOM + 0.19, P_BOTTOM + 0.53)
LOWER_TRACK = N_TOP + 0.23
UPPER_TRACK = P_BOTTOM - 0.23
WELL_EDGE = (N_TOP + P_BOTTOM) / 2   # NWell and pSD, 0.43 from both bands

# devices
STEP = 0.51           # contact, Cnt.f, gate, Cnt.f, contact
HALF_L = 0.065
END_CAP = 0.18
PAD = 0.30
CONTACT_REGION = 0.15
LINE = 0.16
VIA_LINE = 0.21
VIA_PAD = (0.32, 0.29)   # a lone contact-and-via pad, wide enough for M1.d

# rails
RAIL = 0.28
Y0 = 0.18             # the lowest tie's pSD sits on the bottom edge

# columns, left to right: inputs, predecoders, ties and supply straps, predecode lines, rows
INPUT_X = tuple(0.30 + 0.55 * k for k in range(6))
INPUT_WIDTH = 0.32
PREDECODER_X = 3.60
PREDECODER_END = PREDECODER_X + 10 * STEP + CONTACT_REGION
TIE_LEFT = PREDECODER_END + 0.40
TIE_RIGHT = TIE_LEFT + 1.20
TIE_CONTACTS = (TIE_LEFT + 0.20, TIE_LEFT + 0.60, TIE_LEFT + 1.00)
VSS_X, VDD_X = TIE_LEFT + 0.30, TIE_LEFT + 0.85
SUPPLY_WIDTH = 0.30
LINE_X = tuple(TIE_RIGHT + 0.35 + 0.45 * k for k in range(8))   # LOW0..3, HIGH0..3
NAND_X = LINE_X[-1] + 0.50
STAGE_X = NAND_X + 5 * STEP
DRIVER_X = STAGE_X + 3 * STEP
ROW_END = DRIVER_X + 6 * STEP + CONTACT_REGION
RIGHT = DRIVER_X + 6 * STEP + 1.00
WIDTH = RIGHT
HEIGHT = Y0 + WORD_LINES * PITCH + Y0

# Predecoders: (LOWER, UPPER) inputs and the slot of each. A predecoder sits beside a row that
# takes its line, so its output runs straight on into that row's input track.
PREDECODE = (("A0C", "A1C"), ("A0T", "A1C"), ("A0C", "A1T"), ("A0T", "A1T"),
             ("A2C", "A3C"), ("A2T", "A3C"), ("A2C", "A3T"), ("A2T", "A3T"))
PREDECODER_SLOT = (0, 5, 10, 15, 2, 7, 8, 13)
INPUT_COLUMN = {"A0C": 0, "A0T": 1, "A1C": 2, "A1T": 2, "A2C": 3, "A2T": 4, "A3C": 5, "A3T": 5}


class Slot:
    """Draws in slot-local y, mirrored on odd slots."""

    def __init__(self, drawing, index):
        self.drawing = drawing
        self.base = Y0 + index * PITCH
        self.mirror = index % 2 == 1

    def y(self, local):
        return self.base + (PITCH - local if self.mirror else local)

    def rect(self, layer, x0, y0, x1, y1):
        low, high = sorted((self.y(y0), self.y(y1)))
        self.drawing.rect(layer, x0, low, x1, high)

    def contact(self, x, y):
        self.drawing.contact(x, self.y(y))

    def via(self, x, y):
        self.drawing.via(x, self.y(y))

    def metal2(self, x, y0, y1):
        self.rect(METAL2, x - 0.10, min(y0, y1) - 0.145, x + 0.10, max(y0, y1) + 0.145)

    def track(self, y, x0, x1, width=LINE):
        """Horizontal Metal1 from x0 to x1, with 0.05 endcaps past the contacts or vias at both ends."""
        extend = 0.13 if width == LINE else 0.145
        self.rect(METAL1, x0 - extend, y - width / 2, x1 + extend, y + width / 2)

    def gate_contact(self, x, y):
        self.rect(GATPOLY, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.contact(x, y)


def p_contacts(width):
    return P_Y if P_BOTTOM + width >= P_Y[1] + 0.15 else P_Y[:1]


def draw_stage(slot, x, gates, n_width, p_width, n_gates=None):
    """An NMOS strip over a PMOS strip on shared vertical gates; returns the contact and gate xs.

    The NMOS strip may hold fewer gates than the PMOS one (n_gates); the remaining gate lines start
    in the gap.
    """
    n_gates = gates if n_gates is None else n_gates
    contacts = [x + STEP * i for i in range(gates + 1)]
    gate_xs = [c + STEP / 2 for c in contacts[:-1]]
    n_bottom, p_top = N_TOP - n_width, P_BOTTOM + p_width
    slot.rect(ACTIV, x - CONTACT_REGION, n_bottom, contacts[n_gates] + CONTACT_REGION, N_TOP)
    slot.rect(ACTIV, x - CONTACT_REGION, P_BOTTOM, contacts[-1] + CONTACT_REGION, p_top)
    for index, gate_x in enumerate(gate_xs):
        bottom = n_bottom - END_CAP if index < n_gates else UPPER_TRACK - PAD / 2
        slot.rect(GATPOLY, gate_x - HALF_L, bottom, gate_x + HALF_L, p_top + END_CAP)
    for index, contact_x in enumerate(contacts):
        if index <= n_gates:
            slot.contact(contact_x, N_Y)
        for y in p_contacts(p_width):
            slot.contact(contact_x, y)
    return contacts, gate_xs


def supply_n(slot, x):
    slot.rect(METAL1, x - LINE / 2, 0, x + LINE / 2, N_Y + 0.13)


def supply_p(slot, x):
    slot.rect(METAL1, x - LINE / 2, P_Y[0] - 0.13, x + LINE / 2, PITCH)


def via_pad_n(slot, x):
    slot.rect(METAL1, x - VIA_PAD[0] / 2, N_Y - VIA_PAD[1] / 2, x + VIA_PAD[0] / 2, N_Y + VIA_PAD[1] / 2)
    slot.via(x, N_Y)


def via_pad_p(slot, x, p_width, down_to=None):
    """Metal1 over the PMOS contacts of a column with a via on the lower one, run down to a track if asked."""
    ys = p_contacts(p_width)
    if len(ys) == 1 and down_to is None:
        slot.rect(METAL1, x - VIA_PAD[0] / 2, ys[0] - VIA_PAD[1] / 2, x + VIA_PAD[0] / 2, ys[0] + VIA_PAD[1] / 2)
    else:
        bottom = ys[0] - 0.145 if down_to is None else down_to
        slot.rect(METAL1, x - VIA_LINE / 2, bottom, x + VIA_LINE / 2, max(ys[-1] + 0.13, ys[0] + 0.145))
    slot.via(x, ys[0])


def track_via(slot, x, y):
    """Via onto a track, with Metal1 0.05 past it along the track (V1.c1)."""
    slot.via(x, y)
    slot.rect(METAL1, x - 0.145, y - VIA_LINE / 2, x + 0.145, y + VIA_LINE / 2)


def draw_nand(slot, x):
    """NAND2 of LOWER (outer gates) and UPPER (inner gates), two fingers each; returns the gate and output xs.

    NMOS: out | L | stack | U | VSS | U | stack | L | out. PMOS: out | L | VDD | U | out | U | VDD | L | out.
    The two stack nodes are joined on Metal2, so each pair of fingers is one schematic device to LVS.
    """
    c, g = draw_stage(slot, x, 4, 0.60, 0.60)

    supply_n(slot, c[2])
    for contact_x in (c[1], c[3]):
        supply_p(slot, contact_x)
    for contact_x in (c[0], c[1], c[3], c[4]):
        via_pad_n(slot, contact_x)
    for contact_x in (c[0], c[2], c[4]):
        via_pad_p(slot, contact_x, 0.60)

    # stack, and the output joined over both strips
    slot.rect(METAL2, c[1] - 0.145, N_Y - 0.10, c[3] + 0.145, N_Y + 0.10)
    slot.rect(METAL2, c[0] - 0.145, P_Y[0] - 0.10, c[4] + 0.145, P_Y[0] + 0.10)
    for contact_x in (c[0], c[4]):
        slot.metal2(contact_x, N_Y, P_Y[0])

    # UPPER on one poly bar across the inner pair, LOWER on a pad at each outer gate
    slot.rect(GATPOLY, g[1] - HALF_L, LOWER_TRACK - PAD / 2, g[2] + HALF_L, LOWER_TRACK + PAD / 2)
    slot.contact(c[2], LOWER_TRACK)
    for gate_x in (g[0], g[3]):
        slot.gate_contact(gate_x, UPPER_TRACK)

    # output down to the lower track for the next stage
    track_via(slot, c[4], LOWER_TRACK)
    return {"lower": (g[0], g[3]), "upper": c[2], "out": c[4]}


def draw_inverter(slot, x, gates, n_width, p_width, n_gates=None):
    """Inverter of parallel fingers, the sources on every other contact from the first; returns the drains too."""
    c, g = draw_stage(slot, x, gates, n_width, p_width, n_gates)
    n_gates = gates if n_gates is None else n_gates
    drains = c[1::2]
    for index, contact_x in enumerate(c):
        if index % 2 == 0:
            if index <= n_gates:
                supply_n(slot, contact_x)
            supply_p(slot, contact_x)
        else:
            if index <= n_gates:
                via_pad_n(slot, contact_x)
    return c, g, drains


def gate_bar(slot, gates, y):
    """Poly bar joining the gates on a track, with its contact on the first gate."""
    slot.rect(GATPOLY, gates[0] - PAD / 2, y - PAD / 2, gates[-1] + HALF_L, y + PAD / 2)
    slot.contact(gates[0], y)


def draw_predecoder(slot, index):
    """NAND2 and output inverter; the output leaves on the track that its row takes the line on."""
    nand = draw_nand(slot, PREDECODER_X)
    c, g, drains = draw_inverter(slot, PREDECODER_X + 5 * STEP, 5, 0.50, 0.40)
    gate_bar(slot, g, LOWER_TRACK)
    slot.track(LOWER_TRACK, nand["out"], g[0])

    # drains joined on Metal2 over the NMOS strip
    for x in drains:
        slot.metal2(x, N_Y, P_Y[0])
    slot.rect(METAL2, drains[0] - 0.145, N_Y - 0.10, drains[-1] + 0.145, N_Y + 0.10)

    # LOW lines leave on the upper track, HIGH lines on the lower one
    track = UPPER_TRACK if index < 4 else LOWER_TRACK
    out_x = drains[-1]
    for x in drains:
        via_pad_p(slot, x, 0.40, down_to=track if x == out_x and track == UPPER_TRACK else None)
    track_via(slot, out_x, track)
    slot.track(track, out_x, LINE_X[index])
    return nand


def draw_row(drawing, index):
    """One word line: NAND2, first driver stage, output stage; WL leaves at the right edge on Metal1."""
    slot = Slot(drawing, index)
    nand = draw_nand(slot, NAND_X)

    # first stage, two fingers
    c, g, drains = draw_inverter(slot, STAGE_X, 2, 0.60, 0.70)
    row_x = drains[0]
    slot.metal2(row_x, N_Y, P_Y[0])
    via_pad_p(slot, row_x, 0.70, down_to=UPPER_TRACK)
    track_via(slot, row_x, UPPER_TRACK)
    gate_bar(slot, g, LOWER_TRACK)
    slot.track(LOWER_TRACK, nand["out"], g[0])

    # output stage, four NMOS and six PMOS fingers
    c, g, drains = draw_inverter(slot, DRIVER_X, 6, 0.50, 0.75, n_gates=4)
    gate_bar(slot, g, UPPER_TRACK)
    slot.track(UPPER_TRACK, row_x, g[0])
    for x in drains:
        via_pad_p(slot, x, 0.75)
        slot.metal2(x, N_Y if x <= c[4] else LOWER_TRACK, P_Y[0])
        slot.via(x, LOWER_TRACK)
    slot.rect(METAL1, drains[0] - 0.145, LOWER_TRACK - VIA_LINE / 2, RIGHT, LOWER_TRACK + VIA_LINE / 2)
    drawing.label(METAL1, f"WL{index}", RIGHT - 0.10, slot.y(LOWER_TRACK))
    return slot, nand


def connect_inputs(slot, nand, lower_x, upper_x):
    """LOWER on the upper track and UPPER on the lower track, from their vertical Metal2 to the NAND."""
    # The upper track is 0.16 wide past the via, to keep M1.b from the PMOS contact pads.
    track_via(slot, lower_x, UPPER_TRACK)
    slot.track(UPPER_TRACK, lower_x, nand["lower"][1])
    slot.via(upper_x, LOWER_TRACK)
    slot.track(LOWER_TRACK, upper_x, nand["upper"], width=VIA_LINE)


def draw_rails(drawing):
    """Rails on every slot boundary, with ties under them at the left and Metal2 straps joining each net."""
    for rail in range(WORD_LINES + 1):
        y = Y0 + rail * PITCH
        drawing.rect(METAL1, 0, y - RAIL / 2, WIDTH, y + RAIL / 2)
        drawing.rect(ACTIV, TIE_LEFT, y - 0.15, TIE_RIGHT, y + 0.15)
        for x in TIE_CONTACTS:
            drawing.contact(x, y)
        if rail % 2 == 0:
            drawing.rect(PSD, TIE_LEFT - 0.03, y - 0.18, TIE_RIGHT + 0.03, y + 0.18)
            drawing.via(VSS_X, y)
        else:
            drawing.via(VDD_X, y)
    for x in (VSS_X, VDD_X):
        drawing.rect(METAL2, x - SUPPLY_WIDTH / 2, Y0 - 0.145, x + SUPPLY_WIDTH / 2, Y0 + WORD_LINES * PITCH + 0.145)

    # NWell and pSD over each pair of PMOS strips, around the odd (VDD) rails
    for rail in range(1, WORD_LINES, 2):
        y = Y0 + rail * PITCH
        reach = PITCH - WELL_EDGE
        drawing.rect(NWELL, PREDECODER_X - 0.60, y - reach, RIGHT - 0.30, y + reach)
        for left, right in ((PREDECODER_X, PREDECODER_END), (NAND_X, ROW_END)):
            drawing.rect(PSD, left - 0.45, y - reach, right + 0.20, y + reach)

    drawing.label(METAL1, "VSS", 0.20, Y0)
    drawing.label(METAL1, "VDD", 0.20, Y0 + PITCH)


def draw_rowdec(name="rom_rowdec"):
    drawing = Drawing(name)
    draw_rails(drawing)

    # word lines, each on LOW<i mod 4> and HIGH<i div 4>
    line_ys = {}
    for index in range(WORD_LINES):
        slot, nand = draw_row(drawing, index)
        low, high = index % 4, 4 + index // 4
        connect_inputs(slot, nand, LINE_X[low], LINE_X[high])
        line_ys.setdefault(low, []).append(slot.y(UPPER_TRACK))
        line_ys.setdefault(high, []).append(slot.y(LOWER_TRACK))
    for line, x in enumerate(LINE_X):
        drawing.rect(METAL2, x - 0.10, min(line_ys[line]) - 0.145, x + 0.10, max(line_ys[line]) + 0.145)

    # predecoders, inputs from the columns at the left edge
    input_ys = {}
    for index, (lower, upper) in enumerate(PREDECODE):
        slot = Slot(drawing, PREDECODER_SLOT[index])
        nand = draw_predecoder(slot, index)
        lower_x, upper_x = INPUT_X[INPUT_COLUMN[lower]], INPUT_X[INPUT_COLUMN[upper]]
        connect_inputs(slot, nand, lower_x, upper_x)
        input_ys.setdefault(lower, []).append(slot.y(UPPER_TRACK))
        input_ys.setdefault(upper, []).append(slot.y(LOWER_TRACK))
    for net, ys in sorted(input_ys.items()):
        x = INPUT_X[INPUT_COLUMN[net]]
        low, high = min(ys) - 0.20, max(ys) + 0.20
        drawing.rect(METAL2, x - INPUT_WIDTH / 2, low, x + INPUT_WIDTH / 2, high)
        drawing.label(METAL2, net, x, (low + high) / 2)
    return drawing.cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw rom_rowdec, the row decoder.")
    parser.add_argument("--out", default="build/gds/rom_rowdec.gds")
    args = parser.parse_args(argv)
    write_gds(draw_rowdec(), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
