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
