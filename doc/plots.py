"""Datasheet plots from recorded runs: access over corners, a read's waveforms, the sense-level spread.

make plots runs the schematic access runs and the waveform run that it reads, after sign-off runs
of signoff/rom.toml and signoff/rimstone_rom.toml have left their records in build/signoff."""

import argparse
import csv
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
FIGURE_SIZE = (6.4, 3.6)


class RecordError(ValueError):
    """A recorded run that is missing or can't be read."""


def access_by_corner(values_csv, row="access_time"):
    """Access time at each of the five corners from a values.csv that signoff wrote."""
    path = Path(values_csv)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    found = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if record.get("row") == row and record.get("where") in CORNERS:
                found[record["where"]] = float(record["value"])
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise RecordError(f"{path}: no {row} at {', '.join(missing)}")
    return [found[corner] for corner in CORNERS]


def printed_figure(log, name):
    """A figure that a bench printed as 'name = number'."""
    path = Path(log)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(values) != 1:
        raise RecordError(f"{path}: {name} printed {len(values)} times, once expected")
    try:
        return float(values[0])
    except ValueError:
        raise RecordError(f"{path}: {name} = {values[0]!r} is not a number") from None


def model_by_corner(signoff_spec):
    """Model access time at each corner from the model bench's runs."""
    return [printed_figure(Path(signoff_spec) / "model" / corner / "command.log", "access_model_ns")
            for corner in CORNERS]


def plot_access(schematic, extracted, macro, model, out):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    positions = range(len(CORNERS))
    width = 0.2
    for offset, (label, values) in zip((-1.5 * width, -0.5 * width, 0.5 * width, 1.5 * width), (
            ("schematic, no wire loads", schematic),
            ("extracted blocks", extracted),
            ("extracted macro, worst step", macro),
            ("model", model))):
        axes.bar([p + offset for p in positions], values, width, label=label)
    axes.axhline(6.0, color="black", linewidth=1)
    axes.text(len(CORNERS) - 0.5, 6.05, "limit 6 ns", ha="right", va="bottom", fontsize=8)
    axes.axhline(4.0, color="grey", linewidth=1, linestyle="--")
    axes.text(len(CORNERS) - 0.5, 4.05, "stretch 4 ns", ha="right", va="bottom", fontsize=8)
    axes.set_xticks(list(positions), CORNERS)
    axes.set_ylabel("access time (ns)")
    axes.set_ylim(0, 6.8)
    axes.legend(fontsize=8, loc="upper left")
    axes.set_title("Access time over corners, worst transition")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise RecordError(f"{path}: no data")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns


def plot_waveform(waveform_txt, out, start_ns=8.0, stop_ns=34.0):
    columns = read_columns(waveform_txt)
    time = [t * 1e9 for t in columns["time"]]
    window = [i for i, t in enumerate(time) if start_ns <= t <= stop_ns]
    if not window:
        raise RecordError(f"{waveform_txt}: nothing between {start_ns} and {stop_ns} ns")

    traces = [("A0", "v(a0)"), ("PRE_N", "v(pre_n)"), ("SN3", "v(sn3)"), ("D3", "v(d3)")]
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(6.4, 4.8))
    for axis, (label, name) in zip(axes, traces):
        if name not in columns:
            raise RecordError(f"{waveform_txt}: no {name}")
        axis.plot([time[i] for i in window], [columns[name][i] for i in window], linewidth=1)
        axis.set_ylabel(label, rotation=0, ha="right", va="center")
        axis.set_ylim(-0.1, 1.35)
        axis.set_yticks([0, 1.2])
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title("Reads at tt, extracted blocks: address, precharge, sense node, data")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def sample_margins(signoff_spec, corner, name):
    """One sense margin from every mismatch sample of a corner in the sign-off run's sense bench."""
    logs = sorted(Path(signoff_spec).glob(f"sense/{corner}_sample_*/post.log"))
    if not logs:
        raise RecordError(f"{signoff_spec}: no sense samples at {corner}")
    return [printed_figure(log, name) for log in logs]


def plot_spread(signoff_spec, out):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for offset, name, label in ((-0.12, "margin_one_mv", "SN high above the trip point"),
                                (0.12, "margin_zero_mv", "SN low below the trip point")):
        xs, ys = [], []
        for position, corner in enumerate(CORNERS):
            values = sample_margins(signoff_spec, corner, name)
            xs += [position + offset] * len(values)
            ys += values
        axes.plot(xs, ys, "o", markersize=3, alpha=0.7, label=label)
    axes.axhline(150, color="black", linewidth=1)
    axes.text(len(CORNERS) - 0.5, 155, "limit 150 mV", ha="right", va="bottom", fontsize=8)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylim(0, 800)
    axes.set_ylabel("sense margin at 6 ns (mV)")
    axes.legend(fontsize=8, loc="lower center", ncol=2)
    axes.set_title("Sense margin of each mismatch sample, extracted blocks")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/rom/spec", help="spec folder of signoff run on rom.toml")
    parser.add_argument("--schematic", default="build/schematic/spec", help="spec folder of the schematic access runs")
    parser.add_argument("--macro", default="build/signoff/rimstone_rom/spec",
                        help="spec folder of signoff run on rimstone_rom.toml")
    parser.add_argument("--waveform", default="build/waveform/spec/waveform/tt/waveform.txt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    out = Path(args.out)
    plot_access(access_by_corner(Path(args.schematic) / "values.csv"),
                access_by_corner(Path(args.signoff) / "values.csv"),
                access_by_corner(Path(args.macro) / "values.csv", row="macro_access_time"),
                model_by_corner(args.signoff),
                out / "access_corners.png")
    plot_waveform(args.waveform, out / "read_waveform.png")
    plot_spread(args.signoff, out / "sense_spread.png")


if __name__ == "__main__":
    main()
