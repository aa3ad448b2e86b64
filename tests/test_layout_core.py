import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from rimstone.codefile import read_code

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rom_core.py"
sys.path.insert(0, str(SCRIPT.parent))
import rom_core  # noqa: E402


def cell_gates(cell):
    """GatPoly shapes of the array, keyed by their rounded bounding box."""
    gates = set()
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == rom_core.GATPOLY and y0 > rom_core.BL_CONTACT_Y:
            gates.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return gates


def test_one_gate_per_stored_zero():
    words = read_code(ROOT / "rom" / "code.hex")
    zeros = sum(1 for word in words for bit in range(4) if not (word >> bit) & 1)
    assert len(cell_gates(rom_core.draw_core(words))) == zeros


def test_lone_zero_lands_on_its_string_and_word_line():
    words = [0xF] * 64
    words[0x15] = 0b1011                 # bit 2 of word 21: string 4 * 2 + 1, cell 5
    (x0, y0, x1, y1), = cell_gates(rom_core.draw_core(words))
    assert (x0 + x1) / 2 == pytest.approx(rom_core.string_x(9), abs=0.35)
    assert (y0 + y1) / 2 == pytest.approx(rom_core.word_line_y(5), abs=0.01)


def test_flipped_bit_changes_one_cell():
    words = read_code(ROOT / "rom" / "code.hex")
    flipped = list(words)
    flipped[19] ^= 0b0100
    before, after = cell_gates(rom_core.draw_core(words)), cell_gates(rom_core.draw_core(flipped))
    assert len(before ^ after) == 1


def test_script_writes_top_cell(tmp_path):
    out = tmp_path / "rom_core.gds"
    subprocess.run([sys.executable, str(SCRIPT), "--code", str(ROOT / "rom" / "code.hex"), "--out", str(out)],
                   check=True)
    library = gdstk.read_gds(str(out))
    assert [cell.name for cell in library.top_level()] == ["rom_core"]
    labels = {label.text for label in library.top_level()[0].labels}
    assert {"WL0", "WL15", "A4T", "A5C", "SN3", "VDD", "VSS"} <= labels


@pytest.mark.parametrize("text", [None, "1\n" * 40 + "z\n" + "1\n" * 23, "1\n" * 63])
def test_bad_code_file_fails_without_gds(tmp_path, text):
    code = tmp_path / "code.hex"
    if text is not None:
        code.write_text(text)
    out = tmp_path / "rom_core.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), "--code", str(code), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "code.hex" in result.stderr
    assert list(tmp_path.glob("rom_core.gds*")) == []


def test_two_builds_are_byte_identical(tmp_path):
    outs = [tmp_path / "first.gds", tmp_path / "second.gds"]
    for out in outs:
        subprocess.run([sys.executable, str(SCRIPT), "--code", str(ROOT / "rom" / "code.hex"), "--out", str(out)],
                       check=True)
    assert outs[0].read_bytes() == outs[1].read_bytes()


def test_32_cell_core_keeps_the_pitch_and_moves_its_top_up(tmp_path):
    words = read_code(ROOT / "tests" / "cases" / "string32.hex", 128)
    zeros = sum(1 for word in words for bit in range(4) if not (word >> bit) & 1)
    cell = rom_core.draw_core(words, "rom_core32", 32)
    assert len(cell_gates(cell)) == zeros
    labels = {label.text for label in cell.labels}
    assert {f"WL{row}" for row in range(32)} <= labels and "WL32" not in labels
    (x0, y0), (x1, y1) = cell.bounding_box()
    (u0, v0), (u1, v1) = rom_core.draw_core(read_code(ROOT / "rom" / "code.hex")).bounding_box()
    assert (x0, x1, y0) == pytest.approx((u0, u1, v0))
    assert y1 - v1 == pytest.approx(16 * rom_core.CELL_PITCH)


def test_script_names_a_32_cell_core_and_refuses_a_short_code_file(tmp_path):
    out = tmp_path / "rom_core32.gds"
    code = str(ROOT / "tests" / "cases" / "string32.hex")
    subprocess.run([sys.executable, str(SCRIPT), "--cells", "32", "--code", code, "--out", str(out)], check=True)
    top, = gdstk.read_gds(str(out)).top_level()
    assert top.name == "rom_core32"
    short = subprocess.run([sys.executable, str(SCRIPT), "--cells", "32", "--code", str(ROOT / "rom" / "code.hex"),
                            "--out", str(tmp_path / "short.gds")], capture_output=True, text=True)
    assert short.returncode != 0 and not (tmp_path / "short.gds").exists()
