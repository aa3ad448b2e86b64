from bisect import bisect_right

import pytest

from rimstone import measure
from rimstone.measure import MeasureError, Waveform
from rimstone.stimulus import PERIOD, SAMPLE, SENSE_AT, Step, glitch_schedule, read_glitch_cases, schedule

VDD = 1.2
STEP = 10e-12
TRIP_COLUMNS = [f"inv{bit}" for bit in range(4)] + ["supply_dc"]


def write_waveform(path, names, functions, stop, scale="time", step=STEP, start=0.0):
    lines = [" ".join([scale] + names)]
    count = int(round((stop - start) / step))
    for index in range(count + 1):
        t = start + index * step
        lines.append(" ".join([f"{t:.6e}"] + [f"{function(t):.6e}" for function in functions]))
    path.write_text("\n".join(lines) + "\n")
    return Waveform(path, scale=scale)


def ramp(t, at, start, end, width=50e-12):
    if t <= at:
        return start
    if t >= at + width:
        return end
    return start + (end - start) * (t - at) / width


def step_signal(events, initial):
    """Piecewise signal: list of (time, level) switched with 50 ps ramps."""
    def value(t):
        level = initial
        for at, new in events:
            level = ramp(t, at, level, new)
        return level
    return value


def test_waveform_rejects_bad_files(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform"):
        Waveform(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(d0)\n0 0\n1e-9 oops\n2e-9 1\n")
    with pytest.raises(MeasureError, match=":3: not a number"):
        Waveform(bad)
    bad.write_text("time v(d0)\n0 0\n1e-9\n2e-9 1\n")
    with pytest.raises(MeasureError, match=":3: 1 columns"):
        Waveform(bad)
    bad.write_text("v-sweep v(d0)\n0 0\n1 1\n2 1\n")
    with pytest.raises(MeasureError, match="must start with 'time'"):
        Waveform(bad)


def data_waveform(tmp_path, steps, words, delay, flips=()):
    """D outputs that settle to each step's word a fixed delay after the step starts."""
    initial, timed = schedule(steps)
    functions = []
    for bit in range(4):
        events = []
        for start, step in timed:
            value = (words[step.address] >> bit) & 1
            if (step.address, bit) in flips:
                value ^= 1
            events.append((start + delay, value * VDD))
        functions.append(step_signal(events, ((words[initial] >> bit) & 1) * VDD))
    stop = timed[-1][0] + PERIOD
    return write_waveform(tmp_path / "read.txt", [f"v(d{bit})" for bit in range(4)], functions, stop, step=100e-12)


def test_read_counts_each_wrong_bit(tmp_path):
    words = [(address * 7) % 16 for address in range(64)]
    steps = [Step(address, True) for address in (3, 40, 9)]
    clean = data_waveform(tmp_path, steps, words, 2e-9)
    assert measure.read_errors(clean, steps, words, VDD)[0] == 0
    two = data_waveform(tmp_path, steps, words, 2e-9, flips={(40, 0), (9, 3)})
    errors, report = measure.read_errors(two, steps, words, VDD)
    assert errors == 2 and [entry[3] for entry in report] == [0, 1, 1]
    # data that settle only after the sampling point are read wrong too
    late = data_waveform(tmp_path, steps, words, SAMPLE + 0.1e-9)
    assert measure.read_errors(late, steps, words, VDD)[0] > 0


def test_read_calls_a_middle_level_an_error(tmp_path):
    words = [0] * 64
    steps = [Step(5, True)]
    _, timed = schedule(steps)
    functions = [lambda t: 0.5 * VDD] + [lambda t: 0.0] * 3
    waveform = write_waveform(tmp_path / "read.txt", [f"v(d{bit})" for bit in range(4)], functions,
                              timed[-1][0] + PERIOD, step=100e-12)
    errors, report = measure.read_errors(waveform, steps, words, VDD)
    assert errors == 1 and report[0][2] == "000x"


def access_waveform(tmp_path, steps, pin_delay, data_events):
    """Address pins switch pin_delay after each step start; data_events maps a bit to its edges."""
    initial, timed = schedule(steps)
    functions = []
    for bit in range(6):
        events = [(start + pin_delay, ((step.address >> bit) & 1) * VDD) for start, step in timed]
        functions.append(step_signal(events, ((initial >> bit) & 1) * VDD))
    for bit in range(4):
        functions.append(step_signal(data_events.get(bit, []), 0.0))
    names = [f"v(a{bit})" for bit in range(6)] + [f"v(d{bit})" for bit in range(4)]
    return write_waveform(tmp_path / "access.txt", names, functions, timed[-1][0] + PERIOD), timed


def test_access_takes_the_last_crossing(tmp_path):
    words = [0] * 64
    words[7] = 0b0001
    steps = [Step(6, False), Step(7, True)]
    _, timed = schedule(steps)
    start = timed[2][0]
    # D0 glitches high early, falls, then rises for good 3 ns after the pin
    events = {0: [(start + 0.5e-9, VDD), (start + 1.0e-9, 0.0), (start + 3.0e-9, VDD)]}
    waveform, _ = access_waveform(tmp_path, steps, 0.1e-9, events)
    times = measure.access_times(waveform, steps, words, VDD)
    assert times[0][0] == 7
    assert times[0][1] == pytest.approx(2.9e-9, abs=20e-12)


@pytest.mark.parametrize("order", [(2e-9, 4e-9), (4e-9, 2e-9)])
def test_access_worst_in_both_orders(tmp_path, order):
    words = [0] * 64
    words[7] = 0b0010
    steps = [Step(6, False), Step(7, True), Step(6, True)]
    _, timed = schedule(steps)
    events = {1: [(timed[2][0] + order[0], VDD), (timed[3][0] + order[1], 0.0)]}
    waveform, _ = access_waveform(tmp_path, steps, 0.0, events)
    times = [t for _, t in measure.access_times(waveform, steps, words, VDD)]
    assert max(times) == pytest.approx(4e-9, abs=30e-12)
    assert times[0] == pytest.approx(order[0], abs=30e-12)


def test_access_fails_on_wrong_final_data(tmp_path):
    words = [0] * 64
    words[7] = 0b0001
    steps = [Step(6, False), Step(7, True)]
    waveform, _ = access_waveform(tmp_path, steps, 0.0, {})
    with pytest.raises(MeasureError, match="expected 1"):
        measure.access_times(waveform, steps, words, VDD)


def test_trip_point_where_output_meets_input(tmp_path):
    # out = 2.0 - 2 * in for the first gate: meets the input at 2/3 V; the others shifted
    shifts = [0.0, 0.03, -0.03, 0.06]
    functions = [lambda v, s=s: min(VDD, max(0.0, 2.0 + s - 2 * v)) for s in shifts]
    waveform = write_waveform(tmp_path / "trip.txt", TRIP_COLUMNS, functions + [lambda v: VDD], VDD,
                              scale="v-sweep", step=2e-3)
    trips = measure.trip_points(waveform, VDD)
    assert trips == pytest.approx([(2.0 + s) / 3 for s in shifts], abs=1e-3)


def test_trip_point_missing_crossing_fails(tmp_path):
    functions = [lambda v: VDD] * 5
    waveform = write_waveform(tmp_path / "trip.txt", TRIP_COLUMNS, functions, 1.0,
                              scale="v-sweep", step=2e-3)
    with pytest.raises(MeasureError, match="0 trip points"):
        measure.trip_points(waveform, VDD)


def test_trip_point_sweep_with_an_unpowered_first_point_fails(tmp_path):
    # the sweep's first point as a transient op left it once: supply at 0 V, every output low
    functions = [lambda v: 0.0 if v < 0.271 else min(VDD, max(0.0, 2.0 - 2 * v))] * 4
    functions.append(lambda v: 0.0 if v < 0.271 else VDD)
    waveform = write_waveform(tmp_path / "trip.txt", TRIP_COLUMNS, functions, 1.0, start=0.27,
                              scale="v-sweep", step=2e-3)
    with pytest.raises(MeasureError, match="supply is off its value at 1 points"):
        measure.trip_points(waveform, VDD)


def test_trip_point_sweep_without_its_supply_column_fails(tmp_path):
    functions = [lambda v: min(VDD, max(0.0, 2.0 - 2 * v))] * 4
    waveform = write_waveform(tmp_path / "trip.txt", TRIP_COLUMNS[:4], functions, VDD,
                              scale="v-sweep", step=2e-3)
    with pytest.raises(MeasureError, match="no column supply_dc"):
        measure.trip_points(waveform, VDD)


def sense_waveform(tmp_path, steps, levels, name="sense.txt"):
    """Sense nodes at a constant level for each step, from its start on."""
    _, timed = schedule(steps)
    functions = []
    for bit in range(4):
        events = [(start, levels.get((step.address, bit), 1.2)) for start, step in timed]
        functions.append(step_signal(events, 1.2))
    return write_waveform(tmp_path / name, [f"sn{bit}" for bit in range(4)], functions,
                          timed[-1][0] + PERIOD, step=100e-12)


@pytest.mark.parametrize("first, second", [(0.95, 0.80), (0.80, 0.95)])
def test_sense_margins_take_the_worst_of_each_level(tmp_path, first, second):
    words = [0] * 64
    words[10] = 0b0001
    words[11] = 0b0001
    steps = [Step(10, True), Step(11, True)]
    levels = {(10, 0): 0.10, (11, 0): 0.25, (10, 1): first, (11, 1): second}
    waveform = sense_waveform(tmp_path, steps, levels)
    found = measure.sense_levels(waveform, steps, words)
    high, low = measure.sense_margins(found, [0.6, 0.65, 0.6, 0.6])
    assert high == pytest.approx(0.80 - 0.65, abs=1e-3)   # bit 1 against its own trip point
    assert low == pytest.approx(0.6 - 0.25, abs=1e-3)


def test_sense_levels_are_taken_at_six_ns(tmp_path):
    words = [0] * 64
    steps = [Step(2, True)]
    _, timed = schedule(steps)
    at = timed[1][0] + SENSE_AT
    functions = [lambda t: 1.2 if t < at - 1e-9 else 0.9] + [lambda t: 1.2] * 3
    waveform = write_waveform(tmp_path / "sense.txt", [f"sn{bit}" for bit in range(4)], functions,
                              timed[-1][0] + PERIOD, step=100e-12)
    assert measure.sense_levels(waveform, steps, words)[0][3] == pytest.approx(0.9)


@pytest.mark.parametrize("swap", [False, True])
def test_margin_shift_compares_the_worst_levels(swap):
    normal = [(15, 0, 1, 0.05), (15, 1, 0, 1.2), (48, 1, 1, 0.02)]
    margin = [(15, 0, 1, 0.30), (15, 1, 0, 1.2), (48, 1, 1, 0.14)]
    if swap:   # the weak string may come first or last among the steps
        normal, margin = normal[::-1], margin[::-1]
    # the worst SN-low level goes from 50 mV to 300 mV; the SN-high case does not count
    assert measure.margin_shift(normal, margin) == pytest.approx(0.25)
    assert measure.margin_shift(margin, normal) == pytest.approx(-0.25)
    with pytest.raises(MeasureError, match="different steps"):
        measure.margin_shift(normal, margin[:2])


def test_cli_fails_without_waveform(tmp_path, capsys):
    status = measure.main(["read", "tests/cases/read_order.txt", "--dir", str(tmp_path), "--vdd", "1.2"])
    assert status == 1 and "no such waveform" in capsys.readouterr().err


GLITCH_CASES = "skew 15 48 0.2\npulse 14 0 0.2\n"


def glitch_waveform(tmp_path, words, settle_after, flips=(), late_flip=None, drop_pulse=False, stray_bit=None):
    """Address pins that follow the glitch schedule 30 ps after the sources, and D outputs that take
    each expected word a delay after the first edge of its cycle (the glitch word never shows)."""
    cases_path = tmp_path / "glitch_steps.txt"
    cases_path.write_text(GLITCH_CASES)
    cases = read_glitch_cases(cases_path)
    initial, steps, slots = glitch_schedule(cases)
    address_events = {bit: [] for bit in range(6)}
    for time, address in steps:
        for bit in range(6):
            address_events[bit].append((time + 30e-12, ((address >> bit) & 1) * VDD))
    for start, case in slots:
        for time, bit, level in case.edges(start):
            if not (drop_pulse and case.kind == "pulse"):
                address_events[bit].append((time + 30e-12, level * VDD))
        if stray_bit is not None and case.kind == "pulse":
            level = (case.settled >> stray_bit) & 1
            address_events[stray_bit] += [(start + 1e-9, (1 - level) * VDD), (start + 1.3e-9, level * VDD)]
    functions = [step_signal(sorted(address_events[bit]), ((initial >> bit) & 1) * VDD) for bit in range(6)]
    reads = [(time, address, False) for time, address in steps] + [(start, case.expected, True) for start, case in slots]
    for bit in range(4):
        events = []
        for start, address, is_case in sorted(reads):
            value = (words[address] >> bit) & 1
            if (address, bit) in flips:
                value ^= 1
            events.append((start + settle_after, value * VDD))
            if is_case and late_flip == (address, bit):
                events.append((start + 8.5e-9, (1 - value) * VDD))
        functions.append(step_signal(events, ((words[initial] >> bit) & 1) * VDD))
    names = [f"v(a{bit})" for bit in range(6)] + [f"v(d{bit})" for bit in range(4)]
    stop = slots[-1][0] + PERIOD
    return cases, write_waveform(tmp_path / "glitch.txt", names, functions, stop, step=50e-12)


GLITCH_WORDS = [(address * 5 + 3) % 16 for address in range(64)]


def test_glitch_reads_clean_and_counts_one_wrong_bit(tmp_path):
    cases, clean = glitch_waveform(tmp_path, GLITCH_WORDS, 2e-9)
    errors, report = measure.glitch_errors(clean, cases, GLITCH_WORDS, VDD)
    assert errors == 0 and len(report) == 4
    cases, one = glitch_waveform(tmp_path, GLITCH_WORDS, 2e-9, flips={(48, 2)})
    errors, report = measure.glitch_errors(one, cases, GLITCH_WORDS, VDD)
    assert errors == 1 and [entry[3] for entry in report] == [0, 1, 0, 0]


def test_glitch_reads_six_ns_after_the_last_edge(tmp_path):
    # the skew's last edge is 1 ns after its first, so data right by 6.5 ns after the first edge pass
    cases, waveform = glitch_waveform(tmp_path, GLITCH_WORDS, 6.5e-9)
    skew_errors = measure.glitch_errors(waveform, cases, GLITCH_WORDS, VDD)[1][1][3]
    assert skew_errors == 0
    cases, waveform = glitch_waveform(tmp_path, GLITCH_WORDS, 7.3e-9)
    skew_errors = measure.glitch_errors(waveform, cases, GLITCH_WORDS, VDD)[1][1][3]
    assert skew_errors > 0


def test_glitch_counts_a_bit_lost_after_the_first_read(tmp_path):
    cases, waveform = glitch_waveform(tmp_path, GLITCH_WORDS, 2e-9, late_flip=(14, 1))
    errors, report = measure.glitch_errors(waveform, cases, GLITCH_WORDS, VDD)
    assert errors == 1 and report[3][3] == 1


def test_glitch_fails_without_the_pulse_or_the_file(tmp_path):
    cases, waveform = glitch_waveform(tmp_path, GLITCH_WORDS, 2e-9, drop_pulse=True)
    with pytest.raises(MeasureError, match="A0 crossed half supply 0 times, 2 expected"):
        measure.glitch_errors(waveform, cases, GLITCH_WORDS, VDD)
    cases, waveform = glitch_waveform(tmp_path, GLITCH_WORDS, 2e-9, stray_bit=3)
    with pytest.raises(MeasureError, match="A3 crossed half supply 2 times, 0 expected"):
        measure.glitch_errors(waveform, cases, GLITCH_WORDS, VDD)
    with pytest.raises(MeasureError, match="no such waveform"):
        Waveform(tmp_path / "none.txt")
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / "glitch.txt").write_text("time v(a0)\n0 0\n1e-9 0.5 0.2\n")
    code = tmp_path / "code.hex"
    code.write_text("".join(f"{word:X}\n" for word in GLITCH_WORDS))
    arguments = ["glitch", str(tmp_path / "glitch_steps.txt"), "--code", str(code), "--vdd", "1.2"]
    assert measure.main(arguments + ["--dir", str(garbled)]) == 1
    assert measure.main(arguments + ["--dir", str(tmp_path / "nowhere")]) == 1


SELFTEST_WORDS = [(7 * address + 3) % 16 for address in range(64)]
SELFTEST_STEP = 100e-12


def edge_signal(events, initial):
    """Piecewise signal from (time, level) events in time order, with 50 ps ramps."""
    times = [at for at, _ in events]
    levels = [initial] + [level for _, level in events]

    def value(t):
        index = bisect_right(times, t)
        if index == 0:
            return initial
        at = times[index - 1]
        return ramp(t, at, levels[index - 1], levels[index])
    return value


def selftest_waveform(tmp_path, words=SELFTEST_WORDS, flips=(), done_edge=65, pass_end=True, pass_early=False,
                      stop=685e-9, release=22e-9, test_fall=681e-9, forced=True):
    """A self-test run: CLK rises at 5 ns + k*10 ns, each enabled edge steps the address, D
    settles 6 ns later (after the falling edge), DONE and PASS rise 0.1 ns after done_edge, and
    TEST falls at test_fall, after which the pins read 0 when forced."""
    edges = [5e-9 + index * PERIOD for index in range(int(stop / PERIOD) + 1)]
    enabled = [edge for edge in edges if edge > release]
    clock = []
    for edge in edges:
        clock += [(edge - 25e-12, VDD), (edge + 5e-9 - 25e-12, 0.0)]
    data = [[] for _ in range(4)]
    for address, word in enumerate(words[:len(enabled)]):
        word ^= dict(flips).get(address, 0)
        for bit in range(4):
            data[bit].append((enabled[address] + 6e-9, VDD * ((word >> bit) & 1)))
    finish = [] if done_edge is None or done_edge > len(enabled) else [(enabled[done_edge - 1] + 0.1e-9, VDD)]
    done = finish
    passed = finish if pass_end else []
    test = [] if test_fall is None else [(test_fall, 0.0)]
    if forced and test_fall is not None:
        done = [event for event in done if event[0] < test_fall] + [(test_fall + 0.1e-9, 0.0)]
        passed = [event for event in passed if event[0] < test_fall] + [(test_fall + 0.1e-9, 0.0)]
    functions = [edge_signal([event for event in clock if event[0] >= 0], 0.0),
                 edge_signal([(release, VDD)], 0.0),
                 edge_signal(test, VDD),
                 edge_signal(done, 0.0),
                 edge_signal(passed, VDD if pass_early else 0.0)]
    functions += [edge_signal(events, 0.0) for events in data]
    names = ["v(clk)", "v(rst_n)", "v(test)", "v(done)", "v(pass)", "v(d0)", "v(d1)", "v(d2)", "v(d3)"]
    return write_waveform(tmp_path / "selftest.txt", names, functions, stop, step=SELFTEST_STEP)


def test_selftest_clean_run_has_no_failures(tmp_path):
    failures, report = measure.selftest_failures(selftest_waveform(tmp_path), SELFTEST_WORDS, VDD)
    assert failures == 0
    assert len(report) == 67


def test_selftest_counts_each_wrong_word_once(tmp_path):
    waveform = selftest_waveform(tmp_path, flips=[(0, 0b0001), (17, 0b0110), (63, 0b1000)])
    failures, report = measure.selftest_failures(waveform, SELFTEST_WORDS, VDD)
    assert failures == 3
    assert [what for what, _, _, wrong in report if wrong] == ["word  0", "word 17", "word 63"]


def test_selftest_reads_at_the_rising_edge(tmp_path):
    # D settles after the falling edge, so a read at the falling edge would see the next word
    waveform = selftest_waveform(tmp_path)
    edge = 25e-9 + 10e-9 * 5
    assert measure.data_bits(waveform, edge, VDD) == [(SELFTEST_WORDS[4] >> bit) & 1 for bit in range(4)]
    assert measure.data_bits(waveform, edge + 7e-9, VDD) != measure.data_bits(waveform, edge, VDD)


# a clock early, PASS is high before DONE is due; with no DONE there is no PASS either
@pytest.mark.parametrize("done_edge, expected", [(64, 2), (66, 1), (None, 2)])
def test_selftest_done_at_the_wrong_clock_or_missing_fails(tmp_path, done_edge, expected):
    failures, _ = measure.selftest_failures(selftest_waveform(tmp_path, done_edge=done_edge), SELFTEST_WORDS, VDD)
    assert failures == expected


@pytest.mark.parametrize("pass_end, pass_early", [(False, False), (True, True)])
def test_selftest_pass_low_or_stale_fails(tmp_path, pass_end, pass_early):
    waveform = selftest_waveform(tmp_path, pass_end=pass_end, pass_early=pass_early)
    failures, _ = measure.selftest_failures(waveform, SELFTEST_WORDS, VDD)
    assert failures == 1


def test_selftest_pins_must_read_low_once_test_falls(tmp_path):
    waveform = selftest_waveform(tmp_path, forced=False)
    failures, report = measure.selftest_failures(waveform, SELFTEST_WORDS, VDD)
    assert failures == 1
    assert [what for what, _, _, wrong in report if wrong] == ["TEST low"]


def test_selftest_needs_test_to_fall_before_the_end(tmp_path):
    with pytest.raises(MeasureError, match="TEST never fell"):
        measure.selftest_failures(selftest_waveform(tmp_path, test_fall=None), SELFTEST_WORDS, VDD)
    with pytest.raises(MeasureError, match="ns after TEST falls, DONE and PASS are read"):
        measure.selftest_failures(selftest_waveform(tmp_path, test_fall=684e-9), SELFTEST_WORDS, VDD)


def test_selftest_short_or_resetless_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="rising CLK edges"):
        measure.selftest_failures(selftest_waveform(tmp_path, stop=600e-9), SELFTEST_WORDS, VDD)
    with pytest.raises(MeasureError, match="RST_N never rose"):
        measure.selftest_failures(selftest_waveform(tmp_path, release=700e-9), SELFTEST_WORDS, VDD)


def test_selftest_cli_prints_failures_and_fails_without_waveform(tmp_path, capsys):
    assert measure.main(["selftest", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "no such waveform" in capsys.readouterr().err
    selftest_waveform(tmp_path, words=measure.read_code("rom/code.hex"))
    assert measure.main(["selftest", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 0"


# glitch sweep

def sweep_waveform(tmp_path, lows):
    """PRE_N falls to each given level in the cycle of each pulse, and SN0 dips half as far."""
    cases_path = tmp_path / "glitch_sweep.txt"
    cases_path.write_text("".join(f"pulse 14 0 {0.1 + 0.05 * index:.2f}\n" for index in range(len(lows))))
    cases = read_glitch_cases(cases_path)
    _, _, slots = glitch_schedule(cases)
    events = []
    for (start, _), low in zip(slots, lows):
        events += [(start + 1e-9, low), (start + 3e-9, VDD)]
    stop = slots[-1][0] + PERIOD
    precharge = step_signal(events, VDD)
    functions = [precharge, lambda t: (VDD + precharge(t)) / 2]
    return cases, write_waveform(tmp_path / "glitch_sweep.wave", ["pre_n", "sn0"], functions, stop, step=50e-12)


def test_sweep_sorts_full_runt_and_no_pulse(tmp_path):
    cases, waveform = sweep_waveform(tmp_path, [0.0, 0.6, 1.15])
    dips = measure.pulse_dips(waveform, cases, VDD)
    assert [kind for *_, kind in dips] == ["full", "runt", "none"]
    assert [round(width * 1e9, 2) for width, *_ in dips] == [0.1, 0.15, 0.2]
    assert dips[1][1] == pytest.approx(0.6, abs=1e-3)
    assert dips[1][2] == pytest.approx(0.9, abs=1e-3)


def test_sweep_refuses_a_skew_case(tmp_path):
    cases_path = tmp_path / "cases.txt"
    cases_path.write_text("pulse 14 0 0.2\nskew 15 48 0.2\n")
    cases = read_glitch_cases(cases_path)
    _, waveform = sweep_waveform(tmp_path, [0.0, 0.0])
    with pytest.raises(MeasureError, match="pulse cases only"):
        measure.pulse_dips(waveform, cases, VDD)


def test_sweep_without_precharge_column_fails(tmp_path):
    cases, _ = sweep_waveform(tmp_path, [0.0])
    waveform = write_waveform(tmp_path / "bare.wave", ["sn0"], [lambda t: VDD], 40e-9, step=50e-12)
    with pytest.raises(MeasureError, match="no column pre_n"):
        measure.pulse_dips(waveform, cases, VDD)


WAKE_TEST, WAKE_RELEASE = 3e-9, 13e-9
WAKE_STOP = 56e-9


def wake_waveform(tmp_path, addresses=(63, 0, 1, 2, 3), droop=0.025, flag_pulse=None, release=WAKE_RELEASE):
    """A wake run: VDD_BIST ramps from 3.1 to 4.1 ns after TEST, BA holds 63 from 4.5 ns and
    takes the next of addresses 0.5 ns after each rising CLK from the release on, VDD_BIST dips
    by droop at 26 ns, and DONE pulses to VDD at flag_pulse."""
    edges = [5e-9 + index * PERIOD for index in range(int(WAKE_STOP / PERIOD) + 1)]
    clock = []
    for edge in edges:
        clock += [(edge - 25e-12, VDD), (edge + 5e-9 - 25e-12, 0.0)]
    enabled = [edge for edge in edges if edge > release]
    moves = [(4.5e-9, addresses[0])] + [(edge + 0.5e-9, address) for edge, address in zip(enabled, addresses[1:])]
    address_bits = [edge_signal([(at, VDD * ((address >> bit) & 1)) for at, address in moves], 0.0)
                    for bit in range(6)]
    supply = edge_signal([(WAKE_TEST + 0.1e-9, VDD - 0.3), (WAKE_TEST + 0.6e-9, VDD - 0.1), (WAKE_TEST + 1.1e-9, VDD),
                          (26e-9, VDD - droop), (26.2e-9, VDD)], 0.0)
    flags = [] if flag_pulse is None else [(flag_pulse, VDD), (flag_pulse + 0.3e-9, 0.0)]
    functions = [lambda t: VDD, supply, edge_signal([(WAKE_TEST, VDD)], 0.0), edge_signal([(release, VDD)], 0.0),
                 edge_signal(clock, 0.0), *address_bits, edge_signal(flags, 0.0), edge_signal([], 0.0)]
    names = ["v(vdd)", "v(vdd_bist)", "v(test)", "v(rst_n)", "v(clk)"] + [f"v(ba{bit})" for bit in range(6)] + \
        ["v(done)", "v(pass)"]
    return write_waveform(tmp_path / "wake.txt", names, functions, WAKE_STOP)


def test_wake_clean_run_steps_right(tmp_path):
    waveform = wake_waveform(tmp_path)
    wrong, report = measure.wake_steps(waveform, VDD)
    assert wrong == 0
    assert len(report) == 5
    settle, droop = measure.wake_supply(waveform, VDD)
    assert droop == pytest.approx(0.025, abs=1e-4)
    # within 24 mV of VDD on its last step, at 4.138 ns, and TEST is at half supply at 3.025 ns
    assert settle == pytest.approx(1.113e-9, abs=0.02e-9)


def test_wake_droop_ignores_the_wake_itself(tmp_path):
    _, droop = measure.wake_supply(wake_waveform(tmp_path, droop=0.0), VDD)
    assert droop == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("addresses, expected", [((63, 0, 2, 1, 3), 2), ((0, 0, 1, 2, 3), 1), ((63, 1, 2, 3, 4), 4)])
def test_wake_counts_each_wrong_step(tmp_path, addresses, expected):
    wrong, report = measure.wake_steps(wake_waveform(tmp_path, addresses=addresses), VDD)
    assert wrong == expected
    assert sum(line.endswith("<") for line in report) == expected


def test_wake_counts_a_flag_that_pulses(tmp_path):
    wrong, report = measure.wake_steps(wake_waveform(tmp_path, flag_pulse=31e-9), VDD)
    assert wrong == 1
    assert report[-1].startswith("DONE or PASS rose")


def test_wake_fails_on_a_short_or_resetless_run(tmp_path):
    with pytest.raises(MeasureError, match="rising CLK edges after the release"):
        measure.wake_steps(wake_waveform(tmp_path, release=33e-9), VDD)
    with pytest.raises(MeasureError, match="RST_N must rise after TEST"):
        measure.wake_steps(wake_waveform(tmp_path, release=2e-9), VDD)


def test_wake_cli_prints_figures_and_fails_on_bad_input(tmp_path, capsys):
    assert measure.main(["wake", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "no such waveform" in capsys.readouterr().err
    (tmp_path / "wake.txt").write_text("time v(vdd) v(vdd_bist)\n0 1.2 0\n1e-9 1.2\n2e-9 1.2 1.2\n")
    assert measure.main(["wake", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert ":3: 2 columns" in capsys.readouterr().err
    wake_waveform(tmp_path)
    assert measure.main(["wake", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["ba_steps_wrong = 0", "droop_mv = 25.00"]


STRING32_COLUMNS = ["v(a0)"] + [f"v(d{bit})" for bit in range(4)] + [f"v(sn{bit})" for bit in range(4)]


def string32_waveform(tmp_path, data_times, low_levels, high_levels, final=(1, 0)):
    """The 32-cell bench: A0 rises at 20.1 ns and 40.1 ns, each D rises at its own time after the
    first edge and falls after the second, and each SN holds its level from 1 ns after each edge."""
    edges = (20.1e-9, 40.1e-9)
    functions = [step_signal([(edges[0], VDD), (30.1e-9, 0.0), (edges[1], VDD)], 0.0)]
    for bit in range(4):
        rise, fall = (edges[index] + data_times[index][bit] for index in range(2))
        functions.append(step_signal([(rise, VDD * final[0]), (fall, VDD * final[1])], 0.0))
    for bit in range(4):
        functions.append(step_signal([(edges[0] + 1e-9, low_levels[bit]), (30.5e-9, 0.0),
                                      (edges[1] + 1e-9, high_levels[bit])], VDD))
    return write_waveform(tmp_path / "string32.txt", STRING32_COLUMNS, functions, 50e-9, step=20e-12)


def test_string32_takes_the_slowest_bit_and_each_bit_against_its_trip_point(tmp_path):
    times = ([4.0e-9, 5.5e-9, 4.2e-9, 3.0e-9], [0.5e-9, 0.6e-9, 0.9e-9, 0.4e-9])
    waveform = string32_waveform(tmp_path, times, [0.30, 0.35, 0.30, 0.30], [0.90, 0.90, 0.85, 0.90])
    access, low, high, report = measure.string32_figures(waveform, [0.60, 0.62, 0.60, 0.70], VDD)
    # the ramps cross half supply 25 ps after they start, 25 ps after A0 does
    assert access == pytest.approx(5.5e-9, abs=5e-12)
    assert low == pytest.approx(0.62 - 0.35, abs=1e-3)          # bit 1 against its own trip point
    assert high == pytest.approx(0.90 - 0.70, abs=1e-3)         # bit 3 against its higher trip point
    assert len(report) == 8


@pytest.mark.parametrize("slow_read", [0, 1])
def test_string32_access_worst_in_both_reads(tmp_path, slow_read):
    times = [[1e-9] * 4, [1e-9] * 4]
    times[slow_read][2] = 7e-9
    waveform = string32_waveform(tmp_path, times, [0.3] * 4, [0.9] * 4)
    access, _, _, _ = measure.string32_figures(waveform, [0.6] * 4, VDD)
    assert access == pytest.approx(7e-9, abs=5e-12)


def test_string32_levels_are_taken_six_ns_after_the_source(tmp_path):
    # SN holds 0.30 V until 25.9 ns and 0.10 V after: the level read is the earlier one
    times = ([1e-9] * 4, [1e-9] * 4)
    waveform = string32_waveform(tmp_path, times, [0.3] * 4, [0.9] * 4)
    values = [waveform.signal(name) for name in STRING32_COLUMNS]
    late = [index for index, t in enumerate(waveform.time) if 25.95e-9 <= t < 30.1e-9]
    for index in late:
        values[5][index] = 0.10
    rows = [" ".join(["time"] + STRING32_COLUMNS)]
    rows += [" ".join(f"{column[index]:.6e}" for column in [waveform.time] + values) for index in range(len(waveform.time))]
    (tmp_path / "string32.txt").write_text("\n".join(rows) + "\n")
    _, low, _, _ = measure.string32_figures(Waveform(tmp_path / "string32.txt"), [0.6] * 4, VDD)
    assert low == pytest.approx(0.3, abs=1e-3)


def test_string32_wrong_word_at_the_end_of_the_cycle_fails(tmp_path):
    times = ([1e-9] * 4, [1e-9] * 4)
    waveform = string32_waveform(tmp_path, times, [0.3] * 4, [0.9] * 4, final=(1, 1))
    with pytest.raises(MeasureError, match="SN high read"):
        measure.string32_figures(waveform, [0.6] * 4, VDD)


def test_string32_bit_that_never_moves_fails(tmp_path):
    # D2 already high through word 30 reads 1 at the end of the SN-low read without a crossing
    times = ([1e-9] * 4, [1e-9] * 4)
    waveform = string32_waveform(tmp_path, times, [0.3] * 4, [0.9] * 4)
    values = waveform.signal("v(d2)")
    for index, t in enumerate(waveform.time):
        if t < 30e-9:
            values[index] = VDD
    with pytest.raises(MeasureError, match="D2 never crossed"):
        measure.string32_figures(waveform, [0.6] * 4, VDD)


def test_string32_cli_prints_figures_and_fails_without_its_files(tmp_path, capsys):
    times = ([4e-9] * 4, [0.5e-9] * 4)
    string32_waveform(tmp_path, times, [0.3] * 4, [0.9] * 4)
    assert measure.main(["string32", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "trip.txt" in capsys.readouterr().err
    functions = [lambda v: min(VDD, max(0.0, 1.8 - 2 * v))] * 4 + [lambda v: VDD]
    write_waveform(tmp_path / "trip.txt", TRIP_COLUMNS, functions, 0.9, start=0.3, scale="v-sweep", step=2e-3)
    assert measure.main(["string32", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    assert "t_access_ns = 4.0" in out
    assert "sn_low_margin_mv = 300.00" in out
    assert "sn_high_margin_mv = 300.00" in out
