Periphery
=========

The periphery turns the six address pins into sixteen word lines, four mux selects and the
precharge pulse PRE_N. It is three hand-written blocks in ``cells/``. A block that
repeats a row (a word line, a transition detector) holds that row as a small subcircuit in the
same file and instances it once per row. Every device carries its junction areas and perimeters,
with 0.34 um of diffusion beyond the gate, or 0.2 um where two devices in series share it.

Address buffers
---------------

Each address bit passes a transmission-gate select (A with TEST low, BA with TEST high) and an
input inverter, then splits into a true output AT (one more inverter) and a complement output AC
(two more). The middle inverter of the AC path is small, so AC falls early. The same circuit
comes in two sizes, rom_addrbuf for A[5:4] and rom_addrbuf_row for A[3:0]. Each is its own cell
and file, because signoff takes from a cell's file only the subcircuits that the cell itself uses.

.. list-table::
   :header-rows: 1

   * - Device (N / P, um, L 0.13)
     - rom_addrbuf, A[5:4]
     - rom_addrbuf_row, A[3:0]
   * - TEST inverter
     - 0.3 / 0.45
     - 0.3 / 0.45
   * - Select switches
     - 2 / 3
     - 1 / 1.5
   * - Input inverter
     - 3 / 5
     - 1 / 1.6
   * - AT output
     - 6 / 9
     - 2 / 3
   * - AC middle inverter
     - 2.5 / 3.5
     - 0.8 / 1.2
   * - AC output
     - 6 / 9
     - 2 / 3

A4 drives sixteen 1 um mux gates on each rail and A5 eight, and rom_addrbuf keeps the 6 / 9 um
outputs of the first cut for them. A[3:0] drive two predecoder NAND2 inputs (4.8 um of gate) and
40 um of wire on each output, and AT drives its transition detector as well. rom_addrbuf_row gives
that load a fan-out near three from each stage, and its outputs leak a third as much. AC gets the
same output as AT although its load is smaller, which partly makes up for its extra stage.

Row decoder
-----------

Two 2-to-4 predecoders (rom_rowdec_predecode, a NAND2 and an inverter) drive eight predecode
lines, each high when selected and loaded with 6 fF of wire. Each of the sixteen word lines
(rom_rowdec_row) is a NAND2 of one low and one high predecode line, then a two-stage driver, so
the selected word line goes low.

.. list-table::
   :header-rows: 1

   * - Device (N / P, um, L 0.13)
     - Size
     - Reason
   * - Predecoder NAND2
     - 1.2 / 1.2
     - one PMOS against two NMOS in series, so the deselect edge is the faster one
   * - Predecoder inverter
     - 2.5 / 2
     - NMOS on the deselect edge, PMOS drives four row gates and 30 um of wire
   * - Row NAND2
     - 1.2 / 1.2
     - as the predecoder
   * - Row driver, first stage
     - 1.2 / 1.4
     - drives the output stage
   * - Row driver, output
     - 2 / 4.5
     - NMOS pulls sixteen cell gates low, the PMOS is twice as wide for deselect

Devices on the deselect edge are the wider ones, so the old word line rises before the new one
falls and no two rows are low together.

Transition detector and PRE_N
-----------------------------

Each AT line feeds a detector (rom_atd_detector): a four-inverter delay chain and an XNOR of AT
against its delayed copy. Its output change_n goes low for about the chain delay after either edge.
The second and third inverters are long (L 0.25 and 0.2 um) and set the pulse width. Two NAND3
gates form the OR of the six detectors. Their outputs set a set-dominant latch whose node is PRE_N.
The set devices (2.5 um NMOS) override the 0.5 um hold PMOS, and the latch holds PRE_N low through
its own inverter. Four long-channel inverters (L 0.5 um) then stretch the pulse, and a replica of
one row (NAND2, driver and a dummy word line of sixteen cell gates) ends it. PRE_N thus stays low
until the string's inner nodes are charged and the word line has settled.

On the steps of the access bench, PRE_N fell 0.25 to 0.38 ns after the first address pin crossed
half supply and rose again 1.11 to 1.25 ns after it at tt. At ss it fell after 0.40 to 0.59 ns and
rose after 1.51 to 1.73 ns (schematic, a copy of the access bench that saves PRE_N, run outside the
project). PRE_N can only rise while both OR outputs are low, so an address edge that comes late
in the pulse extends it. In the skew case of the glitch bench at ss, PRE_N rose 1.84 ns after
the first edge and 0.82 ns after the last one (A5, which moves the mux).

Standby current
---------------

The split below comes from a copy of the standby bench with one supply per block and the sense
nodes through 0 V sources, so the string leakage that the keepers feed is booked to the core
(schematic, ff, 1.32 V, 85 C, after one access, average from 70 to 170 ns, run outside the
project). The total is ``signoff sim signoff/rom.toml standby --corner ff``.

.. list-table::
   :header-rows: 1

   * - Block
     - All buffers rom_addrbuf (nA)
     - rom_addrbuf_row on A[3:0] (nA)
   * - Address buffers (six)
     - 447
     - 250
   * - rom_rowdec
     - 332
     - 332
   * - rom_atd
     - 189
     - 189
   * - rom_sense (four)
     - 41
     - 41
   * - rom_margin
     - 6
     - 6
   * - rom_core (strings and muxes)
     - 37
     - 37
   * - Clock gate
     - 11
     - 9
   * - Sum of the blocks
     - 1063
     - 864
   * - standby bench, i_standby_ua
     - 1.062 uA
     - 0.865 uA

Each A[3:0] buffer now leaks about 25 nA against 75 nA before. The periphery (buffers, decoder
and ATD) is still 0.77 uA against 0.5 uA in the power budget, and the decoder and ATD are the
larger part of it.

Timing and power against the first cut
--------------------------------------

Typing the three blocks by hand kept every device, size and junction value, and the figures did
not move. The runs were ``signoff sim signoff/rom.toml read access --corner tt -j 2``, ``access
--corner ss`` and ``standby --corner ff``, all on the schematic, with the core typed without
wire loads and not yet extracted. Two runs of the generated netlists
gave the same figures to the last digit, and the hand-written blocks were not run at ss. With
rom_addrbuf_row the access time was 2.68 ns at sf, 2.48 ns at fs and 1.57 ns at ff, and the read
bench gave no bit errors at ss (normal mode) and at sf (margin mode).

.. list-table::
   :header-rows: 1

   * - Figure
     - Generated netlists
     - Hand-written
     - With rom_addrbuf_row
   * - Access time, tt (ns)
     - 2.0206
     - 2.0206
     - 2.0237
   * - Access time, ss (ns)
     - 3.1446
     - not run
     - 3.1463
   * - Read bit errors, tt
     - 0
     - 0
     - 0
   * - Average power, tt (uW)
     - 130.50
     - 130.50
     - 117.94
   * - Standby current, ff (uA)
     - 1.0624
     - 1.0624
     - 0.8646

Glitch bench
------------

A real address bus has skew, and a short pulse can give the latch a runt set. The glitch bench
(``benches/glitch.sp``) plays three cases from ``tests/cases/glitch_steps.txt``, each from a
settled address. D must hold the right word 6 ns after the last address edge at the pins and
still at the end of the cycle. The words come from the qualification code, so each case flips
data bits both ways.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected word
     - What can go wrong
   * - All six bits from 15 to 48, bit i 0.2 ns after bit i-1
     - 48 (1011)
     - A5 moves the mux 1 ns after the first edge, late in the precharge
   * - A0 pulse of 0.2 ns from 14, out to 15 and back
     - 14 (1100)
     - WL15 opens for a moment, and the string of bit 0 conducts there and pulls SN0 down
   * - A0 pulse of 0.5 ns from 15, out to 14 and back
     - 15 (0101)
     - as above, with WL14 and bit 3

The bench read every word right at all five corners (schematic,
``signoff sim signoff/rom.toml glitch --corner tt``). One run takes about 40 s of CPU at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - glitch.bit_errors
     - 0
     - 0
     - 0
     - 0
     - 0

The 0.2 ns case was placed in the one window where the latch took a runt set at ss. ``make
glitch-sweep`` sweeps the A0 pulse width at ss from the settled address 14, out to 15 and back,
with PRE_N and SN0 saved (``benches/extra.toml``). In a runt set the OR output reaches only 0.3
to 0.8 V, and PRE_N dips and returns without latching, while the word line of the other address
opens for a moment and pulls the sense node of its conducting string down. The keeper restores
it.

The first recorded run (work tree, 2026-12-24, extracted core in the schematic periphery and
sense path) found the runt window at exactly 0.20 ns, with PRE_N down to 0.72 V and SN0 down to
0.867 V, 304 mV above the 563 mV trip point at ss, so every read held. At 0.19 ns PRE_N barely
moved (1.044 V) but SN0 still dipped to 0.909 V. Pulses of 0.18 ns and less left both untouched,
and from 0.21 ns PRE_N fell fully. The earlier sweeps on the schematic core, in scratch copies of
the glitch bench run outside the project, found 0.18 to 0.20 ns at ss and gave the sf, fs and ff
rows of the table.

With every block drawn and extracted (``benches/extra.toml`` with the layout keys of all seven
blocks, run of 2026-12-25 in the work tree), the window moved out. The ATD stays silent up to
0.22 ns, PRE_N takes a runt set at 0.24 ns (down to 0.83 V) and 0.26 ns (0.51 V), and falls fully
from 0.30 ns (0.28 ns was not swept). The word line of address 15 still opens for a moment from
0.18 ns, so SN0 dips without any precharge: 0.858 V at 0.20 ns and 0.811 V at 0.26 ns, the lowest
of the sweep, 248 mV above the trip point. The glitch bench's 0.2 ns pulse therefore no longer
gives a runt set at ss on the drawn macro, though it still gives the sense-node dip of the
half-opened word line. Moving that case onto the new window is left open.

.. list-table::
   :header-rows: 1

   * - Corner
     - Widths swept (ns)
     - ATD silent
     - Runt set
     - Full PRE_N
     - Lowest SN0 in a runt
   * - ss (``make glitch-sweep``, every block extracted, 2026-12-25)
     - 0.10 to 0.40
     - 0.22 ns and less
     - 0.24 and 0.26 ns
     - 0.30 ns and more
     - 0.811 V
   * - ss (``make glitch-sweep``, extracted core only, 2026-12-24)
     - 0.10 to 0.40
     - 0.19 ns and less
     - 0.20 ns
     - 0.21 ns and more
     - 0.867 V
   * - sf
     - 0.12 to 0.22
     - 0.14 ns and less
     - 0.16 ns (from 14 only)
     - 0.18 ns and more
     - 0.89 V
   * - fs
     - 0.12 to 0.22
     - 0.14 ns and less
     - 0.16 ns (from 14 only)
     - 0.18 ns and more
     - 0.85 V
   * - ff
     - 0.1 to 0.23
     - none
     - none
     - 0.1 ns and more
     -

Below 0.18 ns the sweep at sf and fs took steps of 0.02 ns, so the runt window there is known
only to that resolution. A 0.1 ns pulse with 100 ps edges does not reach the pins at ss. The
runt case of the bench gave the same SN0 minimum with a 10 ps and a 50 ps maximum step at ss.
