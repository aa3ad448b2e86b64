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
place of the table's at its corner and prints the chosen steps that the lists in
``build/cases/`` do not play. The project's own row ``selection_stale`` (signoff/rom.toml) holds
that count at 0 at every corner, so a change that moves the worst case fails CI until ``make
model-sweep`` writes the table again. The committed table comes from the fourth model sweep of
2026-12-25 in the work tree, whose model bench played the access list that the table itself
chooses, and each corner gave 0.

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
     - 152.63
     - 121.20
     - 201.89
     - 144.06
     - 122.96
   * -
     - hand-picked
     - 152.68
     - 123.33
     - 201.91
     - 145.28
     - 123.13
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

The selected margin list is the more severe at every corner (1.2 to 2.1 mV less rise at ss, sf
and fs). Three misses remain, each listed here, because the hand-picked list is the worse by a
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

Product-like codes
------------------

Not yet recorded.
