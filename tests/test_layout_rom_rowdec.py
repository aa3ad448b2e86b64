import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rom_rowdec.py"
sys.path.insert(0, str(SCRIPT.parent))
import rom_rowdec  # noqa: E402
from drawing import METAL1, METAL2, PIN  # noqa: E402

INPUTS = ["A0T", "A0C", "A1T", "A1C", "A2T", "A2C", "A3T", "A3C"]
WORD_LINES = [f"WL{i}" for i in range(16)]


def schematic_ports():
    for line in (ROOT / "cells" / "rom_rowdec.spice").read_text().splitlines():
        if line.lower().startswith(".subckt rom_rowdec "):
            return line.split()[2:]
    raise AssertionError("no .subckt rom_rowdec line")


def build(out):
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(out)], check=True)
    return gdstk.read_gds(str(out))


@pytest.fixture(scope="module")
def top(tmp_path_factory):
    library = build(tmp_path_factory.mktemp("rowdec") / "rom_rowdec.gds")
    cell, = library.top_level()
    return cell


def labels_of(cell):
    return {label.text: label for label in cell.labels}


def test_script_writes_top_cell_with_every_port(top):
    assert top.name == "rom_rowdec"
    assert set(labels_of(top)) == set(schematic_ports())


def test_outline_starts_at_the_origin(top):
    (x0, y0), (x1, y1) = top.bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0))
    assert (x1, y1) == pytest.approx((rom_rowdec.WIDTH, rom_rowdec.HEIGHT))


def test_inputs_are_metal2_pads_near_the_left_edge(top):
    labels = labels_of(top)
    pads = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == METAL2]
    for name in INPUTS:
        label = labels[name]
        assert (label.layer, label.texttype) == PIN[METAL2]
        x, y = label.origin
        assert x < rom_rowdec.PREDECODER_X
        under = [p for p in pads if p.contain(label.origin)]
        assert under, name
        (px0, py0), (px1, py1) = under[0].bounding_box()
        assert px1 - px0 >= 0.30 and py1 - py0 >= 0.30


def test_word_lines_leave_on_metal1_at_the_right_edge_in_order(top):
    labels = labels_of(top)
    metal1 = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == METAL1]
    ys = []
    for name in WORD_LINES:
        label = labels[name]
        assert (label.layer, label.texttype) == PIN[METAL1]
        x, y = label.origin
        assert x == pytest.approx(rom_rowdec.WIDTH, abs=0.15)
        ys.append(y)

        # a straight stub of at least 0.6 um ends on the edge, with no other Metal1 near its end
        stub, = [p for p in metal1 if p.contain(label.origin)]
        (sx0, sy0), (sx1, sy1) = stub.bounding_box()
        assert sx1 == pytest.approx(rom_rowdec.WIDTH)
        assert sx1 - sx0 >= 0.6
        keep_out = gdstk.rectangle((sx1 - 0.6 - 0.3, sy0 - 0.3), (sx1, sy1 + 0.3))
        others = [p for p in metal1 if p is not stub]
        assert not gdstk.boolean(keep_out, others, "and"), name
    assert ys == sorted(ys)


def test_two_builds_are_byte_identical(tmp_path):
    outs = [tmp_path / "first.gds", tmp_path / "second.gds"]
    for out in outs:
        build(out)
    assert outs[0].read_bytes() == outs[1].read_bytes()
