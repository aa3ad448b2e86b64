import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rom_atd.py"
sys.path.insert(0, str(SCRIPT.parent))
import rom_atd  # noqa: E402
import rom_core  # noqa: E402
from drawing import METAL1, METAL2, PIN  # noqa: E402


def schematic_ports():
    for line in (ROOT / "cells" / "rom_atd.spice").read_text().splitlines():
        if line.lower().startswith(".subckt rom_atd "):
            return line.split()[2:]
    raise AssertionError("no .subckt rom_atd line")


def build(out):
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(out)], check=True)
    return gdstk.read_gds(str(out))


def test_script_writes_top_cell_with_every_port(tmp_path):
    library = build(tmp_path / "rom_atd.gds")
    top, = library.top_level()
    assert top.name == "rom_atd"
    labels = {label.text: label for label in top.labels}
    assert set(labels) == set(schematic_ports())
    (_, _), (_, height) = top.bounding_box()

    # the inputs in order along the top edge, PRE_N to their right, all on Metal2
    inputs = [labels[f"A{bit}T"] for bit in range(6)] + [labels["PRE_N"]]
    for label in inputs:
        assert (label.layer, label.texttype) == PIN[METAL2]
        assert label.origin[1] == pytest.approx(height, abs=0.30)
    xs = [label.origin[0] for label in inputs]
    assert xs == sorted(xs)
    for name in ("VDD", "VSS"):
        assert (labels[name].layer, labels[name].texttype) == PIN[METAL1]


def test_outline_starts_at_the_origin():
    (x0, y0), (x1, y1) = rom_atd.draw_atd().bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0))
    assert x1 > rom_core.RIGHT - rom_core.LEFT


def test_dummy_word_line_is_a_core_word_line():
    cell = rom_atd.draw_atd()
    length = rom_core.RIGHT - rom_core.LEFT
    lines = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != METAL1 or len(polygon.points) != 4:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs((x1 - x0) - length) < 1e-6 and abs((y1 - y0) - rom_core.WORD_LINE) < 1e-6:
            lines.append(polygon)
    assert len(lines) == 1

    # sixteen cell gates at the string pitch, each with its contacted pad under the line
    (_, bottom), (_, top) = lines[0].bounding_box()
    gates = []
    for polygon in cell.polygons:
        (x0, y0), (_, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == (5, 0) and abs((y0 + y1) - (bottom + top)) < 1e-6:
            gates.append(x0)
    gates.sort()
    assert len(gates) == 16
    steps = {round(b - a, 6) for a, b in zip(gates, gates[1:])}
    assert steps == {rom_core.STRING_PITCH}


def test_two_builds_are_byte_identical(tmp_path):
    outs = [tmp_path / "first.gds", tmp_path / "second.gds"]
    for out in outs:
        build(out)
    assert outs[0].read_bytes() == outs[1].read_bytes()


def test_dummy_word_line_cells_are_the_core_cell():
    from drawing import CELL_L, CELL_W
    cells = [line.split() for line in (ROOT / "cells" / "rom_atd.spice").read_text().splitlines()
             if line.startswith("XMNcell")]
    assert len(cells) == 16
    for fields in cells:
        assert f"w={CELL_W:g}u" in fields and f"l={CELL_L:g}u" in fields
