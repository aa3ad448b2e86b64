"""Margin-mode rise of the SN-low level against the replica's transistor count, one corner: for each
count, a code whose weakest conducting read has that many transistors, the replica built from it,
and that read played in normal and in margin mode."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells"))

import gen_rom_core  # noqa: E402
import gen_rom_margin  # noqa: E402
from model.bench import ARRAY_AND_SENSE, STDCELLS, BenchError, run_ngspice  # noqa: E402
from rimstone.codefile import CELLS, WORDS, read_code, weakest_read  # noqa: E402
from rimstone.measure import MeasureError, Waveform, margin_shift, sense_levels  # noqa: E402
from rimstone.stimulus import SAMPLE, Step, include_text, margin_offset, schedule  # noqa: E402

QUALIFICATION = "rom/code.hex"



def sweep_steps(count):
    """The bypass at WL15 of string 0 after a read that blocks string 0 at WL0, which leaves the
    string's lower nodes at ground as the margin list's setup reads do. With the mux alone the
    string holds no stored 0, so another column is read first."""
    setup = 0 if count else 2 * CELLS - 1
    return [Step(setup, False, "setup"), Step(CELLS - 1, True, "weakest read")]


def sweep_code(count):
    """Words whose only conducting string is string 0 (bit 0, A[5:4] = 0): stored 0s in cells 0 to
    count - 1 and 1s above."""
    words = [0] * WORDS
    for cell in range(count, CELLS):
        words[cell] = 1
    return words


def deck(header, netlist, core, margin, stimulus):
    return f"""rimstone-rom replica sweep, margin-mode rise of one SN-low read
.include {header}
.include {netlist}
.include {os.environ['PDK_ROOT']}/ihp-sg13g2/{STDCELLS}
.include {core}
.include {margin}
.include {ROOT}/cells/rom_array.spice
.include {stimulus}
.include {ROOT}/benches/fixture.inc
.csparam supply={{vdd}}
Vclk clk_source 0 0
{ARRAY_AND_SENSE}.options reltol=1e-3 method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sn0) v(sn1) v(sn2) v(sn3) v(pb)
tran 10p $&window_stop 0 50p
let sn0 = v(sn0)
let sn1 = v(sn1)
let sn2 = v(sn2)
let sn3 = v(sn3)
let pb = v(pb)
wrdata sweep.txt sn0 sn1 sn2 sn3 pb
.endc
.end
"""


def run_count(folder, header, netlist, count, fixed):
    words = sweep_code(count)
    if weakest_read(words) != count:
        raise BenchError(f"the sweep code for {count} transistors has its weakest read at {weakest_read(words)}")
    replica = read_code(ROOT / QUALIFICATION) if fixed else words
    work = folder / f"n{count:02d}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "rom_core.spice").write_text(gen_rom_core.netlist(words, f"the sweep code of {count}"))
    (work / "rom_margin.spice").write_text(gen_rom_margin.netlist(replica, QUALIFICATION if fixed else
                                                                  f"the sweep code of {count}"))
    steps = sweep_steps(count)
    (work / "steps.inc").write_text(include_text("the replica sweep", steps, margin_pass=True))
    run_ngspice(work, "sweep", deck(header, netlist, work / "rom_core.spice", work / "rom_margin.spice",
                                    work / "steps.inc"))

    waveform = Waveform(work / "sweep.txt")
    normal = sense_levels(waveform, steps, words)
    offset = margin_offset(steps)
    shifted = sense_levels(waveform, steps, words, offset=offset)
    _, timed = schedule(steps)
    start = timed[-1][0]
    level = [entry[3] for entry in shifted if entry[2] == 1][0]
    # the same rise just before the next address change, to show that 6 ns finds it settled
    settled = waveform.at("sn0", start + offset + SAMPLE) - waveform.at("sn0", start + SAMPLE)
    pb = waveform.at("pb", start + offset + SAMPLE)
    return margin_shift(normal, shifted), level, settled, pb


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--counts", default=",".join(str(count) for count in range(CELLS)),
                        help="transistor counts of the weakest read, comma-separated")
    parser.add_argument("--fixed", action="store_true",
                        help="keep the qualification code's 15-transistor replica for every count")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        counts = [int(count) for count in args.counts.split(",")]
    except (KeyError, ValueError) as error:
        print(f"replica sweep: no corner settings or bad counts ({error})", file=sys.stderr)
        return 1
    if not counts or any(not 0 <= count < CELLS for count in counts):
        print(f"replica sweep: counts must lie in 0 to {CELLS - 1}", file=sys.stderr)
        return 1

    try:
        results = [(count, *run_count(folder, header, netlist, count, args.fixed)) for count in counts]
    except (BenchError, MeasureError, OSError) as error:
        print(f"replica sweep: {error}", file=sys.stderr)
        return 1
    for count, shift, level, settled, pb in results:
        print(f"{count:2d} transistors: SN low {level * 1e3:.1f} mV in margin mode at 6 ns, a rise of "
              f"{shift * 1e3:.1f} mV ({settled * 1e3:.1f} mV at 9.8 ns), PB {pb * 1e3:.1f} mV")
    for count, shift, *_ in results:
        print(f"shift_n{count}_mv = {shift * 1e3:.2f}")
    for count, _, _, _, pb in results:
        print(f"pb_n{count}_mv = {pb * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
