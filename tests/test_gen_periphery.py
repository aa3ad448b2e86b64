import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("periphery")
    subprocess.run([sys.executable, str(ROOT / "cells" / "gen_periphery.py"), str(folder)], check=True)
    return folder


def test_committed_periphery_matches_its_generator(generated):
    for cell in ("rom_addrbuf", "rom_rowdec", "rom_atd"):
        assert (generated / f"{cell}.spice").read_text() == (ROOT / "cells" / f"{cell}.spice").read_text(), cell


def test_every_word_line_has_one_decoder_row(generated):
    text = (generated / "rom_rowdec.spice").read_text()
    for row in range(16):
        low, high = row & 3, row >> 2
        assert f"XMNrow{row}a row{row}_n low{low} " in text and f" high{high} VSS VSS" in text
        assert f"XMNword{row} WL{row} row{row} VSS VSS" in text
