"""Warn when a code file's weakest conducting read lies outside the range over which margin mode
still raises it by the specification's 100 mV."""

import argparse
import sys

from rimstone.codefile import CodeFileError, read_code, weakest_read

# transistors in series in the weakest conducting read, from the replica sweep (doc/sense_path.rst)
MARGIN_READS = range(4, 16)


def warning(words):
    """The reason that margin mode will miss its row on this code, or None."""
    count = weakest_read(words)
    if count is None:
        return "no string holds a stored 1, so margin mode has no SN-low read to raise"
    if count not in MARGIN_READS:
        return (f"the weakest conducting read has {count} transistors in series, and margin mode raises "
                f"the SN-low level by 100 mV only for {MARGIN_READS[0]} to {MARGIN_READS[-1]}, so the "
                "margin row will fail on this code")
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", default="rom/code.hex")
    args = parser.parse_args(argv)
    try:
        reason = warning(read_code(args.code))
    except CodeFileError as error:
        print(f"margin range: {error}", file=sys.stderr)
        return 1
    if reason:
        print(f"warning: {args.code}: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
