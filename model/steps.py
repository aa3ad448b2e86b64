"""Worst steps of a code file, chosen with the model at every corner, written as the case lists
that the access, sense, margin and block benches play."""

import argparse
import json
import sys
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import rom_model  # noqa: E402
from rimstone.codefile import BITS, CELLS, CodeFileError, WORDS, read_code, string_of  # noqa: E402
from rimstone.stimulus import ADDRESS_BITS, read_steps  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
ROW_BITS = 4
LENGTHS = {"access": 13, "sense": 6, "margin": 4, "block": 2, "select": 4}
TABLE = "model/block_table.json"
DIGITS = 6    # significant digits of every block figure, in the table and in a fresh run alike

# Cases within a thousandth of each other tie, and of tied reads the one whose selected cell sits
# nearer the bitline comes first: the model gives every string of one transistor count the same
# resistance wherever its bypass sits, while on transistors the lone bypass at WL0 was the slower
# of the qualification code's two at every corner.
ROUNDING = 3


class SelectionError(ValueError):
    """A table or code file from which no lists can be chosen."""


# periphery classes

def periphery_class(previous, address):
    """Address bits that change: (row bits, column bits)."""
    change = previous ^ address
    return bin(change & (2 ** ROW_BITS - 1)).count("1"), bin(change >> ROW_BITS).count("1")


ALL_CLASSES = tuple((rows, columns) for rows in range(ROW_BITS + 1) for columns in range(ADDRESS_BITS - ROW_BITS + 1)
                    if rows or columns)


def class_steps(blocks):
    """Periphery figures of each class, from the first measured step of that class."""
    found = {}
    for step in blocks.steps:
        found.setdefault(periphery_class(step.previous, step.address), step)
    missing = [f"{rows} row and {columns} column bits" for rows, columns in ALL_CLASSES if (rows, columns) not in found]
    if missing:
        raise SelectionError("no periphery figures for steps that change " + ", ".join(missing))
    return found


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.{DIGITS}g}")
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    return value


# block table

def read_table(path):
    """Block figures and the model's measured error at each corner, from the committed table."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SelectionError(f"{path}: no block table; make model-sweep writes it") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SelectionError(f"{path}: not a block table ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("corners"), dict):
        raise SelectionError(f"{path}: no corners in the block table")
    table = {}
    for corner in CORNERS:
        entry = data["corners"].get(corner)
        if not isinstance(entry, dict):
            raise SelectionError(f"{path}: no block figures at {corner}")
        table[corner] = corner_entry(entry, f"{path}, {corner}")
    return table


def corner_entry(entry, where):
    """Block figures and error of one corner, checked, rounded as the table is."""
    try:
        error = entry["error_pct"]
        if isinstance(error, bool) or not isinstance(error, (int, float)) or not 0 < error < 100:
            raise SelectionError(f"{where}: model error {error!r} is no percentage")
        blocks = rom_model.BlockFigures.from_dict(rounded(entry["figures"]))
    except KeyError as missing:
        raise SelectionError(f"{where}: no {missing}") from None
    except (rom_model.ModelError, TypeError) as error:
        raise SelectionError(f"{where}: {error}") from None
    class_steps(blocks)
    return blocks, float(error) / 100


def table_text(entries, about):
    """The table as committed: its first line says where it comes from."""
    body = json.dumps({"corners": {corner: {"error_pct": rounded(error_pct), "figures": rounded(figures)}
                                   for corner, (figures, error_pct) in entries.items()}}, indent=1)
    return "{" + f'"about": {json.dumps(about)},\n' + body[2:] + "\n"


# cases

@dataclass(frozen=True)
class Step:
    """A measured read with the reads played before it, unmeasured, that set its strings."""
    setup: tuple
    previous: int
    address: int

    def lines(self):
        return self.setup + (self.previous, self.address)


def canonical_step(previous, address):
    """The read before a column change reads the new column at the old row, so every string of the
    new column holds the charge that the old row's cell leaves above it, as the model assumes."""
    if (previous ^ address) >> ROW_BITS:
        return Step(((address >> ROW_BITS << ROW_BITS) | (previous % CELLS),), previous, address)
    return Step((), previous, address)


@dataclass(frozen=True, eq=False)
class Case:
    step: Step
    bit: int
    stored: int
    key: tuple
    values: dict   # corner: (data time in s or None, SN level in V)
    moves: bool    # the data output changes; the model also times the glitch of one that stays high


class Selector:
    def __init__(self, words, table):
        if len(words) != WORDS:
            raise SelectionError(f"{len(words)} words, {WORDS} expected")
        if len(set(words)) == 1:
            raise SelectionError(f"every word holds {words[0]:X}, so no step moves a data output and the "
                                 "macro has no access time to sign off")
        self.words = words
        self.table = table
        self.models = {corner: rom_model.RomModel(blocks, words) for corner, (blocks, _) in table.items()}
        self.classes = {corner: class_steps(blocks) for corner, (blocks, _) in table.items()}
        self.error = {corner: error for corner, (_, error) in table.items()}
        self.results = {}

    def periphery(self, corner, previous, address):
        return replace(self.classes[corner][periphery_class(previous, address)], previous=previous, address=address)

    def key(self, step, bit):
        """Structure of one bit of a step: what the model's figures depend on."""
        model = self.models[CORNERS[0]]
        string = string_of(bit, step.address)
        rows = model.transistor_rows(string)
        old_row = step.previous % CELLS
        same = string == string_of(bit, step.previous)
        blocked_at = rows.index(old_row) if old_row in rows else None
        new = (self.words[step.address] >> bit) & 1
        old = (self.words[step.previous] >> bit) & 1
        cut = None if new else rows.index(step.address % CELLS)
        if new and blocked_at is not None:
            # a conducting read only waits for the old row; the precharge charges its nodes
            blocked_at = -1
        return (periphery_class(step.previous, step.address), new, old, same and old == 1, len(rows), blocked_at, cut)

    def played(self, corner, lines):
        """Model results of a list as the bench plays it: the first address stands for the
        operating point, then the warm-up read of its complement."""
        sequence = [(lines[0][0], None), (lines[0][0] ^ (2 ** ADDRESS_BITS - 1), None)]
        last = sequence[-1][0]
        for address, measured in lines:
            sequence.append((address, self.periphery(corner, last, address) if measured else None))
            last = address
        return self.models[corner].play(sequence)

    def data_time(self, result):
        """Access time of a step over the outputs whose data change, None if none does."""
        times = [bit.data_s for bit in result.bits
                 if (self.words[result.address] >> bit.bit & 1) != (self.words[result.previous] >> bit.bit & 1)]
        return max(times) if times else None

    def step_results(self, step):
        """Each corner's results of a step played alone with its setup reads."""
        if step not in self.results:
            lines = [(address, False) for address in step.setup + (step.previous,)] + [(step.address, True)]
            self.results[step] = {corner: self.played(corner, lines)[0] for corner in CORNERS}
        return self.results[step]

    def cases(self, steps):
        found = {}
        for step in steps:
            results = self.step_results(step)
            for bit in range(BITS):
                key = self.key(step, bit) + (bit,)
                if key in found:
                    continue
                found[key] = Case(step, bit, results[CORNERS[0]].bits[bit].stored, key[:-1],
                                  {corner: (results[corner].bits[bit].data_s, results[corner].bits[bit].sense_v)
                                   for corner in CORNERS}, key[1] != key[2])
        return list(found.values())

    def all_steps(self):
        return [canonical_step(previous, address) for previous in range(WORDS) for address in range(WORDS)
                if previous != address]


def gaps(values, worst, larger_is_worse=True):
    """Relative distance of a case from the worst at each corner."""
    return {corner: ((worst[corner] - value) if larger_is_worse else (value - worst[corner])) / abs(worst[corner])
            for corner, value in values.items()}


def within_error(gap, error):
    return any(gap[corner] <= error[corner] for corner in gap)


def closest(gap):
    return min(gap.values())


def fits(lines, step, length):
    return len(lines) + len(step.lines()) <= length


def list_lines(steps):
    lines = []
    for step in steps:
        lines += [(address, False) for address in step.setup + (step.previous,)] + [(step.address, True)]
    return lines


@dataclass
class Choice:
    name: str
    steps: list
    notes: dict
    left_out: list      # (description, closest relative gap)

    def lines(self):
        return list_lines(self.steps)


def choose_ranked(name, ranked, length, describe):
    """Take cases in order while their steps fit the list. A case of the same structure and data
    output as one that a chosen step already plays takes no line."""
    steps, notes, covered, left_out = [], {}, set(), []
    for case, gap in ranked:
        if (case.key, case.bit) in covered:
            continue
        if case.step in steps:
            covered.add((case.key, case.bit))
            continue
        if not fits(list_lines(steps), case.step, length):
            left_out.append((describe(case), closest(gap)))
            continue
        steps.append(case.step)
        notes[case.step] = describe(case)
        covered.update((other.key, other.bit) for other, _ in ranked if other.step == case.step)
    return Choice(name, steps, notes, left_out)


def describe_access(case):
    edge = ("rises" if case.stored else "falls") if case.moves else "stays high through its precharge pulse"
    return f"D{case.bit} {edge}, {case.key[4]} transistors, {case.key[0][0]} row and {case.key[0][1]} column bits change"


def select_access(selector):
    timed = [case for case in selector.cases(selector.all_steps()) if case.values[CORNERS[0]][0] is not None]
    times = {case: {corner: value[0] for corner, value in case.values.items()} for case in timed}
    worst = {corner: max(times[case][corner] for case in timed) for corner in CORNERS}
    banded = [(case, gaps(times[case], worst)) for case in timed]
    banded = [(case, gap) for case, gap in banded if within_error(gap, selector.error)]
    banded.sort(key=lambda item: (round(closest(item[1]), ROUNDING), item[0].step.address % CELLS,
                                  item[0].step.lines(), item[0].bit))

    # The slowest data change of every data bit first, then the slowest case of every periphery
    # class, then the rest. An output that stays high counts too, because it can pulse low
    # during the precharge and the access bench times its return (1.82 ns at sf on a code set
    # by A[5:4] alone, where no data change took more than 0.85 ns).
    rounds, bits, classes = {}, set(), set()
    for case, gap in banded:
        if case.moves and case.bit not in bits:
            rounds[case] = 0
            bits.add(case.bit)
        elif case.key[0] not in classes:
            rounds[case] = 1
        else:
            rounds[case] = 2
        classes.add(case.key[0])
    banded.sort(key=lambda item: rounds[item[0]])
    return choose_ranked("access", banded, LENGTHS["access"], describe_access)


def sense_margin(selector, case, corner):
    blocks = selector.table[corner][0]
    level = case.values[corner][1]
    return level - blocks.trip_v if case.stored == 0 else blocks.trip_v - level


def shared_nodes(case):
    """Grounded string nodes that an SN-high read joins once the old row's cell turns on."""
    blocked_at, cut = case.key[5], case.key[6]
    return cut - blocked_at if blocked_at is not None and cut is not None and blocked_at < cut else 0


def select_sense(selector):
    """Cover the lowest SN-high and the highest SN-low level of each data bit, greedily by the
    number of uncovered targets a step serves, then by its closeness. The model holds SN high at
    VDD unless the old row's cell turns on after the precharge, so among SN-high reads within the
    error band those that join the most grounded nodes are taken."""
    cases = selector.cases(selector.all_steps())
    margins = {case: {corner: sense_margin(selector, case, corner) for corner in CORNERS} for case in cases}
    targets = {}
    for case in cases:
        targets.setdefault((case.bit, case.stored), []).append(case)
    serving = {}
    for target, members in targets.items():
        worst = {corner: min(margins[case][corner] for case in members) for corner in CORNERS}
        banded = [(case, gaps(margins[case], worst, larger_is_worse=False)) for case in members]
        banded = [(case, gap) for case, gap in banded if within_error(gap, selector.error)]
        if not target[1]:
            most = max(shared_nodes(case) for case, _ in banded)
            banded = [(case, gap) for case, gap in banded if shared_nodes(case) == most]
        for case, gap in banded:
            served = serving.setdefault(case.step, {})
            served[target] = min(served.get(target, closest(gap)), closest(gap))
    steps, notes, open_targets = [], {}, set(targets)
    while open_targets:
        options = [(step, {target: gap for target, gap in served.items() if target in open_targets})
                   for step, served in serving.items() if fits(list_lines(steps), step, LENGTHS["sense"])]
        options = [(step, served) for step, served in options if served]
        if not options:
            break
        step, served = min(options, key=lambda item: (-len(item[1]), len(item[0].lines()),
                                                      sum(item[1].values()), item[0].lines()))
        steps.append(step)
        notes[step] = ", ".join(f"SN {'low' if stored else 'high'} of D{bit}" for bit, stored in sorted(served))
        open_targets -= set(served)
    left_out = []
    for bit, stored in sorted(open_targets):
        best = min(gap for served in serving.values() for target, gap in served.items() if target == (bit, stored))
        left_out.append((f"SN {'low' if stored else 'high'} of D{bit}", best))
    return Choice("sense", steps, notes, left_out)


def select_margin(selector):
    """The two SN-low reads with the most transistors in series, in their own column so that each
    takes two lines; the higher SN-low level at ss breaks a tie."""
    steps = [step for step in selector.all_steps() if not step.setup]
    low = [case for case in selector.cases(steps) if case.stored]
    low.sort(key=lambda case: (-case.key[4], -case.values["ss"][1], case.step.lines(), case.bit))
    chosen, strings, left_out = [], set(), []
    for case in low:
        string = string_of(case.bit, case.step.address)
        if string in strings or case.step in [step for step, _ in chosen]:
            continue
        if len(chosen) == LENGTHS["margin"] // 2:
            most = low[0].key[4]
            left_out.append((f"SN low of D{case.bit}, {case.key[4]} transistors", (most - case.key[4]) / max(most, 1)))
            break
        chosen.append((case.step, f"SN low of D{case.bit}, {case.key[4]} transistors in series"))
        strings.add(string)
    return Choice("margin", [step for step, _ in chosen], dict(chosen), left_out)


PLAYED_CANDIDATES = 40


def slowest_played(selector, candidates, prefix=()):
    """The candidate step closest to the slowest at every corner when played after the prefix
    steps, as its previous read and itself. Its charge can only be less than with the setup read of
    a column change, so only the candidates slowest with that read are played."""
    def canonical(step):
        results = selector.step_results(canonical_step(step.previous, step.address))
        times = [selector.data_time(results[corner]) for corner in CORNERS]
        return None if None in times else -sum(times)

    ranked = sorted((key, step.lines(), step) for step in candidates for key in [canonical(step)] if key is not None)
    played = []
    for _, _, step in ranked[:PLAYED_CANDIDATES]:
        times = {corner: selector.data_time(selector.played(corner, list_lines(list(prefix) + [step]))[-1])
                 for corner in CORNERS}
        if None not in times.values():
            played.append((step, times))
    if not played:
        raise SelectionError("no step through that path moves a data output")
    slowest = {corner: max(times[corner] for _, times in played) for corner in CORNERS}
    return max(played, key=lambda item: (round(min(item[1][corner] / slowest[corner] for corner in CORNERS), ROUNDING),
                                         -(item[0].address % CELLS), [-address for address in item[0].lines()]))


def select_block(selector):
    """The slowest step through the row path, played as its previous read and itself, in its own
    column where any such step moves a data output (a code set by A[5:4] alone has none)."""
    rows = [Step((), previous, address) for previous in range(WORDS) for address in range(WORDS)
            if previous % CELLS != address % CELLS]
    same_column = [step for step in rows if not (step.previous ^ step.address) >> ROW_BITS]
    try:
        step, _ = slowest_played(selector, same_column)
    except SelectionError:
        step, _ = slowest_played(selector, rows)
    return Choice("block", [step], {step: "slowest step through the row path"}, [])


def select_column(selector, block):
    """The block step, then the slowest step that moves A[5:4], for rom_addrbuf."""
    columns = [Step((), previous, address) for previous in range(WORDS) for address in range(WORDS)
               if (previous ^ address) >> ROW_BITS]
    step, _ = slowest_played(selector, columns, block.steps)
    return Choice("select", block.steps + [step],
                  {**block.notes, step: "slowest step that moves A[5:4]"}, [])


def select_all(selector):
    access = select_access(selector)
    block = select_block(selector)
    return [access, select_sense(selector), select_margin(selector), block, select_column(selector, block)]


def list_text(choice, code):
    lines = [f"# generated by model/steps.py from {code} and {TABLE}; run make to choose again",
             f"# {choice.name} list, {len(choice.lines())} lines of at most {LENGTHS[choice.name]}"]
    for step in choice.steps:
        for address in step.setup + (step.previous,):
            lines.append(f"{address} setup")
        lines.append(f"{step.address:<6d} # {choice.notes[step]}")
    return "\n".join(lines) + "\n"


def report(choice):
    lines = [f"{choice.name}: " + ", ".join(f"{step.previous} to {step.address}" for step in choice.steps)
             + f" ({len(choice.lines())} lines)"]
    if choice.left_out:
        name, nearest = min(choice.left_out, key=lambda item: item[1])
        lines.append(f"  {len(choice.left_out)} left out within the model's error, the nearest {name}, "
                     f"{nearest * 100:.2f}% from the worst")
    return "\n".join(lines)


def played_steps(path):
    """Measured steps of a case list with the setup reads between each and the last measured one."""
    found, pending = [], []
    for step in read_steps(path):
        if step.measured:
            previous = pending[-1] if pending else (found[-1].address if found else None)
            found.append(Step(tuple(pending[:-1]), previous, step.address))
            pending = []
        else:
            pending.append(step.address)
    return found


TOLERANCE = 10 ** -ROUNDING


def severities(selector, name, steps):
    """The worst figure of a list's steps in each group, at each corner, larger worse: the data
    time of each output in the access list, of the step in the block lists, the SN margin of each
    output and level in the sense list (negated), and the transistors in series of the margin list."""
    worst = {}
    for case in selector.cases(steps):
        if name == "access":
            group, values = case.bit, {corner: value[0] for corner, value in case.values.items()}
        elif name in ("block", "select"):
            group, values = None, {corner: value[0] for corner, value in case.values.items()} if case.moves else None
        elif name == "sense":
            group = (case.bit, case.stored)
            values = {corner: -sense_margin(selector, case, corner) for corner in CORNERS}
        else:
            group, values = None, {corner: case.key[4] for corner in CORNERS} if case.stored else None
        if values is None or None in values.values():
            continue
        found = worst.setdefault(group, dict(values))
        for corner, value in values.items():
            found[corner] = max(found[corner], value)
    return worst


def missing_from(selector, choices, folder):
    """Cases that a fresh choice holds and that the played lists in a folder hold nothing as severe
    as, within a thousandth, at some corner: one entry for each output, level or list short of it.
    Steps of equal severity may differ between two choices, so the figures are compared and not
    the steps."""
    missing = []
    for choice in choices:
        played = severities(selector, choice.name, played_steps(Path(folder) / f"{choice.name}.txt"))
        for group, chosen in severities(selector, choice.name, choice.steps).items():
            have = played.get(group)
            short = [corner for corner in CORNERS
                     if have is None or chosen[corner] - have[corner] > TOLERANCE * abs(chosen[corner])]
            if short:
                label = "" if group is None else f" {group}"
                missing.append(f"{choice.name}{label}: nothing as severe played at {', '.join(short)}")
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", default="rom/code.hex")
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--out", default="build/cases")
    args = parser.parse_args(argv)
    try:
        selector = Selector(read_code(args.code), read_table(args.table))
        choices = select_all(selector)
    except (SelectionError, CodeFileError, rom_model.ModelError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for choice in choices:
        (out / f"{choice.name}.txt").write_text(list_text(choice, args.code))
        print(report(choice))
    return 0


if __name__ == "__main__":
    sys.exit(main())
