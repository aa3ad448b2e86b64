Strings of 32 cells
===================

A later macro doubles the string length to 32 cells and keeps the sense path of this one: the
4:1 tree muxes, rom_sense with its keeper, the ATD and its precharge stretch. The string32 bench
reads the two worst cases of such a string through that sense path, and ``signoff/rom.toml``
holds them to the macro's own limits at every corner. With the 32-cell core drawn and extracted,
the sense path carries over unchanged.

Core and code file
------------------

``cells/gen_rom_core.py --cells 32`` types the core with strings of 32 cells as the subcircuit
``rom_core32``, and ``layout/rom_core.py --cells 32`` draws it. The drawing keeps the core's
string pitch, cell, mux and select lines, and the strings, the top ties and the top VSS rail move
up by sixteen word-line pitches (8 um). It keeps the sixteen strings and four tree muxes, so the
code file holds 128 words. Bit b of word A sits in string 4b + A[6:5] at cell A[4:0], and the mux
ports keep their names A4 and A5 (in the macro they would carry A5 and A6). ``make build`` types,
draws, extracts and merges it like every drawn block, and ``signoff/rom.toml`` lists it as the
cell rom_core32, so the bench simulates the extracted core. Its layout passed the kit's KLayout
deck and matched its netlist in netgen (``signoff run --only drc,lvs`` on a configuration that
listed it alone, work tree), and the rules bench measures it with the other drawn blocks. Every
run of ``signoff/rom.toml`` matches it again in netgen before extracting it, but its DRC ran only
that once, because it has no configuration of its own. It takes 814.1 um2.

``tests/cases/string32.hex`` stores 1 in words 31 and 32 and 0 everywhere else, so every data
bit has the same two strings under A[6:5] = 0 and 1:

.. list-table::
   :header-rows: 1

   * - String
     - Contents
     - Role
   * - A[6:5] = 0
     - 31 transistors, bypass at WL31
     - worst SN-low read (word 31)
   * - A[6:5] = 1
     - bypass at WL0, 31 transistors
     - discharged by word 32, then blocked at WL31 (word 63)
   * - A[6:5] = 2 and 3
     - 32 transistors
     - not read

Bench
-----

``benches/string32.sp`` wires the real address buffers (rom_addrbuf_row for A[4:0], rom_addrbuf
for A[6:5] on the tree muxes), rom_atd, rom_margin and four rom_sense to the 32-cell core, every
one of them drawn and extracted. The word lines come from a bench-local decoder of two rom_rowdec
halves. A4 gates the A3 rails of each half through sg13g2_and2_1, so the idle half keeps all its
word lines high. PRE_N comes from the real rom_atd on A[5:0]. A6 stays low through the bench, so
the ATD needs no seventh detector here. The estimated periphery wires of rom_array are added.

The address steps every 10 ns through 0, 30, 31, 32 and 63:

.. list-table::
   :header-rows: 1

   * - Step
     - Read
     - Data
     - Purpose
   * - 30
     - first string blocked at WL30
     - 0
     - charges 30 inner nodes
   * - 31
     - first string, bypass at WL31 behind 31 transistors
     - F
     - worst SN-low case, against the keeper
   * - 32
     - second string, bypass at WL0
     - F
     - discharges the whole second string
   * - 63
     - second string blocked at WL31
     - 0
     - worst SN-high case, 31 nodes share the charge of SN

``rimstone.measure string32`` takes the access time from A0 at half supply to the last crossing
of half supply by any data output in the read's cycle, and each sense-node level 6 ns after the
address source starts to move, as the sense bench does. Every bit is compared with its own first
inverter's trip point, which a DC sweep after the transient finds, again as in the sense bench,
so the bench also runs under mismatch. Each bit must read its word at the end of the cycle. The
transient uses reltol=1e-4 and gear with a 50 ps maximum step.

The project's own rows in ``signoff/rom.toml`` hold it at every corner, nominal:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - string32_access
     - string32.t_access_ns
     - at most 6 ns
   * - string32_sn_low
     - string32.sn_low_margin_mv
     - at least 150 mV
   * - string32_sn_high
     - string32.sn_high_margin_mv
     - at least 150 mV

Results
-------

``signoff sim signoff/rom.toml string32 --corner C`` in the work tree on 2026-12-25, every block
and the 32-cell core drawn and extracted, no mismatch. The margins are the worst of the four
bits, the levels those of D0:

.. list-table::
   :header-rows: 1

   * - Corner
     - Access time
     - Trip point
     - SN low at 6 ns
     - SN high at 6 ns
   * - tt
     - 2.96 ns
     - 645 mV
     - 26 mV (619 mV below)
     - 972 mV (327 mV above)
   * - ss
     - 5.11 ns
     - 563 mV
     - 185 mV (378 mV below)
     - 914 mV (351 mV above)
   * - ff
     - 2.23 ns
     - 724 mV
     - 14 mV (710 mV below)
     - 1017 mV (293 mV above)
   * - sf
     - 3.97 ns
     - 620 mV
     - 124 mV (497 mV below)
     - 849 mV (228 mV above)
   * - fs
     - 3.83 ns
     - 540 mV
     - 56 mV (484 mV below)
     - 893 mV (353 mV above)

The slowest read is at ss, 0.89 ns inside the 6 ns limit, and the thinnest margin is SN high at
sf, 78 mV above its row. The sign-off run's figures are in ``doc/runs.rst``.

Under mismatch, ``make string32`` runs the bench with 20 fixed-seed samples at ss, sf and fs,
outside CI. On the drawn core every sample met every row. The slowest access was 5.31 ns (ss),
the lowest SN-low margin 336.9 mV (ss) and the lowest SN-high margin 182.8 mV (sf), with sigmas
of 0.05 ns and 10 mV (``doc/runs.rst``, 32-cell string).

Why the first runs missed
-------------------------

Until the 32-cell core was drawn, the bench took ``rom_core32`` as typed out with the core's
estimated wire loads at 0.2 fF/um: a 60 um bitline, a 10 um mux node and a 20 um sense node a
string, and a 24 um word line. On that netlist the conducting read took 7.96 ns at ss and left
SN 118.5 mV above the trip point at 6 ns, and SN low at sf was only 104.9 mV below it (same
bench and measure, work tree). In a NAND ROM the string itself is the bitline. The drawn string
runs from its contact at the mux straight down through its cells, so there is no 60 um bitline
wire, and the extracted sense node, mux nodes and bitline contact carry about 5 fF of wire
where the estimates put 18.3 fF. The typed junctions also gave each inner string node 1.30 times
the extracted capacitance, because they count the diffusion's sides along the gates. The
conducting read discharges SN, the bitline and the inner nodes through 31 cells in series, so
it follows that capacitance directly. The same estimates had made the 16-cell core 16 to 19%
slower than its extraction (``doc/runs.rst``, The drawn core).

The model found the term first. Its 32-cell curve had used the drawn 16-cell core's
capacitances and ran 19 to 30% faster than the estimated-wire bench. Given the estimated core's
capacitances it came within 8% of that bench's access time at every corner, and on the drawn
core's it follows the drawn bench (``doc/runs.rst``, 32-cell string).

Attempts on the estimated-wire core
----------------------------------

Before the cause was found, the plan's levers were tried on the estimated-wire 32-cell core, in
the plan's order, first in the model and then on transistors: the cell width and a later end of
PRE_N, which help both reads, before the keeper and the trip point, which spend SN-high
headroom. The transistor runs took rom_sense as a schematic copy and every other block
extracted, with no mismatch, in scratch configurations of the work tree, and measured bit 0
against the ladder of the first bench. Each entry gives the access time, the SN-low margin and the
SN-high margin of the 32-cell string:

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss
     - sf
     - ff
   * - none (rom_sense as schematic)
     - 7.79 ns, -106 mV, 342 mV
     - 5.72 ns, 155 mV, 238 mV
     - 3.13 ns, 606 mV, 236 mV
   * - 1. cell 1.0 um
     - 6.37 ns, 146 mV, 280 mV
     - 4.88 ns, 338 mV, 171 mV
     - 2.72 ns, 660 mV, 132 mV
   * - 1. cell 1.2 um
     - 5.54 ns, 327 mV, 217 mV
     - 4.35 ns, 435 mV, 103 mV
     - 2.45 ns, 686 mV, -1 mV
   * - 2. keeper L 3, 4 and 6 um
     - 7.45, 7.34 and 7.35 ns; -75, -50 and -24 mV; 312, 296 and 281 mV
     - not run
     - not run
   * - 3. cell 1.2 um and first-inverter NMOS 1.5 um
     - 5.82 ns, 234 mV, 268 mV
     - 4.82 ns, 312 mV, 204 mV
     - 2.86 ns, 544 mV, 207 mV

The same runs gave the 16-cell figures below, nominal, on a schematic 16-cell core of the same
cell with its estimated wire loads (the access bench at ss and sf, and the sense bench's SN-high
and SN-low margins at ss, sf and ff). The keeper lengths and the 1.0 um cell missed on the 32-cell
string already and were not run on 16 cells:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Access, ss and sf
     - SN-high margin, ss, sf and ff
     - SN-low margin, ss, sf and ff
   * - none, 0.8 um cells
     - 4.13 and 3.38 ns
     - 459, 384 and 498 mV
     - 546, 607 and 724 mV
   * - 1. cell 1.2 um
     - 3.37 and 2.85 ns
     - 426, 343 and 446 mV
     - 562, 620 and 724 mV
   * - 3. cell 1.2 um and first-inverter NMOS 1.5 um
     - 3.50 and 3.01 ns
     - 472, 434 and 581 mV
     - 518, 532 and 591 mV

The wider cell fixed the SN-low read and lost the SN-high read. The inner nodes of a blocked
string charge only to about VDD minus a threshold, and a larger string capacitance pulls SN down
toward them, so the SN-high margin at ff fell from 236 to 132 and -1 mV at 1.0 and 1.2 um. The
keeper is a small part of the net current at ss, so a keeper three times as long moved SN low by
only 82 mV there, while costing 60 mV of SN high. The later PRE_N end was not run on
transistors: the SN-low read at ss starts only when PRE_N ends, and the stretch runs about 1.5
times longer at ss than at ff, so SN-high room bought at ff costs more access at ss.

Attempt 3 met every 32-cell goal on that netlist. A wider first-inverter NMOS lowers the trip
point about three times as far at ff as at ss, which gives the SN-high read back its room. It
would have cost the 16-cell SN-low margin 27 to 133 mV (518, 532 and 591 mV at ss, sf and ff
on a schematic core of 1.2 um cells, against 546, 607 and 724 mV with 0.8 um cells), changed the core, rom_margin and rom_atd, and needed a
wider string pitch, because the 1.60 um pitch leaves 0.80 um between two strings for a gate pad
and the next string's end cap. On the drawn core the first-inverter change alone cost 0.43 ns
and 120 mV of SN-low margin at ss. It was not kept.

The model's levers
------------------

``python3 -m model.levers`` gives the model's reads under each lever from the committed block
table (the sixth model sweep, with the drawn 32-cell core's loads), for the 32-cell string at
ss, sf and fs and the SN-high margin left at ff, beside the 16-cell code's worst access and
margins. The model's 32-cell SN-high margin reads about 100 mV low at sf and ff (``doc/runs.rst``,
32-cell string), so that column is pessimistic.

.. csv-table::
   :header: "Lever", "Corner", "32 access (ns)", "32 SN-low margin (mV)", "32 SN-high margin (mV)", "16 access (ns)", "16 SN-low margin (mV)", "16 SN-high margin (mV)"

   "none", "ss", "4.874", "356", "395", "3.359", "563", "517"
   "none", "sf", "3.788", "524", "127", "2.857", "620", "459"
   "none", "fs", "3.776", "501", "389", "2.709", "540", "540"
   "none", "ff", "", "", "191", "", "", "596"
   "(a) cell 1.2 um", "ss", "4.177", "524", "194", "3.207", "563", "517"
   "(a) cell 1.2 um", "sf", "3.322", "601", "-132", "2.679", "621", "459"
   "(a) cell 1.2 um", "fs", "3.299", "538", "148", "2.586", "540", "540"
   "(a) cell 1.2 um", "ff", "", "", "-69", "", "", "596"
   "(a) cell 1.6 um", "ss", "3.868", "561", "1", "3.136", "563", "517"
   "(a) cell 1.6 um", "sf", "3.103", "616", "-213", "2.592", "621", "459"
   "(a) cell 1.6 um", "fs", "3.079", "540", "-82", "2.528", "540", "540"
   "(a) cell 1.6 um", "ff", "", "", "-121", "", "", "596"
   "(b) PRE_N end +0.25 ns", "ss", "5.124", "314", "432", "3.609", "563", "517"
   "(b) PRE_N end +0.25 ns", "sf", "4.038", "499", "185", "3.107", "620", "459"
   "(b) PRE_N end +0.25 ns", "fs", "4.026", "487", "450", "2.959", "540", "540"
   "(b) PRE_N end +0.25 ns", "ff", "", "", "340", "", "", "596"
   "(b) PRE_N end +0.5 ns", "ss", "5.374", "267", "463", "3.859", "562", "517"
   "(b) PRE_N end +0.5 ns", "sf", "4.288", "469", "236", "3.357", "620", "459"
   "(b) PRE_N end +0.5 ns", "fs", "4.276", "467", "500", "3.209", "540", "540"
   "(b) PRE_N end +0.5 ns", "ff", "", "", "456", "", "", "596"
   "(c) keeper x 0.5", "ss", "4.547", "405", "238", "3.311", "563", "517"
   "(c) keeper x 0.5", "sf", "3.670", "535", "8", "2.835", "620", "459"
   "(c) keeper x 0.5", "fs", "3.591", "510", "202", "2.679", "540", "540"
   "(c) keeper x 0.5", "ff", "", "", "-33", "", "", "596"
   "(c) keeper x 0.33", "ss", "4.456", "417", "185", "3.296", "563", "517"
   "(c) keeper x 0.33", "sf", "3.633", "538", "-32", "2.828", "620", "459"
   "(c) keeper x 0.33", "fs", "3.537", "512", "138", "2.669", "540", "540"
   "(c) keeper x 0.33", "ff", "", "", "-57", "", "", "596"
   "(d) trip +30 mV", "ss", "4.665", "401", "365", "3.289", "593", "487"
   "(d) trip +30 mV", "sf", "3.648", "558", "97", "2.801", "650", "429"
   "(d) trip +30 mV", "fs", "3.629", "534", "359", "2.656", "570", "510"
   "(d) trip +30 mV", "ff", "", "", "161", "", "", "566"
   "(d) trip +60 mV", "ss", "4.471", "443", "335", "3.223", "623", "457"
   "(d) trip +60 mV", "sf", "3.515", "591", "67", "2.748", "680", "399"
   "(d) trip +60 mV", "fs", "3.493", "566", "329", "2.606", "600", "480"
   "(d) trip +60 mV", "ff", "", "", "131", "", "", "536"
   "(e) mux ohm x 0.5", "ss", "5.952", "102", "446", "3.599", "555", "517"
   "(e) mux ohm x 0.5", "sf", "4.678", "301", "266", "3.221", "612", "459"
   "(e) mux ohm x 0.5", "fs", "4.565", "335", "452", "2.919", "539", "540"
   "(e) mux ohm x 0.5", "ff", "", "", "360", "", "", "596"

The model shows the same trade as the transistors: the wider cell buys access and SN low with
SN high, a later PRE_N end buys SN high with access at both lengths, and the keeper and trip
point move both reads against each other. A wider tree mux adds more capacitance on SN than it
takes resistance out, and is slower. With the drawn core no lever is needed.

Margin mode
-----------

The bench reads the 32-cell string in normal mode only. In margin mode the keeper is off and the
pull-up current is mirrored from rom_margin's replica, which copies the weakest conducting read
of the 16-cell code, at most fifteen transistors. A 32-cell string in margin mode needs a replica
of up to 31 cells in rom_margin, so the pull-up current follows the longer read. That waits for
the 32-cell macro.
