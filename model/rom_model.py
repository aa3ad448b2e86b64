"""Access time and sense-node levels of the macro as equations of its block figures."""

import math
from dataclasses import dataclass, field

from rimstone.codefile import BITS, CELLS, string_contents, string_of

PERIOD = 10e-9
SENSE_AT = 6e-9               # after the address change
MARGIN_LEVEL_FRACTION = 0.1   # SN level at which the margin pull-up and the low string resistance are taken


class ModelError(ValueError):
    """A block figure that is missing, garbled or out of its physical range."""


@dataclass(frozen=True)
class PeripheryStep:
    """Periphery timing of one address step, from the first address pin at half supply."""
    previous: int
    address: int
    atd_s: float
    precharge_end_s: float
    deselect_s: float = None
    select_s: float = None
    column_s: float = None


SCALARS = ("vdd", "trip_v", "keeper_a", "precharge_a", "pullup_a", "inverters_rise_s", "inverters_fall_s", "mux_ohm",
           "string15_low_ohm", "sense_node_f", "string_node_f", "sense_node32_f", "string_node32_f",
           "string_sigma_rel", "trip_sigma_v", "keeper_sigma_rel")
SPREADS = ("string_sigma_rel", "trip_sigma_v", "keeper_sigma_rel")


def _number(name, value, allow_zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"block figure {name}: {value!r} is not a number")
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise ModelError(f"block figure {name}: {value!r} is out of range")
    return float(value)


@dataclass(frozen=True)
class BlockFigures:
    vdd: float
    trip_v: float
    keeper_a: float
    precharge_a: float
    pullup_a: float
    inverters_rise_s: float
    inverters_fall_s: float
    mux_ohm: float
    cells15_ohm: tuple
    cells31_ohm: tuple
    string15_low_ohm: float
    sense_node_f: float
    string_node_f: float
    sense_node32_f: float
    string_node32_f: float
    string_sigma_rel: float
    trip_sigma_v: float
    keeper_sigma_rel: float
    steps: tuple = field(default=())

    @classmethod
    def from_dict(cls, figures):
        """Block figures as the bench writes them; every one must be there and be a number."""
        missing = [name for name in SCALARS + ("cells15_ohm", "cells31_ohm", "steps") if name not in figures]
        if missing:
            raise ModelError("missing block figures: " + ", ".join(missing))
        values = {name: _number(name, figures[name], name in SPREADS) for name in SCALARS}
        if not 0 < values["trip_v"] < values["vdd"]:
            raise ModelError(f"trip point {values['trip_v']} V is outside the supply")
        for name, count in (("cells15_ohm", 15), ("cells31_ohm", 31)):
            cells = figures[name]
            if not isinstance(cells, (list, tuple)) or len(cells) != count:
                raise ModelError(f"block figure {name}: {count} cell resistances expected")
            values[name] = tuple(_number(f"{name}[{index}]", value) for index, value in enumerate(cells))
        steps = []
        for entry in figures["steps"]:
            try:
                steps.append(PeripheryStep(**{key: entry[key] for key in entry}))
            except TypeError as error:
                raise ModelError(f"periphery step {entry!r}: {error}") from None
            for key in ("atd_s", "precharge_end_s", "deselect_s", "select_s", "column_s"):
                value = getattr(steps[-1], key)
                if value is not None or key in ("atd_s", "precharge_end_s"):
                    _number(f"step to {steps[-1].address}: {key}", value)
        values["steps"] = tuple(steps)
        return cls(**values)


@dataclass(frozen=True)
class CoreLoads:
    """Capacitances that a read sees in the core: the sense node with the string cut at its first
    cell (sense amplifier, tree mux and bitline), and one inner string node."""
    sense_node_f: float
    string_node_f: float

    @classmethod
    def of(cls, blocks):
        return cls(blocks.sense_node_f, blocks.string_node_f)


def string32_loads(blocks):
    """Loads of the drawn 32-cell core of the string32 bench, measured as those of rom_core are."""
    return CoreLoads(blocks.sense_node32_f, blocks.string_node32_f)


# string and sense-node equations

def cell_resistances(blocks, transistors):
    """On-resistance of each transistor of a conducting string, bitline end first. A shorter string
    takes the bottom cells of the 15-cell chain, a longer one those of the 31-cell chain."""
    if transistors < 0 or transistors > 31:
        raise ModelError(f"no chain figures for a string of {transistors} transistors")
    if transistors == 0:
        return []
    chain = blocks.cells15_ohm if transistors <= 15 else blocks.cells31_ohm
    return list(chain[len(chain) - transistors:])


def elmore_time_constant(c_top, c_node, mux_ohm, cells_ohm, charged_nodes):
    """tau = C_top (R_mux + sum R) + C_node x the resistance below each charged inner node. Inner node
    j sits between transistors j-1 and j; nodes 1 .. charged_nodes hold charge."""
    if charged_nodes > max(len(cells_ohm) - 1, 0):
        raise ModelError(f"{charged_nodes} charged nodes in a string of {len(cells_ohm)} transistors")
    below, total = [], sum(cells_ohm)
    for resistance in cells_ohm[:charged_nodes]:
        total -= resistance
        below.append(total)
    return c_top * (mux_ohm + sum(cells_ohm)) + c_node * sum(below)


def divider_levels(mux_ohm, cells_ohm):
    """Level of each inner node over SN's in a conducting string, R_below / R with R = R_mux + sum R:
    where a string that conducted while PRE_N was low holds its inner nodes."""
    levels, rest = [], sum(cells_ohm)
    total = mux_ohm + rest
    for resistance in cells_ohm[:-1]:
        rest -= resistance
        levels.append(rest / total)
    return levels


def divider_time_constant(c_top, c_node, mux_ohm, cells_ohm):
    """tau = C_top R + C_node sum(R_below^2) / R: Elmore's sum with each inner node counted by the
    fraction of SN's level at which the divider holds it."""
    total = mux_ohm + sum(cells_ohm)
    return total * (c_top + c_node * sum(level * level for level in divider_levels(mux_ohm, cells_ohm)))


def following_capacitance(c_top, c_node, starts):
    """Capacitance that SN discharges below the trip point, where the string's cells are alike:
    C_top + C_node sum((n - j) / n x start_j), start_j the level of inner node j over SN's at the
    crossing and n the transistors."""
    count = len(starts) + 1
    return c_top + c_node * sum((count - node) / count * start for node, start in enumerate(starts, 1))


def resistance_line(mid_ohm, mid_v, low_ohm, low_v):
    """(r0, k) of R(V) = r0 + k V through the chord resistances of a conducting string at two levels."""
    k = (mid_ohm - low_ohm) / (mid_v - low_v)
    return low_ohm - k * low_v, k


def fall_on_line(capacitance, r0, k, v_start, time):
    """Level of SN after falling for a time from v_start, keeper off, through a string of R(V) =
    r0 + k V: time = C (r0 ln(v_start / v) + k (v_start - v)), solved by bisection."""
    if time <= 0:
        return v_start
    low, high = 0.0, v_start
    for _ in range(60):
        level = (low + high) / 2
        if capacitance * (r0 * math.log(v_start / level) + k * (v_start - level)) > time:
            low = level
        else:
            high = level
    return (low + high) / 2


def line_charge(time, resistance, capacitance, terms=50):
    """Fraction of its final charge that an RC line, open at the far end, takes through its near end
    in a time: 1 - sum 8 / (m pi)^2 exp(-(m pi)^2 t / 4RC) over odd m."""
    if time <= 0 or capacitance == 0:
        return 0.0 if time <= 0 else 1.0
    left = sum(8 / (m * math.pi) ** 2 * math.exp(-(m * math.pi) ** 2 * time / (4 * resistance * capacitance))
               for m in range(1, 2 * terms, 2))
    return 1.0 - left


def fall_time(tau, v_start, v_trip, v_keep):
    """Time for SN to fall from v_start to the trip point against a keeper that alone would hold
    it at v_keep: t = tau ln((v_start - v_keep) / (v_trip - v_keep)). Infinite if the keeper wins."""
    if v_keep >= v_trip:
        return math.inf
    if v_start <= v_trip:
        return 0.0
    return tau * math.log((v_start - v_keep) / (v_trip - v_keep))


def rise_time(capacitance, v_trip, precharge_a):
    """SN from 0 V to the trip point on the precharge current: C V_trip / I_pre."""
    return capacitance * v_trip / precharge_a


def level_after(tau, v_start, v_end, time):
    """First-order settling from v_start toward v_end after a time."""
    return v_end + (v_start - v_end) * math.exp(-max(time, 0.0) / tau)


def keeper_recovery(droop, keeper_a, capacitance, time):
    """Droop left after the keeper has charged the node for a time: dV - I_keep t / C, not below 0."""
    return max(0.0, droop - keeper_a * max(time, 0.0) / capacitance)


@dataclass(frozen=True)
class BitResult:
    bit: int
    data_s: float       # D at half supply, from the pin; None when D does not cross
    sense_v: float      # SN 6 ns after the address change
    stored: int


@dataclass(frozen=True)
class StepResult:
    previous: int
    address: int
    access_s: float
    bits: tuple


class RomModel:
    """The model over the code file and one corner's block figures. sigma shifts the cell and
    sense-amplifier figures by that many standard deviations, each toward the slower read."""

    def __init__(self, blocks, words, cells=CELLS, sigma=0.0, loads=None):
        self.blocks = blocks
        self.words = words
        self.cells = cells
        self.sigma = sigma
        self.loads = CoreLoads.of(blocks) if loads is None else loads
        self.strings = string_contents(words, cells)
        self.rows = [[row for row, stored in enumerate(bits) if not stored] for bits in self.strings]
        self.resistances = {}

    # figures under mismatch
    def trip(self, toward_low=True):
        shift = self.sigma * self.blocks.trip_sigma_v
        return self.blocks.trip_v - shift if toward_low else self.blocks.trip_v + shift

    def string_scale(self):
        return 1 + self.sigma * self.blocks.string_sigma_rel

    def keeper(self):
        return self.blocks.keeper_a * (1 + self.sigma * self.blocks.keeper_sigma_rel)

    def string_cells(self, bits):
        """Rows of the string's transistors (stored 0s) and their on-resistances."""
        rows = [row for row, stored in enumerate(bits) if not stored]
        if len(rows) not in self.resistances:
            self.resistances[len(rows)] = [r * self.string_scale() for r in cell_resistances(self.blocks, len(rows))]
        return rows, self.resistances[len(rows)]

    def low_line(self, total, trip):
        """(r0, k) of R(V) = r0 + k V for a conducting string below the trip point, from the chords of
        its resistance at (vdd + trip) / 2: at the trip point its top cell still saturates, so it
        carries the same current, and at a tenth of the supply its resistance stands to that chord
        as the 15-cell chain's does."""
        b = self.blocks
        mid = (b.vdd + b.trip_v) / 2
        ratio = b.string15_low_ohm / (b.mux_ohm + sum(b.cells15_ohm))
        return resistance_line(total * trip / mid, trip, total * ratio, MARGIN_LEVEL_FRACTION * b.vdd)

    def discharge(self, rows, cells_ohm, charged, release_s, v_start=None, held=False):
        """Trip crossing time of SN and its level at the sense instant, for a string that starts
        to conduct at release_s. Held: the string conducted while PRE_N was low, so every inner
        node sits at its divider level; otherwise nodes 1 .. charged hold the full level."""
        b = self.blocks
        trip = self.trip(toward_low=True)
        total = b.mux_ohm + sum(cells_ohm)
        c_top, c_node = self.loads.sense_node_f, self.loads.string_node_f
        if held:
            tau = divider_time_constant(c_top, c_node, b.mux_ohm, cells_ohm)
            starts = divider_levels(b.mux_ohm, cells_ohm)
        else:
            tau = elmore_time_constant(c_top, c_node, b.mux_ohm, cells_ohm, charged)
            starts = [1.0 if node <= charged else 0.0 for node in range(1, len(cells_ohm))]
        v_start = b.vdd if v_start is None else v_start
        v_keep = self.keeper() * total
        crossing = release_s + fall_time(tau, v_start, trip, v_keep)
        if crossing > SENSE_AT:
            level = level_after(tau, v_start, v_keep, SENSE_AT - release_s)
        else:
            # below the trip point the keeper is off, and the string grows less resistive
            r0, k = self.low_line(total, trip)
            level = fall_on_line(following_capacitance(c_top, c_node, starts), r0, k, trip, SENSE_AT - crossing)
        return crossing, level

    def transistor_rows(self, string):
        return self.rows[string]

    def worst_state(self):
        """Every inner node of every string charged, the state assumed before the first read."""
        return [max(len(self.transistor_rows(string)) - 1, 0) for string in range(len(self.strings))]

    def after_read(self, state, address):
        """Charged inner nodes of each string after a read. The word lines run across every string,
        so a string with a bypass at the read's row conducts and discharges whatever its column,
        and one with a transistor there keeps charge only above it. The precharge recharges the
        nodes above that transistor in the selected column alone."""
        row, column = address % self.cells, address // self.cells
        columns = len(self.strings) // BITS
        new = []
        for string, charged in enumerate(state):
            rows = self.transistor_rows(string)
            if row not in rows:
                new.append(0)
            elif string % columns == column:
                new.append(rows.index(row))
            else:
                new.append(min(charged, rows.index(row)))
        return new

    def bit_result(self, step, bit, charged=None):
        """One bit of a step, with charged inner nodes of its string at the start: nodes 1 ..
        charged, counted from the bitline end. Without a state, the state that the previous read
        alone leaves when the step stays in its column."""
        b = self.blocks
        new = (self.words[step.address] >> bit) & 1
        old = (self.words[step.previous] >> bit) & 1
        string = string_of(bit, step.address, self.cells)
        row, old_row = step.address % self.cells, step.previous % self.cells
        rows, cells_ohm = self.string_cells(self.strings[string])
        blocked_at = rows.index(old_row) if old_row in rows else None
        if charged is None:
            charged = blocked_at if blocked_at is not None else 0

        if new:
            # conducting string: released by the end of precharge, the old row's cell and the column
            release = step.precharge_end_s
            if blocked_at is not None and step.deselect_s is not None:
                release = max(release, step.deselect_s)
            if step.column_s is not None:
                release = max(release, step.column_s)
            opened = max(step.deselect_s if blocked_at is not None and step.deselect_s is not None else 0.0,
                         step.column_s or 0.0)
            # Opened before the end of PRE_N, the string carries the precharge current, which
            # sets every inner node to its divider level, whatever the read before left.
            held = opened < step.precharge_end_s
            # D high before and after: SN still rises while PRE_N is low, and D may glitch. That
            # glitch is taken as a data time, although on transistors a short string holds D.
            crossing, level = self.discharge(rows, cells_ohm, charged, release, held=held)
            return BitResult(bit, crossing + b.inverters_rise_s, level, new)

        # blocked string: SN precharged, and charge sharing when the old row's cell sat above the
        # new cut and turns on after the precharge, joining the grounded nodes between them
        cut = rows.index(row)
        capacitance = self.loads.sense_node_f + self.loads.string_node_f * cut
        droop = 0.0
        if blocked_at is not None and blocked_at < cut and step.deselect_s is not None \
                and step.deselect_s > step.precharge_end_s:
            joined = cut - blocked_at
            droop = b.vdd * self.loads.string_node_f * joined / capacitance
            droop = keeper_recovery(droop, self.keeper(), capacitance, SENSE_AT - step.deselect_s)
        level = b.vdd - droop
        data = None
        if old:
            data = step.atd_s + rise_time(capacitance, self.trip(toward_low=False), b.precharge_a) + b.inverters_fall_s
        return BitResult(bit, data, level, new)

    def step_result(self, step, state=None):
        strings = [string_of(bit, step.address, self.cells) for bit in range(BITS)]
        bits = tuple(self.bit_result(step, bit, None if state is None else state[strings[bit]])
                     for bit in range(BITS))
        times = [result.data_s for result in bits if result.data_s is not None]
        return StepResult(step.previous, step.address, max(times) if times else None, bits)

    def play(self, sequence):
        """Results of the measured reads of a played sequence of (address, periphery step or None),
        with the strings' charge carried from read to read. The first address stands for the
        operating point."""
        state = self.worst_state()
        results = []
        for address, step in sequence:
            if step is not None:
                results.append(self.step_result(step, state))
            state = self.after_read(state, address)
        return results

    def steps(self):
        """The measured periphery steps, each played right after its previous address."""
        sequence, last = [], None
        for step in self.blocks.steps:
            if step.previous != last:
                sequence.append((step.previous, None))
            sequence.append((step.address, step))
            last = step.address
        return self.play(sequence)

    def worst_step(self):
        return worst_of(self.steps())

    def sense_margins(self):
        """Worst SN-high level above the trip point and worst SN-low level below it, over the steps."""
        high, low = [], []
        for result in self.steps():
            for bit in result.bits:
                if bit.stored:
                    low.append(self.trip(toward_low=True) - bit.sense_v)
                else:
                    high.append(bit.sense_v - self.trip(toward_low=False))
        if not high or not low:
            raise ModelError("the steps need both SN-high and SN-low cases")
        return min(high), min(low)

    def margin_shift_v(self):
        """Rise of the SN-low level in margin mode, keeper off: V = I_pull R_string at the low level,
        for the string with the most transistors."""
        most = max(sum(1 for stored in bits if not stored) for bits in self.strings if not all(bits))
        low_ohm = self.blocks.string15_low_ohm * most / 15 * self.string_scale()
        return self.blocks.pullup_a * low_ohm


def worst_of(results):
    """The step with the longest access time; steps whose data never move are left out."""
    timed = [result for result in results if result.access_s is not None]
    if not timed:
        raise ModelError("no step moves a data output")
    worst = timed[0]
    for result in timed[1:]:
        if result.access_s > worst.access_s:
            worst = result
    return worst


def worst_periphery(blocks):
    """Latest release over the measured row steps: precharge end or old word line, whichever is later."""
    rows = [step for step in blocks.steps if step.deselect_s is not None and step.column_s is None]
    if not rows:
        raise ModelError("no row step among the periphery figures")
    return max(rows, key=lambda step: max(step.precharge_end_s, step.deselect_s))


def lone_bypass_access(blocks, position, cells=CELLS, sigma=0.0, loads=None):
    """Access time and SN-low level of a string whose only stored 1 is at a position, read right
    after the row next to it, which blocked the same string (the steps to 15 and 48 of the case file)."""
    if not 0 <= position < cells:
        raise ModelError(f"position {position} is outside a {cells}-cell string")
    model = RomModel(blocks, [0] * (cells * 4), cells, sigma, loads)
    step = worst_periphery(blocks)
    old_row = position + 1 if position == 0 else position - 1
    rows = [row for row in range(cells) if row != position]
    cells_ohm = [r * model.string_scale() for r in cell_resistances(blocks, len(rows))]
    release = max(step.precharge_end_s, step.deselect_s)
    held = step.deselect_s < step.precharge_end_s
    crossing, level = model.discharge(rows, cells_ohm, rows.index(old_row), release, held=held)
    return crossing + blocks.inverters_rise_s, level


def shortest_fill(blocks):
    """The measured row step with the least time from the new word line's fall to the end of PRE_N."""
    rows = [step for step in blocks.steps if step.select_s is not None and step.column_s is None]
    if not rows:
        raise ModelError("no row step among the periphery figures")
    return min(rows, key=lambda step: step.precharge_end_s - step.select_s)


def fill_level(blocks, transistors):
    """Level toward which the precharge fills the inner nodes of a blocked string through its cells:
    that under the top cell of the conducting string at the chord's level, where the cell saturates."""
    cells_ohm = cell_resistances(blocks, transistors)
    total = blocks.mux_ohm + sum(cells_ohm)
    return (blocks.vdd + blocks.trip_v) / 2 * (total - blocks.mux_ohm - cells_ohm[0]) / total


def lone_block_level(blocks, position, cells=CELLS, sigma=0.0, loads=None, fill_v=None):
    """SN-high level of a string whose only stored 1 is at WL0, read at a position right after the
    read at WL0 discharged it (the step from 32 to 63 of the string32 bench). The bitline and the
    inner nodes above the cut start at ground. Through the string, the precharge fills them from the
    cut to the end of PRE_N, and then they draw the rest of their charge from SN while the keeper
    refills it, at most until SN has come down to their level."""
    if not 1 <= position < cells:
        raise ModelError(f"position {position} holds no transistor of a {cells}-cell string")
    b = blocks
    loads = CoreLoads.of(b) if loads is None else loads
    step = shortest_fill(b)
    cells_ohm = cell_resistances(b, cells - 1)
    fill_v = fill_level(b, cells - 1) if fill_v is None else fill_v

    inner_f = loads.string_node_f * (position - 1)
    line_ohm = sum(cells_ohm[:position - 1])
    before = line_charge(step.precharge_end_s - step.select_s, line_ohm, inner_f)
    after = line_charge(SENSE_AT - step.select_s, line_ohm, inner_f)
    refill = b.keeper_a * (1 - sigma * b.keeper_sigma_rel) * (SENSE_AT - step.precharge_end_s)

    drawn = inner_f * fill_v * (after - before) - refill
    level = b.vdd - max(drawn, 0.0) / loads.sense_node_f
    shared = (loads.sense_node_f * b.vdd + inner_f * fill_v * before + refill) / (loads.sense_node_f + inner_f)
    return min(b.vdd, max(level, shared))
