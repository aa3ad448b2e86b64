rimstone-rom datasheet
======================

rimstone-rom is a 256-bit mask-programmed NAND ROM macro, 64 words of 4 bits, on IHP SG13G2 at
1.2 V, for the channel and calibration tables of a 2.4 GHz transceiver's baseband. The read is
asynchronous: an address change fires an address-transition-detection (ATD) pulse, PRE_N, that
precharges the four selected sense nodes, and the word appears on D[3:0] within 6 ns at every
corner. The macro reads random addresses at 100 MHz. A margin-read pin shows weak strings to a
tester, and a built-in self-test walks all 64 words and checks their signature.

Every figure on this page names its run and its netlist: *extracted macro* is the assembled
rimstone_rom, every block drawn and the routed self-test included, after one flat Magic
extraction (capacitance only); *extracted blocks* is every drawn block extracted on its own,
its parallel fingers joined into one device (``doc/layout.rst``), inside the hand-written levels ``rimstone_rom`` and ``rom_array``, which join the blocks with
estimated wire loads; *schematic* is the hand-written netlists with the generated core; *model*
is ``model/rom_model.py`` on block figures simulated at the same corner; *logic* is simulation
of the self-test logic without supply or process; *layout* is read from the drawn GDS or its
LEF. ``doc/runs.rst`` holds the runs.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A[5:0]
     - input
     - Word address. A[3:0] selects the word line, A[5:4] the string of each group of four.
   * - D[3:0]
     - output
     - Read data, valid 6 ns after the last address pin crosses half supply. Drives 20 fF.
   * - MARGIN
     - input
     - Margin read. High turns the keepers off and adds a ratioed pull-up to every sense node.
   * - TEST
     - input
     - High switches on the self-test's supply, selects its address and opens its clock.
   * - CLK
     - input
     - Self-test clock, 100 MHz. It may run at any time; with TEST low it reaches no logic.
   * - RST_N
     - input
     - Self-test reset, active low, asynchronous. Must be low whenever TEST or MARGIN changes.
   * - DONE
     - output
     - High once the self-test has read all 64 words. Low during reset, during a run and
       while TEST is low.
   * - PASS
     - output
     - Valid while DONE and TEST are high: high when the signature of the 64 words matches
       the code file's. Low while TEST is low.
   * - VDD, VSS
     - supply
     - 1.2 V core supply and ground.

Each pin's layer and place on the macro's edge, read from the LEF that Magic writes from the
drawn macro (``doc/pin_table.py`` on ``build/lef/rimstone_rom.lef``, layout). Every signal pin
is a Metal3 stub at the left or right edge; VDD and VSS are TopMetal1 straps along the top and
bottom edges. The LEF holds the rest, GatPoly to TopMetal1, as obstruction.

.. include:: datasheet_pins.rst

Block diagram
-------------

::

    A[5:0] ----------+               +--> rom_rowdec ---- WL[15:0] -------------+
    BA[5:0] (inner) -+-> address ----+--> rom_atd ------- PRE_N -----------+    |
    TEST ------------+   buffers x6  +--> A[5:4] tree-mux selects ------+  |    |
                         (AT, AC)                                      v  v    v
                                      rom_core: 16 NAND strings x 16 cells, 4 tree muxes
                                                                           | SN[3:0]
    MARGIN --> rom_margin (replica string bias) --> PB --> rom_sense x4 ---+--> D[3:0]
                                                                           |
    CLK --+                                                                |
    TEST -+-> sg13g2_and2_1 --> rom_bist: address counter BA, MISR <-------+
    RST_N -----------------------> (x^16 + x^12 + x^5 + 1), signature --> DONE, PASS

Each data bit owns four strings. A string holds sixteen sg13_lv_nmos cells in series, and a
stored 0 is a transistor under the word line while a stored 1 is plain diffusion (a bypass).
The selected word line goes low, so a string conducts when the selected cell is a bypass:
SN low reads as D = 1, SN high as D = 0.

Timing of a read
----------------

::

               |<------------ t_ACC <= 6 ns ------------>| D valid
    A[5:0]  ===X==========================================================
    PRE_N   ------\______________/-------------------------------------------
                  |<- 0.95 ns -->|      (falls 0.28 ns after A at tt)
    SN      ______/------------------------\_____________________  string conducts
    SN      ______/------------------------------------------------  string blocked
    D       ----------\______________/-------------------------------  bit stays 1
    D       ----------\______________________________________________  bit goes to 0
                      (falls 0.53 ns after A, low for 1.16 ns at tt)

An address change is detected by rom_atd, which pulls PRE_N low for a pulse whose end follows
a replica of the decoder path. While PRE_N is low every sense node and its bitline charge to
VDD, so **a data output can pulse low during the precharge of a read, also when its bit stays
at 1**. Where the new string already conducts during the precharge, its sense node stays below
the trip point and D holds (D3 at 10 ns below). In the waveform run below (tt, extracted blocks,
``make plots``) PRE_N falls 0.28 ns after the address and stays low 0.95 ns, and D3, which
stays 1 across the step from word 49 to word 14, falls 0.53 ns after the address and is low
for 1.16 ns. After PRE_N ends, a conducting string pulls
its sense node below the first inverter's trip point against the keeper, and a blocked string
leaves it high. A user samples D no earlier than t_ACC after the last address change.

When A[5:4] change, the tree mux switches about 0.3 ns before PRE_N falls. Onto a string that
was conducting, SN can dip, and D can pulse high for about 0.2 ns before the precharge (D0 at
10.5 ns in the same run). The access time is taken at the last crossing of D.

.. image:: read_waveform.png
   :width: 100%

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
   * - tt
     - typical
     - 1.20 V
     - 27 C
   * - ss
     - slow NMOS, slow PMOS, resistors and capacitors worst
     - 1.08 V
     - -40 C
   * - ff
     - fast NMOS, fast PMOS, resistors and capacitors best
     - 1.32 V
     - 85 C
   * - sf
     - slow NMOS, fast PMOS
     - 1.08 V
     - 85 C
   * - fs
     - fast NMOS, slow PMOS
     - 1.08 V
     - -40 C

Inputs have rail-to-rail edges of about 0.1 ns (the benches drive every pin through an
sg13g2_buf_2), and each data output carries 20 fF. The supply ramps from 0 V before the first
read.

Performance
-----------

The table holds every bound row of the specification at every corner where it applies, from
``signoff run signoff/rom.toml`` in the clean-clone ``.ci/run`` of 2026-12-25 after the 32-cell
core was drawn, and under them
the macro's own rows from ``signoff run signoff/rimstone_rom.toml`` in the same run. Each figure
is the worst of its runs at that corner (for the sense rows, of ten fixed-seed mismatch
samples). "extracted blocks" marks a figure with every drawn block extracted on its own inside
the schematic levels, "extracted macro" one of the whole macro extracted flat (its access deck
plays the bit 1 lone bypass, the worst step at every corner), "routed logic" and "logic" the
flow and the logic benches, and "layout" a rule measured on the drawn GDS.

.. include:: datasheet_rows.rst

The model row compares the model's access time with the transistors' for the model's worst step
(word 49 to word 48, the bit 1 lone bypass), both from the model bench of the sign-off run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (ns)
     - Transistors, extracted blocks (ns)
     - Error
   * - tt
     - 2.192
     - 2.191
     - 0.05%
   * - ss
     - 3.359
     - 3.460
     - 2.93%
   * - ff
     - 1.689
     - 1.672
     - 1.00%
   * - sf
     - 2.857
     - 2.901
     - 1.50%
   * - fs
     - 2.709
     - 2.701
     - 0.31%

.. image:: access_corners.png
   :width: 80%

The plot shows the access time of the worst transition at each corner from four netlists: the
schematics, with the generated core and no wire loads in the drawn blocks (``make plots``,
schematic), the drawn blocks extracted (the sign-off run of rom.toml), the whole macro extracted
on its worst step (the sign-off run of rimstone_rom.toml) and the model (the model bench of the
sign-off run). All four stay under 4 ns, the stretch goal, at every corner.

.. image:: sense_spread.png
   :width: 80%

Each dot is one mismatch sample of the sense bench in the sign-off run, extracted blocks. The
smallest SN-high margin is 371.0 mV (sf, sample 5) and the smallest SN-low margin 517.6 mV
(fs, sample 3), against 150 mV.

Power and standby
-----------------

Reading 64 words in random order at 100 MHz draws 126.6 uW from the supply at tt (limit
600 uW), extracted blocks, sign-off run. With the addresses static, MARGIN low, TEST low and
CLK running at 100 MHz, the macro draws 1.087 uA at ff, 1.32 V and 85 C (limit 2 uA),
extracted macro, and 1.083 uA on the extracted blocks, sign-off run. Before the periphery was
drawn it drew 1.066 to 1.119 uA over 10 mismatch samples (``doc/selftest_supply.rst``). The
self-test logic sits behind its header, which is off with TEST low and leaks 0.20 uA of that
current. The routed netlist is simulated as the kit's transistor-level cells with its fill
cells. CLK reaches the self-test only through an sg13g2_and2_1 opened by TEST, so a running CLK
costs nothing in standby.

Margin read
-----------

With MARGIN high the keepers are off and each sense node carries a PMOS pull-up mirrored from a
replica string in rom_margin at its current. A conducting string then holds its
sense node higher, by at least 100 mV at every corner, so a string with a weak cell reads wrong
in margin mode before it reads wrong in normal mode. With the diode of one pull-up unit,
rom_margin's configuration gave 277.3, 357.0, 343.2, 328.9 and 236.4 mV at tt, ss, ff, sf and fs
(``signoff run signoff/rom_margin.toml``, extracted blocks, one step), and the whole extracted
macro 322.6 mV or more at ss and 232.9 mV or more at fs over 20 mismatch samples each (``make
macro-margin``). The first bias, with a diode of two units, had given 123.1 mV at fs.

The replica is built from the code file and copies its weakest conducting read, the string with
the most stored 0s among those that hold a stored 1. The row holds for a weakest read of 4 to 15
transistors in series (schematic, ``make replica-sweep``). For a shorter one, such as a table
set by A[5:4] alone, the shift falls below 100 mV, and ``make core`` warns. A tester reads every word once with MARGIN low and once with MARGIN high,
at the same 100 MHz, or runs the self-test in both modes. Margin mode draws the replica's current
and is not a standby state. Change MARGIN only while RST_N is low if the self-test is in use.

Self-test
---------

rom_bist holds an address counter BA and a 16-bit MISR (x^16 + x^12 + x^5 + 1, seed all ones,
D[3:0] added into the four lowest stages). It runs on its own supply VDD_BIST behind a PMOS
header that TEST switches on. With TEST high, BA drives the address buffers in place of A[5:0],
and CLK reaches the logic.

#. Hold RST_N low. Reset parks BA at 63 and clears DONE and PASS.
#. Set MARGIN, and raise TEST. VDD_BIST rises while the logic is held in reset.
#. Release RST_N no earlier than 10 ns after TEST rises, and at least 1 ns after and at least
   2 ns before a rising CLK.
#. The first rising CLK steps BA to 0, so word 0 follows a change of all six address bits and
   a full precharge. Each following clock loads the word that BA has addressed for the last
   cycle into the MISR and steps BA, so each word has one 10 ns cycle to settle.
#. The 65th rising CLK after the release loads word 63, raises DONE and sets PASS if the MISR
   equals the signature of the code file. The logic then holds until the next reset.

Every run starts with RST_N low while TEST is high, and TEST and MARGIN change only while
RST_N is low, because only a reset returns the logic to its start. A second run without a reset
never starts (DONE stays high and PASS keeps the first result). **DONE and PASS are valid only
while TEST is high.** With TEST low the header is off, the logic loses its state, and gates on
VDD hold both pins at 0. A run that loses TEST in its middle wakes in an unknown state when TEST
returns and must start again with a reset. ``tb/test_rom_bist.py`` runs both cases in logic
simulation.

The wake bench runs the routed logic behind its header at every corner, releases RST_N after
the 10 ns and sees BA step from 63 to 0 and on with DONE and PASS low. The wait covers the
settling of VDD_BIST at ss, the slowest corner, where it comes within 2% of VDD 5.0 ns after
TEST. While the self-test runs, VDD_BIST droops at most 26.0 mV below VDD, at ff, and at most
18.4 mV at ss, sf and fs (routed self-test netlist at 80% utilisation, wake bench of the
sign-off run, one run a corner). ``doc/selftest_supply.rst`` has the header's design and every corner.

The selftest bench runs rom_bist's RTL in d_cosim on the transistor-level macro from power-up,
with A at 0 and TEST high, at every corner, and PASS rises at each (0 failures at every
corner, extracted blocks, sign-off run). The bench ends by lowering TEST, and its measure fails unless
DONE and PASS then read 0 at the pins, which they did at every corner of the same run. The cocotb
bench (7 tests, 0 failures, logic) adds a clean run, three runs with a planted data error after a reset, a run
in margin mode and the two misuse cases, and the reset test finds no unknown output after
reset in the RTL, its synthesised netlist and its routed netlist.

The logic is routed with sg13g2_stdcell by the stock OpenROAD flow at 100 MHz on the kit's slow
and fast Liberty corners, with a late derate of 10% that covers 30 mV of droop on VDD_BIST below
the slow Liberty's 1.08 V. It is placed at 80% utilisation on a 56.42 x 56.42 um die with its
own power straps and every signal pin on its top edge (``doc/selftest_supply.rst``, Routed
size). The flow bench of the sign-off run found no routing violation, a setup slack of 0.402 ns
and a hold slack of 0.082 ns at the slow corner, and 0.998 ns and 0.091 ns at the fast corner.
The block holds 109 cells besides its fillers, 25 of them flip-flops. Its few free places hold
fill cells and 15 decap fillers, and the header carries 1,500 um2 of decap gate, which hold
VDD_BIST up at each clock edge and leak nothing in standby behind the header.

Area
----

The macro measures 116.02 x 149.08 um, 17,296 um2 or 67.6 um2 a bit (layout, the LEF's size,
``make build``). Its blocks (layout, each block's own GDS):

.. list-table::
   :header-rows: 1

   * - Block
     - Outline (um)
     - Area (um2)
   * - rom_core, the 16 x 16 array with its four tree muxes
     - 28.20 x 20.87
     - 588.5, 2.30 a bit
   * - rom_sense, four
     - 6.40 x 6.70 each
     - 171.5
   * - rom_margin
     - 6.80 x 18.37
     - 124.9
   * - rom_rowdec
     - 22.59 x 44.68
     - 1,009.3
   * - rom_addrbuf, two, and rom_addrbuf_row, four
     - 11.90 x 7.99 and 11.90 x 5.59
     - 456.2
   * - rom_atd
     - 38.40 x 20.96
     - 804.9
   * - rom_bist, routed at 80% utilisation
     - 56.42 x 56.42
     - 3,183.2
   * - rom_bist_switch, the self-test's header and its decap
     - 55.70 x 51.38
     - 2,861.9
   * - sg13g2_and2_1, three
     - 2.40 x 3.78 each
     - 27.2

The blocks take 9,227 um2, 53% of the outline; the wiring channels, the word-line fan and the
supply spines take the rest (``doc/layout.rst``, Macro). The self-test and its header take
6,045 um2, 35% of the macro, because the header carries 1,500 um2 of decap gate for the droop of
VDD_BIST (``doc/selftest_supply.rst``).

Code file and views
-------------------

The code file ``rom/code.hex`` holds 64 lines of one hex digit, word 0 first. Every view of the
macro is built from it:

.. list-table::
   :header-rows: 1

   * - View
     - Built by
     - From the code file
   * - Core netlist ``cells/rom_core.spice``
     - ``make core`` (``cells/gen_rom_core.py``)
     - one transistor for every stored 0, a bypass for every stored 1
   * - Core layout ``build/gds/rom_core.gds``
     - ``make build`` (``layout/rom_core.py``)
     - the same cells drawn, gate stubs and contacts changed by the code
   * - Self-test signature ``rtl/rom_bist_signature_pkg.sv``
     - ``make core`` (``rimstone/signature.py``)
     - the MISR of the 64 words
   * - Routed self-test and its SPICE netlist
     - ``make build`` (``flow/run_flow.sh``, ``flow/netlist_to_spice.py``)
     - the signature constant
   * - Macro layout ``build/gds/rimstone_rom.gds`` and its LEF ``build/lef/rimstone_rom.lef``
     - ``make build`` (``layout/rimstone_rom.py``, then Magic's ``lef write``)
     - the core layout and the routed self-test, placed and wired with the other blocks
   * - Behavioural ROM of the cocotb bench
     - ``make logic`` (``tb/gen_rom.py``)
     - the 64 words

``make core`` copies the new core netlist and signature over the committed ones, and the
sign-off run's rebuilt check holds the committed files to what the code file gives.

A product ROM is built with ``make core CODE=tables.hex`` and signed off with ``make check``.
``make core`` copies the code file to ``rom/code.hex`` (lines starting with ``#`` are comments)
and refuses one whose words are all equal. The benches play the worst steps of the code file,
chosen by ``model/steps.py`` with the model at every corner and written into ``build/cases/``.
For the qualification code the access list holds the lone bypass of every data bit after the
row next to it (49 to 48, 19 to 23, 32 to 40 and 7 to 15) and two more steps of the D1 string,
and the margin list the two conducting reads of fifteen transistors in series. ``doc/product_codes.rst``
explains the choice and records the selected lists beside the hand-picked ones and beside a
48-step random walk on three product-like codes.

Known limits
------------

- After power-up the sense nodes hold no data until the first address change fires PRE_N. The
  first read must follow an address change.
- A data output can pulse low during the precharge of a read, also when its bit stays at 1, and
  can pulse high for about 0.2 ns when A[5:4] change. D is valid only t_ACC after the last
  address change.
- Every extraction is capacitance only: signoff extracts no wire resistance here. The access
  and standby rows are judged on the whole macro extracted; the other rows are judged on the
  drawn blocks inside the schematic levels, whose estimated wires between the blocks ran
  within 0.07 ns of the extracted macro's access (``doc/runs.rst``). The 64-word read and the
  margin bench ran on the whole extracted macro once, outside CI.
- The sense path also reads a 32-cell string, for the later 32-cell macro: on a 32-cell core
  drawn and extracted, the worst reads take 5.11 ns at ss and keep SN 378 mV below and 228 mV
  above the trip point at 6 ns (sf for SN high), nominal (``doc/string32.rst``). Margin mode on
  32-cell strings needs a longer replica in rom_margin and is not built.
- The self-test needs its reset rule. A run without the reset, or with TEST dropped, gives no
  valid PASS.
- Margin mode holds its 100 mV row only for a code whose weakest conducting read has 4 to 15
  transistors in series. A table set by A[5:4] alone gave 36.6 mV at ss, and ``make core`` warns
  for such a code.
- A product code is signed off on steps that the model chose. The model ranks within a few
  percent, and a 48-step random walk found outputs that stay high pulsing past half supply later
  than the chosen steps on a code set by A[5:4] alone (1.68 against 0.70 ns at sf, both far
  inside 6 ns). The glitch bench's cases are still those of the qualification code
  (``doc/product_codes.rst``).

Model
-----

``model/rom_model.py`` writes the access time and the sense-node levels as equations of block
figures (address buffer and decoder delay, PRE_N width, the string's on-resistance against cell
position, bitline, mux and sense-node capacitance, keeper, precharge and margin pull-up
currents, the first inverter's trip point and delay). The model bench simulates each block at
the corner in the same run as the transistor access time, and the two agree within 3% at
every corner (0.05% at tt to 2.93% at ss, sign-off run, on the model's worst step). Over every
step of the model bench whose last output rises in both, the model is 1.5% (ff) to 9.3% (fs)
off, and the selector of the worst steps keeps every case within that error of the worst.
The same equations with the loads of the drawn 32-cell core, which the model bench also
measures, give the 32-cell string's access within 5% of the string32 bench at every corner
(``doc/runs.rst``, 32-cell string). ``make model-sweep`` tabulates the model against corner,
string position and mismatch, and ``python3 -m model.levers`` against the sense path's levers.

.. image:: model_access_position.png
   :width: 80%

.. image:: model_margin_sigma.png
   :width: 80%

Both plots are model. The first gives the access time of a string whose only stored 1 sits at
each position, read right after a neighbouring row blocked the same string, for the 16-cell
strings of this macro and for 32-cell strings. That read opens the string while PRE_N is still
low, so the precharge holds every inner node at its divider level whatever the position, and
the lines are flat. The second gives the worst sense margins of the
code file against the mismatch shift of the cell and sense-amplifier figures, in sigma of their
spread over the model bench's fixed-seed samples.
