Product codes
=============

A product ROM is built from its own code file with the same commands as the qualification
macro, and signed off by the same configurations:

.. code-block:: text

   make core CODE=tables.hex
   make check

``make core`` copies the code file to ``rom/code.hex``, types out the array and the self-test's
signature, and chooses the worst steps of the new code. Only the worst cases move from one code
to the next, so the access, sense, margin and block benches no longer play steps picked by hand
for the qualification pattern. On another code file those addresses hold other strings, and a
list picked for the qualification pattern misses the code's worst read.

Choosing the steps
------------------

``model/steps.py`` runs the model over every transition of the code file (4032 of them) at every
corner and ranks them. The periphery part of a step depends on how many row and column address
bits change (fourteen classes), and the string part on the code file and the cell and sense
figures, so the selector needs no simulation of its own. It reads the block figures of every
corner from ``model/block_table.json``, which ``make model-sweep`` writes from the model bench
and which names its run. The model bench plays ``tests/cases/periphery_steps.txt``, one step of
every class, to measure the periphery, followed by the access list so that the model's error is
measured on the steps that matter.

A column change is played with a setup read of the new column at the old row before it, so that
every string of the new column holds the charge that the old row's cell leaves above it. The
model carries each string's charge from read to read: the word lines run across all sixteen
strings, and a string that conducts while PRE_N is low is charged through by the precharge.

Reads of equal structure (the periphery class, the transistor count, the charged nodes and the
cut) are one case. The model is a few percent off the transistors (its error at each corner is
measured by the model bench over the steps where the model and the transistors give the same
output last, and kept in the table, 3.0% at sf to 10.7% at fs), while cases of one list can lie
a few percent apart. Each list therefore keeps the cases within that error of its worst at some
corner, in order of closeness, up to the list's length:

.. list-table::
   :header-rows: 1

   * - List
     - Steps
     - Lines, setup reads included
     - Played by
   * - access
     - the slowest data change of every data bit that moves, then the slowest case of every
       periphery class, then the rest
     - at most 13
     - access bench (rom.toml), model bench
   * - sense
     - the lowest SN-high and the highest SN-low level of each data bit
     - at most 6
     - sense bench
   * - margin
     - the two conducting reads with the most transistors in series
     - at most 4
     - margin bench (rom.toml), ``make macro-margin``
   * - block
     - the slowest step through the row path
     - at most 2
     - the block configurations and the macro's
   * - select
     - the block step, then the slowest step that moves A[5:4]
     - at most 4
     - rom_addrbuf's configuration

The lengths are those of the hand-picked lists, because the CPU budget has no room for longer
ones. The model holds SN high at VDD unless the old row's cell turns on after the precharge, so
of the SN-high reads within the band it takes those that join the most grounded nodes. It gives
every string of one transistor count the same resistance wherever the bypass sits, so tied
reads are broken toward the selected cell nearer the bitline, which the transistors found slower
(``doc/design_notes.rst``). A data output that stays high can pulse low while PRE_N is low, and
the access bench times its return, so those cases are ranked too. The access list still starts
with a real data change of every data bit that moves, so that every list has a step whose data
change. The selector prints how many cases it left out and how close the nearest came.

A code file in which every word is equal moves no data output, so it has no access time, and
``make core`` refuses it with that reason (``tests/test_steps.py``).

The table goes stale when a block changes, and the lists with it. The model bench, which
simulates the block figures in CI at every corner, chooses again with its own fresh figures in
place of the table's at its corner and prints every chosen case that the lists in
``build/cases/`` hold nothing as severe as (within a thousandth, in the model): an output of
the access list, an output and level of the sense list, the margin list's transistor count or
a block list's step. Figures are compared and not steps, because steps of equal severity can
trade places when a figure moves in its last digits, as between two builds of different codes. The project's own row ``selection_stale`` (signoff/rom.toml) holds
that count at 0 at every corner, so a change that moves the worst case fails CI until ``make
model-sweep`` writes the table again. The committed table comes from the fifth model sweep of
2026-12-25 in the work tree, after rom_margin took its replica from the code, whose model bench
played the access list that the table itself chooses, and each corner gave 0.

The qualification code
----------------------

For ``rom/code.hex`` the selector printed:

.. code-block:: text

   access: 49 to 48, 19 to 23, 32 to 40, 7 to 15, 17 to 48, 55 to 48 (13 lines)
     72 left out within the model's error, the nearest D3 rises, 15 transistors,
     3 row and 0 column bits change, 1.07% from the worst
   sense: 0 to 15, 16 to 31, 48 to 63 (6 lines)
     1 left out within the model's error, the nearest SN high of D3, 0.00% from the worst
   margin: 7 to 15, 19 to 23 (4 lines)
   block: 49 to 48 (2 lines)
   select: 49 to 48, 33 to 48 (4 lines)

The access list holds the lone bypass of every data bit after the row next to it (D1 at WL0,
D3 at WL7, D2 at WL8, D0 at WL15), then the D1 string read after a column change (17 to 48,
where D1 stays high through its precharge pulse) and after three row bits.
The block list is the hand-picked one. The SN-high case of D3 did not fit the six lines of the
sense list, and the model holds it at VDD like every other unshared SN-high read.

The selected lists ran beside the hand-picked ones (``tests/cases/worst_steps.txt``,
``sense_steps.txt``, ``lone_bypass_steps.txt`` and ``select_steps.txt``, kept as the selector's
test) at every corner, nominal, with every block extracted (``signoff sim`` in the work tree and
in a copy with the hand-picked lists, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Figure
     - List
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Access time, ns
     - selected
     - 2.1924
     - 3.4612
     - 1.6747
     - 2.9031
     - 2.7063
   * -
     - hand-picked
     - 2.1930
     - 3.4627
     - 1.6748
     - 2.9034
     - 2.7062
   * - Worst SN-high level above the trip point, mV
     - selected
     - 498.97
     - 472.45
     - 527.85
     - 395.19
     - 492.63
   * -
     - hand-picked
     - 497.78
     - 471.19
     - 526.89
     - 393.88
     - 491.37
   * - Worst SN-low level below the trip point, mV
     - selected
     - 645.14
     - 562.27
     - 723.80
     - 620.01
     - 539.77
   * -
     - hand-picked
     - 645.14
     - 562.02
     - 723.80
     - 619.85
     - 539.75
   * - Margin-mode rise of the worst SN-low level, mV
     - selected
     - 277.00
     - 339.34
     - 343.14
     - 321.79
     - 235.02
   * -
     - hand-picked
     - 277.32
     - 356.64
     - 343.18
     - 328.85
     - 236.41
   * - Access time of rom_addrbuf's configuration, ns
     - selected
     - 2.1949
     - 3.4631
     - 1.6761
     - 2.9033
     - 2.7069
   * -
     - hand-picked
     - 2.1949
     - 3.4631
     - 1.6761
     - 2.9033
     - 2.7069

The access, sense and select runs were made on the lists chosen before the selector ranked an
output that stays high. Since then one access step changed (17 to 48 in place of 33 to 48), and
the access bench on the new list gave the same five figures to the last digit. The margin rows
were run after rom_margin took its replica from the code and a diode of one unit (below). With
the diode of two units the selected list had also been the more severe at every corner (121.20
against 123.33 mV at ss, 122.96 against 123.13 mV at fs).

The selected margin list is the more severe at every corner (17.3 mV less rise at ss, 7.1 mV at
sf, 1.4 mV at fs). Three misses remain, each listed here, because the hand-picked list is the worse by a
margin below what the model can resolve:

- Access, up to 1.5 ps (0.04%) at tt, ss, ff and sf. Both lists are slowest on the same read,
  the D1 lone bypass from 49 to 48 (3.461 ns selected, 3.463 ns hand-picked at ss). The
  hand-picked list plays it after four other steps and the selected one first, after the
  warm-up, and the model carries no history beyond the strings' charge.
- SN high, 0.9 to 1.3 mV at every corner. The hand-picked 0 to 63 (all six address bits) left
  D2's SN high 1.2 mV lower than the selected 48 to 63 (two column bits and four row bits). The
  model holds both at VDD. A rule preferring the steps that change the most bits was tried and
  could then cover only five of the eight sense targets within six lines, so it was not kept.
- SN low, up to 0.25 mV at ss and sf. The hand-picked 14 to 15 left D0's SN low 0.25 mV nearer
  the trip point than the selected 0 to 15, both within the model's error of each other.

The margin replica from the code
--------------------------------

Margin mode raises a conducting read's SN-low level by the pull-up current times the read's
resistance, and the weakest conducting read of a code (the most transistors in series) sets the
row. rom_margin's replica string is therefore typed out and drawn from the code file like the
core, a copy of the first string that holds the weakest read, so the pull-up current follows
that read's conductance. With the diode of one pull-up unit the row holds for a weakest read of
4 to 15 transistors (``doc/sense_path.rst``, schematic replica sweep at ss and fs). ``make
core`` warns for a code outside that range and names the reason, ahead of the sign-off that will
fail.

Product-like codes
------------------

``tests/cases/product_codes.py`` writes three code files with fixed seeds and a 48-step random
walk (``tests/cases/random_walk.txt``), all in ``tests/cases/``:

.. list-table::
   :header-rows: 1

   * - Code
     - What it holds
     - Weakest conducting read
   * - ``product_random.hex``
     - random words
     - 12 transistors
   * - ``product_low.hex``
     - random words below 8, so D3 never moves
     - 10 transistors
   * - ``product_columns.hex``
     - one value a column, so A[5:4] alone sets the data
     - the mux alone

Each was built in a clone with ``make core CODE=...`` and ``make build``, and the access and sense
benches ran at ss and sf, nominal, every block extracted, on the selected lists and on the walk
(``signoff sim``, 2026-12-25). The margin bench ran at ss and fs on the selected margin list,
with the replica programmed from each code.

.. list-table::
   :header-rows: 1

   * - Code
     - Corner
     - Access, ns, selected / walk
     - SN high above trip, mV, selected / walk
     - SN low below trip, mV, selected / walk
     - Margin shift, mV, selected
   * - random
     - ss
     - 3.1851 / 3.1685
     - 491.79 / 495.07
     - 562.72 / 562.68
     - 233.18
   * -
     - sf
     - 2.7093 / 2.6936
     - 422.36 / 426.79
     - 620.47 / 620.44
     -
   * -
     - fs
     -
     -
     -
     - 203.36
   * - low
     - ss
     - 2.8979 / 2.8966
     - 472.61 / 472.18
     - 562.75 / 562.74
     - 195.75
   * -
     - sf
     - 2.5024 / 2.4884
     - 395.51 / 394.78
     - 620.51 / 620.50
     -
   * -
     - fs
     -
     -
     -
     - 182.74
   * - columns
     - ss
     - 0.9166 / 1.0947
     - 472.81 / 472.26
     - 562.76 / 562.76
     - 36.56
   * -
     - sf
     - 0.7025 / 1.6830
     - 395.72 / 395.02
     - 620.54 / 620.54
     -
   * -
     - fs
     -
     -
     -
     - 34.58

On the random code the selected lists are the more severe in access and SN high at both
corners. The misses, each kept here:

- Columns code, access: the walk's 1.095 ns at ss and 1.683 ns at sf against 0.917 and 0.703 ns
  on the selected list. On the walk, outputs that stay high pulse low near the end of PRE_N and
  return at up to 1.82 ns after a column change (43 to 12 at sf). The selector ranks such outputs
  (``doc/design_notes.rst``), but with the mux alone in every string the model cannot tell which
  of them pulse past half supply, and the selected 0 to 1 and 0 to 7 did not. Every figure is far
  inside the 6 ns row.
- SN high, 0.43 mV (ss) and 0.73 mV (sf) on the low code and 0.55 and 0.70 mV on the columns code
  below the selected lists' worst, as on the qualification code: the model holds SN high at VDD
  on every read without sharing.
- SN low, up to 0.04 mV on the random code and 0.01 mV on the low code.
- Columns code, margin shift: 36.56 mV at ss and 34.58 mV at fs against the 100 mV row. Its
  weakest read is the mux alone, outside the 4 to 15 transistors over which the bias holds, and
  ``make core`` warned for it.

``make check`` ran on the random code in a clone after ``make core
CODE=tests/cases/product_random.hex``, with ``.ci/run`` and an empty HOME (2026-12-25). The first
run ended SIGNOFF FAIL on two configurations and found two faults of the product flow, both fixed
(``doc/design_notes.rst``): the self-test's pins moved with the signature, so the assembled macro
failed LVS and its standby bench found no VDD_BIST, and the sense bench's trip-point sweep found no
operating point at fs in one mismatch sample. The run on the commit with both fixes ended SIGNOFF
PASS on all nine configurations in 1757 s of wall time and 197 CPU-minutes:

.. list-table::
   :header-rows: 1

   * - Row
     - Random code
   * - Access time at ss (rom.toml, selected access list)
     - 3.1858 ns
   * - Access time of the extracted macro at ss (rimstone_rom.toml, block list)
     - 3.2763 ns
   * - SN high above the trip point, 10 mismatch samples a corner
     - 399.74 mV
   * - SN low below the trip point, 10 mismatch samples a corner
     - 517.63 mV
   * - Margin-mode rise at fs (rom.toml, selected margin list)
     - 203.36 mV
   * - Margin shift of rom_margin's configuration
     - 203.45 mV
   * - Model access agreement
     - 6.32%
   * - selection_stale
     - 0 at every corner
   * - Standby current at ff, blocks and extracted macro
     - 1.075 and 1.081 uA
   * - Active power at tt
     - 123.5 uW

Two case files are still the qualification pattern's and are not chosen from the code: the
glitch bench's skew and pulses (``tests/cases/glitch_steps.txt``), which were placed where the
qualification code flips bits both ways, and the standby bench's one access. On a product code
the glitch bench still checks every word it reads, but its pulses need not flip the same bits.
