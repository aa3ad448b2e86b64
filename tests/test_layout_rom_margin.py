import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rom_margin.py"


def build(out):
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(out)], check=True)


def test_script_writes_top_cell_with_every_port(tmp_path):
    out = tmp_path / "rom_margin.gds"
    build(out)
    library = gdstk.read_gds(str(out))
    assert [cell.name for cell in library.top_level()] == ["rom_margin"]
    labels = {label.text for label in library.top_level()[0].labels}
    assert labels == {"MARGIN", "PB", "VDD", "VSS"}


def test_two_builds_are_byte_identical(tmp_path):
    outs = [tmp_path / "first.gds", tmp_path / "second.gds"]
    for out in outs:
        build(out)
    assert outs[0].read_bytes() == outs[1].read_bytes()
