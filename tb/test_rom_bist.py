"""cocotb tests of rom_bist around the behavioural ROM."""

import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimstone.codefile import read_code  # noqa: E402
from rimstone.signature import SEED, misr_step, signature  # noqa: E402

CLOCK_NS = 10
RUN_CLOCKS = 65
LAST_ADDRESS = 63
RESET_CLOCKS = 3


def code_words():
    return read_code(os.environ.get("BIST_CODE", ROOT / "rom" / "code.hex"))


def known(handle, name):
    text = str(handle.value)
    assert set(text) <= {"0", "1"}, f"{name} is {text}, not 0 or 1"
    return int(text, 2)


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.words = code_words()
        self.clock = Clock(dut.clk, CLOCK_NS, unit="ns")
        self.enabled_edges = 0
        self.misr = SEED

    def outputs(self):
        dut = self.dut
        return known(dut.ba, "BA"), known(dut.done, "DONE"), known(dut["pass"], "PASS")

    def inner_misr(self):
        return known(self.dut.bist.misr, "MISR")

    async def start(self):
        dut = self.dut
        dut.test.value = 1
        dut.rst_n.value = 0
        dut.margin.value = 0
        dut.a.value = 0
        dut.error_address.value = 0
        dut.error_mask.value = 0
        self.clock.start()
        await self.reset()

    async def reset(self, margin=0, error=None):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.rst_n.value = 0
        dut.test.value = 1
        dut.margin.value = margin
        address, bit = error if error else (0, None)
        dut.error_address.value = address
        dut.error_mask.value = 0 if bit is None else 1 << bit
        for _ in range(RESET_CLOCKS):
            await FallingEdge(dut.clk)
        await ReadOnly()
        assert self.outputs() == (LAST_ADDRESS, 0, 0), f"in reset BA, DONE, PASS = {self.outputs()}"
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        self.enabled_edges = 0
        self.misr = SEED

    def expected_word(self, address, error):
        word = self.words[address]
        if error and error[0] == address:
            word ^= 1 << error[1]
        return word

    async def step(self, error=None):
        """One enabled clock, checked against the expected address, MISR and DONE."""
        await RisingEdge(self.dut.gated_clk)
        await ReadOnly()
        self.enabled_edges += 1
        edge = self.enabled_edges
        ba, done, _ = self.outputs()
        if edge >= 2:
            self.misr = misr_step(self.misr, self.expected_word(edge - 2, error))
        expected_ba = 0 if edge == 1 else min(edge - 1, LAST_ADDRESS)
        assert ba == expected_ba, f"clock {edge}: BA is {ba}, expected {expected_ba}"
        assert done == (edge == RUN_CLOCKS), f"clock {edge}: DONE is {done}"
        misr = self.inner_misr()
        assert misr == self.misr, f"clock {edge}: MISR is 0x{misr:04X}, expected 0x{self.misr:04X}"

    async def run(self, error=None, clocks=RUN_CLOCKS):
        while self.enabled_edges < clocks:
            await self.step(error)

    async def hold(self, clocks, expected):
        for clock in range(clocks):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            assert self.outputs() == expected, f"held clock {clock + 1}: BA, DONE, PASS = {self.outputs()}"


@cocotb.test()
async def full_run(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.run()

    expected = signature(bench.words)
    assert bench.misr == expected
    ba, done, passed = bench.outputs()
    assert (ba, done, passed) == (LAST_ADDRESS, 1, 1), f"BA, DONE, PASS = {ba}, {done}, {passed}"
    dut._log.info(f"signature 0x{expected:04X}, DONE after {bench.enabled_edges} enabled clocks")

    await bench.hold(5, (LAST_ADDRESS, 1, 1))
    assert bench.inner_misr() == expected


@cocotb.parametrize(error=[(0, 0), (37, 2), (63, 3)])
@cocotb.test()
async def planted_error(dut, error):
    bench = Bench(dut)
    await bench.start()
    await bench.run()
    assert bench.outputs() == (LAST_ADDRESS, 1, 1), "the clean run before the planted error failed"

    await bench.reset(error=error)
    await bench.run(error)
    words = list(bench.words)
    words[error[0]] ^= 1 << error[1]
    assert bench.misr == signature(words)
    assert bench.outputs() == (LAST_ADDRESS, 1, 0), f"word {error[0]} bit {error[1]}: BA, DONE, PASS = {bench.outputs()}"


@cocotb.test()
async def margin_run(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.reset(margin=1)
    await bench.run()
    assert bench.outputs() == (LAST_ADDRESS, 1, 1), f"margin mode: BA, DONE, PASS = {bench.outputs()}"
    await bench.reset(margin=0)


@cocotb.test()
async def test_dropped_mid_run(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.run(clocks=20)

    # TEST falls and rises with CLK low, so the gate passes no partial pulse.
    await FallingEdge(dut.clk)
    dut.test.value = 0
    for clock in range(8):
        await RisingEdge(dut.clk)
        await ReadOnly()
        assert str(dut.gated_clk.value) == "0", f"gated clock high with TEST low at clock {clock + 1}"
        pins = (str(dut.done.value), str(dut["pass"].value))
        assert pins == ("0", "0"), f"TEST low, clock {clock + 1}: DONE, PASS = {pins}"
        assert not set(str(dut.bist.misr.value)) <= {"0", "1"}, f"TEST low, clock {clock + 1}: MISR still known"

    # Without a reset the logic wakes in an unknown state and never reaches a valid PASS.
    await FallingEdge(dut.clk)
    dut.test.value = 1
    for clock in range(RUN_CLOCKS + 5):
        await RisingEdge(dut.gated_clk)
        await ReadOnly()
        assert str(dut["pass"].value) != "1", f"PASS high {clock + 1} clocks after TEST returned without a reset"
    dut._log.info(f"TEST returned without a reset: DONE = {dut.done.value}, PASS = {dut['pass'].value}")

    await bench.reset()
    await bench.run()
    assert bench.outputs() == (LAST_ADDRESS, 1, 1), f"run after the reset: BA, DONE, PASS = {bench.outputs()}"


@cocotb.test()
async def second_run_without_reset(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.run()
    assert bench.outputs() == (LAST_ADDRESS, 1, 1)
    first_misr = bench.inner_misr()

    # A planted error and a whole run of clocks, but no reset: the logic stays where it stopped.
    await FallingEdge(dut.clk)
    dut.error_address.value = 10
    dut.error_mask.value = 1
    await bench.hold(RUN_CLOCKS + 5, (LAST_ADDRESS, 1, 1))
    assert bench.inner_misr() == first_misr
