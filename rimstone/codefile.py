"""Reading and mapping of the ROM code file."""

from pathlib import Path

WORDS = 64
BITS = 4
CELLS = 16
STRINGS = 16


class CodeFileError(ValueError):
    """A code file that can't be used, with its file and line in the message."""


def words_for(cells):
    """Words of a core whose strings hold this many cells."""
    return STRINGS * cells // BITS


def read_code(path, words_expected=WORDS):
    """Return the words of a code file (64 for the 16-cell core), word 0 first. A line that
    starts with # is a comment."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise CodeFileError(f"{path}: no such code file") from None
    except UnicodeDecodeError as error:
        raise CodeFileError(f"{path}: not plain ASCII text ({error.reason})") from None

    lines = text.splitlines()
    if not lines:
        raise CodeFileError(f"{path}:1: empty code file, {words_expected} words expected")

    words = []
    for number, line in enumerate(lines, start=1):
        digit = line.strip()
        if digit.startswith("#"):
            continue
        if len(digit) != 1 or digit.lower() not in "0123456789abcdef":
            raise CodeFileError(f"{path}:{number}: expected one hex digit, found {line!r}")
        if len(words) == words_expected:
            raise CodeFileError(f"{path}:{number}: extra line, only {words_expected} words fit the macro")
        words.append(int(digit, 16))

    if len(words) < words_expected:
        raise CodeFileError(f"{path}:{len(lines)}: file ends after {len(words)} words, {words_expected} expected")
    return words


def string_of(bit, address, cells=CELLS):
    """Index of the string that holds a bit of a word (4b + A[5:4] with 16 cells)."""
    return BITS * bit + address // cells


def cell_of(address, cells=CELLS):
    """Cell position of a word within its strings (A[3:0] with 16 cells, WL0 next to the bitline)."""
    return address % cells


def string_contents(words, cells=CELLS):
    """Stored bits of every string, cell 0 first, as a list of 16 lists."""
    if len(words) != words_for(cells):
        raise CodeFileError(f"{len(words)} words don't fill 16 strings of {cells} cells")
    strings = [[0] * cells for _ in range(STRINGS)]
    for address, word in enumerate(words):
        for bit in range(BITS):
            strings[string_of(bit, address, cells)][cell_of(address, cells)] = (word >> bit) & 1
    return strings


def weakest_read(words, cells=CELLS):
    """Transistors in series in the code's weakest conducting read: the most stored 0s in a string
    that holds a stored 1. None if no string holds a stored 1."""
    counts = [bits.count(0) for bits in string_contents(words, cells) if any(bits)]
    return max(counts) if counts else None


def replica_bits(words, cells=CELLS):
    """Cell pattern of rom_margin's replica string, cell 0 first."""
    weakest = weakest_read(words, cells)
    if weakest is None:
        return [0] * (cells - 1) + [1]
    # We copy the first string that holds the weakest read, bit for bit, and not just its count,
    # so the replica's transistors sit where that read's do, with its junctions and source levels.
    return next(bits for bits in string_contents(words, cells) if any(bits) and bits.count(0) == weakest)
