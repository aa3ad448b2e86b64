"""Model sweep over corner, string position and mismatch, from the block figures of recorded model
bench runs."""

import argparse
import csv
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import rom_model, steps as selection  # noqa: E402
from rimstone.codefile import CodeFileError, read_code  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SIGMAS = (0, 1, 2, 3, 4, 5, 6)
STRING_CELLS = (16, 32)


def load_figures(folder, corner):
    """Block figures of one corner's model bench run, and the model's measured error in percent."""
    path = Path(folder) / "spec" / "model" / corner / "block_figures.json"
    try:
        figures = json.loads(path.read_text())
    except FileNotFoundError:
        raise rom_model.ModelError(f"{path}: no block figures; run the model bench at {corner}") from None
    except json.JSONDecodeError as error:
        raise rom_model.ModelError(f"{path}: {error}") from None
    if "model_error_pct" not in figures:
        raise rom_model.ModelError(f"{path}: no model error")
    return figures, figures.pop("model_error_pct")


def table(blocks_by_corner, words):
    rows = []
    for corner, blocks in blocks_by_corner.items():
        for sigma in SIGMAS:
            model = rom_model.RomModel(blocks, words, sigma=sigma)
            one, zero = model.sense_margins()
            worst = model.worst_step()
            rows.append({"corner": corner, "cells": 16, "position": "code", "sigma": sigma,
                         "access_ns": worst.access_s * 1e9, "sn_low_mv": "",
                         "margin_one_mv": one * 1e3, "margin_zero_mv": zero * 1e3})
            for cells in STRING_CELLS:
                loads = rom_model.string32_loads(blocks) if cells == 32 else None
                for position in range(cells):
                    access, level = rom_model.lone_bypass_access(blocks, position, cells, sigma, loads)
                    trip = blocks.trip_v - sigma * blocks.trip_sigma_v
                    rows.append({"corner": corner, "cells": cells, "position": position, "sigma": sigma,
                                 "access_ns": access * 1e9, "sn_low_mv": level * 1e3,
                                 "margin_one_mv": "", "margin_zero_mv": (trip - level) * 1e3})
    return rows


def plots(rows, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        for cells, style in ((16, "-"), (32, "--")):
            points = [(row["position"], row["access_ns"]) for row in rows
                      if row["corner"] == corner and row["cells"] == cells and row["sigma"] == 0
                      and row["position"] != "code"]
            if points:
                axes.plot(*zip(*points), style, label=f"{corner}, {cells} cells")
    axes.axhline(6.0, color="black", linewidth=0.8)
    axes.set_xlabel("position of the lone stored 1 (WL0 next to the bitline)")
    axes.set_ylabel("access time, ns")
    axes.set_title("model: access time against string position")
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(Path(folder) / "model_access_position.png")
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        points = [(row["sigma"], row["margin_one_mv"], row["margin_zero_mv"]) for row in rows
                  if row["corner"] == corner and row["position"] == "code"]
        if points:
            sigma, one, zero = zip(*points)
            line, = axes.plot(sigma, one, "-", label=f"{corner}, SN high")
            axes.plot(sigma, zero, "--", color=line.get_color(), label=f"{corner}, SN low")
    axes.axhline(150, color="black", linewidth=0.8)
    axes.set_xlabel("mismatch, sigma")
    axes.set_ylabel("sense margin at 6 ns, mV")
    axes.set_title("model: sense margin against mismatch")
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(Path(folder) / "model_margin_sigma.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the model bench runs, one subfolder a corner")
    parser.add_argument("--out", default="build/model/sweep.csv")
    parser.add_argument("--plots", default="doc")
    parser.add_argument("--code", default="rom/code.hex")
    parser.add_argument("--table", help="write the selector's block table here")
    parser.add_argument("--run", help="the run that the table names")
    args = parser.parse_args(argv)
    if args.table and not args.run:
        parser.error("--table needs --run")
    try:
        words = read_code(args.code)
        entries = {corner: load_figures(args.runs, corner) for corner in CORNERS}
        blocks = {corner: rom_model.BlockFigures.from_dict(figures) for corner, (figures, _) in entries.items()}
        rows = table(blocks, words)
    except (rom_model.ModelError, CodeFileError) as error:
        print(f"model sweep: {error}", file=sys.stderr)
        return 1
    if args.table:
        about = (f"generated by make model-sweep (model/sweep.py) from the model bench's block figures at "
                 f"every corner, run: {args.run}")
        Path(args.table).write_text(selection.table_text(entries, about))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        handle.write("# generated by model/sweep.py from the model bench's block figures\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in row.items()})
    plots(rows, args.plots)
    for corner in CORNERS:
        worst = max(row["access_ns"] for row in rows if row["corner"] == corner and row["sigma"] == 0
                    and row["position"] != "code" and row["cells"] == 16)
        print(f"{corner}: worst lone-bypass access {worst:.3f} ns (16 cells, no mismatch)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
