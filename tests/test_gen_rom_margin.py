import re
import sys
from pathlib import Path

from rimstone.codefile import read_code, replica_bits

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
import gen_rom_margin  # noqa: E402


def replica_cells(text):
    return re.findall(r"^XMC(\d+) (\S+) VDD (\S+) VSS sg13_lv_nmos w=0.8u l=0.13u", text, re.M)


def shorter_code(zeros):
    """String 1 (bit 0, A[5:4] = 1) holds the only conducting read: stored 0s in its lowest cells."""
    words = [0] * 64
    for cell in range(zeros, 16):
        words[16 + cell] = 1
    return words


def test_committed_netlist_matches_the_code_file():
    words = read_code(ROOT / "rom" / "code.hex")
    built = gen_rom_margin.netlist(words, "rom/code.hex")
    assert (ROOT / "cells" / "rom_margin.spice").read_text() == built
    assert len(replica_cells(built)) == replica_bits(words).count(0)


def test_shorter_weakest_read_gives_that_many_replica_transistors():
    text = gen_rom_margin.netlist(shorter_code(6), "x")
    cells = replica_cells(text)
    assert [int(cell) for cell, _, _ in cells] == list(range(6))
    assert cells[0][1] == "REPLICA_BL" and cells[-1][2] == "VSS"
    assert re.search(r"^XMN1 REPLICA_M MARGIN REPLICA_BL VSS ", text, re.M)
    # the bias itself does not change with the code
    assert re.findall(r"^XMDIODE PB PB VDD VDD sg13_lv_pmos w=0.5u l=0.5u", text, re.M)


def test_replica_keeps_the_bypass_positions_of_its_string():
    words = shorter_code(0)
    for cell in (2, 3, 9):
        words[16 + cell] = 0
    cells = {int(cell): (drain, source) for cell, drain, source in replica_cells(gen_rom_margin.netlist(words, "x"))}
    assert sorted(cells) == [2, 3, 9]
    assert cells[2][0] == "REPLICA_BL" and cells[2][1] == cells[3][0] and cells[9][1] == "VSS"


def test_mux_alone_ties_the_replica_mux_to_ground():
    text = gen_rom_margin.netlist(shorter_code(0), "x")
    assert not replica_cells(text)
    assert re.search(r"^XMN1 REPLICA_M MARGIN VSS VSS ", text, re.M)
    assert re.search(r"^XMP1 REPLICA_M MARGIN_N VSS VDD ", text, re.M)


def test_bad_code_file_fails_without_netlist(tmp_path):
    bad = tmp_path / "bad.hex"
    bad.write_text("1\n" * 63)
    out = tmp_path / "rom_margin.spice"
    assert gen_rom_margin.main(["--code", str(bad), "--out", str(out)]) == 1
    assert not out.exists()
