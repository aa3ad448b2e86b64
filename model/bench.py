"""Command bench of the model: block decks at one corner, the model's worst step, and the same
step on transistors, all in one run."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.drawing import CELL_L, CELL_W  # noqa: E402
from model import rom_model, steps as selection  # noqa: E402
from rimstone.codefile import CodeFileError, read_code, string_contents, words_for  # noqa: E402
from rimstone.measure import MeasureError, Waveform, access_times  # noqa: E402
from rimstone.stimulus import ADDRESS_BITS, SequenceError, include_text, read_steps, schedule  # noqa: E402

PERIPHERY_FILE = "tests/cases/periphery_steps.txt"
CASES = "build/cases"
CODE_FILE = "rom/code.hex"
STRING32_CODE = "tests/cases/string32.hex"
STRING32_CELLS = 32
PROBED_STRING = 4   # bit 1 at A[5:4] = 0, on SN1
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MISMATCH_SEED = 1
MISMATCH_COPIES = 16
CELL = f"sg13_lv_nmos w={CELL_W}u l={CELL_L}u"
GATE_TIMES_NS = {"release": 3.0, "block": 9.0, "precharge": 10.0, "stop": 16.0}


class BenchError(RuntimeError):
    """A simulation or a block figure that failed."""


# decks

def chain_subcircuit(cells):
    """Tree mux (two transmission gates) over a conducting string of this many cells, gates high
    but the bottom one, which is a pin. Nodes from the top: m, bl, c1 .. c<cells-1>."""
    nodes = ["bl"] + [f"c{index}" for index in range(1, cells)] + ["vss"]
    lines = [f".subckt model_chain{cells} top vdd vss gate"]
    tg = "w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u"
    lines += [f"XNmux1 top vdd m vss sg13_lv_nmos {tg}", f"XPmux1 top vss m vdd sg13_lv_pmos {tg}",
              f"XNmux0 m vdd bl vss sg13_lv_nmos {tg}", f"XPmux0 m vss bl vdd sg13_lv_pmos {tg}"]
    for index in range(cells):
        drain, source = nodes[index], nodes[index + 1]
        gate = "gate" if index == cells - 1 else "vdd"
        drain_length = 0.34 if index == 0 else 0.2
        source_length = 0.34 if index == cells - 1 else 0.2
        lines.append(f"XC{index} {drain} {gate} {source} vss {CELL} as={CELL_W * source_length:.4g}p "
                     f"ad={CELL_W * drain_length:.4g}p ps={2 * (CELL_W + source_length):.4g}u "
                     f"pd={2 * (CELL_W + drain_length):.4g}u")
    lines.append(".ends")
    return "\n".join(lines)


def deck_head(title, header, netlist):
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/{STDCELLS}",
                      chain_subcircuit(15), chain_subcircuit(31), ".csparam supply={vdd}"])


def core_probe(cell, rows, cut_row):
    """A core with A[5:4] = 0 and a rom_sense on each SN, every word line high but the cut's, and an
    AC source at a quarter supply on SN1. SN sits low so that the cells conduct and join their nodes."""
    word_lines = "\n".join(f"VWL{row} wl{row} 0 dc {{{0 if row == cut_row else 1}*vdd}}" for row in range(rows))
    pins = " ".join(f"wl{row}" for row in range(rows))
    return f"""{word_lines}
VA4T a4t 0 dc 0
VA4C a4c 0 dc {{vdd}}
VA5T a5t 0 dc 0
VA5C a5c 0 dc {{vdd}}
Vcap cap_sn 0 dc {{0.25*vdd}} ac 1
XCORE {pins} a4t a4c a5t a5c csn0 cap_sn csn2 csn3 vdd 0 {cell}
XC0 csn0 vdd 0 vdd cd0 vdd 0 rom_sense
XC1 cap_sn vdd 0 vdd cd1 vdd 0 rom_sense
XC2 csn2 vdd 0 vdd cd2 vdd 0 rom_sense
XC3 csn3 vdd 0 vdd cd3 vdd 0 rom_sense
CCD0 cd0 0 20f
CCD1 cd1 0 20f
CCD2 cd2 0 20f
CCD3 cd3 0 20f"""


def blocks_deck(header, netlist):
    """Nominal block figures: string chains and sense amplifier (DC), node capacitances of the core
    (AC at 1 MHz) and the three inverters behind a discharging string (transient)."""
    release, block, precharge, stop = (GATE_TIMES_NS[key] for key in ("release", "block", "precharge", "stop"))
    chain15_nodes = " ".join(["v(x15.m)", "v(x15.bl)"] + [f"v(x15.c{i})" for i in range(1, 15)])
    chain31_nodes = " ".join(["v(x31.m)", "v(x31.bl)"] + [f"v(x31.c{i})" for i in range(1, 31)])
    return f"""{deck_head("rimstone-rom model block figures", header, netlist)}
Vdd vdd 0 dc {{vdd}}

* conducting strings under the tree mux, 15 and 31 cells
Vchain chain_bus 0 dc {{vdd}}
Vc15 chain_bus top15 0
X15 top15 vdd 0 vdd model_chain15
Vc31 chain_bus top31 0
X31 top31 vdd 0 vdd model_chain31

* sense amplifier: keeper side, precharge side, and four margin pull-ups on one bias
Vsn sn_bus 0 dc {{vdd}}
Vkeep sn_bus sn_keep 0
XK sn_keep vdd 0 vdd dk vdd 0 rom_sense
CDK dk 0 20f
Vpre sn_bus sn_pre 0
XP sn_pre 0 0 vdd dp vdd 0 rom_sense
CDP dp 0 20f
XMB vdd pb vdd 0 rom_margin
Vpull sn_bus sn_pull 0
XU0 sn_pull vdd vdd pb du0 vdd 0 rom_sense
XU1 sn_bus vdd vdd pb du1 vdd 0 rom_sense
XU2 sn_bus vdd vdd pb du2 vdd 0 rom_sense
XU3 sn_bus vdd vdd pb du3 vdd 0 rom_sense
CDU0 du0 0 20f
CDU1 du1 0 20f
CDU2 du2 0 20f
CDU3 du3 0 20f

* core nodes seen from SN1, string 4 cut at WL0 or at WL15
{core_probe("rom_core", 16, 0)}

* three inverters behind a 15-cell string, precharged and released through the kit's buffers
Vgate gate_source 0 pwl(0 0 {release}n 0 {release + 0.1}n {{vdd}} {block}n {{vdd}} {block + 0.1}n 0)
Vprecharge pre_source 0 pwl(0 0 1n 0 1.1n {{vdd}} {precharge}n {{vdd}} {precharge + 0.1}n 0 {precharge + 2}n 0 {precharge + 2.1}n {{vdd}})
XDG gate_t gate_source vdd 0 sg13g2_buf_2
XDP pre_t pre_source vdd 0 sg13g2_buf_2
X15T sn_t vdd 0 gate_t model_chain15
XT sn_t pre_t 0 vdd d_t vdd 0 rom_sense
CDT d_t 0 20f

* With the margin bias drawn, the first operating point failed at ss (-40 C) in the long
* conducting strings. A 1e12 ohm shunt on every node lets it converge and moves no current
* that the model reads by more than a picoampere.
.options reltol=1e-4 method=gear rshunt=1e12 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vsn 0 $&supply 2m
let keeper = i(vkeep)
let precharge = i(vpre)
let pullup = i(vpull)
let stage1 = v(xk.stage1)
wrdata sense_dc.txt keeper precharge pullup stage1
dc Vchain 0 $&supply 5m
let chain15 = i(vc15)
let chain31 = i(vc31)
wrdata chain_dc.txt chain15 chain31 {chain15_nodes} {chain31_nodes}
ac lin 1 1meg 1meg
let cap_top = abs(imag(i(vcap)))/(2*pi*1e6)
print cap_top
alter VWL0 dc = $&supply
alter VWL15 dc = 0
ac lin 1 1meg 1meg
let cap_string = abs(imag(i(vcap)))/(2*pi*1e6)
print cap_string
tran 5p {stop}n
wrdata sense_tran.txt v(sn_t) v(d_t)
.endc
.end
"""


def probed_cuts(words, cells):
    """First and last transistor rows of the probed string, and the inner nodes that join between
    the two cuts. In the 32-cell code the string keeps its bypass at WL31, so the second cut falls
    at WL30."""
    rows = [row for row, stored in enumerate(string_contents(words, cells)[PROBED_STRING]) if not stored]
    if len(rows) < 2 or rows[0] != 0:
        raise BenchError(f"string {PROBED_STRING} of the {cells}-cell core needs a transistor at WL0 and one more")
    return rows[0], rows[-1], len(rows) - 1


def core32_deck(header, netlist, top_row, bottom_row):
    """Node capacitances of the 32-cell core, by AC at 1 MHz as in the block deck."""
    return f"""{deck_head("rimstone-rom model 32-cell core loads", header, netlist)}
Vdd vdd 0 dc {{vdd}}

* core nodes seen from SN1, string 4 cut at WL{top_row} or at WL{bottom_row}
{core_probe("rom_core32", STRING32_CELLS, top_row)}

.options reltol=1e-4 method=gear rshunt=1e12 klu
.control
set num_threads=1
ac lin 1 1meg 1meg
let cap_top = abs(imag(i(vcap)))/(2*pi*1e6)
print cap_top
alter VWL{top_row} dc = $&supply
alter VWL{bottom_row} dc = 0
ac lin 1 1meg 1meg
let cap_string = abs(imag(i(vcap)))/(2*pi*1e6)
print cap_string
.endc
.end
"""


def mismatch_header(header_text):
    """The corner's header with the kit's mismatch sections of the MOS libraries and a fixed seed."""
    lines = []
    for line in header_text.splitlines():
        if re.match(r"\.lib\s+\S+cornerMOS(lv|hv)\.lib\s+\S+$", line, re.IGNORECASE):
            line += "_mismatch"
        elif line.lower().startswith(".option seed"):
            line = f".option seed={MISMATCH_SEED}"
        lines.append(line)
    if sum("_mismatch" in line for line in lines) != 2:
        raise BenchError("the corner header has no MOS library lines to turn into mismatch sections")
    return "\n".join(lines) + "\n"


def mismatch_deck(header, netlist):
    """Copies of the 15-cell string and of the sense amplifier, each its own mismatch draw."""
    strings = "\n".join(f"Vms{i} chain_bus ms{i} 0\nXMS{i} ms{i} vdd 0 vdd model_chain15" for i in range(MISMATCH_COPIES))
    amps = "\n".join(f"Vma{i} sn_bus ma{i} 0\nXMA{i} ma{i} vdd 0 vdd md{i} vdd 0 rom_sense\nCMD{i} md{i} 0 20f"
                     for i in range(MISMATCH_COPIES))
    currents = " ".join(f"i(vms{i})" for i in range(MISMATCH_COPIES))
    keepers = " ".join(f"i(vma{i})" for i in range(MISMATCH_COPIES))
    stages = " ".join(f"v(xma{i}.stage1)" for i in range(MISMATCH_COPIES))
    return f"""{deck_head("rimstone-rom model mismatch spread", header, netlist)}
Vdd vdd 0 dc {{vdd}}
Vchain chain_bus 0 dc {{vdd}}
{strings}
Vsn sn_bus 0 dc {{vdd}}
{amps}
.options reltol=1e-4 method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vchain 0 $&supply 5m
wrdata mismatch_string.txt {currents}
dc Vsn 0 $&supply 2m
wrdata mismatch_sense.txt {keepers} {stages}
.endc
.end
"""


# the array and four sense amplifiers, from the address pins to D
ARRAY_AND_SENSE = """XARRAY a0 a1 a2 a3 a4 a5 ba0 ba1 ba2 ba3 ba4 ba5 test margin pre_n pb sn0 sn1 sn2 sn3 vdd 0 rom_array
XS0 sn0 pre_n margin pb d0 vdd 0 rom_sense
XS1 sn1 pre_n margin pb d1 vdd 0 rom_sense
XS2 sn2 pre_n margin pb d2 vdd 0 rom_sense
XS3 sn3 pre_n margin pb d3 vdd 0 rom_sense
"""


def macro_deck(header, netlist, stimulus):
    """The array and four sense amplifiers from the pins, over the worst-case steps."""
    word_lines = " ".join(f"v(xarray.wl{row})" for row in range(16))
    pins = " ".join(f"v(a{bit})" for bit in range(ADDRESS_BITS))
    return f"""{deck_head("rimstone-rom model periphery and transistor access", header, netlist)}
.include {ROOT}/cells/rom_array.spice
.include {stimulus}
.include {ROOT}/benches/fixture.inc
Vmargin margin_source 0 0
Vclk clk_source 0 0
{ARRAY_AND_SENSE}.options reltol=1e-4 method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {pins} v(d0) v(d1) v(d2) v(d3) v(pre_n) v(xarray.a4t) v(xarray.a5t) {word_lines}
tran 10p $&window_stop 0 50p
wrdata macro.txt {pins} v(d0) v(d1) v(d2) v(d3) v(pre_n) v(xarray.a4t) v(xarray.a5t) {word_lines}
.endc
.end
"""


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*(error|fatal)|simulation interrupted|timestep too small", text, re.I | re.M):
        raise BenchError(f"ngspice failed on {deck} (exit {status}), see {log}")
    return text


# measures

def printed_value(log, name):
    """A value that the deck printed as 'name = number'; exactly one must be there."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1:
        raise MeasureError(f"{name}: printed {len(found)} times, once expected")
    return float(found[0])


def crossing_of(values, sweep, level, rising=None):
    """Sweep value where a column crosses a level, by linear interpolation; exactly one crossing."""
    found = []
    for index in range(1, len(sweep)):
        a, b = values[index - 1] - level, values[index] - level
        if a == 0 or (a < 0) == (b < 0):
            continue
        if rising is not None and (b > a) != rising:
            continue
        found.append(sweep[index - 1] + (sweep[index] - sweep[index - 1]) * a / (a - b))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} crossings of {level:.4g}, one expected")
    return found[0]


def interpolate(sweep, values, at):
    if not sweep[0] <= at <= sweep[-1]:
        raise MeasureError(f"{at:.4g} is outside the sweep")
    for index in range(1, len(sweep)):
        if sweep[index] >= at:
            t = (at - sweep[index - 1]) / (sweep[index] - sweep[index - 1])
            return values[index - 1] + t * (values[index] - values[index - 1])
    return values[-1]


def trip_point(sweep, stage1):
    """Input level at which the first inverter's output equals it."""
    return crossing_of([out - level for out, level in zip(stage1, sweep)], sweep, 0.0)


def mean_between(sweep, values, low, high):
    inside = [value for level, value in zip(sweep, values) if low <= level <= high]
    if len(inside) < 3:
        raise MeasureError(f"fewer than three sweep points between {low:.3g} and {high:.3g} V")
    return sum(inside) / len(inside)


def spread(values):
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5


def chain_resistances(waveform, cells, level):
    """Mux resistance and each cell's on-resistance, top first, with the chain's top at a level."""
    prefix = f"x{cells}"
    sweep = waveform.time
    current = interpolate(sweep, waveform.signal(f"chain{cells}"), level)
    if current <= 0:
        raise MeasureError(f"the {cells}-cell string carries no current at {level:.3g} V")
    nodes = [level] + [interpolate(sweep, waveform.signal(f"v({prefix}.{name})"), level)
                       for name in ["bl"] + [f"c{i}" for i in range(1, cells)]] + [0.0]
    mux = (nodes[0] - nodes[1]) / current
    cells_r = [(nodes[index + 1] - nodes[index + 2]) / current for index in range(cells)]
    if mux <= 0 or any(r <= 0 for r in cells_r):
        raise MeasureError(f"the {cells}-cell string has a node out of order at {level:.3g} V")
    return mux, cells_r


def sense_figures(folder, vdd):
    dc = Waveform(folder / "sense_dc.txt", scale="v-sweep")
    sweep = dc.time
    trip = trip_point(sweep, dc.signal("stage1"))
    # ngspice counts a source's current from its plus node through it, so charge into SN reads negative
    keeper = -mean_between(sweep, dc.signal("keeper"), trip, vdd)
    precharge = -mean_between(sweep, dc.signal("precharge"), 0.0, trip)
    pullup = -interpolate(sweep, dc.signal("pullup"), rom_model.MARGIN_LEVEL_FRACTION * vdd)
    if min(keeper, precharge, pullup) <= 0:
        raise MeasureError(f"sense amplifier currents out of sign: keeper {keeper:.3g}, precharge {precharge:.3g}, "
                           f"pull-up {pullup:.3g} A")
    tran = Waveform(folder / "sense_tran.txt")
    release, block = GATE_TIMES_NS["release"] * 1e-9, GATE_TIMES_NS["precharge"] * 1e-9
    sn_fall = tran.crossings("v(sn_t)", trip, release, block)
    d_rise = tran.crossings("v(d_t)", vdd / 2, release, block)
    sn_rise = tran.crossings("v(sn_t)", trip, block, tran.time[-1])
    d_fall = tran.crossings("v(d_t)", vdd / 2, block, tran.time[-1])
    if len(sn_fall) != 1 or len(d_rise) != 1 or len(sn_rise) != 1 or len(d_fall) != 1:
        raise MeasureError("the sense transient did not give one SN edge and one D edge each way")
    return {"trip_v": trip, "keeper_a": keeper, "precharge_a": precharge, "pullup_a": pullup,
            "inverters_rise_s": d_rise[0] - sn_fall[0], "inverters_fall_s": d_fall[0] - sn_rise[0]}


def string_figures(folder, vdd, trip, log):
    chains = Waveform(folder / "chain_dc.txt", scale="v-sweep")
    level = (vdd + trip) / 2
    mux, cells15 = chain_resistances(chains, 15, level)
    _, cells31 = chain_resistances(chains, 31, level)
    low = rom_model.MARGIN_LEVEL_FRACTION * vdd
    low_current = interpolate(chains.time, chains.signal("chain15"), low)
    top, node = core_loads(log, 15, "rom_core")
    return {"mux_ohm": mux, "cells15_ohm": cells15, "cells31_ohm": cells31, "string15_low_ohm": low / low_current,
            "sense_node_f": top, "string_node_f": node}


def core_loads(log, nodes, cell):
    """Sense-node capacitance with the string cut at its first cell, and that of one of the inner
    nodes that the second cut joins to it."""
    top = printed_value(log, "cap_top")
    whole = printed_value(log, "cap_string")
    if not 0 < top < whole:
        raise MeasureError(f"{cell} capacitances out of order: {top:.3g} F at the first cut, "
                           f"{whole:.3g} F at the second")
    return top, (whole - top) / nodes


def mismatch_figures(folder, vdd, trip):
    strings = Waveform(folder / "mismatch_string.txt", scale="v-sweep")
    level = (vdd + trip) / 2
    currents = [interpolate(strings.time, strings.signal(f"i(vms{i})"), level) for i in range(MISMATCH_COPIES)]
    amps = Waveform(folder / "mismatch_sense.txt", scale="v-sweep")
    trips = [trip_point(amps.time, amps.signal(f"v(xma{i}.stage1)")) for i in range(MISMATCH_COPIES)]
    keepers = [-mean_between(amps.time, amps.signal(f"i(vma{i})"), trips[i], vdd) for i in range(MISMATCH_COPIES)]
    if min(currents) <= 0 or min(keepers) <= 0:
        raise MeasureError("a mismatch copy carries no current")
    return {"string_sigma_rel": spread(currents) / (sum(currents) / len(currents)),
            "trip_sigma_v": spread(trips),
            "keeper_sigma_rel": spread(keepers) / (sum(keepers) / len(keepers))}


def periphery_steps(waveform, steps, vdd):
    """Timing of the periphery at each measured step, from the first pin edge: the ATD's PRE_N fall
    and rise, the old word line's rise, the new one's fall and the column select edge."""
    half = vdd / 2
    initial, timed = schedule(steps)
    previous = initial
    found = []
    for start, step in timed:
        old, previous = previous, step.address
        if not step.measured:
            continue
        changed = [bit for bit in range(ADDRESS_BITS) if (old ^ step.address) >> bit & 1]
        stop = start + rom_model.PERIOD
        pins = [t for bit in changed for t in waveform.crossings(f"v(a{bit})", half, start, stop)[:1]]
        if not changed or len(pins) != len(changed):
            raise MeasureError(f"step to {step.address}: an address pin never crossed half supply")
        pin = min(pins)
        fall = waveform.crossings("v(pre_n)", half, pin, stop)
        if len(fall) < 2:
            raise MeasureError(f"step to {step.address}: PRE_N made no pulse")
        figures = {"previous": old, "address": step.address, "atd_s": fall[0] - pin, "precharge_end_s": fall[1] - pin}
        old_row, new_row = old % 16, step.address % 16
        if old_row != new_row:
            rise = waveform.crossings(f"v(xarray.wl{old_row})", half, pin, stop)
            select = waveform.crossings(f"v(xarray.wl{new_row})", half, pin, stop)
            if not rise or not select:
                raise MeasureError(f"step to {step.address}: a word line did not move")
            figures["deselect_s"], figures["select_s"] = rise[0] - pin, select[0] - pin
        if (old ^ step.address) >> 4:
            column = [t for net in ("a4t", "a5t") for t in waveform.crossings(f"v(xarray.{net})", half, pin, stop)[:1]]
            if not column:
                raise MeasureError(f"step to {step.address}: no column select moved")
            figures["column_s"] = max(column) - pin
        found.append(figures)
    return found


def played_sequence(steps, periphery):
    """The bench's reads for the model: the operating point at the first address, the warm-up read
    of its complement, then every step with its measured periphery figures."""
    figures = iter(periphery)
    first = steps[0].address
    sequence = [(first, None), (first ^ (2 ** ADDRESS_BITS - 1), None)]
    sequence += [(step.address, next(figures) if step.measured else None) for step in steps]
    return sequence


def step_times(results, times):
    """The transistors' access time of each measured step in order, None where no data moved.
    access_times leaves those steps out and keeps the order of the rest."""
    found, pending = [], list(times)
    for result in results:
        if pending and pending[0][0] == result.address:
            found.append(pending.pop(0)[1])
        else:
            found.append(None)
    if pending:
        raise MeasureError(f"the transistors' times do not follow the steps, from the step to {pending[0][0]}")
    return found


def last_edges(waveform, steps, vdd):
    """Data output that crosses half supply last in each measured step, None where none does."""
    _, timed = schedule(steps)
    found = []
    for start, step in timed:
        if not step.measured:
            continue
        edges = [(t, bit) for bit in range(4) for t in waveform.crossings(f"v(d{bit})", vdd / 2, start,
                                                                           start + rom_model.PERIOD)]
        found.append(max(edges)[1] if edges else None)
    return found


def model_error(results, transistor, last_bits):
    """Largest error of the model's access against the transistors' over the steps where both give
    the same data output last, rising. A fall is a step of the precharge alone, and the model
    takes the glitch of an output that stays high as a data time where a short string holds D."""
    errors = []
    for result, time, last in zip(results, transistor, last_bits):
        if result.access_s is None or time is None:
            continue
        slowest = max((bit for bit in result.bits if bit.data_s is not None), key=lambda bit: bit.data_s)
        if slowest.stored and slowest.bit == last:
            errors.append(abs(result.access_s - time) / time)
    if not errors:
        raise MeasureError("no step where the model and the transistors give the same output last, rising")
    return max(errors)


def selection_missing(figures, error, corner):
    """Reruns the selector with this corner's fresh figures in place of the committed table's, and
    lists the cases it chooses that the benches' lists hold nothing as severe as."""
    table = selection.read_table(ROOT / selection.TABLE)
    table[corner] = selection.corner_entry({"figures": figures, "error_pct": error * 100}, f"fresh figures at {corner}")
    chooser = selection.Selector(read_code(ROOT / CODE_FILE), table)
    return selection.missing_from(chooser, selection.select_all(chooser), ROOT / CASES)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"model bench: no corner settings ({error})", file=sys.stderr)
        return 1

    try:
        words = read_code(ROOT / CODE_FILE)
        steps = read_steps(ROOT / PERIPHERY_FILE) + read_steps(ROOT / CASES / "access.txt")
        (folder / "mismatch_header.spice").write_text(mismatch_header(Path(header).read_text()))
        (folder / "steps.inc").write_text(include_text(f"{PERIPHERY_FILE} and {CASES}/access.txt", steps))

        log = run_ngspice(folder, "blocks", blocks_deck(header, netlist))
        figures = {"corner": corner, "vdd": vdd}
        figures.update(sense_figures(folder, vdd))
        figures.update(string_figures(folder, vdd, figures["trip_v"], log))
        top_row, bottom_row, nodes = probed_cuts(read_code(ROOT / STRING32_CODE, words_for(STRING32_CELLS)),
                                                 STRING32_CELLS)
        core_log = run_ngspice(folder, "core32", core32_deck(header, netlist, top_row, bottom_row))
        figures["sense_node32_f"], figures["string_node32_f"] = core_loads(core_log, nodes, "rom_core32")
        run_ngspice(folder, "mismatch", mismatch_deck(folder / "mismatch_header.spice", netlist))
        figures.update(mismatch_figures(folder, vdd, figures["trip_v"]))
        run_ngspice(folder, "macro", macro_deck(header, netlist, folder / "steps.inc"))
        waveform = Waveform(folder / "macro.txt")
        figures["steps"] = periphery_steps(waveform, steps, vdd)

        blocks = rom_model.BlockFigures.from_dict(figures)
        model = rom_model.RomModel(blocks, words)
        results = model.play(played_sequence(steps, blocks.steps))
        worst = rom_model.worst_of(results)
        transistor = step_times(results, access_times(waveform, steps, words, vdd))
        worst_time = transistor[results.index(worst)]
        if worst_time is None:
            raise MeasureError(f"the model's worst step, to {worst.address}, moved no data output on transistors")
        error = model_error(results, transistor, last_edges(waveform, steps, vdd))
        (folder / "block_figures.json").write_text(json.dumps(dict(figures, model_error_pct=error * 100), indent=1) + "\n")
        missing = selection_missing(figures, error, corner)
    except (BenchError, MeasureError, CodeFileError, SequenceError, rom_model.ModelError, selection.SelectionError,
            OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    model_ns, transistor_ns = worst.access_s * 1e9, worst_time * 1e9
    for result, time in zip(results, transistor):
        shown = [("no data move" if value is None else f"{value * 1e9:.3f} ns") for value in (result.access_s, time)]
        print(f"step {result.previous:2d} to {result.address:2d}: model {shown[0]}, transistors {shown[1]}")
    for step in missing:
        print(f"chosen with this run's figures but not played: {step}")
    print(f"trip_mv = {figures['trip_v'] * 1e3:.1f}")
    print(f"keeper_ua = {figures['keeper_a'] * 1e6:.3f}")
    print(f"pullup_ua = {figures['pullup_a'] * 1e6:.3f}")
    print(f"string15_kohm = {(figures['mux_ohm'] + sum(figures['cells15_ohm'])) / 1e3:.2f}")
    print(f"sense_node_ff = {figures['sense_node_f'] * 1e15:.2f}")
    print(f"sense_node32_ff = {figures['sense_node32_f'] * 1e15:.2f}")
    print(f"string_node32_ff = {figures['string_node32_f'] * 1e15:.3f}")
    print(f"margin_shift_model_mv = {model.margin_shift_v() * 1e3:.1f}")
    print(f"worst_step = {worst.address}")
    print(f"access_model_ns = {model_ns:.4f}")
    print(f"access_transistor_ns = {transistor_ns:.4f}")
    print(f"access_error_pct = {abs(model_ns - transistor_ns) / transistor_ns * 100:.2f}")
    print(f"model_error_pct = {error * 100:.2f}")
    print(f"selection_missing = {len(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
