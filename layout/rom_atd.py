#!/usr/bin/env python3
"""Draw rom_atd: six transition detectors, the PRE_N latch with its stretch, and the replica row."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import ACTIV, CELL_W, GATPOLY, METAL1, METAL2, NWELL, PSD, Drawing, write_gds  # noqa: E402
from rom_core import LEFT as CORE_LEFT, RIGHT as CORE_RIGHT  # noqa: E402
from rom_core import PAD, WORD_LINE, draw_cell_gate, string_x  # noqa: E402
from rom_sense import draw_strip, top_aligned  # noqa: E402

SUPPLIES = ("VDD", "VSS")

# rows: rails, bands and the track channel between the PMOS and NMOS bands
RAIL = 0.40
TIE = 0.30
TIE_IMPLANT = 0.36
TIE_MARGIN = 0.30
TIE_PITCH = 0.80
RAIL_TO_BAND = 0.50         # clears the tie implant from the NMOS gates (pSD.j)
BAND_TO_TRACK = 0.30
TRACK = 0.22                # Metal1, encloses a Via1
TRACK_PITCH = 0.40
TRACK_OVERHANG = 0.15       # past the outermost via or gate contact on a track
NWELL_BELOW_BAND = 0.40
NWELL_ABOVE_RAIL = 0.45
PSD_AROUND_BAND = 0.30
STRAP = 0.16
CONTACT_END = 0.13          # strap end past a contact centre
VIA_PAD = (0.26, 0.36)      # Metal1 under a Via1, at the Metal1 minimum area
M2_SPACE = 0.21
M2_HALF = 0.10
VIA_END = 0.145             # Metal2 end past a via centre

# strips and columns
STRIP_SPACE = 0.55          # end contact to the next strip's end contact
ENTRY_SPACE = 0.50          # a Metal2 feed from above to its neighbours

# dummy word line under the logic row, between two VSS rails
WORD_TO_RAIL = 0.95
DUMMY_CONTACT = 0.41        # contact rows above and below the word line
DUMMY_DIFFUSION = 0.56      # Activ past the word line centre
DUMMY_METAL = 0.33          # half width of the Metal1 over a contact pair
DUMMY_CELLS = 16
WORD_LEFT = 1.30
WORD_VIA_PAD = (0.36, 0.26)

# precharge stretch in the channel, PMOS over the logic VDD rail and NMOS under the detector VSS rail
STRETCH_P_W, STRETCH_N_W, STRETCH_L = 0.5, 0.3, 0.5
STRETCH_NEAR_P, STRETCH_NEAR_N = 1.30, 1.90     # the two pad rows, above the logic VDD rail
STRETCH_WELL_TOP = 1.40
STRETCH_LINE = 0.22

# the six detectors
DETECTOR_LEFT = 2.50
DETECTOR_PITCH = 5.92
CHANNEL_TRACKS = 6

# edge columns
VSS_JOIN_X = 0.35
VDD_JOIN_X = 0.85
PORT_PAD = (0.30, 0.40)


def bottom_aligned(y):
    return lambda width: (y, y + width)


class Row:
    """A PMOS band under a VDD rail and an NMOS band over a VSS rail, joined through Metal1 tracks.

    Every signal net runs on its own horizontal Metal1 track in the channel between the bands:
    gates reach it on poly with a contacted pad, diffusion contacts drop on Metal2.
    """

    def __init__(self, drawing, base, n_height, p_height, tracks):
        self.drawing = drawing
        self.vss_y = base
        self.n_bottom = base + RAIL_TO_BAND
        self.n_top = self.n_bottom + n_height
        bottom_track = self.n_top + BAND_TO_TRACK
        self.track_y = [bottom_track + (tracks - 1 - index) * TRACK_PITCH for index in range(tracks)]
        self.p_bottom = self.track_y[0] + BAND_TO_TRACK
        self.p_top = self.p_bottom + p_height
        self.vdd_y = self.p_top + RAIL_TO_BAND
        self.tracks = {}
        self.contacts = []
        self.gates = []
        self.entries = []
        self.vias = {}
        self.metal2 = []

    def route(self, net, *tracks):
        self.tracks[net] = list(tracks)

    def place(self, x, lane, elements):
        """One strip of net names (contacts) and (L, W, net[, track]) gates; returns the last contact x."""
        band = top_aligned(self.p_top) if lane == "p" else bottom_aligned(self.n_bottom)
        shapes = ["contact" if isinstance(element, str) else element[:2] for element in elements]
        contacts, gates = draw_strip(self.drawing, x, band, shapes)
        nets = [element for element in elements if isinstance(element, str)]
        for net, (contact_x, ys) in zip(nets, contacts):
            self.contacts.append((net, lane, contact_x, ys))
        gate_elements = [element for element in elements if not isinstance(element, str)]
        for element, (left, right) in zip(gate_elements, gates):
            length, width, net = element[:3]
            track = element[3] if len(element) > 3 else self.tracks[net][0]
            self.gates.append((net, lane, left, right, band(width), track))
        return contacts[-1][0]

    def pair(self, x, p_elements, n_elements):
        p_end = self.place(x, "p", p_elements)
        n_end = self.place(x, "n", n_elements)
        assert abs(p_end - n_end) < 1e-6, "a pair's strips must line up"
        return p_end

    def entry(self, net, x, y_end, via=False, track=None):
        """Metal2 from the net's track to y_end, for a port or a wire from outside the row."""
        self.entries.append((net, x, self.tracks[net][0] if track is None else track, y_end, via))

    def add_metal2(self, net, x, y0, y1):
        low, high = min(y0, y1), max(y0, y1)
        for other, other_x, other_low, other_high in self.metal2:
            if other != net and abs(other_x - x) < 2 * M2_HALF + M2_SPACE - 1e-6:
                assert high + VIA_END + M2_SPACE <= other_low - VIA_END + 1e-6 or \
                    other_high + VIA_END + M2_SPACE <= low - VIA_END + 1e-6, \
                    f"Metal2 of {net} and {other} meet at x = {x:.3f}"
        self.metal2.append((net, x, low, high))
        self.drawing.metal2(x, low, high)

    def draw_contacts(self, pins):
        drawing = self.drawing
        columns = {}
        for net, lane, x, ys in self.contacts:
            low, high = min(ys), max(ys)
            drawing.rect(METAL1, x - STRAP / 2, low - CONTACT_END, x + STRAP / 2, high + CONTACT_END)
            if net in SUPPLIES:
                rail = self.vdd_y if lane == "p" else self.vss_y
                drawing.rect(METAL1, x - STRAP / 2, min(rail, low), x + STRAP / 2, max(rail, high))
                continue

            # the via sits on the contact nearest the channel; a lone contact gets the pad for its area
            via_y = low if lane == "p" else high
            wired = net in self.tracks or self.joins(net, x)
            if wired or len(ys) == 1:
                drawing.rect(METAL1, x - VIA_PAD[0] / 2, via_y - VIA_PAD[1] / 2, x + VIA_PAD[0] / 2,
                             via_y + VIA_PAD[1] / 2)
            if wired:
                drawing.via(x, via_y)
                self.vias.setdefault(net, []).append((x, via_y))
                columns.setdefault((net, x), []).append(via_y)

        for (net, x), ys in columns.items():
            ends = ys + [self.track_y[track] for track in self.tracks.get(net, [])]
            self.add_metal2(net, x, min(ends), max(ends))
            for track in self.tracks.get(net, []):
                drawing.via(x, self.track_y[track])
                pins.setdefault((net, track), []).append(x)

    def joins(self, net, x):
        """A net with no track whose PMOS and NMOS contacts share a column, joined on Metal2."""
        lanes = {lane for other, lane, other_x, _ in self.contacts if other == net and abs(other_x - x) < 1e-6}
        return net not in self.tracks and lanes == {"p", "n"}

    def draw_gates(self, pins):
        drawing = self.drawing
        by_column = {}
        for gate in self.gates:
            by_column.setdefault((round(gate[2], 4), round(gate[3], 4)), []).append(gate)
        for (left, right), gates in sorted(by_column.items()):
            centre = (left + right) / 2
            lanes = {gate[1]: gate for gate in gates}
            p, n = lanes.get("p"), lanes.get("n")
            if p and n and (p[0], p[5]) == (n[0], n[5]):
                drawing.rect(GATPOLY, left, n[4][1], right, p[4][0])
                self.gate_pad(left, right, p[5])
                pins.setdefault((p[0], p[5]), []).append(centre)
                continue
            if p and n:
                assert self.track_y[p[5]] - self.track_y[n[5]] >= 2 * TRACK_PITCH - 1e-6, \
                    f"split gate at x = {centre:.3f} needs its PMOS track two above its NMOS track"
            for gate in (p, n):
                if gate is None:
                    continue
                net, lane, _, _, (low, high), track = gate
                y = self.track_y[track]
                if lane == "p":
                    drawing.rect(GATPOLY, left, y, right, low)
                else:
                    drawing.rect(GATPOLY, left, high, right, y)
                self.gate_pad(left, right, track)
                pins.setdefault((net, track), []).append(centre)

    def gate_pad(self, left, right, track):
        centre, y = (left + right) / 2, self.track_y[track]
        half = max(PAD, right - left) / 2
        self.drawing.rect(GATPOLY, centre - half, y - PAD / 2, centre + half, y + PAD / 2)
        self.drawing.contact(centre, y)

    def draw_tracks(self, pins):
        segments = {}
        for (net, track), xs in pins.items():
            segments.setdefault(track, []).append((min(xs) - TRACK_OVERHANG, max(xs) + TRACK_OVERHANG, net))
        for track, spans in segments.items():
            spans.sort()
            for (_, right, net), (left, _, other) in zip(spans, spans[1:]):
                assert left - right >= 0.18 - 1e-6, f"{net} and {other} overlap on track {track}"
            y = self.track_y[track]
            for left, right, _ in spans:
                right = max(right, left + 0.45)
                self.drawing.rect(METAL1, left, y - TRACK / 2, right, y + TRACK / 2)

    def finish(self, left, right):
        pins = {}
        self.draw_contacts(pins)
        self.draw_gates(pins)
        for net, x, track, y_end, via in self.entries:
            y = self.track_y[track]
            if not via:
                y_end -= VIA_END if y_end > y else -VIA_END
            self.add_metal2(net, x, y, y_end)
            self.drawing.via(x, y)
            if via:
                self.drawing.via(x, y_end)
            pins.setdefault((net, track), []).append(x)
        self.draw_tracks(pins)

        # rails, ties, well and implant, all across the block
        drawing = self.drawing
        drawing.rect(METAL1, left, self.vdd_y - RAIL / 2, right, self.vdd_y + RAIL / 2)
        drawing.well_tie(left, right, self.vdd_y)
        draw_substrate_tie(drawing, left, right, self.vss_y)
        drawing.rect(NWELL, left, self.p_bottom - NWELL_BELOW_BAND, right, self.vdd_y + NWELL_ABOVE_RAIL)
        drawing.rect(PSD, left, self.p_bottom - PSD_AROUND_BAND, right, self.p_top + PSD_AROUND_BAND)


def draw_substrate_tie(drawing, left, right, y):
    drawing.rect(METAL1, left, y - RAIL / 2, right, y + RAIL / 2)
    drawing.rect(PSD, left, y - TIE_IMPLANT / 2, right, y + TIE_IMPLANT / 2)
    drawing.rect(ACTIV, left + TIE_MARGIN, y - TIE / 2, right - TIE_MARGIN, y + TIE / 2)
    x = left + TIE_MARGIN + 0.20
    while x < right - TIE_MARGIN - 0.15:
        drawing.contact(x, y)
        x += TIE_PITCH


def draw_detector(row, x, index, top):
    """One rom_atd_detector: two inverter pairs of the delay chain, then the XNOR.

    delay1 runs on two tracks, because the XNOR's split gates cross it over delay3 in both orders.
    Returns the x of the CHANGE_N column.
    """
    def net(name):
        return f"{name}{index}"

    a, d1, d2, d3, d4 = (net(name) for name in ("A", "delay1_", "delay2_", "delay3_", "delay4_"))
    change, same, rise, fall = net("change_n"), net("same"), net("rise"), net("fall")
    row.route(d1, 0, 4)
    row.route(d2, 1)
    row.route(same, 1)
    row.route(d3, 2)
    row.route(a, 3)
    row.route(d4, 5)

    # delay chain, an inverter pair on each strip
    first = x
    end = row.pair(first, [d1, (0.13, 1.6, a), "VDD", (0.25, 0.45, d1, 0), d2],
                   [d1, (0.13, 1.0, a), "VSS", (0.25, 0.3, d1, 0), d2])
    end = row.pair(end + STRIP_SPACE, [d3, (0.2, 0.8, d2), "VDD", (0.13, 1.0, d3), d4],
                   [d3, (0.2, 0.5, d2), "VSS", (0.13, 0.6, d3), d4])

    # XNOR of A against delay3 and delay4
    xnor = end + STRIP_SPACE
    row.pair(xnor, ["VDD", (0.13, 2.0, d4), same, (0.13, 2.0, d3), change, (0.13, 2.0, a), same,
                    (0.13, 2.0, d1, 0), "VDD"],
             ["VSS", (0.13, 1.5, d4), fall, (0.13, 1.5, d1, 4), change, (0.13, 1.5, a), rise,
              (0.13, 1.5, d3), "VSS"])

    # A from the top edge, over the first strip's supply column
    input_x = first + 0.51
    row.entry(a, input_x, top)
    return input_x, xnor + 1.02


def draw_stretch(drawing, left, vdd_y, vss_y):
    """The four long inverters of the precharge stretch, on two strips with every node inside the pair.

    The stretch sets the precharge width, so its nodes are kept short: in the logic row they
    carried 3.2 fF each, which made the stretch 0.26 ns slower at tt. Returns the y of the
    precharge_late via, the x and y of the precharge pad, and the x of the last contact column.
    """
    p_band, n_band = bottom_aligned(vdd_y + RAIL_TO_BAND), top_aligned(vss_y - RAIL_TO_BAND)
    gate = (STRETCH_L, STRETCH_P_W)
    n_gate = (STRETCH_L, STRETCH_N_W)
    p_left, p_left_gates = draw_strip(drawing, left, p_band, ["contact", gate, "contact", gate, "contact"])
    n_left, _ = draw_strip(drawing, left, n_band, ["contact", n_gate, "contact", n_gate, "contact"])
    right = p_left[-1][0] + STRIP_SPACE
    p_right, p_right_gates = draw_strip(drawing, right, p_band, ["contact", gate, "contact", gate, "contact"])
    n_right, _ = draw_strip(drawing, right, n_band, ["contact", n_gate, "contact", n_gate, "contact"])
    near_p, near_n = vdd_y + STRETCH_NEAR_P, vdd_y + STRETCH_NEAR_N

    # gate lines through the gap, with a contact on the row where each is driven
    (left_a, left_b), (right_a, right_b) = p_left_gates, p_right_gates
    pads = {"stretch3": (left_a, near_n), "stretch2": (left_b, near_p), "stretch1": (right_a, near_n),
            "precharge": (right_b, near_p)}
    for low, high in p_left_gates + p_right_gates:
        drawing.rect(GATPOLY, low, p_band(STRETCH_P_W)[1], high, n_band(STRETCH_N_W)[0])
    for (low, high), y in pads.values():
        drawing.contact((low + high) / 2, y)

    # supplies
    for p_contact, n_contact in ((p_left[1], n_left[1]), (p_right[1], n_right[1])):
        x = p_contact[0]
        drawing.rect(METAL1, x - STRAP / 2, vdd_y, x + STRAP / 2, p_contact[1][0] + CONTACT_END)
        drawing.rect(METAL1, x - STRAP / 2, n_contact[1][0] - CONTACT_END, x + STRAP / 2, vss_y)

    # precharge_late, stretch2 and stretch1 strapped across the gap on Metal1
    p_y, n_y = p_left[0][1][0], n_left[0][1][0]
    for x in (p_left[0][0], p_right[0][0], p_right[2][0]):
        drawing.rect(METAL1, x - STRAP / 2, p_y - CONTACT_END, x + STRAP / 2, n_y + CONTACT_END)

    # stretch3 crosses the stretch2 wire, so its drains meet on Metal2
    x = p_left[2][0]
    for y in (p_y, n_y):
        drawing.rect(METAL1, x - VIA_PAD[0] / 2, y - VIA_PAD[1] / 2, x + VIA_PAD[0] / 2, y + VIA_PAD[1] / 2)
        drawing.via(x, y)
    drawing.metal2(x, p_y, n_y)
    drawing.via(x, near_n)

    # wires along the pad rows
    def wire(y, x0, x1):
        drawing.rect(METAL1, min(x0, x1) - 0.13, y - STRETCH_LINE / 2, max(x0, x1) + 0.13, y + STRETCH_LINE / 2)

    wire(near_n, centre(left_a), x + 0.015)
    wire(near_p, centre(left_b), p_right[0][0])
    wire(near_n, centre(right_a), p_right[2][0])
    pad_x = centre(right_b)
    drawing.rect(METAL1, pad_x - VIA_PAD[0] / 2, near_p - VIA_PAD[1] / 2, pad_x + VIA_PAD[0] / 2, near_p + VIA_PAD[1] / 2)

    # precharge_late leaves on Metal2 from its PMOS contact
    drawing.rect(METAL1, left - VIA_PAD[0] / 2, p_y - VIA_PAD[1] / 2, left + VIA_PAD[0] / 2, p_y + VIA_PAD[1] / 2)

    # well and implant, joined to the logic row's
    first, last = left - 0.15 - 0.40, p_right[2][0] + 0.15 + 0.40
    drawing.rect(NWELL, first, vdd_y, last, vdd_y + STRETCH_WELL_TOP)
    drawing.rect(PSD, first + 0.10, vdd_y + 0.19, last - 0.10, p_band(STRETCH_P_W)[1] + PSD_AROUND_BAND)
    return p_y, pad_x, near_p, p_right[-1][0]


def centre(span):
    return (span[0] + span[1]) / 2


def draw_logic(row, x, channel_ys, top, pre_n_x, detector_columns):
    """Stretch, replica row, latch and OR gates.

    Returns the change_n feed columns, the word line column and the stretch's last column.
    """
    row.route("replica_word", 0)
    row.route("precharge", 1)
    for net, track in (("replica_row", 2), ("replica_select_n", 3), ("VDD", 4), ("precharge_late", 2),
                       ("set_stack1", 2), ("set_stack2", 3), ("PRE_N", 4), ("change_low", 5), ("change_high", 6)):
        row.route(net, track)
    for bit in range(6):
        row.route(f"change{bit}_n", bit % 3)

    # precharge stretch overhead in the channel: precharge_late comes down at x, precharge goes up
    late_y, precharge_x, precharge_y, stretch_end = draw_stretch(row.drawing, x, row.vdd_y,
                                                                 channel_ys[0] + TRACK / 2 + 0.22 + RAIL / 2)
    row.entry("precharge_late", x, late_y, via=True)

    # replica row: NAND2 with its top input at VDD, then the row driver
    end = row.pair(x + ENTRY_SPACE,
                   ["VDD", (0.13, 1.2, "VDD"), "replica_select_n", (0.13, 1.2, "precharge_late"), "VDD"],
                   ["replica_select_n", (0.13, 1.2, "VDD"), "replica_stack", (0.13, 1.2, "precharge_late"), "VSS"])
    row.entry("VDD", end, row.vdd_y, via=True)
    end = row.pair(end + STRIP_SPACE, ["replica_row", (0.13, 1.4, "replica_select_n"), "VDD"],
                   ["replica_row", (0.13, 1.2, "replica_select_n"), "VSS"])
    assert end + ENTRY_SPACE <= precharge_x, "the replica row must fit under the stretch"
    end = precharge_x
    row.entry("precharge", end, precharge_y, via=True)

    # PRE_N inverter and the hold pair, on one precharge gate line
    end = row.pair(end + ENTRY_SPACE, ["precharge", (0.13, 1.6, "PRE_N"), "VDD"],
                   ["precharge", (0.13, 1.0, "PRE_N"), "VSS"])
    hold = end + STRIP_SPACE
    row.place(hold, "p", ["PRE_N", (0.13, 0.5, "precharge"), "set_stack2"])
    end = row.place(hold, "n", ["PRE_N", (0.13, 0.6, "precharge"), "hold_stack", (0.13, 0.6, "replica_word"), "VSS"])

    # word line driver
    word_x = end + STRIP_SPACE
    end = row.pair(word_x, ["replica_word", (0.13, 2.25, "replica_row"), "VDD", (0.13, 2.25, "replica_row"),
                            "replica_word"],
                   ["replica_word", (0.13, 1.0, "replica_row"), "VSS", (0.13, 1.0, "replica_row"),
                    "replica_word"])

    # latch PMOS: the release stack of three in three fingers
    finger = [(0.13, 2.0, "change_low"), "set_stack1", (0.13, 2.0, "change_high"), "set_stack2",
              (0.13, 2.0, "replica_word")]
    stack = ["VDD"] + finger + ["PRE_N"] + finger[::-1] + ["VDD"] + finger + ["PRE_N"]
    end = row.place(end + STRIP_SPACE, "p", stack)

    # latch NMOS: the set pairs, two fingers each
    end = row.place(end + STRIP_SPACE, "n", ["VSS", (0.13, 1.25, "change_low"), "PRE_N", (0.13, 1.25, "change_low"),
                                            "VSS", (0.13, 1.25, "change_high"), "PRE_N",
                                            (0.13, 1.25, "change_high"), "VSS"])

    # the two NAND3 of the OR, each fed from the channel above
    feeds = {}
    for output, bits in (("change_low", (0, 1, 2)), ("change_high", (3, 4, 5))):
        for bit in bits:
            end += ENTRY_SPACE
            # both ends of a channel wire carry a via, so a feed keeps clear of the detector columns
            while any(abs(end - column) < ENTRY_SPACE - 1e-6 for column in detector_columns):
                end += 0.05
            feeds[bit] = end
            row.entry(f"change{bit}_n", end, channel_ys[bit], via=True)
        stack = [f"{output}_stack1", f"{output}_stack2"]
        inputs = [f"change{bit}_n" for bit in bits]
        end = row.pair(end + ENTRY_SPACE,
                       [output, (0.13, 1.2, inputs[0]), "VDD", (0.13, 1.2, inputs[1]), output,
                        (0.13, 1.2, inputs[2]), "VDD"],
                       [output, (0.13, 2.0, inputs[0]), stack[0], (0.13, 2.0, inputs[1]), stack[1],
                        (0.13, 2.0, inputs[2]), "VSS"])

    # PRE_N up to the top edge past the detectors
    row.entry("PRE_N", pre_n_x, top)
    return feeds, word_x, stretch_end


def draw_dummy_word_line(drawing, word_y, left, right):
    """A core word line with sixteen core cell gates, every source and drain on VSS."""
    drawing.rect(METAL1, left, word_y - WORD_LINE / 2, right, word_y + WORD_LINE / 2)
    half = CELL_W / 2
    for cell in range(DUMMY_CELLS):
        x = left - CORE_LEFT + string_x(cell)
        drawing.rect(ACTIV, x - half, word_y - DUMMY_DIFFUSION, x + half, word_y + DUMMY_DIFFUSION)
        draw_cell_gate(drawing, x, word_y, 1)
        for side in (-1, 1):
            y = word_y + side * DUMMY_CONTACT
            for dx in (-0.2, 0.2):
                drawing.contact(x + dx, y)
            rail = word_y + side * WORD_TO_RAIL
            drawing.rect(METAL1, x - DUMMY_METAL, min(y - 0.08, rail), x + DUMMY_METAL, max(y + 0.08, rail))


def draw_atd(name="rom_atd"):
    drawing = Drawing(name)

    # rows from the bottom: dummy word line, logic, channel, detectors
    bottom_rail = RAIL / 2
    word_y = bottom_rail + WORD_TO_RAIL
    logic = Row(drawing, word_y + WORD_TO_RAIL, 2.0, 2.25, 7)
    channel_bottom = logic.vdd_y + RAIL / 2 + 0.22 + TRACK / 2
    channel_ys = [channel_bottom + (CHANNEL_TRACKS - 1 - track) * TRACK_PITCH for track in range(CHANNEL_TRACKS)]
    detectors = Row(drawing, channel_ys[0] + TRACK / 2 + 0.22 + RAIL / 2, 1.5, 2.0, 6)
    top = detectors.vdd_y + NWELL_ABOVE_RAIL

    inputs, changes = [], []
    for index in range(6):
        input_x, change_x = draw_detector(detectors, DETECTOR_LEFT + index * DETECTOR_PITCH, index, top)
        inputs.append(input_x)
        changes.append(change_x)
    pre_n_x = changes[-1] + 1.55
    width = pre_n_x + 0.40

    word_left = WORD_LEFT
    feeds, word_x, stretch_end = draw_logic(logic, word_left + 0.30, channel_ys, top, pre_n_x, changes)
    detectors.finish(0, width)
    logic.finish(0, width)

    # change_n from each detector down to its channel track and over to its NAND3 feed
    for bit, x in enumerate(changes):
        via_x, via_y = min(detectors.vias[f"change_n{bit}"], key=lambda via: via[1])
        drawing.metal2(via_x, channel_ys[bit], via_y)

        # The stretch fills every channel track over its length, so a column above a long stretch
        # jogs right on Metal2 and lands on its track past the stretch's last column.
        drop_x = max(via_x, stretch_end + ENTRY_SPACE)
        if drop_x > via_x:
            assert bit + 1 == len(changes) or drop_x + VIA_END + M2_SPACE <= changes[bit + 1] - M2_HALF, \
                f"the change{bit}_n jog reaches the next detector"
            drawing.rect(METAL2, via_x - M2_HALF, channel_ys[bit] - M2_HALF, drop_x + VIA_END,
                         channel_ys[bit] + M2_HALF)
        drawing.via(drop_x, channel_ys[bit])
        low, high = sorted((drop_x, feeds[bit]))
        drawing.rect(METAL1, low - TRACK_OVERHANG, channel_ys[bit] - TRACK / 2, high + TRACK_OVERHANG,
                     channel_ys[bit] + TRACK / 2)

    # dummy word line, driven at its left end like a core word line
    draw_dummy_word_line(drawing, word_y, word_left, word_left + CORE_RIGHT - CORE_LEFT)
    draw_substrate_tie(drawing, 0, width, bottom_rail)
    via_x, via_y = min(logic.vias["replica_word"], key=lambda via: (abs(via[0] - word_x), via[1]))
    drawing.metal2(via_x, word_y, via_y)
    drawing.via(via_x, word_y)
    drawing.rect(METAL1, via_x - WORD_VIA_PAD[0] / 2, word_y - WORD_VIA_PAD[1] / 2, via_x + WORD_VIA_PAD[0] / 2,
                 word_y + WORD_VIA_PAD[1] / 2)

    # the VSS rails and the VDD rails joined at the left edge
    vss_rails = (bottom_rail, logic.vss_y, detectors.vss_y)
    drawing.metal2(VSS_JOIN_X, vss_rails[0], vss_rails[-1])
    for y in vss_rails:
        drawing.via(VSS_JOIN_X, y)
    drawing.metal2(VDD_JOIN_X, logic.vdd_y, detectors.vdd_y)
    for y in (logic.vdd_y, detectors.vdd_y):
        drawing.via(VDD_JOIN_X, y)

    # ports
    for index, x in enumerate(inputs):
        port_pad(drawing, f"A{index}T", x, top)
    port_pad(drawing, "PRE_N", pre_n_x, top)
    drawing.label(METAL1, "VDD", 0.30, detectors.vdd_y)
    drawing.label(METAL1, "VSS", 0.30, bottom_rail)
    return drawing.cell


def port_pad(drawing, name, x, top):
    drawing.rect(METAL2, x - PORT_PAD[0] / 2, top - PORT_PAD[1], x + PORT_PAD[0] / 2, top)
    drawing.label(METAL2, name, x, top - PORT_PAD[1] / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw rom_atd.")
    parser.add_argument("--out", default="build/gds/rom_atd.gds")
    args = parser.parse_args(argv)
    write_gds(draw_atd(), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
