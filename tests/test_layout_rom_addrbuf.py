import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout"
sys.path.insert(0, str(LAYOUT))
import rom_addrbuf  # noqa: E402
import rom_addrbuf_row  # noqa: E402
from drawing import METAL1, METAL2, PIN  # noqa: E402

CELLS = {
    "rom_addrbuf": rom_addrbuf.draw_addrbuf,
    "rom_addrbuf_row": rom_addrbuf_row.draw_addrbuf_row,
}


def schematic_ports(name):
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        if line.lower().startswith(f".subckt {name} "):
            return line.split()[2:]
    raise AssertionError(f"no .subckt {name} line")


def build(name, out):
    subprocess.run([sys.executable, str(LAYOUT / f"{name}.py"), "--out", str(out)], check=True)
    return gdstk.read_gds(str(out))


@pytest.mark.parametrize("name", CELLS)
def test_script_writes_top_cell_with_every_port(tmp_path, name):
    library = build(name, tmp_path / f"{name}.gds")
    top, = library.top_level()
    assert top.name == name
    labels = {label.text: label for label in top.labels}
    assert set(labels) == set(schematic_ports(name))

    # signal ports on Metal2, A and BA at the left, AT and AC at the right
    for port in ("A", "BA", "TEST", "AT", "AC"):
        assert (labels[port].layer, labels[port].texttype) == PIN[METAL2]
    for port in ("A", "BA"):
        assert labels[port].origin[0] < 3.0
    for port in ("AT", "AC"):
        assert labels[port].origin[0] > rom_addrbuf.WIDTH - 1.0

    # rails on Metal1, VSS at the bottom edge and VDD at the top
    (_, _), (_, height) = top.bounding_box()
    for port, y in (("VSS", 0.0), ("VDD", height)):
        assert (labels[port].layer, labels[port].texttype) == PIN[METAL1]
        assert labels[port].origin[1] == pytest.approx(y, abs=rom_addrbuf.RAIL)


@pytest.mark.parametrize("name", CELLS)
def test_outline_starts_at_the_origin(name):
    (x0, y0), (x1, _) = CELLS[name]().bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0))
    assert x1 == pytest.approx(rom_addrbuf.WIDTH)


def test_both_cells_stack_in_one_column():
    widths, test_lines = [], []
    for draw in CELLS.values():
        cell = draw()
        (_, _), (width, height) = cell.bounding_box()
        widths.append(width)

        # the TEST line runs from edge to edge, so stacked cells join it
        lines = [polygon.bounding_box() for polygon in cell.polygons
                 if (polygon.layer, polygon.datatype) == METAL2
                 and polygon.bounding_box()[0][1] == pytest.approx(0.0)
                 and polygon.bounding_box()[1][1] == pytest.approx(height)]
        assert len(lines) == 1
        (left, _), (right, _) = lines[0]
        test_lines.append((left + right) / 2)
        test_label, = [label for label in cell.labels if label.text == "TEST"]
        assert test_label.origin[0] == pytest.approx(test_lines[-1])
    assert widths[0] == pytest.approx(widths[1])
    assert test_lines[0] == pytest.approx(test_lines[1])


@pytest.mark.parametrize("name", CELLS)
def test_two_builds_are_byte_identical(tmp_path, name):
    outs = [tmp_path / "first.gds", tmp_path / "second.gds"]
    for out in outs:
        build(name, out)
    assert outs[0].read_bytes() == outs[1].read_bytes()
