"""The datasheet's table of every row of the specification at every corner, from a sign-off run.

Reads the rows and limits of signoff/rom.limits.toml and the figures that signoff run wrote to
build/signoff/rom/spec/values.csv, then the rows of the whole extracted macro from
signoff/rimstone_rom.limits.toml and build/signoff/rimstone_rom/spec/values.csv, and writes
doc/datasheet_rows.rst. A row with a figure missing at one of its corners is an error, not a
blank.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")

# signoff tags a run of rom.toml "schematic" because its levels rimstone_rom and rom_array are,
# while every leaf block under them is drawn and extracted; a run of rimstone_rom.toml, which
# extracts the assembled macro flat, is tagged "layout"; a command's figures are tagged
# "configured" and say what they judge here
CIRCUIT_TAG = {"schematic": "extracted blocks", "layout": "extracted macro"}
COMMAND_TAG = {"logic_": "logic", "flow_": "routed logic", "rule_": "layout", "model_": "model and extracted blocks"}


class TableError(ValueError):
    """A limits file or a record that can't give the table."""


def read_rows(limits_toml):
    try:
        data = tomllib.loads(Path(limits_toml).read_text())
    except FileNotFoundError:
        raise TableError(f"{limits_toml}: no such limits file") from None
    rows = []
    for spec in data.get("spec", []):
        if "max" not in spec and "min" not in spec:
            continue  # reported, not bound
        rows.append(spec)
    if not rows:
        raise TableError(f"{limits_toml}: no bound rows")
    return rows


def read_values(values_csv):
    """Worst-case figure of each row at each place, and its netlist tag."""
    path = Path(values_csv)
    if not path.is_file():
        raise TableError(f"{path}: no such record")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: unreadable line {record}") from None
            corner = record["where"].split("_")[0].split()[0]
            values.setdefault((record["row"], corner), []).append((value, record.get("netlist", "")))
    return values


def limit_text(spec):
    unit = spec.get("unit", "")
    if "max" in spec:
        return f"at most {spec['max']:g} {unit}".strip()
    return f"at least {spec['min']:g} {unit}".strip()


def tag_of(row, netlist):
    if netlist in CIRCUIT_TAG:
        return CIRCUIT_TAG[netlist]
    if netlist == "configured":
        for prefix, tag in COMMAND_TAG.items():
            if row.startswith(prefix):
                return tag
    raise TableError(f"{row}: no tag for netlist {netlist!r}")


def worst(spec, entries):
    pick = max if "max" in spec else min
    return pick(entries, key=lambda entry: entry[0])


def table(rows, values, header=True):
    """The list-table's lines; without its header, the rows alone, to append to another table."""
    lines = []
    if header:
        lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
        lines += [f"     - {corner}" for corner in CORNERS] + ["     - Netlist"]
    for spec in rows:
        corners = spec.get("corners", list(CORNERS))
        once = corners == ["tt"] and "reason" in spec and "no corners" in spec["reason"]
        cells, tags = [], set()
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            entries = values.get((spec["name"], corner))
            if not entries:
                raise TableError(f"no figure for {spec['name']} at {corner}")
            value, tag = worst(spec, entries)
            cells.append(f"{value:g}")
            tags.add(tag_of(spec["name"], tag))
        if once:
            cells = [cells[0] + " (no corners)"] + [""] * (len(CORNERS) - 1)
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        lines += [f"   * - {name}", f"     - {limit_text(spec)}"] + [f"     - {cell}" for cell in cells]
        lines.append(f"     - {', '.join(sorted(tags))}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default="signoff/rom.limits.toml")
    parser.add_argument("--values", default="build/signoff/rom/spec/values.csv")
    parser.add_argument("--macro-limits", default="signoff/rimstone_rom.limits.toml")
    parser.add_argument("--macro-values", default="build/signoff/rimstone_rom/spec/values.csv")
    parser.add_argument("--run", required=True, help="the run that wrote the values, as the page names it")
    parser.add_argument("--out", default="doc/datasheet_rows.rst")
    args = parser.parse_args(argv)
    try:
        lines = table(read_rows(args.limits), read_values(args.values))
        lines += table(read_rows(args.macro_limits), read_values(args.macro_values), header=False)
    except TableError as error:
        print(f"datasheet table: {error}", file=sys.stderr)
        return 1
    head = [f".. generated by doc/datasheet_table.py from {args.values} and {args.macro_values} of "
            f"{args.run}; do not edit", ""]
    Path(args.out).write_text("\n".join(head + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
