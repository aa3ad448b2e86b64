#!/usr/bin/env python3
"""Place and wire rimstone_rom from its drawn blocks, the routed self-test and three kit gates."""

import argparse
import math
import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import TIMESTAMP  # noqa: E402

# metals from Metal1 up, with their pin datatype 2
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0),
          "TM2": (134, 0)}
ORDER = list(METALS)
# cut layer and size between each metal and the next
CUTS = {"M1": ((19, 0), 0.19), "M2": ((29, 0), 0.19), "M3": ((49, 0), 0.19), "M4": ((66, 0), 0.19),
        "M5": ((125, 0), 0.42), "TM1": ((133, 0), 0.90)}
# square landing pads, large enough for minimum area and every enclosure of the cuts they hold
PADS = {"M1": 0.30, "M2": 0.38, "M3": 0.38, "M4": 0.38, "M5": 0.62, "TM1": 1.64, "TM2": 2.00}
WIRE = 0.20
EDGE_REACH = WIRE / 2         # a wire ends this far past its end point, so the pins reach the edge
POWER_WIRE = 0.40
STRAP_TM1 = 1.64

BLOCKS = ["rom_core", "rom_sense", "rom_margin", "rom_rowdec", "rom_atd", "rom_addrbuf", "rom_addrbuf_row",
          "rom_bist_switch"]
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
GATE = "sg13g2_and2_1"
GATE_PINS = {"A": (0.44, 0.68), "B": (0.975, 1.65), "X": (2.025, 2.65)}
GATE_HEIGHT = 3.78

# floorplan, in the frame of rom_core (WL0 at y = 0, the core's left edge at x = -2.6)
SENSE_Y = -18.90              # 0.2 under the core, so the sense buses clear its VSS rail
MARGIN_X = 26.80              # abutting the core's right edge, rails joined
FAN = 6.00                    # word-line fan between the decoder and the core
ROWDEC_Y = -18.59             # decoder rows centred on the core's word lines
GAP = 3.00                    # address buffers to decoder, for the supply straps and jogs
CHANNEL = 4.20                # address channel over the ATD
LOWER = 16.00                 # channel over the self-test, with the three gates
TRACK = 0.60
GATE_X = (-42.00, -30.00, -22.00)   # clock gate beside CLK, output gates beside DONE and PASS
# heights where each true row rail meets its decoder column, clear of the complement rails
TRUE_LANDING = (-3.00, 10.50, 2.50, 5.00)
TEST_Y = -12.00               # TEST enters between the A1 and A0 pins
GATE_Y = 2.17                 # gate row bottom over the self-test's top edge


class Block:
    """A placed block with its ports read from its own labels."""

    def __init__(self, top, cell, origin, mirror_y=False, mirror_x=False):
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.cell, self.width, self.height = cell, x1 - x0, y1 - y0
        ox, oy = origin
        if mirror_x:
            reference = gdstk.Reference(cell, (ox + x1, oy - y0), rotation=math.pi, x_reflection=True)
        elif mirror_y:
            reference = gdstk.Reference(cell, (ox - x0, oy + y1), x_reflection=True)
        else:
            reference = gdstk.Reference(cell, (ox - x0, oy - y0))
        top.add(reference)
        self.reference = reference

    def point(self, x, y):
        reference = self.reference
        if reference.x_reflection:
            y = -y
        cosine, sine = round(math.cos(reference.rotation)), round(math.sin(reference.rotation))
        x, y = x * cosine - y * sine, x * sine + y * cosine
        return x + reference.origin[0], y + reference.origin[1]

    def port(self, name):
        labels = [label for label in self.cell.labels if label.text == name]
        if len(labels) != 1:
            raise ValueError(f"{self.cell.name}: {len(labels)} labels {name}")
        return self.point(*labels[0].origin)

    def shape(self, name):
        """Bounding box of the metal under a port's label, in the macro's frame."""
        label, = [label for label in self.cell.labels if label.text == name]
        shapes = [polygon for polygon in self.cell.polygons
                  if (polygon.layer, polygon.datatype) == (label.layer, 0) and polygon.contain(label.origin)]
        widest = max(shapes, key=lambda polygon: polygon.area())
        (x0, y0), (x1, y1) = widest.bounding_box()
        corners = [self.point(x0, y0), self.point(x1, y1)]
        xs, ys = [corner[0] for corner in corners], [corner[1] for corner in corners]
        return min(xs), min(ys), max(xs), max(ys)

    @property
    def box(self):
        (x0, y0), (x1, y1) = self.reference.bounding_box()
        return x0, y0, x1, y1


class Macro:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, metal, x0, y0, x1, y1):
        layer, datatype = METALS[metal] if metal in METALS else metal
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, metal, y, x0, x1, width=WIRE):
        """Horizontal wire whose ends reach past x0 and x1 by its half width."""
        low, high = min(x0, x1), max(x0, x1)
        self.rect(metal, low - width / 2, y - width / 2, high + width / 2, y + width / 2)

    def vwire(self, metal, x, y0, y1, width=WIRE):
        low, high = min(y0, y1), max(y0, y1)
        self.rect(metal, x - width / 2, low - width / 2, x + width / 2, high + width / 2)

    def stack(self, x, y, low, high, pad_low=False, pad_high=True):
        """Cuts from metal low up to metal high at (x, y), with a pad on every metal between."""
        first, last = ORDER.index(low), ORDER.index(high)
        for index in range(first, last):
            layer, size = CUTS[ORDER[index]]
            self.square(layer, x, y, size)
        for index in range(first, last + 1):
            if (index == first and not pad_low) or (index == last and not pad_high):
                continue
            self.square(ORDER[index], x, y, PADS[ORDER[index]])

    def route(self, points):
        """Manhattan path, Metal3 along x and Metal4 along y, with Via3 at every turn."""
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if y0 == y1:
                self.hwire("M3", y0, x0, x1)
            elif x0 == x1:
                self.vwire("M4", x0, y0, y1)
            else:
                raise ValueError(f"segment {(x0, y0)} to {(x1, y1)} is not straight")
        for x, y in points[1:-1]:
            self.stack(x, y, "M3", "M4", pad_low=True)

    def pin(self, metal, text, x, y, width=WIRE, length=0.60):
        """A port at the macro's edge: pin shape and label on the end of a wire that reaches the edge."""
        layer, _ = METALS[metal]
        inward = 1 if x < 0 else -1
        edge = x - inward * EDGE_REACH
        self.rect((layer, 2), edge, y - width / 2, edge + inward * length, y + width / 2)
        self.cell.add(gdstk.Label(text, (edge + inward * length / 2, y), layer=layer, texttype=2))


def load_blocks(gds_folder, bist_gds):
    cells = {}
    for name in BLOCKS:
        library = gdstk.read_gds(str(Path(gds_folder) / f"{name}.gds"))
        cells[name] = library.top_level()[0]
    bist = gdstk.read_gds(str(bist_gds))
    cells["rom_bist"] = bist.top_level()[0]
    kit = gdstk.read_gds(str(KIT_GDS))
    cells[GATE] = next(cell for cell in kit.cells if cell.name == GATE)
    return cells


def draw_macro(cells, name="rimstone_rom"):
    macro = Macro(name + "_frame")
    top = macro.cell

    # array, sense amplifiers and margin bias in the core's own frame
    core = Block(top, cells["rom_core"], (-2.60, -12.00))
    senses = [Block(top, cells["rom_sense"], (-1.20 + 6.40 * bit, SENSE_Y)) for bit in range(4)]
    margin = Block(top, cells["rom_margin"], (MARGIN_X - 1.20, -9.50))

    # each sense node bridges the 0.2 um between the core's bottom edge and its amplifier
    for bit, sense in enumerate(senses):
        x, _ = core.port(f"SN{bit}")
        macro.rect("M2", x - 0.10, sense.box[3] - 0.20, x + 0.10, core.box[1] + 0.20)

    # decoder, address buffers and ATD to the left
    rowdec_x = core.box[0] - FAN - cells["rom_rowdec"].bounding_box()[1][0]
    rowdec = Block(top, cells["rom_rowdec"], (rowdec_x, ROWDEC_Y))
    column_x = rowdec_x - GAP - cells["rom_addrbuf"].bounding_box()[1][0]
    buffers, y = [], ROWDEC_Y
    for bit in range(6):
        cell = cells["rom_addrbuf_row" if bit < 4 else "rom_addrbuf"]
        block = Block(top, cell, (column_x, y), mirror_y=bit % 2 == 1)
        buffers.append(block)
        y += block.height
    atd_height = cells["rom_atd"].bounding_box()[1][1]
    atd = Block(top, cells["rom_atd"], (column_x, ROWDEC_Y - CHANNEL - atd_height))

    # self-test and its supply under everything, the logic mirrored so BA faces the buffers
    band_top = atd.box[1] - LOWER
    bist_size = cells["rom_bist"].bounding_box()[1][1]
    bist = Block(top, cells["rom_bist"], (column_x, band_top - bist_size), mirror_x=True)
    switch = Block(top, cells["rom_bist_switch"], (bist.box[2] + 1.00, bist.box[1]))
    gates = {}
    for name, x in (("XCG", GATE_X[0]), ("XDONE", GATE_X[1]), ("XPASS", GATE_X[2])):
        top.add(gdstk.Reference(cells[GATE], (x, band_top + GATE_Y)))
        gates[name] = {pin: (x + dx, band_top + GATE_Y + dy) for pin, (dx, dy) in GATE_PINS.items()}
    return macro, dict(core=core, senses=senses, margin=margin, rowdec=rowdec, buffers=buffers, atd=atd,
                       bist=bist, switch=switch, gates=gates, band_top=band_top)


def wire_macro(macro, blocks):
    core, senses, margin, rowdec = blocks["core"], blocks["senses"], blocks["margin"], blocks["rowdec"]
    buffers, atd, bist, switch, gates = blocks["buffers"], blocks["atd"], blocks["bist"], blocks["switch"], blocks["gates"]
    left = buffers[0].box[0] - 2.20
    right = switch.box[2] + 0.50
    channel = [atd.box[1] - 0.65 - TRACK * index for index in range(15)]
    at_channel = [ROWDEC_Y - 0.61 - TRACK * index for index in range(6)]

    # word-line fan, eight tracks shared by the rows under and over the middle of the core
    stub_x = rowdec.box[2]
    # The row just under the middle takes the leftmost track, and so does the row just over it, so
    # neither's decoder-side line runs beside a neighbour's core-side line.
    for row in range(16):
        x = stub_x + 0.60 + TRACK * ((7 - row) if row < 8 else (row - 7) % 8)
        _, stub_y = rowdec.port(f"WL{row}")
        _, core_y = core.port(f"WL{row}")
        macro.hwire("M1", stub_y, stub_x - 0.30, x)
        macro.stack(x, stub_y, "M1", "M2", pad_low=True)
        macro.vwire("M2", x, stub_y, core_y)
        macro.stack(x, core_y, "M1", "M2", pad_low=True)
        macro.hwire("M1", core_y, x, core.box[0] + 0.30)

    # row address rails: the complements land on their decoder columns at the buffer's own height
    for bit in range(4):
        buffer = buffers[bit]
        (x_c, y_c), (x_t, y_t) = buffer.port("AC"), buffer.port("AT")
        column = rowdec.shape(f"A{bit}C")
        macro.stack(x_c, y_c, "M2", "M3")
        macro.stack((column[0] + column[2]) / 2, y_c, "M2", "M3")
        macro.hwire("M3", y_c, x_c, (column[0] + column[2]) / 2)

        # the true rail jogs up to its column and down to the ATD
        jog = buffer.box[2] + 0.29 + TRACK * bit
        column = rowdec.shape(f"A{bit}T")
        landing = TRUE_LANDING[bit]
        column_x = (column[0] + column[2]) / 2
        macro.stack(x_t, y_t, "M2", "M3")
        macro.route([(x_t, y_t), (jog, y_t), (jog, landing), (column_x, landing)])
        macro.stack(column_x, landing, "M2", "M3")
        atd_x, atd_y = atd.port(f"A{bit}T")
        track = at_channel[5 - bit]
        macro.route([(jog, y_t), (jog, track), (atd_x, track), (atd_x, atd_y)])
        macro.stack(atd_x, atd_y, "M2", "M4")

    # mux selects over the decoder to the core's select joins, A4T and A5T also to the ATD
    joins = {"A4T": (-1.30, -2.00), "A4C": (-1.80, -4.00), "A5T": (-1.30, -8.50), "A5C": (-1.80, -7.00)}
    for index, net in enumerate(("A4T", "A4C", "A5T", "A5C")):
        bit = int(net[1])
        x, y = buffers[bit].port({"T": "AT", "C": "AC"}[net[2]])
        jog = rowdec.box[0] + 4.19 + TRACK * index
        join_x, join_y = joins[net]
        macro.stack(x, y, "M2", "M3")
        macro.route([(x, y), (jog, y), (jog, join_y), (join_x, join_y)])
        macro.stack(join_x, join_y, "M2", "M3")
        if net.endswith("T"):
            atd_x, atd_y = atd.port(f"{net}")
            track = at_channel[5 - bit]
            macro.route([(jog, join_y), (jog, track), (atd_x, track), (atd_x, atd_y)])
            macro.stack(atd_x, atd_y, "M2", "M4")

    # BA from the self-test's top edge up the column's left side to each buffer
    for bit, x in enumerate((-41.00, -41.60, -42.20, -44.40, -45.00, -45.60)):
        pad_x, pad_y = buffers[bit].port("BA")
        pin_x, pin_y = bist.port(f"ba[{bit}]")
        track = channel[4 + bit]
        macro.stack(pad_x, pad_y, "M2", "M3")
        macro.route([(pad_x, pad_y), (x, pad_y), (x, track), (pin_x, track)])
        bist_stub(macro, pin_x, pin_y, track)

    # data: sense outputs down to their tracks, out at the right edge and down to the self-test
    for bit, sense in enumerate(senses):
        x, y = sense.port("D")
        track = SENSE_Y - 0.70 - TRACK * bit
        turn = -5.20 - TRACK * bit
        macro.vwire("M2", x, y, track)
        macro.stack(x, track, "M2", "M3", pad_low=True)
        pin_x, pin_y = bist.port(f"d[{bit}]")
        macro.route([(right, track), (turn, track), (turn, channel[bit]), (pin_x, channel[bit])])
        bist_stub(macro, pin_x, pin_y, channel[bit])
        macro.pin("M3", f"D{bit}", right, track)

    # PRE_N from the ATD's corner up the fan's left side to the sense buses
    x, y = atd.port("PRE_N")
    bus_x, bus_y = senses[0].port("PRE_N")
    end = senses[0].box[0] - 0.60
    macro.stack(x, y, "M2", "M4")
    macro.route([(x, y), (x, bus_y), (end, bus_y)])
    macro.hwire("M1", bus_y, end, senses[0].box[0] + 0.20)
    macro.stack(end, bus_y, "M1", "M3", pad_low=True)

    # PB and MARGIN: the sense buses run on to the margin bias's pins
    bus_end = senses[-1].box[2] - 0.20
    _, pb_y = senses[0].port("PB")
    pb_x, pb_top = margin.port("PB")
    macro.hwire("M1", pb_y, bus_end, pb_x)
    narrow_stack(macro, pb_x, pb_y)
    macro.vwire("M2", pb_x, pb_y, margin.box[1] + 0.10)
    _, margin_y = senses[0].port("MARGIN")
    margin_x, _ = margin.port("MARGIN")
    macro.hwire("M1", margin_y, bus_end, margin_x)
    macro.stack(margin_x, margin_y, "M1", "M2", pad_low=True)
    macro.vwire("M2", margin_x, margin_y, margin.box[1] + 0.10)
    pin_y = margin.box[1] - 1.50
    macro.stack(margin_x, pin_y, "M2", "M3")
    macro.hwire("M3", pin_y, margin_x, right)
    macro.pin("M3", "MARGIN", right, pin_y)

    # address and mode pins at the left edge
    for bit, buffer in enumerate(buffers):
        x, y = buffer.port("A")
        macro.stack(x, y, "M2", "M3")
        macro.hwire("M3", y, left, x)
        macro.pin("M3", f"A{bit}", left, y)
    test_x, _ = buffers[0].port("TEST")
    test_y, test_turn = TEST_Y, buffers[0].box[0] - 0.41
    macro.stack(test_x, test_y, "M2", "M3")
    macro.hwire("M3", test_y, left, test_x)
    macro.pin("M3", "TEST", left, test_y)

    # TEST down to the three gates and the header
    switch_x, switch_y = switch.port("TEST")
    macro.stack(test_turn, test_y, "M3", "M4")
    macro.route([(test_turn, test_y), (test_turn, channel[11]), (switch_x, channel[11]), (switch_x, switch_y)])
    macro.stack(switch_x, switch_y, "M2", "M4")
    for name in ("XCG", "XDONE", "XPASS"):
        gate_stub(macro, *gates[name]["B"], channel[11])

    # clock gate, reset and the two output gates
    x, y = gates["XCG"]["A"]
    macro.hwire("M3", y, left, x)
    macro.stack(x, y, "M1", "M3")
    macro.pin("M3", "CLK", left, y)
    x, y = gates["XCG"]["X"]
    pin_x, pin_y = bist.port("clk")
    macro.stack(x, y, "M1", "M3")
    macro.hwire("M3", y, x, pin_x)
    bist_stub(macro, pin_x, pin_y, y)
    pin_x, pin_y = bist.port("rst_n")
    macro.hwire("M3", channel[10], left, pin_x)
    bist_stub(macro, pin_x, pin_y, channel[10])
    macro.pin("M3", "RST_N", left, channel[10])
    for name, pin, net, track in (("XDONE", "done", "DONE", channel[12]), ("XPASS", "pass", "PASS", channel[13])):
        x, y = gates[name]["A"]
        pin_x, pin_y = bist.port(pin)
        macro.stack(x, y, "M1", "M3")
        macro.hwire("M3", y, x, pin_x)
        bist_stub(macro, pin_x, pin_y, y)
        x, y = gates[name]["X"]
        gate_stub(macro, x, y, track)
        macro.hwire("M3", track, left, x)
        macro.pin("M3", net, left, track)
    return left, right


def bist_stub(macro, x, pin_y, track):
    """Metal2 from a pin on the self-test's top edge up to its Metal3 track."""
    macro.vwire("M2", x, pin_y, track)
    macro.stack(x, track, "M2", "M3", pad_low=True)


def gate_stub(macro, x, y, track):
    """Metal2 from a kit gate's Metal1 pin up to a Metal3 track."""
    macro.stack(x, y, "M1", "M2", pad_low=False)
    macro.vwire("M2", x, y, track)
    macro.stack(x, track, "M2", "M3", pad_low=True)


def narrow_stack(macro, x, y):
    """Via1 onto a 0.20 um bus 0.42 um from the next, with a Metal1 pad only 0.26 um tall."""
    layer, size = CUTS["M1"]
    macro.square(layer, x, y, size)
    macro.rect("M1", x - 0.20, y - 0.13, x + 0.20, y + 0.13)
    macro.square("M2", x, y, PADS["M2"])


def power_macro(macro, blocks, left, right):
    core, senses, margin, rowdec = blocks["core"], blocks["senses"], blocks["margin"], blocks["rowdec"]
    buffers, atd, bist, switch = blocks["buffers"], blocks["atd"], blocks["bist"], blocks["switch"]
    vss_left, vdd_left = left + 0.90, left + 1.70
    vss_gap, vdd_gap = buffers[0].box[2] + 0.59, buffers[0].box[2] + 1.79
    vss_right, vdd_right = margin.box[2] + 0.80, margin.box[2] + 1.60
    top_vss = rowdec.box[3] + 0.90
    top_vdd = top_vss + 1.82
    bottom_vss = bist.box[1] - STRAP_TM1 - 0.82

    def extend(block, net, x, spine):
        x0, y0, x1, y1 = block.shape(net)
        macro.rect("M1", x0 if x > x0 else x1, y0, x, y1)
        macro.stack(spine, (y0 + y1) / 2, "M1", "M2")

    # left spines for the buffers, the ATD and the gate row
    for buffer in buffers:
        extend(buffer, "VSS", vss_left - 0.20, vss_left)
        extend(buffer, "VDD", vdd_left - 0.20, vdd_left)
    extend(atd, "VSS", vss_left - 0.20, vss_left)
    extend(atd, "VDD", vdd_left - 0.20, vdd_left)
    gate_vss = blocks["band_top"] + GATE_Y
    gate_vdd = gate_vss + GATE_HEIGHT
    macro.hwire("M1", gate_vss, vss_left - 0.20, GATE_X[2] + 2.40, 0.44)
    macro.stack(vss_left, gate_vss, "M1", "M2")
    switch_vdd_x, switch_vdd_y = switch.port("VDD")
    macro.hwire("M1", gate_vdd, vdd_left - 0.20, switch_vdd_x, 0.44)
    macro.stack(vdd_left, gate_vdd, "M1", "M2")

    # the header's own supply from the gate row's VDD line
    macro.stack(switch_vdd_x, gate_vdd, "M1", "M2")
    macro.vwire("M2", switch_vdd_x, gate_vdd, switch_vdd_y, POWER_WIRE)
    macro.stack(switch_vdd_x, switch_vdd_y, "M1", "M2")

    # decoder rails to the spines beside it
    extend(rowdec, "VSS", vss_gap - 0.20, vss_gap)
    extend(rowdec, "VDD", vdd_gap - 0.20, vdd_gap)

    # sense rails and the margin bias's rails to the right spines; the core joins the bias by abutment
    extend(senses[-1], "VSS", vss_right + 0.20, vss_right)
    extend(senses[-1], "VDD", vdd_right + 0.20, vdd_right)
    extend(margin, "VSS", vss_right + 0.20, vss_right)
    extend(margin, "VDD", vdd_right + 0.20, vdd_right)

    # spines
    low_right = senses[-1].shape("VSS")[1]
    for x, low in ((vss_left, bottom_vss), (vss_gap, rowdec.shape("VSS")[1]), (vss_right, low_right)):
        macro.vwire("M2", x, low, top_vss, POWER_WIRE)
        macro.stack(x, top_vss, "M2", "M3")
    for x, low in ((vdd_left, gate_vdd), (vdd_gap, rowdec.shape("VDD")[1]), (vdd_right, low_right)):
        macro.vwire("M2", x, low, top_vdd, POWER_WIRE)
        macro.stack(x, top_vdd, "M2", "TM1")
    macro.hwire("M3", top_vss, vss_left, vss_right, 0.60)

    # VDD along the top edge and VSS along the bottom edge, both on TopMetal1
    for y in (top_vdd, bottom_vss):
        macro.rect("TM1", left - EDGE_REACH, y - STRAP_TM1 / 2, right + EDGE_REACH, y + STRAP_TM1 / 2)
    macro.stack(vss_left, bottom_vss, "M2", "TM1")
    switch_vss_x, switch_vss_y = switch.shape("VSS")[2] - 0.30 + 0.0, switch.shape("VSS")[1] + 0.30
    macro.stack(switch_vss_x, switch_vss_y, "M2", "TM1")
    macro.rect("TM1", switch_vss_x - STRAP_TM1 / 2, bottom_vss, switch_vss_x + STRAP_TM1 / 2, switch_vss_y)

    # the self-test's straps: VSS on down to the bottom edge, VDD up to a strap over its top edge
    bist_top = bist.box[3]
    vdd_bist = bist_top + STRAP_TM1 + 0.82
    stripes = {"VSS": [], "VDD": []}
    for polygon in bist.cell.polygons:
        if (polygon.layer, polygon.datatype) != METALS["TM1"]:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if y1 - y0 < bist.height - 0.01:
            continue
        net = stripe_net(bist.cell, (x0 + x1) / 2)
        xs = sorted(bist.point(x, 0)[0] for x in (x0, x1))
        stripes[net].append(xs)
    for x0, x1 in stripes["VSS"]:
        macro.rect("TM1", x0, bottom_vss, x1, bist.box[1])
    for x0, x1 in stripes["VDD"]:
        macro.rect("TM1", x0, bist_top, x1, vdd_bist + STRAP_TM1 / 2)
    header_x, header_y = header_landing(switch)
    macro.stack(header_x, header_y, "M2", "TM1")
    macro.rect("TM1", min(x0 for x0, _ in stripes["VDD"]), vdd_bist - STRAP_TM1 / 2, header_x + STRAP_TM1 / 2,
               vdd_bist + STRAP_TM1 / 2)
    macro.rect("TM1", header_x - STRAP_TM1 / 2, header_y, header_x + STRAP_TM1 / 2, vdd_bist)

    macro.pin("TM1", "VDD", left, top_vdd, STRAP_TM1, right - left + 2 * EDGE_REACH)
    macro.pin("TM1", "VSS", left, bottom_vss, STRAP_TM1, right - left + 2 * EDGE_REACH)


def stripe_net(cell, x):
    """The supply of a TopMetal1 stripe of the routed self-test. The flow labels one stripe of each
    net, and the stripes alternate between the two."""
    labels = {label.text: label.origin[0] for label in cell.labels if label.layer == METALS["TM1"][0]}
    if set(labels) != {"VDD", "VSS"}:
        raise ValueError(f"the self-test's TopMetal1 labels are {sorted(labels)}, expected VDD and VSS")
    steps = (x - labels["VSS"]) / (labels["VDD"] - labels["VSS"])
    if abs(steps - round(steps)) > 0.01:
        raise ValueError(f"the TopMetal1 stripe at x = {x} is off the grid of the labelled stripes")
    return "VSS" if round(steps) % 2 == 0 else "VDD"


def header_landing(switch):
    """Top of the header's first drain strap on Metal2, which carries VDD_BIST."""
    x0, y0, x1, y1 = switch.shape("VDD_BIST")
    return (x0 + x1) / 2, y1 - 0.20


def build(gds_folder, bist_gds, name="rimstone_rom"):
    cells = load_blocks(gds_folder, bist_gds)
    macro, blocks = draw_macro(cells, name)
    left, right = wire_macro(macro, blocks)
    power_macro(macro, blocks, left, right)

    # the same drawing with its lower left corner at the origin
    (x0, y0), _ = macro.cell.bounding_box()
    return macro.cell.copy(name, translation=(-x0, -y0), deep_copy=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and wire rimstone_rom.")
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn blocks")
    parser.add_argument("--bist", default="build/flow/results/ihp-sg13g2/rom_bist/base/6_final.gds")
    parser.add_argument("--out", default="build/gds/rimstone_rom.gds")
    args = parser.parse_args(argv)
    top = build(args.gds, args.bist)
    library = gdstk.Library("rimstone_rom", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    library.write_gds(str(partial), timestamp=TIMESTAMP)
    partial.replace(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
