import re
import subprocess
import sys
from pathlib import Path

from rimstone.codefile import read_code

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))
import gen_rom_core  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def cells_of(text):
    return re.findall(r"^XC(\d+)_(\d+) (\S+) WL(\d+) (\S+) VSS sg13_lv_nmos", text, re.M)


def test_one_transistor_per_stored_zero():
    words = read_code(ROOT / "rom" / "code.hex")
    text = gen_rom_core.netlist(words, "code.hex")
    zeros = sum(1 for word in words for bit in range(4) if not (word >> bit) & 1)
    assert len(cells_of(text)) == zeros


def test_a_lone_bypass_merges_its_two_nets():
    words = [0] * 64
    words[16 * 1 + 5] = 0b0001       # string 1, cell 5
    text = gen_rom_core.netlist(words, "x")
    devices = {(int(s), int(c)): (d, src) for s, c, d, _, src in cells_of(text)}
    assert (1, 5) not in devices
    assert devices[(1, 4)][1] == devices[(1, 6)][0]
    assert devices[(1, 0)][0] == "BL1" and devices[(1, 15)][1] == "VSS"


def test_all_ones_string_ties_its_mux_input_to_ground():
    words = [0b0001] * 16 + [0] * 48     # string 0 all bypasses
    text = gen_rom_core.netlist(words, "x")
    assert not any(s == "0" for s, *_ in cells_of(text))
    assert re.search(r"^XN0_0 VSS A4C M0_0 ", text, re.M)
    assert not re.search(r"^CBL0 ", text, re.M)


def test_mux_selects_by_a4_then_a5():
    text = gen_rom_core.netlist([0] * 64, "x")
    # string 4b + A[5:4]: A4 high picks the odd string of a pair, A5 high the second pair
    assert re.search(r"^XN2_1 BL9 A4T M2_0 ", text, re.M)
    assert re.search(r"^XN2_5 M2_1 A5T SN2 ", text, re.M)
    assert re.search(r"^XP2_4 M2_0 A5T SN2 VDD sg13_lv_pmos", text, re.M)


def test_committed_netlist_matches_code_file():
    built = gen_rom_core.netlist(read_code(ROOT / "rom" / "code.hex"), "rom/code.hex", wire_loads=False)
    assert (ROOT / "cells" / "rom_core.spice").read_text() == built


def test_bad_code_file_leaves_output_untouched(tmp_path):
    out = tmp_path / "rom_core.spice"
    out.write_text("previous\n")
    bad = tmp_path / "bad.hex"
    bad.write_text("1\n" * 40 + "z\n")
    result = subprocess.run(
        [sys.executable, str(ROOT / "cells" / "gen_rom_core.py"), "--code", str(bad), "--out", str(out)],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert f"{bad}:41:" in result.stderr
    assert out.read_text() == "previous\n"


def test_missing_code_file_fails(tmp_path):
    status = gen_rom_core.main(["--code", str(tmp_path / "none.hex"), "--out", str(tmp_path / "o.spice")])
    assert status == 1 and not (tmp_path / "o.spice").exists()


def test_32_cell_variant_of_the_string32_code():
    words = read_code(ROOT / "tests" / "cases" / "string32.hex", 128)
    text = gen_rom_core.netlist(words, "string32.hex", cells=32)
    header = re.search(r"^\.subckt (\S+) (.*)$", text, re.M)
    assert header.group(1) == "rom_core32"
    assert header.group(2).split()[:33] == [f"WL{cell}" for cell in range(32)] + ["A4T"]
    devices = {(int(s), int(c)): (d, src) for s, c, d, _, src in cells_of(text)}
    # string 0: 31 transistors, the bypass at WL31 ties the last one to ground
    assert sorted(c for s, c in devices if s == 0) == list(range(31))
    assert devices[(0, 30)][1] == "VSS"
    # string 1: bypass at WL0 puts cell 1 on the bitline
    assert sorted(c for s, c in devices if s == 1) == list(range(1, 32))
    assert devices[(1, 1)][0] == "BL1" and devices[(1, 31)][1] == "VSS"
    assert re.search(r"^CBL0 BL0 VSS 12f$", text, re.M)
    assert "A[6:5] = 1" in text


def test_32_cells_refuse_a_64_word_file(tmp_path):
    status = gen_rom_core.main(["--cells", "32", "--code", str(ROOT / "rom" / "code.hex"),
                                "--out", str(tmp_path / "o.spice")])
    assert status == 1 and not (tmp_path / "o.spice").exists()
