import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import QUALIFICATION_WORDS
from model import steps
from model.steps import CORNERS, LENGTHS, SelectionError, Selector
from rimstone.codefile import BITS, CELLS, WORDS, read_code

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def figures(corner="tt"):
    """Block figures with a periphery step of every class; a column change releases later."""
    periphery = []
    for rows, columns in steps.ALL_CLASSES:
        address = (2 ** rows - 1) | ((2 ** columns - 1) << 4)
        step = {"previous": 0, "address": address, "atd_s": 0.3e-9 + 0.01e-9 * (rows + columns),
                "precharge_end_s": 1.0e-9 + 0.02e-9 * (rows + columns)}
        if rows:
            step.update(deselect_s=0.5e-9, select_s=0.6e-9)
        if columns:
            step["column_s"] = 0.8e-9
        periphery.append(step)
    return {
        "corner": corner, "vdd": 1.2, "trip_v": 0.6, "keeper_a": 1e-6, "precharge_a": 100e-6, "pullup_a": 10e-6,
        "inverters_rise_s": 0.2e-9, "inverters_fall_s": 0.1e-9, "mux_ohm": 2e3,
        "cells15_ohm": [2e3] * 15, "cells31_ohm": [2e3] * 31, "string15_low_ohm": 20e3,
        "sense_node_f": 10e-15, "string_node_f": 0.5e-15, "sense_node32_f": 10e-15, "string_node32_f": 0.5e-15,
        "string_sigma_rel": 0.02, "trip_sigma_v": 0.01, "keeper_sigma_rel": 0.05,
        "steps": periphery,
    }


def table(error_pct=3.0):
    return {corner: steps.corner_entry({"figures": figures(corner), "error_pct": error_pct}, corner)
            for corner in CORNERS}


def words_of(strings):
    """Words of a core from the bits of its sixteen strings (4 x bit + column, cell 0 first)."""
    words = [0] * WORDS
    for string, bits in enumerate(strings):
        bit, column = divmod(string, 4)
        for cell, stored in enumerate(bits):
            words[column * CELLS + cell] |= stored << bit
    return words


def mostly_bypassed():
    """Every string holds four transistors at the top and bypasses below."""
    return [[0] * 4 + [1] * 12 for _ in range(16)]


def lone_bypass(strings, bit, column, cell):
    strings[4 * bit + column] = [0] * CELLS
    strings[4 * bit + column][cell] = 1


# choices

def test_the_one_long_string_sets_the_access_list():
    strings = mostly_bypassed()
    lone_bypass(strings, bit=2, column=1, cell=15)
    chosen = steps.select_access(Selector(words_of(strings), table()))
    first = chosen.steps[0]
    assert first.address == 1 * CELLS + 15
    assert chosen.notes[first].startswith("D2 rises, 15 transistors")


@pytest.mark.parametrize("long_column, short_column", [(0, 3), (3, 0)])
def test_the_longer_of_two_strings_wins_in_either_place(long_column, short_column):
    strings = mostly_bypassed()
    lone_bypass(strings, bit=1, column=long_column, cell=15)
    strings[4 + short_column] = [0] * 13 + [1] * 3
    selector = Selector(words_of(strings), table(error_pct=1.0))
    assert steps.select_access(selector).steps[0].address == long_column * CELLS + 15
    margin = steps.select_margin(selector)
    assert margin.steps[0].address == long_column * CELLS + 15
    assert "15 transistors" in margin.notes[margin.steps[0]]


def test_lists_stay_within_their_lengths_on_the_qualification_code():
    chosen = steps.select_all(Selector(QUALIFICATION_WORDS, table(error_pct=10.0)))
    assert [choice.name for choice in chosen] == ["access", "sense", "margin", "block", "select"]
    for choice in chosen:
        assert 0 < len(choice.lines()) <= LENGTHS[choice.name], choice.name
    access = chosen[0]
    assert len(access.lines()) > LENGTHS["access"] - 3 and access.left_out


def test_sense_list_covers_both_levels_of_every_bit_or_says_so():
    choice = steps.select_sense(Selector(QUALIFICATION_WORDS, table()))
    named = " ".join(choice.notes.values()) + " ".join(name for name, _ in choice.left_out)
    for bit in range(BITS):
        assert f"SN high of D{bit}" in named and f"SN low of D{bit}" in named


def test_a_column_change_reads_the_new_column_at_the_old_row_first():
    step = steps.canonical_step(previous=0 * CELLS + 3, address=2 * CELLS + 9)
    assert step.setup == (2 * CELLS + 3,)
    assert steps.canonical_step(previous=3, address=9).setup == ()


def test_written_list_plays_back_as_chosen(tmp_path):
    selector = Selector(QUALIFICATION_WORDS, table())
    for choice in steps.select_all(selector):
        path = tmp_path / f"{choice.name}.txt"
        path.write_text(steps.list_text(choice, "rom/code.hex"))
        assert steps.played_steps(path) == choice.steps
    assert steps.missing_from(selector, steps.select_all(selector), tmp_path) == []


def test_a_list_short_of_a_chosen_case_is_counted(tmp_path):
    selector = Selector(QUALIFICATION_WORDS, table())
    chosen = steps.select_all(selector)
    for choice in chosen:
        (tmp_path / f"{choice.name}.txt").write_text(steps.list_text(choice, "rom/code.hex"))
    # a sense list of one step, which reads D3 at a blocked cell only
    (tmp_path / "sense.txt").write_text("16 setup\n31\n")
    missing = steps.missing_from(selector, chosen, tmp_path)
    assert "sense (3, 1): nothing as severe played at tt, ss, ff, sf, fs" in missing
    # a margin list of a shorter read
    (tmp_path / "margin.txt").write_text("1 setup\n0\n")
    assert any(entry.startswith("margin: nothing as severe") for entry in steps.missing_from(selector, chosen, tmp_path))


def test_a_list_as_severe_with_other_steps_is_not_counted(tmp_path):
    selector = Selector(QUALIFICATION_WORDS, table())
    chosen = steps.select_all(selector)
    for choice in chosen:
        (tmp_path / f"{choice.name}.txt").write_text(steps.list_text(choice, "rom/code.hex"))
    # the D0 lone bypass after the row above it instead of after the chosen one: same figures
    access = (tmp_path / "access.txt").read_text()
    (tmp_path / "access.txt").write_text(access + "14 setup\n15\n")
    assert steps.missing_from(selector, chosen, tmp_path) == []


# refusals

def test_a_code_whose_data_never_move_is_refused():
    with pytest.raises(SelectionError, match="no step moves a data output"):
        Selector([5] * WORDS, table())


def test_missing_table_fails(tmp_path):
    with pytest.raises(SelectionError, match="no block table"):
        steps.read_table(tmp_path / "none.json")


@pytest.mark.parametrize("garble", ["text", "corner", "error", "figure", "class"])
def test_garbled_table_fails(tmp_path, garble):
    entries = {corner: (figures(corner), 3.0) for corner in CORNERS}
    text = steps.table_text(entries, "test table")
    data = json.loads(text)
    if garble == "text":
        text = text[: len(text) // 2]
    else:
        if garble == "corner":
            del data["corners"]["sf"]
        elif garble == "error":
            data["corners"]["ss"]["error_pct"] = "3"
        elif garble == "figure":
            del data["corners"]["ff"]["figures"]["keeper_a"]
        else:
            data["corners"]["fs"]["figures"]["steps"].pop()
        text = json.dumps(data)
    path = tmp_path / "table.json"
    path.write_text(text)
    with pytest.raises(SelectionError):
        steps.read_table(path)


def test_committed_table_reads_and_names_its_run():
    path = ROOT / steps.TABLE
    assert path.read_text().splitlines()[0].startswith('{"about": "generated by make model-sweep')
    assert set(steps.read_table(path)) == set(CORNERS)


def test_make_core_refuses_a_code_whose_data_never_move(tmp_path):
    for name in ("Makefile", "requirements.txt", steps.TABLE, "cells/gen_rom_core.py", "cells/gen_rom_margin.py",
                 "cells/rom_core.spice", "cells/rom_margin.spice", "rtl/rom_bist_signature_pkg.sv", "rom/code.hex"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    for package in ("model", "rimstone"):
        shutil.copytree(ROOT / package, tmp_path / package, ignore=shutil.ignore_patterns("__pycache__"), dirs_exist_ok=True)
    code = tmp_path / "constant.hex"
    code.write_text("5\n" * WORDS)
    before = (tmp_path / "cells/rom_core.spice").read_text()
    result = subprocess.run(["make", "core", f"CODE={code}"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, MAKEFLAGS=""))
    assert result.returncode != 0
    assert "every word holds 5, so no step moves a data output" in result.stderr
    assert (tmp_path / "cells/rom_core.spice").read_text() == before
    assert (tmp_path / "rom/code.hex").read_text() == (ROOT / "rom/code.hex").read_text()


def test_selected_access_list_is_no_faster_than_the_hand_picked_one_in_the_model():
    """The hand-picked lists of the qualification code stay as the selector's test: with the
    committed table, the model's slowest step of the chosen list is at least as slow at every corner."""
    selector = Selector(QUALIFICATION_WORDS, steps.read_table(ROOT / steps.TABLE))
    chosen = steps.select_access(selector).lines()
    hand_picked = [(step.address, step.measured) for step in steps.read_steps(CASES / "worst_steps.txt")]
    for corner in CORNERS:
        def slowest(lines):
            return max(time for time in map(selector.data_time, selector.played(corner, lines)) if time is not None)
        assert slowest(chosen) >= slowest(hand_picked), corner


def test_margin_list_reads_the_most_transistors_in_series():
    selector = Selector(QUALIFICATION_WORDS, table())
    margin = steps.select_margin(selector)
    assert len(margin.steps) == 2
    assert all("15 transistors" in note for note in margin.notes.values())
