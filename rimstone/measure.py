"""Measures of the read, access, sense, margin, glitch, selftest, wake and string32 benches, taken from their wrdata files."""

import argparse
import os
import sys
from bisect import bisect_left
from pathlib import Path

from rimstone.codefile import BITS, CodeFileError, read_code
from rimstone.stimulus import (ADDRESS_BITS, PERIOD, SAMPLE, SENSE_AT, SequenceError, glitch_schedule, margin_offset,
                               read_glitch_cases, read_steps, schedule)

LOW_BAND = 0.3   # a data output between these shares of the supply is neither 0 nor 1
HIGH_BAND = 0.7
GLITCH_READ_AT = 6e-9   # after the last address edge at the pins
SUPPLY_TOLERANCE = 0.001   # a trip-point sweep point whose supply is further off than this share is refused


class MeasureError(ValueError):
    """A waveform or input that can't give the figure."""


class Waveform:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames. The first
    column is the scale: time for a transient, the swept source for a DC sweep."""

    def __init__(self, path, scale="time"):
        path = Path(path)
        try:
            lines = path.read_text(encoding="ascii").splitlines()
        except FileNotFoundError:
            raise MeasureError(f"{path}: no such waveform file") from None
        if len(lines) < 3:
            raise MeasureError(f"{path}: no data")
        self.names = [name.lower() for name in lines[0].split()]
        if not self.names or self.names[0] != scale:
            raise MeasureError(f"{path}:1: header must start with {scale!r}, found {lines[0][:60]!r}")
        rows = []
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if len(fields) != len(self.names):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, {len(self.names)} expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line[:60]!r}") from None
        self.columns = {name: [row[index] for row in rows] for index, name in enumerate(self.names)}
        self.time = self.columns[scale]
        if any(later <= earlier for earlier, later in zip(self.time, self.time[1:])):
            raise MeasureError(f"{path}: {scale} does not rise")
        self.path = path

    def signal(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasureError(f"{self.path}: no column {name}")
        return self.columns[key]

    def at(self, name, time):
        values = self.signal(name)
        if not self.time[0] <= time <= self.time[-1]:
            raise MeasureError(f"{self.path}: {time:.4g} s is outside the run")
        index = bisect_left(self.time, time)
        if self.time[index] == time:
            return values[index]
        t0, t1 = self.time[index - 1], self.time[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)

    def crossings(self, name, level, start, stop):
        """Times at which a signal crosses a level between start and stop, in order."""
        values = self.signal(name)
        found = []
        for index in range(max(bisect_left(self.time, start), 1), len(self.time)):
            t0, t1 = self.time[index - 1], self.time[index]
            if t1 > stop:
                break
            v0, v1 = values[index - 1] - level, values[index] - level
            if v0 == 0 or (v0 < 0) == (v1 < 0):
                continue
            crossing = t0 + (t1 - t0) * v0 / (v0 - v1)
            if crossing >= start:
                found.append(crossing)
        return found


def data_bits(waveform, time, vdd):
    """Bits read on D at one time; None for a level inside the forbidden band."""
    bits = []
    for bit in range(BITS):
        level = waveform.at(f"v(d{bit})", time) / vdd
        bits.append(None if LOW_BAND < level < HIGH_BAND else int(level >= HIGH_BAND))
    return bits


def read_errors(waveform, steps, words, vdd):
    """Bit errors over the measured steps, with each step's address, word expected and word read."""
    errors, report = 0, []
    _, timed = schedule(steps)
    for start, step in timed:
        if not step.measured:
            continue
        bits = data_bits(waveform, start + SAMPLE, vdd)
        expected = words[step.address]
        wrong = sum(bit is None or bit != (expected >> index) & 1 for index, bit in enumerate(bits))
        errors += wrong
        shown = "".join("x" if bit is None else str(bit) for bit in reversed(bits))
        report.append((step.address, expected, shown, wrong))
    return errors, report


def access_times(waveform, steps, words, vdd):
    """Address pin at half supply to the last half-supply crossing of any D, for each measured step
    whose data move. A step whose outputs end wrong is an error, not a time."""
    half = vdd / 2
    initial, timed = schedule(steps)
    previous = initial
    times = []
    for start, step in timed:
        changed = [bit for bit in range(ADDRESS_BITS) if (step.address ^ previous) >> bit & 1]
        previous = step.address
        if not step.measured:
            continue
        if not changed:
            raise MeasureError(f"step to address {step.address} changes no address bit")
        stop = start + PERIOD
        pin_times = [t for bit in changed for t in waveform.crossings(f"v(a{bit})", half, start, stop)[:1]]
        if len(pin_times) != len(changed):
            raise MeasureError(f"an address pin of the step to {step.address} never crossed half supply")
        pin = min(pin_times)
        bits = data_bits(waveform, start + SAMPLE, vdd)
        expected = words[step.address]
        if bits != [(expected >> bit) & 1 for bit in range(BITS)]:
            raise MeasureError(f"step to address {step.address} read {bits}, expected {expected:X}")
        last = [t for bit in range(BITS) for t in waveform.crossings(f"v(d{bit})", half, pin, stop)]
        if last:
            times.append((step.address, max(last) - pin))
    if not times:
        raise MeasureError("no measured step moved any data output")
    return times


def trip_points(waveform, vdd):
    """First-inverter trip point of each sense amplifier: input level where its output equals it.
    Every point of the sweep must have the supply at its value (column supply_dc)."""
    sweep = waveform.time
    unpowered = [level for level, supply in zip(sweep, waveform.signal("supply_dc"))
                 if abs(supply - vdd) > SUPPLY_TOLERANCE * vdd]
    if unpowered:
        raise MeasureError(f"the supply is off its value at {len(unpowered)} points of the trip-point "
                           f"sweep, the first at {unpowered[0]:.4g} V")
    trips = []
    for bit in range(BITS):
        output = waveform.signal(f"inv{bit}")
        difference = [out - level for out, level in zip(output, sweep)]
        found = [
            sweep[i - 1] + (sweep[i] - sweep[i - 1]) * difference[i - 1] / (difference[i - 1] - difference[i])
            for i in range(1, len(sweep))
            if (difference[i - 1] > 0) != (difference[i] > 0)
        ]
        if len(found) != 1 or not 0 < found[0] < vdd:
            raise MeasureError(f"sense amplifier {bit}: {len(found)} trip points in the sweep")
        trips.append(found[0])
    return trips


def sense_levels(waveform, steps, words, offset=0.0):
    """Sense-node level of every bit of every measured step, 6 ns after its address source starts to
    move, which is a little before the pin crosses half supply: (address, bit, stored bit, level)."""
    levels = []
    _, timed = schedule(steps)
    for start, step in timed:
        if step.measured:
            for bit in range(BITS):
                level = waveform.at(f"sn{bit}", start + offset + SENSE_AT)
                levels.append((step.address, bit, (words[step.address] >> bit) & 1, level))
    return levels


def sense_margins(levels, trips):
    """Worst SN-high level above the trip point and worst SN-low level below it, in volts."""
    high = [level - trips[bit] for _, bit, stored, level in levels if stored == 0]
    low = [trips[bit] - level for _, bit, stored, level in levels if stored == 1]
    if not high or not low:
        raise MeasureError("the steps need both SN-high and SN-low cases")
    return min(high), min(low)


def margin_shift(normal, margin):
    """Rise of the worst (highest) SN-low level from normal to margin mode, over the same steps.
    The strongest strings barely move, so the worst level of each mode is compared, not each case."""
    if [entry[:3] for entry in normal] != [entry[:3] for entry in margin]:
        raise MeasureError("normal and margin runs hold different steps")
    before = [entry[3] for entry in normal if entry[2] == 1]
    after = [entry[3] for entry in margin if entry[2] == 1]
    if not before:
        raise MeasureError("no SN-low case among the steps")
    return max(after) - max(before)


def wrong_bits(waveform, time, word, vdd):
    bits = data_bits(waveform, time, vdd)
    shown = "".join("x" if bit is None else str(bit) for bit in reversed(bits))
    return {index for index, bit in enumerate(bits) if bit is None or bit != (word >> index) & 1}, shown


def glitch_errors(waveform, cases, words, vdd):
    """Bit errors of a glitch bench. Each settled address is read at the end of its cycle. Each
    case is read 6 ns after its last address edge at the pins and again at the end of its cycle,
    and a bit wrong at either counts once. Every edge of the case must reach the pins."""
    half = vdd / 2
    _, steps, slots = glitch_schedule(cases)
    errors, report = 0, []
    for (settle, address), (start, case) in zip(steps[1:], slots):
        wrong, shown = wrong_bits(waveform, settle + SAMPLE, words[address], vdd)
        errors += len(wrong)
        report.append((f"settled at {address:2d}", words[address], shown, len(wrong)))

        edges = case.edges(start)
        pins = []
        for bit in range(ADDRESS_BITS):
            found = waveform.crossings(f"v(a{bit})", half, start, start + PERIOD)
            expected = sum(1 for _, moved, _ in edges if moved == bit)
            if len(found) != expected:
                raise MeasureError(f"{case.kind} from {case.settled}: A{bit} crossed half supply {len(found)} times, "
                                   f"{expected} expected")
            pins += found
        last = max(pins)
        word = words[case.expected]
        early, shown_early = wrong_bits(waveform, last + GLITCH_READ_AT, word, vdd)
        late, shown_late = wrong_bits(waveform, start + SAMPLE, word, vdd)
        errors += len(early | late)
        report.append((f"{case.kind} from {case.settled:2d}", word, f"{shown_early} then {shown_late}", len(early | late)))
    return errors, report


RUNT_LOW = 0.1   # a precharge pulse whose lowest PRE_N lies between these shares of the supply is a runt
RUNT_HIGH = 0.9


def pulse_dips(waveform, cases, vdd):
    """Lowest PRE_N and SN0 in the cycle of each pulse case, and whether PRE_N fell fully, not at
    all or only partly (a runt): (width, lowest PRE_N, lowest SN0, kind)."""
    _, _, slots = glitch_schedule(cases)
    dips = []
    for start, case in slots:
        if case.kind != "pulse":
            raise MeasureError(f"a sweep holds pulse cases only, found a {case.kind} from {case.settled}")
        window = [index for index, time in enumerate(waveform.time) if start <= time <= start + PERIOD]
        if not window:
            raise MeasureError(f"no samples in the cycle of the pulse from {case.settled}")
        precharge = min(waveform.signal("pre_n")[index] for index in window)
        sense = min(waveform.signal("sn0")[index] for index in window)
        share = precharge / vdd
        kind = "full" if share < RUNT_LOW else "none" if share > RUNT_HIGH else "runt"
        dips.append((case.time, precharge, sense, kind))
    return dips


TEST_LOW_READ = 2e-9   # DONE and PASS after TEST falls
FINISHED_BEFORE_FALL = 0.5e-9
RESET_ADDRESS = 63
WAKE_STEPS = 4   # enabled clocks a wake run must show
SAMPLE_BEFORE_EDGE = 0.2e-9
SETTLED_SHARE = 0.02


def rising_edges(waveform, name, level, start, stop):
    return [edge for edge in waveform.crossings(name, level, start, stop)
            if waveform.at(name, min(edge + 1e-9, stop)) > level]


def selftest_failures(waveform, words, vdd):
    """Failures of one self-test run: each word that D does not hold at its capturing clock edge,
    a DONE that does not rise between the 65th and 66th enabled edges or does not stay high while
    TEST does, a PASS that is high before DONE or low before TEST falls, and a DONE or PASS that
    does not read 0 at the pins once TEST has fallen."""
    half = vdd / 2
    start, stop = waveform.time[0], waveform.time[-1]
    releases = waveform.crossings("v(rst_n)", half, start, stop)
    if not releases:
        raise MeasureError("RST_N never rose")
    release = releases[0]
    edges = rising_edges(waveform, "v(clk)", half, release, stop)
    words_read = len(words)
    if len(edges) < words_read + 2:
        raise MeasureError(f"{len(edges)} rising CLK edges after reset, the run needs {words_read + 2}")

    failures, report = 0, []
    for address, word in enumerate(words):
        wrong, shown = wrong_bits(waveform, edges[address + 1], word, vdd)
        failures += bool(wrong)
        report.append((f"word {address:2d}", word, shown, bool(wrong)))

    done_edge, after = edges[words_read], edges[words_read + 1]
    falls = [fall for fall in waveform.crossings("v(test)", half, done_edge, stop)
             if waveform.at("v(test)", min(fall + 1e-9, stop)) < half]
    if not falls:
        raise MeasureError("TEST never fell after the run")
    test_fall = falls[0]
    if stop - test_fall < TEST_LOW_READ:
        raise MeasureError(f"the run ends {(stop - test_fall) * 1e9:.2f} ns after TEST falls, "
                           f"DONE and PASS are read {TEST_LOW_READ * 1e9:.0f} ns after")
    finished = test_fall - FINISHED_BEFORE_FALL

    rises = rising_edges(waveform, "v(done)", half, start, test_fall)
    done_late = waveform.at("v(done)", finished) / vdd
    done_ok = len(rises) == 1 and done_edge < rises[0] < after and done_late >= HIGH_BAND
    failures += not done_ok
    report.append(("DONE", None, f"rose at {', '.join(f'{rise * 1e9:.2f}' for rise in rises) or 'no time'} ns, "
                   f"expected between {done_edge * 1e9:.2f} and {after * 1e9:.2f} ns", not done_ok))

    early = waveform.at("v(pass)", done_edge - PERIOD / 2) / vdd
    late = waveform.at("v(pass)", finished) / vdd
    pass_ok = early <= LOW_BAND and late >= HIGH_BAND
    failures += not pass_ok
    report.append(("PASS", None, f"{early * vdd:.3f} V before DONE, {late * vdd:.3f} V before TEST falls", not pass_ok))

    read_at = test_fall + TEST_LOW_READ
    done_off, pass_off = (waveform.at(name, read_at) / vdd for name in ("v(done)", "v(pass)"))
    off_ok = done_off <= LOW_BAND and pass_off <= LOW_BAND
    failures += not off_ok
    report.append(("TEST low", None, f"DONE {done_off * vdd:.3f} V, PASS {pass_off * vdd:.3f} V", not off_ok))
    return failures, report


def wake_start(waveform, vdd):
    """TEST rising and the release of RST_N after it, the two events a wake run starts from."""
    half = vdd / 2
    start, stop = waveform.time[0], waveform.time[-1]
    tests = rising_edges(waveform, "v(test)", half, start, stop)
    releases = rising_edges(waveform, "v(rst_n)", half, start, stop)
    if not tests:
        raise MeasureError("TEST never rose")
    if not releases or releases[0] < tests[0]:
        raise MeasureError("RST_N must rise after TEST")
    return tests[0], releases[0]


def wake_steps(waveform, vdd):
    """Steps of the self-test logic after it wakes behind its header. BA must read 63 just before
    the first rising CLK after the release of RST_N and 0, 1, 2 and on just before each later
    one, and DONE and PASS must stay low from TEST rising to the end: (BA steps wrong, report)."""
    test_rise, release = wake_start(waveform, vdd)
    edges = rising_edges(waveform, "v(clk)", vdd / 2, release, waveform.time[-1])
    reads = [edge - SAMPLE_BEFORE_EDGE for edge in edges]
    if len(reads) < WAKE_STEPS + 1:
        raise MeasureError(f"{len(reads)} rising CLK edges after the release, the run needs {WAKE_STEPS + 1}")

    wrong_steps, report = 0, []
    for index, time in enumerate(reads):
        expected = RESET_ADDRESS if index == 0 else index - 1
        levels = [waveform.at(f"v(ba{bit})", time) / vdd for bit in range(ADDRESS_BITS)]
        bits = [None if LOW_BAND < level < HIGH_BAND else int(level >= HIGH_BAND) for level in levels]
        flags = [waveform.at(name, time) / vdd for name in ("v(done)", "v(pass)")]
        right = bits == [(expected >> bit) & 1 for bit in range(ADDRESS_BITS)] and max(flags) <= LOW_BAND
        wrong_steps += not right
        shown = "".join("x" if bit is None else str(bit) for bit in reversed(bits))
        report.append(f"{time * 1e9:6.2f} ns: BA {shown}, expected {expected:06b}, "
                      f"DONE {flags[0] * vdd:.3f} V, PASS {flags[1] * vdd:.3f} V" + ("" if right else " <"))

    awake = [index for index, time in enumerate(waveform.time) if time >= test_rise]
    highest = max(max(waveform.signal(name)[index] for index in awake) for name in ("v(done)", "v(pass)"))
    if highest / vdd > LOW_BAND:
        wrong_steps += 1
        report.append(f"DONE or PASS rose to {highest:.3f} V after TEST <")
    return wrong_steps, report


def wake_supply(waveform, vdd):
    """Time from TEST at half supply until VDD_BIST first comes within 2% of VDD, and the worst
    droop of VDD_BIST below VDD from the release of RST_N to the end, in seconds and volts."""
    test_rise, release = wake_start(waveform, vdd)
    supply, switched = waveform.signal("v(vdd)"), waveform.signal("v(vdd_bist)")
    gap = [outer - inner for outer, inner in zip(supply, switched)]
    settled = [time for time, difference in zip(waveform.time, gap)
               if time >= test_rise and difference <= SETTLED_SHARE * vdd]
    if not settled:
        raise MeasureError("VDD_BIST never came within 2% of VDD")
    running = [difference for time, difference in zip(waveform.time, gap) if time >= release]
    return settled[0] - test_rise, max(running)


# the 32-cell bench's two measured reads: when their address source starts to move, and the data
# that every bit reads (word 31 conducts behind 31 transistors, word 63 is blocked at WL31)
STRING32_READS = (("SN low", 20e-9, 1), ("SN high", 40e-9, 0))


def string32_figures(waveform, trips, vdd):
    """Access time and the worst SN-low and SN-high margins over the four bits of the 32-cell bench,
    in seconds and volts, with a line for each bit of each read. The access runs from A0 at half
    supply to the last data crossing in the read's cycle, the levels are taken 6 ns after the
    address source starts to move. The word before each read holds the other data, so every bit
    must cross half supply in the read's cycle and read its word at the end of it."""
    access, low, high, report = [], [], [], []
    for name, start, data in STRING32_READS:
        stop = start + PERIOD
        edges = waveform.crossings("v(a0)", vdd / 2, start, stop)
        if not edges:
            raise MeasureError(f"{name} read: A0 never crossed half supply")
        bits = data_bits(waveform, start + SAMPLE, vdd)
        if bits != [data] * BITS:
            raise MeasureError(f"{name} read: D read {bits} at the end of the cycle, {data} expected on every bit")
        for bit in range(BITS):
            moves = waveform.crossings(f"v(d{bit})", vdd / 2, edges[0], stop)
            if not moves:
                raise MeasureError(f"{name} read: D{bit} never crossed half supply")
            level = waveform.at(f"v(sn{bit})", start + SENSE_AT)
            margin = trips[bit] - level if data else level - trips[bit]
            (low if data else high).append(margin)
            access.append(moves[-1] - edges[0])
            report.append(f"{name} read, bit {bit}: D at {access[-1] * 1e9:.3f} ns, SN {level * 1e3:.1f} mV, "
                          f"{margin * 1e3:.1f} mV from its trip point")
    return max(access), min(low), min(high), report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["read", "access", "sense", "margin", "glitch", "glitch-sweep", "selftest", "wake",
                                          "string32"])
    parser.add_argument("case_file", nargs="?")
    parser.add_argument("--code", default="rom/code.hex")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)

    try:
        if args.vdd is None:
            raise MeasureError("no supply given (--vdd or SIGNOFF_VDD)")
        words = read_code(args.code)
        folder = Path(args.dir)
        if args.bench == "selftest":
            failures, report = selftest_failures(Waveform(folder / "selftest.txt"), words, args.vdd)
            for what, expected, shown, wrong in report:
                line = f"{what}: " + (shown if expected is None else f"expected {expected:04b} read {shown}")
                print(line + (" <" if wrong else ""))
            print(f"failures = {failures}")
            return 0
        if args.bench == "wake":
            waveform = Waveform(folder / "wake.txt")
            wrong_steps, report = wake_steps(waveform, args.vdd)
            settle, droop = wake_supply(waveform, args.vdd)
            print("\n".join(report))
            print(f"VDD_BIST within 2% of VDD {settle * 1e9:.2f} ns after TEST")
            print(f"ba_steps_wrong = {wrong_steps}")
            print(f"droop_mv = {droop * 1e3:.2f}")
            return 0
        if args.bench == "string32":
            trips = trip_points(Waveform(folder / "trip.txt", scale="v-sweep"), args.vdd)
            access, low, high, report = string32_figures(Waveform(folder / "string32.txt"), trips, args.vdd)
            print("trip points: " + " ".join(f"{trip * 1e3:.1f} mV" for trip in trips))
            print("\n".join(report))
            print(f"t_access_ns = {access * 1e9:.4f}")
            print(f"sn_low_margin_mv = {low * 1e3:.2f}")
            print(f"sn_high_margin_mv = {high * 1e3:.2f}")
            return 0
        if args.case_file is None:
            raise MeasureError(f"the {args.bench} bench needs its case file")
        if args.bench == "glitch-sweep":
            dips = pulse_dips(Waveform(folder / "glitch_sweep.txt"), read_glitch_cases(args.case_file), args.vdd)
            for width, precharge, sense, kind in dips:
                print(f"pulse {width * 1e9:.3f} ns: PRE_N down to {precharge:.3f} V ({kind}), SN0 down to {sense:.3f} V")
            runts = [width for width, _, _, kind in dips if kind == "runt"]
            if runts:
                print(f"runt_from_ns = {min(runts) * 1e9:.3f}")
                print(f"runt_to_ns = {max(runts) * 1e9:.3f}")
            else:
                print("no runt among the widths swept")
            return 0
        if args.bench == "glitch":
            errors, report = glitch_errors(Waveform(folder / "glitch.txt"), read_glitch_cases(args.case_file),
                                           words, args.vdd)
            for what, expected, shown, wrong in report:
                print(f"{what}: expected {expected:04b} read {shown}" + (" <" if wrong else ""))
            print(f"bit_errors = {errors}")
            return 0
        steps = read_steps(args.case_file)

        if args.bench == "read":
            errors, report = read_errors(Waveform(folder / "read.txt"), steps, words, args.vdd)
            for address, expected, shown, wrong in report:
                print(f"word {address:2d}: expected {expected:04b} read {shown}" + (" <" if wrong else ""))
            print(f"bit_errors = {errors}")
        elif args.bench == "access":
            times = access_times(Waveform(folder / "access.txt"), steps, words, args.vdd)
            for address, time in times:
                print(f"step to {address:2d}: {time * 1e9:.3f} ns")
            print(f"t_access_ns = {max(time for _, time in times) * 1e9:.4f}")
        elif args.bench == "sense":
            trips = trip_points(Waveform(folder / "trip.txt", scale="v-sweep"), args.vdd)
            levels = sense_levels(Waveform(folder / "sense.txt"), steps, words)
            one, zero = sense_margins(levels, trips)
            print("trip points: " + " ".join(f"{trip * 1e3:.1f} mV" for trip in trips))
            for address, bit, stored, level in levels:
                side = f"SN high, {(level - trips[bit]) * 1e3:.1f} mV above" if stored == 0 else \
                    f"SN low, {(trips[bit] - level) * 1e3:.1f} mV below"
                print(f"step to {address:2d}, bit {bit}: {side} its trip point")
            print(f"margin_one_mv = {one * 1e3:.2f}")
            print(f"margin_zero_mv = {zero * 1e3:.2f}")
        else:
            waveform = Waveform(folder / "margin.txt")
            normal = sense_levels(waveform, steps, words)
            shifted = sense_levels(waveform, steps, words, offset=margin_offset(steps))
            for (address, bit, stored, before), (_, _, _, after) in zip(normal, shifted):
                if stored == 1:
                    print(f"step to {address:2d}, bit {bit}: SN low at {before * 1e3:.1f} mV, "
                          f"{after * 1e3:.1f} mV in margin mode")
            print(f"shift_mv = {margin_shift(normal, shifted) * 1e3:.2f}")
    except (MeasureError, CodeFileError, SequenceError) as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
