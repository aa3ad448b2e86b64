"""Reading and mapping of the ROM code file."""

from pathlib import Path

WORDS = 64
BITS = 4
CELLS = 16
STRINGS = 16


class CodeFileError(ValueError):
    """A code file that can't be used, with its file and line in the message."""


def read_code(path):
    """Return the 64 words of a code file, word 0 first."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise CodeFileError(f"{path}: no such code file") from None
    except UnicodeDecodeError as error:
        raise CodeFileError(f"{path}: not plain ASCII text ({error.reason})") from None

    lines = text.splitlines()
    if not lines:
        raise CodeFileError(f"{path}:1: empty code file, {WORDS} words expected")

    words = []
    for number, line in enumerate(lines, start=1):
        digit = line.strip()
        if len(digit) != 1 or digit.lower() not in "0123456789abcdef":
            raise CodeFileError(f"{path}:{number}: expected one hex digit, found {line!r}")
        if len(words) == WORDS:
            raise CodeFileError(f"{path}:{number}: extra line, only {WORDS} words fit the macro")
        words.append(int(digit, 16))

    if len(words) < WORDS:
        raise CodeFileError(f"{path}:{len(lines)}: file ends after {len(words)} words, {WORDS} expected")
    return words


def string_of(bit, address):
    """Index of the string that holds a bit of a word (4b + A[5:4])."""
    return BITS * bit + (address >> 4)


def cell_of(address):
    """Cell position of a word within its strings (A[3:0], WL0 next to the bitline)."""
    return address & 0xF


def string_contents(words):
    """Stored bits of every string, cell 0 first, as a list of 16 lists."""
    strings = [[0] * CELLS for _ in range(STRINGS)]
    for address, word in enumerate(words):
        for bit in range(BITS):
            strings[string_of(bit, address)][cell_of(address)] = (word >> bit) & 1
    return strings
