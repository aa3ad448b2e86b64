"""The model's 32-cell and 16-cell reads under changes of the sense path and the core, from the
committed block table."""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.drawing import CELL_W  # noqa: E402
from model import rom_model, steps as selection  # noqa: E402
from rimstone.codefile import CodeFileError, read_code  # noqa: E402

CORNERS = ("ss", "sf", "fs")
HIGH_CORNERS = ("ff",)

# Node capacitance against cell width, by AC on 31-cell chains at 0.8, 1.2 and 1.6 um with the drawn
# cell's diffusion: all but 0.03 fF of a string node grows with W, and the extracted core adds
# 0.024 fF of wire to each. On the 32-cell core typed out, the bitline end of the string adds 0.95 fF/um
# to SN.
NODE_FIXED_F = 0.054e-15
SENSE_NODE_F_PER_UM = 0.95e-15

# The 32-cell core typed out with 2 um transmission gates in its tree muxes carries 11.8 fF more on SN
# at ss.
WIDE_MUX_SENSE_EXTRA_F = 11.8e-15


class Setting:
    """Block figures and core loads of one lever setting, for the 16-cell and the 32-cell core. The
    cells' threshold sets the fill level of a blocked string's inner nodes, so a lever that scales the
    string's resistances keeps the level of the committed figures."""

    def __init__(self, blocks, loads16, loads32, fills):
        self.blocks, self.loads16, self.loads32, self.fills = blocks, loads16, loads32, fills


def base(blocks):
    return Setting(blocks, rom_model.CoreLoads.of(blocks), rom_model.string32_loads(blocks),
                   {cells: rom_model.fill_level(blocks, cells - 1) for cells in (16, 32)})


def scaled_cells(blocks, factor):
    return replace(blocks, cells15_ohm=tuple(r * factor for r in blocks.cells15_ohm),
                   cells31_ohm=tuple(r * factor for r in blocks.cells31_ohm),
                   string15_low_ohm=blocks.string15_low_ohm * factor)


def wider_node(loads, width):
    grows = loads.string_node_f - NODE_FIXED_F
    return rom_model.CoreLoads(loads.sense_node_f + SENSE_NODE_F_PER_UM * (width - CELL_W),
                               NODE_FIXED_F + grows * width / CELL_W)


def cell_width(width):
    def apply(setting):
        return Setting(scaled_cells(setting.blocks, CELL_W / width), wider_node(setting.loads16, width),
                       wider_node(setting.loads32, width), setting.fills)
    return apply


def later_precharge(delay):
    def apply(setting):
        steps = tuple(replace(step, precharge_end_s=step.precharge_end_s + delay) for step in setting.blocks.steps)
        return Setting(replace(setting.blocks, steps=steps), setting.loads16, setting.loads32, setting.fills)
    return apply


def keeper(factor):
    def apply(setting):
        return Setting(replace(setting.blocks, keeper_a=setting.blocks.keeper_a * factor), setting.loads16,
                       setting.loads32, setting.fills)
    return apply


def trip(shift):
    def apply(setting):
        return Setting(replace(setting.blocks, trip_v=setting.blocks.trip_v + shift), setting.loads16,
                       setting.loads32, setting.fills)
    return apply


def wider_mux(setting):
    def heavier(loads):
        return replace(loads, sense_node_f=loads.sense_node_f + WIDE_MUX_SENSE_EXTRA_F)
    return Setting(replace(setting.blocks, mux_ohm=setting.blocks.mux_ohm * 0.5), heavier(setting.loads16),
                   heavier(setting.loads32), setting.fills)


def chain(*levers):
    def apply(setting):
        for lever in levers:
            setting = lever(setting)
        return setting
    return apply


LEVERS = (
    ("none", chain()),
    ("(a) cell 1.2 um", cell_width(1.2)),
    ("(a) cell 1.6 um", cell_width(1.6)),
    ("(b) PRE_N end +0.25 ns", later_precharge(0.25e-9)),
    ("(b) PRE_N end +0.5 ns", later_precharge(0.5e-9)),
    ("(c) keeper x 0.5", keeper(0.5)),
    ("(c) keeper x 0.33", keeper(0.33)),
    ("(d) trip +30 mV", trip(0.030)),
    ("(d) trip +60 mV", trip(0.060)),
    ("(e) mux ohm x 0.5", wider_mux),
    ("(a)+(c) cell 1.6 um, keeper x 0.5", chain(cell_width(1.6), keeper(0.5))),
    ("(a)+(b) cell 1.6 um, PRE_N +0.5 ns", chain(cell_width(1.6), later_precharge(0.5e-9))),
    ("(a)+(b)+(c) cell 1.6 um, PRE_N +0.5 ns, keeper x 0.5",
     chain(cell_width(1.6), later_precharge(0.5e-9), keeper(0.5))),
    ("(c)+(d) keeper x 0.5, trip +60 mV", chain(keeper(0.5), trip(0.060))),
)


def figures(setting, words):
    """32-cell access and margins, then the 16-cell ones over the code file's steps."""
    b = setting.blocks
    access32, low32 = rom_model.lone_bypass_access(b, 31, 32, loads=setting.loads32)
    high32 = rom_model.lone_block_level(b, 31, 32, loads=setting.loads32, fill_v=setting.fills[32])
    model = rom_model.RomModel(b, words, loads=setting.loads16)
    high16, low16 = model.sense_margins()
    high16 = min(high16, rom_model.lone_block_level(b, 15, 16, loads=setting.loads16, fill_v=setting.fills[16]) - b.trip_v)
    return {"access32": access32 * 1e9, "low32": (b.trip_v - low32) * 1e3, "high32": (high32 - b.trip_v) * 1e3,
            "access16": model.worst_step().access_s * 1e9, "low16": low16 * 1e3, "high16": high16 * 1e3}


def lever_rows(table, words, corners=CORNERS, high_corners=HIGH_CORNERS):
    rows = []
    for name, lever in LEVERS:
        for corner in corners + high_corners:
            found = figures(lever(base(table[corner][0])), words)
            rows.append(dict(lever=name, corner=corner, high_only=corner not in corners, **found))
    return rows


def text(rows):
    head = ("| lever | corner | 32 access ns | 32 SN-low margin mV | 32 SN-high margin mV | 16 access ns | "
            "16 SN-low margin mV | 16 SN-high margin mV |")
    lines = [head, "|" + "---|" * 8]
    for row in rows:
        if row["high_only"]:
            cells = ["", "", f"{row['high32']:.0f}", "", "", f"{row['high16']:.0f}"]
        else:
            cells = [f"{row['access32']:.3f}", f"{row['low32']:.0f}", f"{row['high32']:.0f}",
                     f"{row['access16']:.3f}", f"{row['low16']:.0f}", f"{row['high16']:.0f}"]
        lines.append(f"| {row['lever']} | {row['corner']} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=selection.TABLE)
    parser.add_argument("--code", default="rom/code.hex")
    args = parser.parse_args(argv)
    try:
        table = selection.read_table(ROOT / args.table)
        words = read_code(ROOT / args.code)
        rows = lever_rows(table, words)
    except (selection.SelectionError, rom_model.ModelError, CodeFileError) as error:
        print(f"levers: {error}", file=sys.stderr)
        return 1
    print(text(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
