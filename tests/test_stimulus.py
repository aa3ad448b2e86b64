import re
from pathlib import Path

import pytest

from rimstone import stimulus
from rimstone.stimulus import PERIOD, START, SequenceError, Step, read_steps, schedule

ROOT = Path(__file__).resolve().parent.parent


def test_case_file_steps(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text("# header\n14 setup\n15   # lone bypass\n0x3f\n")
    assert read_steps(path) == [Step(14, False), Step(15, True, "lone bypass"), Step(63, True)]


@pytest.mark.parametrize(
    "text, message",
    [("64\n", ":1: address 64"), ("1\n2 measure\n", ":2: expected"), ("1\nx\n", ":2: 'x' is no address"),
     ("5 setup\n", "no measured step"), ("", "no measured step")],
)
def test_bad_case_files(tmp_path, text, message):
    path = tmp_path / "steps.txt"
    path.write_text(text)
    with pytest.raises(SequenceError, match=re.escape(message)):
        read_steps(path)


def test_missing_case_file(tmp_path):
    with pytest.raises(SequenceError, match="no such case file"):
        read_steps(tmp_path / "none.txt")


def test_warm_up_flips_all_six_bits_first():
    initial, timed = schedule([Step(21, True), Step(5, True)])
    assert initial == 21
    assert [(round(t * 1e9), step.address) for t, step in timed] == [(10, 42), (20, 21), (30, 5)]


def test_pwl_follows_the_address_bits():
    lines = stimulus.pwl_lines([Step(1, True)])     # power-up at 1, warm-up at 62, then 1
    bit0 = lines[0]
    assert bit0.startswith("VA0 a0_source 0 pwl(0 {1*vdd} ")
    assert "10.0000n {1*vdd} 10.1000n {0*vdd}" in bit0 and "20.0000n {0*vdd} 20.1000n {1*vdd}" in bit0
    assert "10.1000n {1*vdd}" in lines[5]          # bit 5 rises at the warm-up


def test_margin_pass_repeats_steps_after_idle_cycles():
    steps = [Step(3, False), Step(4, True)]
    played = stimulus.twice(steps)
    assert [step.address for step in played] == [3, 4, 4, 4, 3, 4]
    assert stimulus.margin_offset(steps) == pytest.approx(4 * PERIOD)
    rise = stimulus.margin_rise(steps)
    _, timed = schedule(played)
    assert timed[3][0] < rise < timed[5][0]   # between the last normal step and the first margin step
    text = stimulus.include_text("x", steps, margin_pass=True)
    assert "VMARGIN margin_source 0 pwl(" in text and f"window_start={START + PERIOD:.4g}" in text


def test_committed_read_order_is_a_permutation():
    addresses = [step.address for step in read_steps(ROOT / "tests" / "cases" / "read_order.txt")]
    assert sorted(addresses) == list(range(64))


def test_glitch_cases_and_their_edges(tmp_path):
    path = tmp_path / "glitch.txt"
    path.write_text("# cases\nskew 15 48 0.2   # all six bits\npulse 14 0 0.5\n")
    skew, pulse = stimulus.read_glitch_cases(path)
    assert (skew.kind, skew.settled, skew.target, skew.expected) == ("skew", 15, 48, 48)
    assert (pulse.settled, pulse.target, pulse.expected) == (14, 15, 14)
    edges = [(round(t * 1e10), bit, level) for t, bit, level in skew.edges(0)]
    assert edges == [(0, 0, 0), (2, 1, 0), (4, 2, 0), (6, 3, 0), (8, 4, 1), (10, 5, 1)]
    assert [(round(t * 1e10), bit, level) for t, bit, level in pulse.edges(1e-9)] == [(10, 0, 1), (15, 0, 0)]


def test_glitch_pulse_goes_out_and_back_after_its_settle_step(tmp_path):
    path = tmp_path / "glitch.txt"
    path.write_text("pulse 14 0 0.2\n")
    cases = stimulus.read_glitch_cases(path)
    initial, steps, slots = stimulus.glitch_schedule(cases)
    assert initial == 14 and [(round(t * 1e9), a) for t, a in steps] == [(10, 49), (20, 14)]
    assert round(slots[0][0] * 1e9) == 30
    bit0 = stimulus.glitch_pwl_lines(cases)[0]
    assert bit0.endswith("30.0000n {0*vdd} 30.1000n {1*vdd} 30.2000n {1*vdd} 30.3000n {0*vdd})")
    assert "window_stop=4e-08" in stimulus.glitch_include_text("x", cases)


@pytest.mark.parametrize(
    "text, message",
    [("skew 15 15 0.2\n", ":1: the skew changes no address bit"), ("pulse 14 6 0.2\n", ":1: bit 6 is outside"),
     ("pulse 14 0 0.05\n", ":1: width 0.05 ns"), ("skew 0 63 1\n", ":1: spread 1 ns puts the last edge"),
     ("skew 1 0 -0.1\n", ":1: spread -0.1 ns"), ("pulse 14 0\n", ":1: expected 'skew"), ("jump 1 2 3\n", ":1: expected 'skew"),
     ("pulse 14 0 short\n", "'short' is no time"), ("# none\n", "no glitch case")],
)
def test_bad_glitch_cases(tmp_path, text, message):
    path = tmp_path / "glitch.txt"
    path.write_text(text)
    with pytest.raises(SequenceError, match=re.escape(message)):
        stimulus.read_glitch_cases(path)


def test_committed_glitch_cases_flip_bits_both_ways():
    # the glitch cases are picked for the qualification pattern
    from conftest import QUALIFICATION_WORDS
    words = QUALIFICATION_WORDS
    for case in stimulus.read_glitch_cases(ROOT / "tests" / "cases" / "glitch_steps.txt"):
        before, after = words[case.settled], words[case.target]
        assert before & ~after and after & ~before, case
