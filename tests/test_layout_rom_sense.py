import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rom_sense.py"
sys.path.insert(0, str(SCRIPT.parent))
import rom_sense  # noqa: E402
from drawing import METAL2, PIN  # noqa: E402


def schematic_ports():
    for line in (ROOT / "cells" / "rom_sense.spice").read_text().splitlines():
        if line.lower().startswith(".subckt rom_sense"):
            return line.split()[2:]
    raise AssertionError("no .subckt rom_sense line")


def build(out):
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(out)], check=True)
    return gdstk.read_gds(str(out))


def test_script_writes_top_cell_with_every_port(tmp_path):
    library = build(tmp_path / "rom_sense.gds")
    top, = library.top_level()
    assert top.name == "rom_sense"
    labels = {label.text: label for label in top.labels}
    assert set(labels) == set(schematic_ports())

    # SN enters from the core above, D leaves at the bottom, both on Metal2
    for name, y in (("SN", rom_sense.HEIGHT), ("D", 0.0)):
        assert (labels[name].layer, labels[name].texttype) == PIN[METAL2]
        assert labels[name].origin[1] == pytest.approx(y, abs=0.15)


def test_cell_fits_the_mux_group_pitch():
    (x0, y0), (x1, y1) = rom_sense.draw_sense().bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0))
    assert (x1, y1) == pytest.approx((rom_sense.WIDTH, rom_sense.HEIGHT))
    assert rom_sense.WIDTH <= 6.4


def test_two_builds_are_byte_identical(tmp_path):
    outs = [tmp_path / "first.gds", tmp_path / "second.gds"]
    for out in outs:
        build(out)
    assert outs[0].read_bytes() == outs[1].read_bytes()
