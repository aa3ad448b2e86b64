import subprocess
import sys
from pathlib import Path

import gdstk

from conftest import QUALIFICATION_WORDS
from rimstone.codefile import read_code

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rom_margin.py"
sys.path.insert(0, str(SCRIPT.parent))
import rom_core  # noqa: E402
import rom_margin  # noqa: E402


def build(out, code=ROOT / "rom" / "code.hex"):
    subprocess.run([sys.executable, str(SCRIPT), "--code", str(code), "--out", str(out)], check=True)


def replica_gates(cell):
    """Centre heights of the GatPoly shapes over the replica string, above its bitline contact."""
    return sorted(round((polygon.bounding_box()[0][1] + polygon.bounding_box()[1][1]) / 2, 3)
                  for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == rom_core.GATPOLY
                  and polygon.bounding_box()[0][1] > rom_core.BL_CONTACT_Y)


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


def test_qualification_replica_has_fifteen_gates():
    gates = replica_gates(rom_margin.draw_margin(QUALIFICATION_WORDS))
    assert gates == [rom_core.word_line_y(cell) for cell in range(15)]


def test_shorter_weakest_read_draws_that_many_gates(tmp_path):
    # string 2 (bit 0, A[5:4] = 2) holds the only conducting read, stored 0s in cells 4, 5 and 11
    words = [0] * 64
    for cell in range(16):
        words[32 + cell] = 0 if cell in (4, 5, 11) else 1
    code = tmp_path / "code.hex"
    code.write_text("".join(f"{word:x}\n" for word in words))
    out = tmp_path / "rom_margin.gds"
    build(out, code)
    gates = replica_gates(gdstk.read_gds(str(out)).top_level()[0])
    assert gates == [rom_core.word_line_y(cell) for cell in (4, 5, 11)]


def test_bad_code_file_fails_without_gds(tmp_path):
    code = tmp_path / "code.hex"
    code.write_text("1\n" * 40)
    out = tmp_path / "rom_margin.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), "--code", str(code), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "file ends after 40 words" in result.stderr
    assert not out.exists()
