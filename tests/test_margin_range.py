import subprocess
import sys
from pathlib import Path

from rimstone import margin_range

ROOT = Path(__file__).resolve().parent.parent


def code_file(tmp_path, zeros):
    """String 0 holds the only conducting read, with this many stored 0s under its bypasses."""
    words = [0] * 64
    for cell in range(zeros, 16):
        words[cell] = 1
    path = tmp_path / "code.hex"
    path.write_text("".join(f"{word:x}\n" for word in words))
    return path


def check(code):
    return subprocess.run([sys.executable, "-m", "rimstone.margin_range", "--code", str(code)],
                          cwd=ROOT, capture_output=True, text=True)


def test_short_weakest_read_warns_and_passes(tmp_path):
    low = margin_range.MARGIN_READS[0] - 1
    result = check(code_file(tmp_path, low))
    assert result.returncode == 0
    assert f"weakest conducting read has {low} transistors" in result.stderr
    assert "margin row will fail" in result.stderr


def test_qualification_code_and_the_range_ends_are_quiet(tmp_path):
    from conftest import QUALIFICATION_WORDS
    qualification = tmp_path / "qualification.hex"
    qualification.write_text("".join(f"{word:X}\n" for word in QUALIFICATION_WORDS))
    assert check(qualification).stderr == ""
    for zeros in (margin_range.MARGIN_READS[0], 15):
        assert check(code_file(tmp_path, zeros)).stderr == ""


def test_code_with_no_conducting_read_warns():
    assert "no SN-low read" in margin_range.warning([0] * 64)


def test_unreadable_code_file_fails(tmp_path):
    result = check(tmp_path / "none.hex")
    assert result.returncode == 1 and "no such code file" in result.stderr
