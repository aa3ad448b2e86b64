#!/usr/bin/env python3
"""Write the qualification code file, rom/code.hex."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimstone.codefile import BITS, CELLS, WORDS  # noqa: E402

# one lone bypass, at a different cell in each bit
LONE_ONE_CELL = [15, 0, 8, 7]
MIXED = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 0, 1, 1, 0]


def string_pattern(kind, bit):
    if kind == 0:
        return [1 if cell == LONE_ONE_CELL[bit] else 0 for cell in range(CELLS)]
    if kind == 1:
        return [0] * CELLS
    if kind == 2:
        return [1] * CELLS
    return MIXED


def qualification_words():
    """Every bit's four strings hold the four kinds, rotated by one from bit to bit."""
    words = []
    for address in range(WORDS):
        group, cell = address >> 4, address & 0xF
        word = 0
        for bit in range(BITS):
            word |= string_pattern((group + bit) % 4, bit)[cell] << bit
        words.append(word)
    return words


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "rom" / "code.hex"
    target.write_text("".join(f"{word:X}\n" for word in qualification_words()), encoding="ascii")


if __name__ == "__main__":
    main()
