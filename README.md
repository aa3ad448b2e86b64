# rimstone-rom

rimstone-rom is a 256-bit mask-programmed NAND ROM macro (64 words of 4 bits) on IHP SG13G2 at
1.2 V. It holds the channel and calibration tables of a 2.4 GHz transceiver's baseband. The read
is asynchronous: an address change fires an address-transition-detection (ATD) pulse that
precharges the four selected bitlines and sense nodes, and the word appears on D[3:0] within 6 ns.
The array is sixteen NAND strings of sixteen sg13_lv_nmos cells, read through 4:1
transmission-gate tree muxes by four keeper sense amplifiers. A margin-read pin shows weak
strings to the tester.

```
 A[5:0] ---+                   +--> rom_rowdec --- WL[15:0] ----------+
 BA[5:0] --+-> addr. buffers --+--> rom_atd ------ PRE_N -------+     |
 TEST -----+    x6 (AT, AC)    +--> A[5:4] mux selects -------+  |     |
                                                             v  v     v
                               rom_core: 16 strings x 16 cells, 4 tree muxes
                                                             | SN[3:0]
 MARGIN --> rom_margin (replica bias) --> PB ---> rom_sense x4 --+--> D[3:0]
                                                                 |
 CLK, TEST --> sg13g2_and2_1 --> rom_bist (address BA, MISR) <---+--> DONE, PASS
 RST_N ----------------------------^
```

`doc/datasheet.rst` is the macro's datasheet: pins, timing, operating conditions, every row at
every corner, standby, the self-test and the code-file flow.

## Results

The figures below come from `make check` in `.ci/run` on a clean clone with an empty HOME on
2026-12-25, after the 32-cell core was drawn, which runs the nine configurations in `signoff/`, never more simulations than cores; every one ended
SIGNOFF PASS. "Extracted macro" is the assembled rimstone_rom, every block drawn and the routed
self-test included, after one flat Magic extraction (capacitance only), judged by
`signoff/rimstone_rom.toml`; "extracted blocks" is every drawn block extracted on its own, with its parallel fingers joined into one device, inside
the hand-written levels `rimstone_rom` and `rom_array`, which join the blocks with estimated
wires, judged by `signoff/rom.toml`; "layout" is a figure read from the drawn GDS. Each gives
the worst of tt, ss, ff, sf and fs unless a corner is named, and `doc/runs.rst` has each corner.

| Row of the specification | Limit | Result | Netlist | Worst at |
|---|---|---|---|---|
| Access time, address to data | at most 6 ns | 3.54 ns, met | extracted macro | ss |
| Access time, stretch goal | at most 4 ns | 3.54 ns, met | extracted macro | ss |
| Standby current, self-test logic included | at most 2 uA at ff | 1.087 uA, met | extracted macro | ff |
| Access time, the access list chosen from the code file | at most 6 ns | 3.46 ns, met | extracted blocks | ss |
| 64 words at 100 MHz, normal mode | 0 bit errors | 0, met | extracted blocks | every corner |
| 64 words at 100 MHz, margin mode | 0 bit errors | 0, met | extracted blocks | every corner |
| SN-high level above trip point at 6 ns, 10 mismatch samples a corner | at least 150 mV | 371.0 mV, met | extracted blocks | sf |
| SN-low level below trip point at 6 ns, 10 mismatch samples a corner | at least 150 mV | 517.6 mV, met | extracted blocks | fs |
| Margin-mode rise of the worst SN-low level | at least 100 mV | 235.0 mV, met | extracted blocks | fs |
| Average supply power, 100 MHz random addresses | at most 0.6 mW at tt | 0.127 mW, met | extracted blocks | tt |
| Standby current, self-test logic included | at most 2 uA at ff | 1.083 uA, met | extracted blocks | ff |
| Read after a 1 ns address skew and 0.2 ns and 0.5 ns pulses on A0 (our own row) | 0 bit errors | 0, met | extracted blocks | every corner |
| Access time of a 32-cell string through the same sense path, its two worst reads (our own row) | at most 6 ns | 5.11 ns, met | extracted blocks, 32-cell core drawn and extracted | ss |
| SN-low level of the 32-cell read below trip point at 6 ns (our own row) | at least 150 mV | 378.2 mV, met | extracted blocks, 32-cell core drawn and extracted | ss |
| SN-high level of the 32-cell read above trip point at 6 ns (our own row) | at least 150 mV | 227.8 mV, met | extracted blocks, 32-cell core drawn and extracted | sf |
| Model access time against transistors | within 15% | 2.93%, met | model and extracted blocks | ss |
| Chosen cases that the played lists miss (our own row, selection_stale) | 0 | 0, met | model | every corner |
| Self-test on the transistor-level macro, from power-up with A at 0, DONE and PASS at 0 after TEST falls | 0 failures | 0, met | extracted blocks | every corner |
| Self-test woken behind its header, BA from 63 to 0 and on (our own row) | 0 wrong steps | 0, met | routed self-test | every corner |
| Droop of VDD_BIST while the self-test runs (our own row) | at most 30 mV | 26.0 mV, met | routed self-test | ff |
| Self-test logic, cocotb bench (7 tests) | 0 failures | 0, met | logic | |
| Self-test logic, unknown outputs after reset | 0 | 0, met | logic | |
| Self-test logic routed at 80% utilisation, violations | 0 | 0, met | routed logic | |
| Self-test logic, worst setup and hold slack, 10% late derate | at least 0 ns | 0.402 ns and 0.082 ns, met | routed logic | slow corner |
| Largest distance from N+ to a substrate tie (LU.b), every drawn block, the 32-cell core and the macro | at most 20 um | 13.82 um, met | layout | rom_core32 (10.30 um in rom_rowdec and the macro) |
| Spacing beside wide lines, every drawn block and the macro | 0 violations | 0, met | layout | |
| Access time in the configurations of rom_core, rom_sense, rom_rowdec, rom_atd, rom_addrbuf and rom_addrbuf_row | at most 6 ns | 3.46 ns, met | extracted blocks | ss |
| Margin shift in the configuration of rom_margin | at least 100 mV | 236.4 mV, met | extracted blocks | fs |
| DRC (kit KLayout deck) and LVS (netgen) of every drawn block and of the whole macro | clean, match | clean, match | layout | |
| LEF of the macro: size, every pin on its own net's metal, all metal under a pin or an obstruction | pass | pass, 18 pins | layout | |

Outside CI, once (`doc/runs.rst`): the whole extracted macro read its 64 words at ss with 0 bit
errors (`make macro-read`, first margin bias), and with the margin replica programmed from the
code its margin-mode rise stayed at 322.6 mV or more at ss and 232.9 mV or more at fs over 20
mismatch samples each (`make macro-margin`).

The macro measures 116.02 x 149.08 um, 17,296 um2 or 67.6 um2 a bit. Its core (the 16 x 16
array with its four tree muxes) takes 28.2 x 20.9 um, 588.5 um2 or 2.30 um2 a bit, and the
self-test with its supply header 6,045 um2, a third of the macro; the datasheet's Area section
has each block. The planted faults (a slow precharge stretch drawn and typed in the ATD, a
margin pull-up typed and drawn at the keeper's width, a cell drawn against the code file and a
wrong MISR tap) are each caught by the row they aim at. `signoff/pending` is empty.

The sense path also serves the later macro's 32-cell strings. The string32 bench reads the two
worst cases of a 32-cell string, drawn by the core's script and extracted, through the same
address buffers, ATD and sense amplifiers, and its three rows above hold at every corner with
the sense path unchanged; with 20 mismatch samples at ss, sf and fs the slowest read took 5.31 ns
and the margins stayed at 336.9 mV (SN low, ss) and 182.8 mV (SN high, sf) or more
(`doc/string32.rst`, outside CI). An earlier run on a 32-cell core typed out with estimated wire
loads had missed at ss, because the estimate gave the string a bitline wire that a NAND string
does not have. Margin mode on 32-cell strings needs a longer replica in rom_margin and is not built.

The CI run above took 159 CPU-minutes in 24 minutes of wall time, and one more after the string32
measure was made stricter, with every figure the same, 151 in 23, inside the budget of under 200 minutes
(`doc/runs.rst`, CPU budget).

## Using the macro

| Port | Direction | Function |
|---|---|---|
| A[5:0] | input | Word address. A[3:0] picks the word line, A[5:4] the string of each group of four. |
| D[3:0] | output | Read data, valid 6 ns after an address change. |
| MARGIN | input | Margin read. High turns the keepers off and adds a ratioed pull-up to every sense node. |
| TEST | input | High selects the self-test's inner address BA and opens the self-test clock. |
| CLK, RST_N | input | Self-test clock (100 MHz) and asynchronous reset, active low. |
| DONE, PASS | output | Self-test finished, and its signature matched the code file's. Valid only while TEST is high; both read 0 with TEST low. |
| VDD, VSS | supply | 1.2 V core supply (1.08 to 1.32 V). |

`make build` writes the macro's GDS, `build/gds/rimstone_rom.gds` (116.02 x 149.08 um, top cell
`rimstone_rom`), and its LEF, `build/lef/rimstone_rom.lef`, from Magic's own writer. Every
signal pin is a Metal3 stub at the left or right edge, VDD and VSS are TopMetal1 straps along the
top and bottom edges, and the datasheet's pin table gives each pin's place. There is no Liberty
or Verilog view yet.

After power-up the sense nodes hold no data until the first address change fires PRE_N. A
data output can pulse low during the precharge of a read, also when its bit stays at 1, so D is
sampled 6 ns after the last address change.

To run the self-test, hold RST_N low, set MARGIN (low for a normal read, high for a margin
read), raise TEST, then release RST_N no earlier than 10 ns after TEST rises, and at least 1 ns
after and at least 2 ns before a rising CLK. TEST switches on the self-test's own supply, and the
wait lets it settle. The first clock steps the inner address from 63 to 0, each clock reads one
word, and DONE rises on the 65th clock after the release, 650 ns at 100 MHz, with PASS high if
the signature of the 64 words matches. Every run starts this way, and RST_N must be low whenever
TEST or MARGIN changes. DONE and PASS are valid only while TEST is high. With TEST low the
self-test's supply is off, and both pins read 0.

What happens otherwise, as the cocotb bench (`tb/test_rom_bist.py`, logic simulation) shows:

- A second run without a reset between never starts. DONE stays high, the inner address stays
  at 63, and PASS keeps the first run's result, so an error in the second run is never seen.
- TEST dropped in mid-run switches the self-test's supply off, so the logic loses its state and
  DONE and PASS fall to 0. When TEST returns, the logic wakes in an unknown state, so PASS means
  nothing until a reset. Reset and run again.
- TEST raised or lowered while CLK is high, with RST_N high, lets the clock gate pass a short
  pulse. No bench covers that case, and the rule above keeps RST_N low then.

The code file `rom/code.hex` holds 64 lines of one hex digit, word 0 first, and lines that
start with `#` are comments. The committed file is the qualification pattern, written by
`rom/gen_qualification.py`. It puts four kinds of string under every data bit: one stored 1
among fifteen stored 0s, sixteen 0s, sixteen 1s and a mixed string.

A product ROM is built from its own code file with the same commands:

```
make core CODE=tables.hex   # copies the code file to rom/code.hex, types out the array and the signature
make check                  # builds, routes the self-test logic, and signs off every configuration
```

`make core` refuses a code file in which every word is equal, because no read moves a data
output and there is no access time to sign off. The benches do not play steps picked by hand.
`model/steps.py` runs the model over every transition of the code file at every corner, with the
committed block figures of `model/block_table.json`, and writes the worst steps into
`build/cases/`: the access list, the sense list (the lowest SN-high and the highest SN-low level
of each data bit), the margin list (the two conducting reads with the most transistors in series)
and the block lists. `doc/product_codes.rst` explains the choice and gives the lists chosen for
the qualification code. The model bench in CI chooses again with its own fresh block figures and
fails its row if a chosen step is not played, so `make model-sweep` must write the table again
after a block changes.

## Set-up and commands

The machine needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make, Python 3.11, KLayout
with its Python module (named by `$PYTHON_EXE`), Magic, netgen, Icarus Verilog, Yosys, OpenROAD
with the OpenROAD flow scripts under `$FLOW_HOME`, and `signoff`, the project's sign-off command. signoff judges every figure of the specification on
the project's own benches, and only its verdict SIGNOFF PASS is signed off. `make read` and `make
check` install the Python packages of `requirements.txt` into `python3` before they build (once,
marked by `build/requirements.stamp`), and `.ci/run` runs `make check` and prints its wall and CPU
time.

| Command | What it does |
|---|---|
| `make read` | Builds the array from the code file and reads all 64 words at typical, printing each word and the bit errors. |
| `make check` | What CI runs: build, the tests, then `signoff run` on every configuration in `signoff/`, side by side, with each log in `build/check/`. |
| `make crossings` | Access, sense and glitch at the seven supply and temperature crossings beyond the five corners (outside CI). |
| `make glitch-sweep` | PRE_N and SN0 against the width of a pulse on A0 at ss, which shows the ATD's runt window (outside CI). |
| `make mismatch` | The sense bench with 100 fixed-seed mismatch samples at sf and at fs (outside CI). |
| `make string32` | The string32 bench, the two worst reads of a 32-cell string through the same sense path on a drawn 32-cell core, with 20 fixed-seed mismatch samples at ss, sf and fs (outside CI). |
| `make macro-read` | The 64-word read at ss on the whole macro extracted (outside CI). |
| `make macro-margin` | The margin bench at ss and fs with 20 fixed-seed mismatch samples on the whole macro extracted (outside CI). |
| `make rules` | The latch-up tie distance and wide-line spacing of every drawn block and of the macro. |
| `make logic` | The cocotb bench and the reset test of the self-test logic, on Icarus. |
| `make flow` | Routes the self-test logic with the stock OpenROAD flow into `build/flow` and prints its violations and slacks. |
| `make model-sweep` | The model bench at every corner, then the model's tables against corner, string position and mismatch, its two plots in `doc/`, and the selector's block table `model/block_table.json` (`RUN` names the run). |
| `make sizing-tables` | The gm/ID and delay tables of the keeper and the margin pull-up, written to `doc/sizing_tables.rst`. |
| `make plots` | The datasheet's plots in `doc/`, after `signoff run` on `signoff/rom.toml` and `signoff/rimstone_rom.toml`. |
| `signoff sim signoff/rom.toml BENCH --corner tt` | One bench at one corner, while designing. |

Open items, every row not yet met and every part not yet built, are listed in
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `rom/` | The code file and the writer of the qualification pattern. |
| `rtl/` | The self-test logic `rom_bist.sv` and its signature package, generated from the code file. |
| `tb/` | The cocotb bench and the reset test of the self-test logic. |
| `flow/` | The OpenROAD flow set-up of the self-test logic, its report reader, and the writer of its SPICE netlist. |
| `model/` | The Python model of access time and sense levels, its bench, sweep and sizing tables, the selector of the worst steps and its block table. |
| `cells/` | One block a file. `rom_core.spice` and `rom_margin.spice` are typed out from the code file by `cells/gen_rom_core.py` and `cells/gen_rom_margin.py`; every other cell is hand-written. |
| `layout/` | The gdstk scripts of the drawn blocks with their shared drawing helpers, the macro's placement and wiring script `rimstone_rom.py`, Magic's LEF script, the extraction's configuration `extract.toml` and `merge_fingers.py`, which joins each block's parallel fingers for simulation, the plot of a layout, and the rule measurements. |
| `benches/` | ngspice decks and their shared fixture. |
| `rimstone/` | Code-file reader, stimulus writer, signature writer and the waveform measures of the benches. |
| `signoff/` | `rom.toml` (every row of the specification, on the drawn blocks inside the schematic levels), `rimstone_rom.toml` (the whole macro extracted), one configuration for each drawn block (`rom_core`, `rom_sense`, `rom_margin`, `rom_rowdec`, `rom_atd`, `rom_addrbuf`, `rom_addrbuf_row`), the locked limits files and `pending`. |
| `tests/` | pytest tests; `tests/cases/` holds the benches' address sequences, `tests/faults/` the planted faults. |
| `doc/` | The datasheet, design review, design notes, the periphery, the sense path, the layout, the rule measurements and recorded runs, with the plots' generators. |
