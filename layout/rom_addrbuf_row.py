#!/usr/bin/env python3
"""Draw rom_addrbuf_row, the address buffer of A[3:0], on the drawing routine of rom_addrbuf."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rom_addrbuf import draw_addrbuf, main  # noqa: E402

# Finger widths (N, P) and finger counts, the same columns as rom_addrbuf at a third of the width
SIZES = {
    "test": (0.30, 0.45, 1),
    "select": (1.00, 1.50, 1),
    "input": (1.00, 1.60, 1),
    "true": (1.00, 1.50, 2),
    "middle": (0.80, 1.20, 1),
    "complement": (1.00, 1.50, 2),
}


def draw_addrbuf_row(name="rom_addrbuf_row"):
    return draw_addrbuf(name, SIZES)


if __name__ == "__main__":
    sys.exit(main(name="rom_addrbuf_row", sizes=SIZES))
