import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rom_bist_switch.py"
sys.path.insert(0, str(SCRIPT.parent))
import rom_bist_switch  # noqa: E402
from drawing import GATPOLY  # noqa: E402

SCHEMATIC = (ROOT / "cells" / "rom_bist_switch.spice").read_text()


def schematic_ports():
    line, = [line for line in SCHEMATIC.splitlines() if line.lower().startswith(".subckt rom_bist_switch ")]
    return line.split()[2:]


def build(out):
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(out)], check=True)
    top, = gdstk.read_gds(str(out)).top_level()
    return top


def test_every_port_is_labelled_and_the_outline_starts_at_the_origin(tmp_path):
    top = build(tmp_path / "rom_bist_switch.gds")
    assert top.name == "rom_bist_switch"
    assert {label.text for label in top.labels} == set(schematic_ports())
    (x0, y0), _ = top.bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0))


def test_decap_gates_match_the_schematic_count():
    units = int(re.search(r"^XMdecap .* m=(\d+)", SCHEMATIC, re.MULTILINE).group(1))
    gates = [polygon for polygon in rom_bist_switch.draw_switch().polygons
             if (polygon.layer, polygon.datatype) == GATPOLY]
    decaps = [polygon for polygon in gates
              if polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0] == pytest.approx(rom_bist_switch.DECAP_L)]
    assert rom_bist_switch.DECAP_GATES == units
    assert len(decaps) == units


def test_two_builds_are_byte_identical(tmp_path):
    outs = [tmp_path / "first.gds", tmp_path / "second.gds"]
    for out in outs:
        build(out)
    assert outs[0].read_bytes() == outs[1].read_bytes()
