from pathlib import Path

import pytest

from rimstone.codefile import (CodeFileError, read_code, replica_bits, string_contents, string_of, weakest_read,
                               words_for)

from conftest import QUALIFICATION_WORDS


def write(tmp_path, text):
    path = tmp_path / "code.hex"
    path.write_text(text)
    return path


def test_reads_64_words_in_order(tmp_path):
    words = read_code(write(tmp_path, "".join(f"{i % 16:x}\n" for i in range(64))))
    assert words[:3] == [0, 1, 2] and words[15] == 15 and words[63] == 15


@pytest.mark.parametrize(
    "text, where",
    [
        ("", ":1: empty"),
        ("1\n" * 63, ":63: file ends after 63 words"),
        ("1\n" * 65, ":65: extra line"),
        ("1\n" * 10 + "g\n" + "1\n" * 53, ":11: expected one hex digit"),
        ("1\n" * 20 + "12\n" + "1\n" * 43, ":21: expected one hex digit"),
        ("1\n" * 30 + "\n" + "1\n" * 33, ":31: expected one hex digit"),
    ],
)
def test_bad_files_name_file_and_line(tmp_path, text, where):
    path = write(tmp_path, text)
    with pytest.raises(CodeFileError) as error:
        read_code(path)
    assert str(path) + where in str(error.value)


def test_comment_lines_are_skipped_and_counted(tmp_path):
    words = read_code(write(tmp_path, "# generated\n" + "a\n" * 30 + "  # middle\n" + "5\n" * 34))
    assert words[0] == 10 and words[30] == 5 and len(words) == 64
    with pytest.raises(CodeFileError, match=":3: expected one hex digit"):
        read_code(write(tmp_path, "# generated\n1\nx # no\n" + "1\n" * 62))


def test_missing_file(tmp_path):
    with pytest.raises(CodeFileError, match="no such code file"):
        read_code(tmp_path / "absent.hex")


def test_address_map():
    # bit b of word A sits in string 4b + A[5:4] at cell A[3:0]
    assert string_of(0, 0) == 0 and string_of(0, 16) == 1 and string_of(3, 63) == 15 and string_of(2, 47) == 10
    words = [0] * 64
    words[37] = 0b0100
    strings = string_contents(words)
    assert strings[4 * 2 + 2][5] == 1
    assert sum(map(sum, strings)) == 1


def test_qualification_writer_gives_a_code_file_that_reads_back(tmp_path):
    import subprocess
    import sys

    root = Path(__file__).resolve().parent.parent
    out = tmp_path / "code.hex"
    subprocess.run([sys.executable, str(root / "rom" / "gen_qualification.py"), str(out)], check=True)
    assert read_code(out) == QUALIFICATION_WORDS


def test_qualification_pattern_holds_the_four_kinds_under_every_bit():
    strings = string_contents(QUALIFICATION_WORDS)
    for bit in range(4):
        ones = sorted(sum(strings[4 * bit + group]) for group in range(4))
        assert ones[0] == 0 and ones[1] == 1 and ones[3] == 16 and 1 < ones[2] < 16


def test_reads_128_words_for_32_cell_strings(tmp_path):
    words = read_code(write(tmp_path, "0\n" * 127 + "9\n"), words_for(32))
    assert len(words) == 128 and words[127] == 9


def test_64_words_are_short_of_the_32_cell_core(tmp_path):
    path = write(tmp_path, "1\n" * 64)
    with pytest.raises(CodeFileError) as error:
        read_code(path, words_for(32))
    assert str(path) + ":64: file ends after 64 words, 128 expected" in str(error.value)


def test_address_map_of_32_cell_strings():
    # bit b of word A sits in string 4b + A[6:5] at cell A[4:0]
    assert string_of(0, 31, 32) == 0 and string_of(0, 32, 32) == 1 and string_of(3, 127, 32) == 15
    words = [0] * 128
    words[69] = 0b0100
    strings = string_contents(words, 32)
    assert len(strings[0]) == 32
    assert strings[4 * 2 + 2][5] == 1
    assert sum(map(sum, strings)) == 1


def test_word_count_must_fill_the_strings():
    with pytest.raises(CodeFileError, match="64 words don't fill 16 strings of 32 cells"):
        string_contents([0] * 64, 32)


def with_string(index, bits, words=None):
    """Words with one string's cells set, cell 0 first."""
    words = list(words) if words else [0] * 64
    bit, group = divmod(index, 4)
    for cell, stored in enumerate(bits):
        address = 16 * group + cell
        words[address] = words[address] & ~(1 << bit) | stored << bit
    return words


def test_weakest_read_counts_zeros_of_conducting_strings_only():
    # string 6 holds 9 zeros and string 2 holds 4; the all-zero strings conduct nowhere
    words = with_string(6, [1] * 7 + [0] * 9, with_string(2, [0] * 4 + [1] * 12))
    assert weakest_read(words) == 9
    words = with_string(3, [0] * 12 + [1] * 4, words)
    assert weakest_read(words) == 12


def test_weakest_read_of_the_qualification_code_and_of_plain_codes():
    assert weakest_read(QUALIFICATION_WORDS) == 15
    assert weakest_read([0xF] * 64) == 0
    assert weakest_read([0] * 64) is None


def test_replica_copies_the_first_string_of_the_weakest_read():
    first = [1, 0, 0, 1, 0, 0, 0, 1] + [1] * 8
    later = [0] * 5 + [1] * 11
    words = with_string(9, later, with_string(5, first, with_string(1, [0, 1, 1, 1] * 4)))
    assert replica_bits(words) == first
    assert replica_bits(QUALIFICATION_WORDS) == [0] * 15 + [1]


def test_replica_of_a_code_with_no_conducting_read_is_the_longest_one():
    assert replica_bits([0] * 64) == [0] * 15 + [1]
