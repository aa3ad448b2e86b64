import copy
import math
from pathlib import Path

import pytest

from model import bench, rom_model
from model.rom_model import BlockFigures, ModelError, PeripheryStep, RomModel, StepResult, worst_of
from rimstone.codefile import read_code, words_for
from rimstone.measure import MeasureError, Waveform

ROOT = Path(__file__).resolve().parent.parent


def figures():
    return {
        "vdd": 1.2, "trip_v": 0.6, "keeper_a": 1e-6, "precharge_a": 100e-6, "pullup_a": 10e-6,
        "inverters_rise_s": 0.2e-9, "inverters_fall_s": 0.1e-9, "mux_ohm": 2e3,
        "cells15_ohm": [2e3] * 15, "cells31_ohm": [2e3] * 31, "string15_low_ohm": 20e3,
        "sense_node_f": 10e-15, "string_node_f": 0.5e-15, "sense_node32_f": 12e-15, "string_node32_f": 0.6e-15,
        "string_sigma_rel": 0.02, "trip_sigma_v": 0.01, "keeper_sigma_rel": 0.05,
        "steps": [{"previous": 14, "address": 15, "atd_s": 0.3e-9, "precharge_end_s": 1.0e-9,
                   "deselect_s": 0.5e-9, "select_s": 0.6e-9}],
    }


# equations

def test_elmore_time_constant_by_hand():
    # 10 fF x (1k + 3 x 2k) + 1 fF x (4k + 2k)
    tau = rom_model.elmore_time_constant(10e-15, 1e-15, 1e3, [2e3, 2e3, 2e3], 2)
    assert tau == pytest.approx(76e-12)
    assert rom_model.elmore_time_constant(10e-15, 1e-15, 1e3, [2e3, 2e3, 2e3], 1) == pytest.approx(74e-12)


def test_elmore_rejects_more_charged_nodes_than_the_string_has():
    with pytest.raises(ModelError):
        rom_model.elmore_time_constant(10e-15, 1e-15, 1e3, [2e3, 2e3], 2)


def test_fall_time_by_hand():
    # 100 ps x ln((1.2 - 0.1) / (0.6 - 0.1))
    assert rom_model.fall_time(100e-12, 1.2, 0.6, 0.1) == pytest.approx(100e-12 * math.log(2.2))
    assert rom_model.fall_time(100e-12, 1.2, 0.6, 0.0) == pytest.approx(100e-12 * math.log(2))


def test_fall_time_keeper_wins_and_start_below_trip():
    assert rom_model.fall_time(100e-12, 1.2, 0.6, 0.7) == math.inf
    assert rom_model.fall_time(100e-12, 0.5, 0.6, 0.1) == 0.0


def test_rise_time_and_recovery_by_hand():
    assert rom_model.rise_time(10e-15, 0.6, 100e-6) == pytest.approx(60e-12)
    assert rom_model.keeper_recovery(0.2, 1e-6, 10e-15, 1e-9) == pytest.approx(0.1)
    assert rom_model.keeper_recovery(0.2, 1e-6, 10e-15, 3e-9) == 0.0
    assert rom_model.level_after(1e-9, 1.0, 0.0, 1e-9) == pytest.approx(math.exp(-1))


def test_cell_resistances_take_the_bottom_of_the_chain():
    data = figures()
    data["cells15_ohm"] = [float(1000 + index) for index in range(15)]
    blocks = BlockFigures.from_dict(data)
    assert rom_model.cell_resistances(blocks, 3) == [1012.0, 1013.0, 1014.0]
    assert len(rom_model.cell_resistances(blocks, 31)) == 31
    assert rom_model.cell_resistances(blocks, 0) == []
    with pytest.raises(ModelError):
        rom_model.cell_resistances(blocks, 32)


def test_divider_time_constant_by_hand():
    # R = 1k + 3 x 2k = 7k, inner nodes at 4/7 and 2/7 of SN: 7k x (10 fF + 1 fF x 20/49)
    assert rom_model.divider_levels(1e3, [2e3, 2e3, 2e3]) == pytest.approx([4 / 7, 2 / 7])
    tau = rom_model.divider_time_constant(10e-15, 1e-15, 1e3, [2e3, 2e3, 2e3])
    assert tau == pytest.approx(70e-12 + 20e-15 * 1e6 / 7e3)
    assert rom_model.divider_time_constant(10e-15, 1e-15, 1e3, [2e3]) == pytest.approx(30e-12)


def test_following_capacitance_by_hand():
    # three transistors: 10 fF + 1 fF x (2/3 x 4/7 + 1/3 x 2/7)
    c = rom_model.following_capacitance(10e-15, 1e-15, [4 / 7, 2 / 7])
    assert c == pytest.approx(10e-15 + 1e-15 * 10 / 21)


def test_resistance_line_by_hand():
    # 10k at 1.0 V and 4k at 0.1 V: k = 6k / 0.9 V, r0 = 4k - 0.1 k
    r0, k = rom_model.resistance_line(10e3, 1.0, 4e3, 0.1)
    assert k == pytest.approx(6e3 / 0.9)
    assert r0 == pytest.approx(4e3 - 0.1 * 6e3 / 0.9)


def test_fall_on_line_by_hand():
    # a flat line is the exponential; otherwise t = C (r0 ln(v0 / v) + k (v0 - v)) inverted
    assert rom_model.fall_on_line(10e-15, 20e3, 0.0, 0.6, 300e-12) == pytest.approx(0.6 * math.exp(-1.5), rel=1e-6)
    time = 10e-15 * (20e3 * math.log(0.6 / 0.2) + 50e3 * (0.6 - 0.2))
    assert rom_model.fall_on_line(10e-15, 20e3, 50e3, 0.6, time) == pytest.approx(0.2, rel=1e-6)
    assert rom_model.fall_on_line(10e-15, 20e3, 50e3, 0.6, 0.0) == 0.6


def test_line_charge_by_hand():
    # at t = RC only the first term is left: 1 - 8 / pi^2 exp(-pi^2 / 4)
    assert rom_model.line_charge(1e-9, 100e3, 10e-15) == pytest.approx(1 - 8 / math.pi ** 2 * math.exp(-math.pi ** 2 / 4))
    assert rom_model.line_charge(0.0, 100e3, 10e-15) == 0.0
    assert rom_model.line_charge(1e-6, 100e3, 10e-15) == pytest.approx(1.0)


def test_lone_bypass_access_by_hand():
    blocks = BlockFigures.from_dict(figures())
    # WL15 bypass after WL14: the old cell opens at 0.5 ns, before PRE_N ends at 1 ns, so the
    # string's fourteen inner nodes sit at their divider levels 2k x (15 - j) / 32k
    levels = [2e3 * (15 - node) / 32e3 for node in range(1, 15)]
    tau = 32e3 * (10e-15 + 0.5e-15 * sum(level * level for level in levels))
    v_keep = 1e-6 * 32e3
    expected = 1e-9 + tau * math.log((1.2 - v_keep) / (0.6 - v_keep)) + 0.2e-9
    access, level = rom_model.lone_bypass_access(blocks, 15)
    assert access == pytest.approx(expected)

    # below the trip point: 32k x 0.6 / 0.9 at the trip point, 32k x 20k / 32k at 0.12 V
    r0, k = rom_model.resistance_line(32e3 * 0.6 / 0.9, 0.6, 20e3, 0.12)
    c = 10e-15 + 0.5e-15 * sum((15 - node) / 15 * levels[node - 1] for node in range(1, 15))
    assert level == pytest.approx(rom_model.fall_on_line(c, r0, k, 0.6, 6e-9 - (expected - 0.2e-9)))
    slower, _ = rom_model.lone_bypass_access(blocks, 15, sigma=3)
    assert slower > access


def test_string32_loads_come_from_the_figures():
    blocks = BlockFigures.from_dict(figures())
    loads = rom_model.string32_loads(blocks)
    assert loads == rom_model.CoreLoads(12e-15, 0.6e-15)
    heavier = rom_model.lone_bypass_access(blocks, 31, 32, loads=loads)[0]
    assert heavier > rom_model.lone_bypass_access(blocks, 31, 32)[0]


def test_lone_block_level_by_hand():
    data = figures()
    data["keeper_a"] = 0.2e-6
    blocks = BlockFigures.from_dict(data)
    # 31 transistors of 2k under a 2k mux: the inner nodes fill toward 0.9 V x 60k / 64k, 30 of
    # 0.5 fF through a 60k line (RC 0.9 ns) from the cut at 0.6 ns; by the end of PRE_N at 1 ns the
    # first term of the line is all that is left, and at 6 ns nothing is
    fill_v = 0.9 * 60e3 / 64e3
    left = 8 / math.pi ** 2 * math.exp(-math.pi ** 2 / 4 * 0.4 / 0.9)
    drawn = 15e-15 * fill_v * left - 0.2e-6 * 5e-9
    level = rom_model.lone_block_level(blocks, 31, 32)
    assert level == pytest.approx(1.2 - drawn / 10e-15, rel=1e-4)
    # the keeper at its figure refills more than the nodes draw
    assert rom_model.lone_block_level(BlockFigures.from_dict(figures()), 31, 32) == pytest.approx(1.2)
    # no inner node above a cut at the first transistor
    assert rom_model.lone_block_level(blocks, 1, 32) == pytest.approx(1.2)
    with pytest.raises(ModelError):
        rom_model.lone_block_level(blocks, 0, 32)


def test_lone_block_level_stops_where_sn_meets_the_nodes():
    data = figures()
    data["keeper_a"] = 0.2e-6
    data["string_node_f"] = 5e-15
    blocks = BlockFigures.from_dict(data)
    # 150 fF of inner nodes would pull SN far under their fill level, so SN and the nodes share the
    # precharge's and the keeper's charge instead: (10 fF x 1.2 V + 150 fF x V_fill x F + 1 fC) / 160 fF
    fill_v = rom_model.fill_level(blocks, 31)
    assert fill_v == pytest.approx(0.9 * 60e3 / 64e3)
    before = rom_model.line_charge(0.4e-9, 60e3, 150e-15)
    shared = (10e-15 * 1.2 + 150e-15 * fill_v * before + 0.2e-6 * 5e-9) / 160e-15
    assert rom_model.lone_block_level(blocks, 31, 32) == pytest.approx(shared)
    assert shared < fill_v
    # a given fill level stands in for the figures'
    assert rom_model.lone_block_level(blocks, 31, 32, fill_v=0.5) < rom_model.lone_block_level(blocks, 31, 32)


def test_margin_shift_by_hand():
    model = RomModel(BlockFigures.from_dict(figures()), [0] * 64)
    # every string holds sixteen transistors: 10 uA x 20 kOhm x 16 / 15
    assert model.margin_shift_v() == pytest.approx(10e-6 * 20e3 * 16 / 15)


def test_conducting_bit_is_slower_with_a_weaker_keeper_sign():
    words = [0] * 64
    words[15] = 1
    data = figures()
    fast = RomModel(BlockFigures.from_dict(data), words).worst_step().access_s
    data["keeper_a"] = 5e-6
    slow = RomModel(BlockFigures.from_dict(data), words).worst_step().access_s
    assert slow > fast


# worst of

def test_worst_of_in_both_orders():
    early = StepResult(1, 2, 1.0e-9, ())
    late = StepResult(3, 4, 2.0e-9, ())
    quiet = StepResult(5, 6, None, ())
    assert worst_of([early, late, quiet]).address == 4
    assert worst_of([quiet, late, early]).address == 4


def test_worst_of_without_moving_data_fails():
    with pytest.raises(ModelError):
        worst_of([StepResult(5, 6, None, ())])


# block figures

@pytest.mark.parametrize("name", ["trip_v", "keeper_a", "cells15_ohm", "steps", "sense_node32_f", "string_node32_f"])
def test_missing_block_figure_fails(name):
    data = figures()
    del data[name]
    with pytest.raises(ModelError, match=name):
        BlockFigures.from_dict(data)


@pytest.mark.parametrize("name, value", [("keeper_a", "1e-6"), ("trip_v", float("nan")), ("trip_v", 1.5),
                                         ("precharge_a", -1e-6), ("sense_node_f", 0.0), ("cells15_ohm", [2e3] * 14),
                                         ("sense_node32_f", 0.0), ("string_node32_f", "0.6e-15"),
                                         ("string_node32_f", float("inf"))])
def test_garbled_block_figure_fails(name, value):
    data = figures()
    data[name] = value
    with pytest.raises(ModelError):
        BlockFigures.from_dict(data)


def test_garbled_periphery_step_fails():
    data = figures()
    data["steps"] = copy.deepcopy(data["steps"])
    data["steps"][0]["atd_s"] = None
    with pytest.raises(ModelError):
        BlockFigures.from_dict(data)
    data["steps"][0] = {"previous": 14, "address": 15, "atd": 1e-9, "precharge_end_s": 1e-9}
    with pytest.raises(ModelError):
        BlockFigures.from_dict(data)


# bench measures

def test_core_loads_by_hand():
    log = "cap_top = 16e-15\ncap_string = 61e-15\n"
    assert bench.core_loads(log, 30, "rom_core32") == pytest.approx((16e-15, 1.5e-15))
    with pytest.raises(MeasureError, match="rom_core32"):
        bench.core_loads("cap_top = 61e-15\ncap_string = 16e-15\n", 30, "rom_core32")


def test_probed_cuts_of_the_32_cell_code():
    # string 4 of the 32-cell code keeps its bypass at WL31, so the second cut is at WL30
    words = read_code(ROOT / bench.STRING32_CODE, words_for(32))
    assert bench.probed_cuts(words, 32) == (0, 30, 30)
    with pytest.raises(bench.BenchError):
        bench.probed_cuts([0xF] * words_for(32), 32)


def test_printed_value():
    log = "cap_top = 1.5e-14\nother = 2\n"
    assert bench.printed_value(log, "cap_top") == pytest.approx(1.5e-14)
    with pytest.raises(MeasureError):
        bench.printed_value(log, "cap_string")
    with pytest.raises(MeasureError):
        bench.printed_value(log + "cap_top = 2e-14\n", "cap_top")


def test_trip_point_of_a_known_inverter():
    sweep = [index * 0.01 for index in range(121)]
    stage1 = [1.2 if level < 0.5 else 0.0 if level > 0.8 else 1.2 * (0.8 - level) / 0.3 for level in sweep]
    # 1.2 (0.8 - v) / 0.3 = v at v = 0.64
    assert bench.trip_point(sweep, stage1) == pytest.approx(0.64)


def test_crossing_needs_exactly_one():
    sweep = [0.0, 1.0, 2.0, 3.0]
    assert bench.crossing_of([0.0, 1.0, 2.0, 3.0], sweep, 1.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        bench.crossing_of([0.0, 2.0, 0.0, 2.0], sweep, 1.0)
    with pytest.raises(MeasureError):
        bench.crossing_of([0.0, 0.1, 0.2, 0.3], sweep, 1.0)


def test_chain_resistances_from_a_known_sweep(tmp_path):
    # 3-cell chain at 1 uA: mux drop 0.1 V, cells 0.3, 0.2, 0.1 V
    path = tmp_path / "chain.txt"
    rows = ["v-sweep chain3 v(x3.bl) v(x3.c1) v(x3.c2)"]
    for level in (0.0, 0.7, 1.4):
        scale = level / 0.7
        rows.append(f"{level} {1e-6 * scale} {0.6 * scale} {0.3 * scale} {0.1 * scale}")
    path.write_text("\n".join(rows) + "\n")
    mux, cells = bench.chain_resistances(Waveform(path, scale="v-sweep"), 3, 0.7)
    assert mux == pytest.approx(100e3)
    assert cells == pytest.approx([300e3, 200e3, 100e3])


def test_chain_resistances_reject_nodes_out_of_order(tmp_path):
    path = tmp_path / "chain.txt"
    path.write_text("v-sweep chain3 v(x3.bl) v(x3.c1) v(x3.c2)\n0 0 0 0 0\n0.7 1e-6 0.3 0.6 0.1\n1.4 2e-6 0.6 1.2 0.2\n")
    with pytest.raises(MeasureError):
        bench.chain_resistances(Waveform(path, scale="v-sweep"), 3, 0.7)


def test_mismatch_header_turns_mos_sections_and_keeps_others():
    header = ("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOShv.lib mos_tt\n"
              ".lib /kit/cornerRES.lib res_typ\n.option seed=7\n")
    text = bench.mismatch_header(header)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text and "cornerMOShv.lib mos_tt_mismatch" in text
    assert "res_typ\n" in text and ".option seed=1" in text
    with pytest.raises(bench.BenchError):
        bench.mismatch_header("* nokit\n.lib /kit/other.lib typ\n")


def test_spread_of_known_values():
    assert bench.spread([1.0, 2.0, 3.0]) == pytest.approx(1.0)
