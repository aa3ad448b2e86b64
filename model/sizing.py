"""Sizing tables of the keeper and the margin pull-up at one corner: PMOS current and gm/ID against
W and L, pull-up current against PB, and the SN fall time against keeper length."""

import csv
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.bench import BenchError, chain_subcircuit, crossing_of, run_ngspice  # noqa: E402
from rimstone.measure import MeasureError, Waveform  # noqa: E402

SIZES = [(0.15, 1), (0.15, 2), (0.15, 3), (0.3, 2), (0.5, 0.5), (1.0, 0.5)]
KEEPER_LENGTHS = (1, 2, 3)
PB_LEVELS = (0.3, 0.35, 0.4, 0.45)
PB_STEP = 0.01
PULLUP_SIZES = [(0.15, 0.5), (0.5, 0.5), (1.0, 0.5), (0.5, 0.13)]
RELEASE_NS = 2.0


def junction(width):
    return f"as={width * 0.34:.4g}p ad={width * 0.34:.4g}p ps={2 * (width + 0.34):.4g}u pd={2 * (width + 0.34):.4g}u"


def sense_variant(length):
    """rom_sense with its keeper drawn at another length, as a subcircuit of its own name."""
    text = (ROOT / "cells/rom_sense.spice").read_text()
    text, count = re.subn(r"^(XMKEEP KEEP .*? l=)\S+", rf"\g<1>{length}u", text, flags=re.M)
    if count != 1:
        raise BenchError("no keeper line in cells/rom_sense.spice")
    return text.replace(".subckt rom_sense ", f".subckt sizing_sense{length} ")


def deck(header, netlist):
    devices, names = [], []
    for index, (width, length) in enumerate(SIZES):
        devices.append(f"Vd{index} d{index} 0 dc {{0.8*vdd}}\nXM{index} d{index} g vdd vdd sg13_lv_pmos w={width}u l={length}u {junction(width)}")
        names.append(f"i(vd{index})")
    pullups = []
    for index, (width, length) in enumerate(PULLUP_SIZES):
        pullups.append(f"Vp{index} p{index} 0 dc {{0.1*vdd}}\nXP{index} p{index} pb vdd vdd sg13_lv_pmos w={width}u l={length}u {junction(width)}")
        names.append(f"i(vp{index})")
    columns = []
    for length in KEEPER_LENGTHS:
        columns.append(f"X{length}S sn{length} pre 0 vdd d{length}s vdd 0 sizing_sense{length}\nCD{length} d{length}s 0 20f\n"
                       f"X{length}C sn{length} vdd 0 gate model_chain15")
    variants = "\n".join(sense_variant(length) for length in KEEPER_LENGTHS)
    return f"""rimstone-rom keeper and pull-up sizing tables
.include {header}
.include {netlist}
.include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
{chain_subcircuit(15)}
{variants}
.csparam supply={{vdd}}
Vdd vdd 0 dc {{vdd}}
Vg g 0 dc 0
Vpb pb 0 dc 0.4
{chr(10).join(devices)}
{chr(10).join(pullups)}

* SN fall behind a 15-cell string, precharge then release through the kit's buffers
Vprecharge pre_source 0 pwl(0 0 1n 0 1.1n {{vdd}})
Vgate gate_source 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.1}n {{vdd}})
XDP pre pre_source vdd 0 sg13g2_buf_2
XDG gate gate_source vdd 0 sg13g2_buf_2
{chr(10).join(columns)}
.options reltol=1e-4 method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vg -0.02 0.02 0.01
wrdata sizing_keeper.txt {' '.join(names[:len(SIZES)])}
dc Vpb {PB_LEVELS[0] - PB_STEP:.2f} {PB_LEVELS[-1] + PB_STEP:.2f} {PB_STEP}
wrdata sizing_pullup.txt {' '.join(names[len(SIZES):])}
tran 5p 8n
wrdata sizing_fall.txt {' '.join(f'v(sn{length})' for length in KEEPER_LENGTHS)}
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        run_ngspice(folder, "sizing", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
        keeper = Waveform(folder / "sizing_keeper.txt", scale="v-sweep")
        pullup = Waveform(folder / "sizing_pullup.txt", scale="v-sweep")
        fall = Waveform(folder / "sizing_fall.txt")
        rows = []
        for index, (width, length) in enumerate(SIZES):
            current = keeper.signal(f"i(vd{index})")
            middle = len(current) // 2
            if keeper.time[middle] != 0.0 and abs(keeper.time[middle]) > 1e-9:
                raise MeasureError("the gate sweep has no point at 0 V")
            gm = abs(current[middle + 1] - current[middle - 1]) / (keeper.time[middle + 1] - keeper.time[middle - 1])
            rows.append(["keeper", corner, width, length, "", f"{abs(current[middle]) * 1e6:.3f}", f"{gm / abs(current[middle]):.2f}", ""])
        for index, (width, length) in enumerate(PULLUP_SIZES):
            current = [abs(value) for value in pullup.signal(f"i(vp{index})")]
            for level in PB_LEVELS:
                # the sweep point at this PB level and its neighbours, for gm = dI/dPB
                at = min(range(len(pullup.time)), key=lambda k: abs(pullup.time[k] - level))
                if abs(pullup.time[at] - level) > PB_STEP / 10 or not 0 < at < len(current) - 1:
                    raise MeasureError(f"the PB sweep has no inner point at {level} V")
                gm = abs(current[at + 1] - current[at - 1]) / (pullup.time[at + 1] - pullup.time[at - 1])
                rows.append(["pullup", corner, width, length, f"{level:.2f}", f"{current[at] * 1e6:.3f}",
                             f"{gm / current[at]:.2f}", ""])
        for length in KEEPER_LENGTHS:
            # SN fall from the release of the string to 0.55 x VDD, a little below every trip point
            crossings = fall.crossings(f"v(sn{length})", 0.55 * vdd, RELEASE_NS * 1e-9, fall.time[-1])
            if len(crossings) != 1:
                raise MeasureError(f"keeper length {length} um: SN crossed {len(crossings)} times")
            rows.append(["sn_fall", corner, 0.15, length, "", "", "", f"{(crossings[0] - RELEASE_NS * 1e-9) * 1e9:.4f}"])
    except (BenchError, MeasureError, OSError) as error:
        print(f"sizing bench: {error}", file=sys.stderr)
        return 1
    with open(folder / "sizing.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["table", "corner", "w_um", "l_um", "pb_v", "current_ua", "gm_over_id_per_v", "sn_fall_ns"])
        writer.writerows(rows)
    print(f"keeper_2um_ua = {float([r for r in rows if r[0] == 'keeper' and r[3] == 2 and r[2] == 0.15][0][5]):.3f}")
    return 0


CORNERS = ("tt", "ss", "ff", "sf", "fs")
COLUMNS = {"keeper": ("w_um", "l_um", "current_ua", "gm_over_id_per_v"),
           "pullup": ("w_um", "l_um", "pb_v", "current_ua", "gm_over_id_per_v"),
           "sn_fall": ("w_um", "l_um", "sn_fall_ns")}
TITLES = {"keeper": "Keeper-sized PMOS at VGS = -VDD, VDS = -0.2 VDD: current and gm/ID",
          "pullup": "Margin pull-up PMOS against PB, drain at 0.1 VDD: current and gm/ID",
          "sn_fall": "SN fall behind a 15-cell string to 0.55 VDD, against keeper length"}


def collect(runs, out):
    """One reStructuredText page of the tables of every corner, from make sizing-tables' runs."""
    rows = {}
    for corner in CORNERS:
        path = Path(runs) / corner / "spec" / "sizing" / corner / "sizing.csv"
        try:
            with open(path, newline="") as handle:
                rows[corner] = list(csv.DictReader(handle))
        except FileNotFoundError:
            raise BenchError(f"{path}: no table; run the sizing bench at {corner}") from None
        if not rows[corner] or any(row["corner"] != corner for row in rows[corner]):
            raise BenchError(f"{path}: empty or of another corner")
    lines = [".. generated by model/sizing.py (make sizing-tables) from the sizing bench of benches/extra.toml,",
             "   schematic, one run a corner; do not edit", "",
             "Keeper and pull-up sizing tables", "================================", ""]
    for table, columns in COLUMNS.items():
        lines += [TITLES[table], "-" * len(TITLES[table]), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - corner"] + [f"     - {column}" for column in columns] + [""]
        for corner in CORNERS:
            for row in rows[corner]:
                if row["table"] == table:
                    lines += [f"   * - {corner}"] + [f"     - {row[column]}" for column in columns]
        lines.append("")
    Path(out).write_text("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "--collect" and sys.argv[3] == "--out":
        try:
            collect(sys.argv[2], sys.argv[4])
        except (BenchError, KeyError) as error:
            print(f"sizing tables: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    sys.exit(main())
