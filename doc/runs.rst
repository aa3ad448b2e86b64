Recorded runs
=============

Every figure of the macro here comes from ngspice 45 with the kit's models, and is tagged by
its netlist. "Extracted macro" is the assembled rimstone_rom, every block drawn and the routed
self-test included, after one flat Magic extraction (capacitance only). "Extracted blocks" (in
older sections "extracted") is each drawn block extracted on its own inside the hand-written
levels ``rimstone_rom`` and ``rom_array``; until the periphery was drawn, those were the core,
the sense amplifiers and the margin bias inside a schematic periphery. "Extracted core" marks
older runs in which only the core was drawn. "Schematic core" is the generated core netlist
with its estimated wire loads (0.2 fF/um) in the same periphery. "Layout" figures are read from
the drawn GDS. Every run before the solver change of 2026-12-25 (The solver, below) used
ngspice's default solver, the later ones KLU.

The sign-off figures come from ``make check`` in ``.ci/run`` on a clean clone with an empty HOME
on 2026-12-25 (the run that the datasheet and the README name), which runs ``signoff run`` on
the nine configurations: ``rom.toml`` on six cores beside two lanes that take
``rimstone_rom.toml`` and the seven blocks' own in turn on one core each. All nine ended SIGNOFF
PASS, and ``signoff/pending`` is empty. That run, after the 32-cell core was drawn and the
string32 bench joined ``rom.toml`` (32-cell string, below), took 1454 s of wall time and 9,598 s
(159 minutes) of CPU, and ``rom.toml``'s spec check 1356 s. One more clean-clone run, on the
commit after the string32 measure was made to refuse a bit that never crosses, took 1372 s and
9,096 s (151 minutes), with every figure of both values files the same. The only commit after
it that touched code dropped an unread constant from ``layout/rom_core.py``, and the 16- and
32-cell cores and rom_margin were rebuilt byte-identical. The run before it, after the worst
steps were chosen from the code file and rom_margin's replica from the code (Worst steps from
the code file, below, and ``doc/product_codes.rst``), took 1384 s and 9,387 s (156 minutes), and
one more on that final commit 1279 s and 143 minutes. Before those changes, attempt 6 of the CPU budget (below) took 1691 s and 192 minutes,
with the same figures as attempt 5 and as the run on that final code commit (1502 s, 173
minutes).
Every drawn block is simulated with its parallel fingers joined (The merged fingers, below);
the three clean-clone runs before that, on Magic's netlists, gave the figures of that section's
table, each the same as the others.

The lock check reads ``../shared/lock``, which a clone outside the workspace does not have, so it
was N/A there; ``signoff run`` in the work tree passed it (9 of 9 locked files).

Earlier clean-clone runs, with fewer blocks drawn: 1144 s of wall time and 133 minutes of CPU
with the core, the sense amplifiers and the margin bias drawn, and 1620 s and 184 minutes for
the same work an hour later, which showed that the same work can cost 39% more CPU on the same
machine when it runs slow.

An earlier CI run, on the commit before the model bench's shunt, ended SIGNOFF FAIL on
rom.toml alone, because the model bench found no operating point at ss (``doc/design_notes.rst``),
in 1369 s of wall time and 149 minutes of CPU. The clean-clone run at the self-test landing,
with only the core drawn, took 2383 s and about 223 minutes of CPU. The figures of the standby
share, the self-test's cells and the model fault's model bench come from scratch runs named
where they stand.

Sign-off figures
----------------

The datasheet's table (``doc/datasheet_rows.rst``, written by ``doc/datasheet_table.py`` from
the run's values) holds every bound row at every corner. The figures that it does not show:

.. list-table::
   :header-rows: 1

   * - Figure (extracted blocks unless named)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Access time, ns (limit 6, stretch 4), extracted blocks, the access list chosen from the code file
     - 2.194
     - 3.461
     - 1.675
     - 2.903
     - 2.706
   * - Access time, ns, extracted macro, the block list (bit 1 lone bypass, rimstone_rom.toml)
     - 2.241
     - 3.538
     - 1.708
     - 2.955
     - 2.775
   * - Margin-mode rise of the worst SN-low level, mV (at least 100), the margin list
     - 277.0
     - 339.3
     - 343.1
     - 321.8
     - 235.0
   * - Model access time, ns (model bench, worst step 49 to 48)
     - 2.192
     - 3.359
     - 1.689
     - 2.857
     - 2.709
   * - Transistor access time of that step, ns (same run)
     - 2.191
     - 3.460
     - 1.672
     - 2.901
     - 2.701
   * - Droop of VDD_BIST, mV (our own row, at most 30)
     - 21.15
     - 15.81
     - 26.00
     - 18.40
     - 17.47
   * - Access time of the configurations of rom_core, rom_sense, rom_rowdec, rom_atd, rom_addrbuf and rom_addrbuf_row, ns (the block and select lists)
     - 2.195
     - 3.463
     - 1.676
     - 2.903
     - 2.707
   * - Margin shift of rom_margin's configuration, mV (the block list)
     - 277.3
     - 357.0
     - 343.2
     - 328.9
     - 236.4

Supply power at tt over the 64-word read was 126.6 uW against 600 uW. Standby current at ff,
1.32 V, 85 C, with CLK running and TEST low, was 1.083 uA on the extracted blocks and 1.087 uA
on the extracted macro against 2 uA, with the routed self-test logic as transistors behind its
header. Over 50 runs (5 corners, 10 mismatch samples each) the worst SN-high level sat 369.4 mV
above its own first inverter's trip point (sf, sample 5), and the worst SN-low level 517.6 mV
below it (fs, sample 3). The limit is 150 mV for both. Every read, margin read, glitch read,
self-test run and wake gave 0 errors at every corner. The largest distance from N+ to a
substrate tie is 13.82 um, in the 32-cell core, and 10.30 um in rom_rowdec and so in the macro,
against 20 um.

The model bench's transistor access time is that of the model's worst step alone, from the
first address pin at half supply, so it sits 0.05 to 0.12 ns under the access bench's figure,
which takes the last data crossing over every step.

Before and after the 32-cell work
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 32-cell work drew the 32-cell core, took the cell size into ``layout/drawing.py`` and
changed the model, and left every block of the 16-cell macro as it was: every GDS and netlist of
the macro was rebuilt byte-identical. The clean-clone CI runs before it (1384 s, 156 minutes)
and after it (1454 s, 159 minutes) give the 16-cell figures side by side:

.. list-table::
   :header-rows: 1

   * - Figure, worst corner
     - Before
     - After
   * - Access time, extracted blocks (ss)
     - 3.461 ns
     - 3.461 ns
   * - Access time, extracted macro (ss)
     - 3.538 ns
     - 3.538 ns
   * - SN-high margin over 50 samples (sf, sample 5)
     - 371.0 mV
     - 371.0 mV
   * - SN-low margin over 50 samples (fs, sample 3)
     - 517.6 mV
     - 517.6 mV
   * - Margin-mode rise (fs)
     - 235.0 mV
     - 235.0 mV
   * - Active power (tt)
     - 126.6 uW
     - 126.6 uW
   * - Standby, extracted blocks and extracted macro (ff)
     - 1.083 and 1.087 uA
     - 1.083 and 1.087 uA
   * - Model access against transistors, worst corner
     - 5.29% (ff)
     - 2.93% (ss)
   * - Model error over the steps whose last output rises, worst corner
     - 10.7% (fs)
     - 9.3% (fs)

Only the model moved, toward the transistors: its worst step's access went from 2.278, 3.489,
1.761, 2.967 and 2.821 ns to 2.192, 3.359, 1.689, 2.857 and 2.709 ns at tt, ss, ff, sf and fs,
against 2.191, 3.460, 1.672, 2.901 and 2.701 ns on transistors. The selector's lists for the
qualification code stayed the same, but for two access steps 0.03% apart that traded places.

Self-test and its logic
-----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Run
   * - selftest.failures, every corner, DONE and PASS at 0 after TEST falls
     - 0
     - sign-off run, rom_bist RTL in d_cosim on the macro, extracted blocks
   * - wake.ba_steps_wrong, every corner
     - 0
     - sign-off run, routed logic behind its header
   * - bist_bench.failures (7 tests)
     - 0
     - sign-off run, cocotb on Icarus, logic
   * - bist_reset.unknown_outputs (RTL, synthesised and routed netlists)
     - 0
     - sign-off run, Icarus, logic
   * - flow.route_violations
     - 0
     - sign-off run, routed logic
   * - Setup and hold slack, slow corner, ns, 10% late derate, 80% utilisation
     - 0.402, 0.082
     - sign-off run, routed logic
   * - Setup and hold slack, fast corner, ns
     - 0.998, 0.091
     - sign-off run, routed logic
   * - Header's share of the standby current at ff
     - 0.20 of 1.076 uA
     - a copy of the standby deck with a 0 V source in each block's supply, before the
       header's decap (scratch run, not in CI, ``doc/selftest_supply.rst``)

Before the header, the self-test took 0.99 of the 1.85 uA at ff, and its cells, each type alone
on its own supply in an operating point at ff with RST_N low (a scratch deck of the typed-out
netlist, not in CI), drew 0.94 uA, 0.50 uA of it in the 25 flip-flops. ``doc/design_notes.rst``
gives how the flow settings brought the first routed netlist's 1.11 uA down, and
``doc/selftest_supply.rst`` how the header took the rest away.

The planted faults were caught in the same run, each in its own configuration:

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - Figures with the fault
   * - fault_logic, the x^12 tap one stage low
     - logic_bench
     - 7 of 7 tests failed (logic)
   * - fault_circuit_model, the margin pull-up typed and drawn at 0.15 um
     - rom_margin_shift (rom_margin.toml, one-step deck)
     - 46.4, 32.1, 64.2, 41.7 and 37.1 mV at tt, ss, ff, sf and fs (extracted blocks), all
       under 100 mV. On the full margin deck and the schematic sense path, an earlier sign-off run
       gave 48.8, 33.2, 67.7, 43.9 and 38.8 mV. The model bench on a patched copy at tt
       (scratch run, not in CI, schematic sense path) moved the model's pull-up current from
       9.49 to 3.17 uA and its margin shift from 165.3 to 55.2 mV
   * - fault_circuit_access, the second precharge stretch inverter at L = 5 um, drawn and typed
     - rom_atd_access_time (rom_atd.toml, one-step deck)
     - 6.04, 7.57, 5.35, 8.00 and 6.40 ns at tt, ss, ff, sf and fs (extracted blocks), over
       6 ns at every corner but ff. Before the ATD was drawn the fault patched its schematic
       alone and ran on rom_core.toml, where an earlier sign-off run gave 5.71, 7.10, 5.09,
       7.41 and 6.04 ns
   * - fault_layout, cell 7 of string 5 drawn against the code file
     - lvs (rom_core.toml)
     - 181 NMOS in the layout against 180 in the schematic

The drawn core
--------------

The core passes the kit's KLayout deck with no error and matches its schematic in netgen (180
NMOS, 24 PMOS). The figures below are from ``signoff run signoff/rom_core.toml``.

.. list-table::
   :header-rows: 1

   * - Figure (layout and extracted core)
     - Value
   * - Core outline
     - 28.2 x 20.9 um
   * - Core area (``rom_core.area_um2``)
     - 588.5 um2
   * - Area per bit
     - 2.30 um2
   * - Extracted wiring capacitance (``rom_core.wiring_fF``)
     - 147 fF
   * - Largest distance from N+ to a substrate tie (LU.b, at most 20 um)
     - 9.42 um
   * - Wide-line spacing violations
     - 0

The access bench with the schematic core (estimated wire loads) and with the extracted core,
both in the same hand-written periphery, from the runs that landed the drawn core (before the
self-test logic drove BA). The schematic column is from ``signoff sim
signoff/rom.toml access --corner tt,ss,ff,sf,fs --schematic`` on a copy of the project whose core
netlist was typed with its wire loads (``cells/gen_rom_core.py`` without ``--no-wire-loads``).

.. list-table::
   :header-rows: 1

   * - Access time, ns
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Schematic core, estimated wire loads
     - 2.38
     - 3.89
     - 1.81
     - 3.19
     - 2.99
   * - Extracted core
     - 2.01
     - 3.14
     - 1.55
     - 2.66
     - 2.47

The extracted core is 16 to 19% faster. The estimates put 245 fF on the core's wires and the
extraction finds 147 fF. The word lines carry more than estimated (7.4 to 9.4 fF against 4.8 fF)
and the select lines about as much (16 fF), but the nodes that the read has to move carry far less:
a bitline 1.3 fF against 6 fF and a sense node 1.4 fF against 4 fF, because Metal2 runs only from
the string's end down to its mux. The 4 ns stretch goal is met at every corner on the extracted
core, with 0.86 ns to spare at ss.

The sense path and margin bias drawn
------------------------------------

With ``rom_sense`` and ``rom_margin`` drawn, every bench of ``signoff/rom.toml`` simulates both
extracted (capacitance only) beside the extracted core, in the schematic periphery. The
figures below are nominal (no mismatch) runs in the work tree on 2026-12-24, one thread a run.
"Before" has the two blocks as schematics, with the diode of ``rom_margin`` already split into
the two units that the layout draws. "After" is ``signoff sim signoff/rom.toml access sense
margin --corner tt,ss,ff,sf,fs --samples 0`` with both blocks drawn. The access bench is the
full deck over the worst-case steps, and the sense and margin benches are the cut decks below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Access time, ns, before
     - 2.012
     - 3.139
     - 1.558
     - 2.665
     - 2.470
   * - Access time, ns, after
     - 2.058
     - 3.230
     - 1.584
     - 2.726
     - 2.536
   * - SN-high level above the trip point, mV, before
     - 496.3
     - 469.8
     - 525.7
     - 391.2
     - 490.1
   * - SN-high level above the trip point, mV, after
     - 494.7
     - 468.6
     - 523.9
     - 389.8
     - 488.9
   * - SN-low level below the trip point, mV, before
     - 645.1
     - 562.5
     - 723.8
     - 620.2
     - 539.8
   * - SN-low level below the trip point, mV, after
     - 645.1
     - 562.3
     - 723.8
     - 620.0
     - 539.8
   * - Margin shift, mV, before
     - 152.6
     - 118.6
     - 201.9
     - 142.6
     - 122.8
   * - Margin shift, mV, after
     - 152.6
     - 120.5
     - 201.9
     - 143.8
     - 122.9

The drawn sense amplifier adds 7.9 fF of wiring (1.7 to 2.5 fF on each of SN, STAGE1, PB,
PRE_N and MARGIN) and the margin bias 10.1 fF. The access time grows by 26 to 91 ps, 3% at ss,
and the 4 ns stretch goal keeps 0.77 ns at ss. The sense levels move by less than 2 mV, and the
margin shift by at most 1.9 mV (at ss, upward).

Splitting the diode into two W = 0.5 um units (before drawing, schematic) lowered the margin
shift at ss from 124.1 to 118.6 mV, because two narrow devices have less effective width than
one device of twice the width. It stays 18.6 mV over its 100 mV limit there.

The periphery drawn and the macro assembled
-------------------------------------------

These runs were made in the work tree on 2026-12-25 with every leaf block drawn. "Drawn leaves"
is each block extracted on its own (capacitance only) inside the schematic levels
``rimstone_rom`` and ``rom_array``, which still carry the estimated wires between the blocks.
"Extracted macro" is the assembled ``rimstone_rom`` extracted flat, the routed self-test, the
header and the kit's three gates included, with no estimate left.

Access time, ns, on the full worst-case deck (``benches/access.sp`` over
``tests/cases/worst_steps.txt``):

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Schematic periphery, core, sense amplifiers and margin bias extracted (the clean-clone CI
       run before the periphery was drawn)
     - 2.058
     - 3.230
     - 1.584
     - 2.726
     - 2.536
   * - Drawn leaves (``signoff sim signoff/rom.toml access``)
     - 2.194
     - 3.464
     - 1.677
     - 2.906
     - 2.709
   * - Extracted macro (``signoff sim signoff/rimstone_rom.toml access`` on the full deck)
     - 2.241
     - 3.538
     - 1.708
     - 2.955
     - 2.775

The drawn periphery adds 0.14 to 0.23 ns, most of it in the ATD's own wiring, which lengthens
PRE_N (``doc/layout.rst``, Transition detector), and the wires between the blocks add 0.03 to
0.07 ns more. In every run the worst step is the bit 1 lone bypass at WL0 (word 49 to word 48).
Of the steps that move A[5:4], word 21 to word 42 is the slowest at every corner (0.599 ns at
tt on the extracted macro, 0.546 ns on the drawn leaves).

Wiring between the blocks, from the extracted macro: each net's capacitance in the flat
extraction less the capacitance that the blocks' own extractions carry on their ports, against
the estimate that ``cells/rom_array.spice`` and ``cells/rimstone_rom.spice`` keep for the
schematic levels.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted macro (fF)
     - Blocks' own (fF)
     - Between the blocks (fF)
     - Estimate (fF)
   * - A0T, A1T, A2T, A3T
     - 21.9, 20.2, 20.8, 17.6
     - 16.3, 12.0, 12.8, 11.5
     - 5.6, 8.2, 8.0, 6.2
     - 8 each
   * - A0C, A1C, A2C, A3C
     - 11.0, 7.9, 8.8, 6.5
     - 9.8, 7.2, 7.9, 5.4
     - 1.2, 0.8, 0.9, 1.1
     - 8 each
   * - A4T, A4C, A5T, A5C
     - 31.0, 26.4, 34.2, 25.4
     - 22.8, 20.0, 22.9, 18.2
     - 8.2, 6.4, 11.3, 7.2
     - none
   * - PRE_N
     - 22.6
     - 19.5
     - 3.0
     - 10
   * - PB
     - 10.4
     - 9.3
     - 1.1
     - 8
   * - GCLK, RST_N
     - 8.7, 5.8
     -
     -
     - 6, 12

The estimates were generous for every row rail and short net, and the mux selects, which the
schematic levels gave no estimate, carry 6 to 11 fF of wire over the decoder.

Each new configuration ended SIGNOFF PASS in the work tree (``signoff run signoff/NAME.toml -j 3``,
``-j 6`` for the macro), with its row met at every corner:

.. list-table::
   :header-rows: 1

   * - Configuration, deck
     - tt
     - ss
     - ff
     - sf
     - fs
     - CPU
   * - rom_rowdec, bit 1 lone bypass
     - 2.195
     - 3.467
     - 1.677
     - 2.906
     - 2.709
     - 240 s
   * - rom_atd, bit 1 lone bypass
     - 2.195
     - 3.467
     - 1.677
     - 2.906
     - 2.709
     - 242 s
   * - rom_addrbuf_row, bit 1 lone bypass
     - 2.195
     - 3.467
     - 1.677
     - 2.906
     - 2.709
     - 226 s
   * - rom_addrbuf, bit 1 lone bypass and 21 to 42
     - 2.195
     - 3.467
     - 1.677
     - 2.906
     - 2.709
     - 350 s
   * - rimstone_rom, bit 1 lone bypass, ns
     - 2.241
     - 3.538
     - 1.708
     - 2.955
     - 2.775
     - about 1,260 s
   * - rimstone_rom, standby at ff, uA (at most 2)
     -
     -
     - 1.087
     -
     -
     -

The CPU column is user time from ``/usr/bin/time`` around each run, checks included, with the
decks still on ngspice's default solver. The macro's run spent most of it at ss, where one step
of the extracted macro took 561 s against 78 to 88 s at the other corners, and on the standby
bench (170 ns at reltol 1e-4), about 330 s. A second run of the macro's configuration on the
same commit, beside three other simulations on the 8 cores, ended SIGNOFF PASS with the same
figures in 1663 s of user time and 15 minutes of wall time, 900 s of it in the spec check.

Each cut deck ran beside the full deck first: the block decks against the drawn leaves' full
deck above, and the macro's cut deck against its own full deck at every corner (2.2413 against
2.2412 ns at tt, 3.5376 against 3.5376 ns at ss, and the same to the fourth digit at ff, sf and
fs). The full deck at ss ran with KLU (next section), in 217 s of user time; the other four
corners ran on the default solver.

The solver
~~~~~~~~~~

The extracted macro spent 593 of its 688 s at ss in factoring its matrix (``doc/design_notes.rst``),
so every deck now asks ngspice for KLU. Runs of the macro's one-step deck beside each other, in
copies of the deck that signoff wrote (work tree, 2026-12-25, ``rusage all``):

.. list-table::
   :header-rows: 1

   * - Corner, solver
     - Access (ns)
     - Iterations, accepted points
     - Analysis time (s)
     - Factor time (s)
   * - tt, Sparse 1.3 (default)
     - 2.2413
     - 2,631, 871
     - 81.3
     - 28.3
   * - tt, KLU
     - 2.2413
     - 2,631, 871
     - 45.9
     - 3.4
   * - ss, Sparse 1.3 (default)
     - 3.5376
     - 2,614, 850
     - 687.6
     - 594.4
   * - ss, KLU
     - 3.5376
     - 2,614, 850
     - 47.5
     - 3.8

Every configuration then ran beside its figures on the default solver. ``signoff run
signoff/rom.toml -j 4`` on a clean clone of the commit before the change (default solver,
SIGNOFF PASS, 15,352 s of user time beside other runs) and rom.toml's run in the clean-clone
``.ci/run`` after it (KLU) gave 162 of their 164 figures identical, every corner and mismatch
sample included; active power at tt read 126.567 against 126.568 uW, and standby at ff
1.08407 against 1.08301 uA (0.1%, at reltol 1e-4). The four periphery configurations, rom_core
and rom_sense gave 2.1947, 3.4669, 1.677, 2.906 and 2.7094 ns on both solvers, rom_margin's
shift the same figures, and the macro's configuration the same access at every corner and
1.08658 against 1.08657 uA of standby.

The sense deck's trip-point sweep now runs from a quarter to three quarters of the supply
on the same 2 mV grid, where it swept from 0 V to the supply; the 200 trip points of the clean-clone
CI run (50 samples of four amplifiers) lie between 0.480 and 0.601 of the supply. ``signoff sim signoff/rom.toml sense --samples 2`` at every corner
gave the same trip points and margins, to the last printed digit, as mismatch samples 1 and 2
of the clean-clone CI run on the full sweep; the ten runs took 374.6 s of user time.

The merged fingers
~~~~~~~~~~~~~~~~~~

Every configuration now simulates each drawn block from ``build/merged/BLOCK.spice``, Magic's
extraction with its parallel fingers joined into one device of ``m`` fingers (``doc/layout.rst``).
The clean-clone CI runs on Magic's netlists (attempt 3 of the CPU budget, below) and on the merged
ones (attempt 5), figure by figure:

.. list-table::
   :header-rows: 1

   * - Figure (extracted blocks)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - rom.toml access (ns), Magic's
     - 2.194
     - 3.4641
     - 1.6768
     - 2.9056
     - 2.7086
   * - rom.toml access (ns), merged
     - 2.193
     - 3.4627
     - 1.6748
     - 2.9034
     - 2.7062
   * - block configurations' access (ns), Magic's
     - 2.1947
     - 3.4669
     - 1.677
     - 2.906
     - 2.7094
   * - block configurations' access (ns), merged
     - 2.1949
     - 3.4631
     - 1.6761
     - 2.9033
     - 2.7069
   * - margin shift, rom.toml (mV), Magic's
     - 152.68
     - 123.37
     - 201.91
     - 145.28
     - 123.14
   * - margin shift, rom.toml (mV), merged
     - 152.68
     - 123.33
     - 201.91
     - 145.28
     - 123.13
   * - margin shift, rom_margin (mV), Magic's
     - 152.68
     - 123.46
     - 201.92
     - 145.3
     - 123.14
   * - margin shift, rom_margin (mV), merged
     - 152.68
     - 123.36
     - 201.92
     - 145.31
     - 123.14

Active power at tt read 126.597 against 126.568 uW, standby at ff 1.08298 against 1.08301 uA,
and the model's access agreement moved by at most 0.02 points; the reads, margin reads,
self-test, glitch and wake rows, the flow and the layout rules were the same. The access moves
by at most 0.12%, the difference of two time-step sequences over netlists with different
device counts. The sense bench draws its mismatch device by device, and the merged netlist has
fewer devices, so its 50 samples are another draw: the worst SN-high margins at tt, ss, ff, sf
and fs were 474.7, 445.7, 503.1, 371.8 and 468.3 mV on Magic's netlist and 473.6, 447.3,
502.1, 369.4 and 469.1 mV on the merged one, the worst SN-low margins 622.6, 540.7, 700.9,
597.2 and 518.6 against 624.2, 538.6, 706.2, 599.1 and 517.6 mV. The macro's configuration
still simulates Magic's flat netlist of the whole macro, and its figures were the same.

Worst steps from the code file
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The selector (``doc/product_codes.rst``) reads a block table that ``make model-sweep`` writes.
The model bench plays ``tests/cases/periphery_steps.txt`` and then the access list, so the table
and the access list depend on each other, and the sweep was run until the lists it chose were
the ones its model bench had played (work tree, 2026-12-25, ``make model-sweep``, KLU):

.. list-table::
   :header-rows: 1

   * - Sweep
     - What changed before it
     - Result
   * - 1
     - first run, on lists from a table filled by hand for a first test
     - the model's error, then taken over every step whose slowest output rises, came out near
       200% at every corner, so the bench failed (``doc/design_notes.rst``)
   * - 2
     - error taken where model and transistors give the same output last, rising
     - model errors 4.9, 7.6, 6.1, 3.4 and 9.5% at tt, ss, ff, sf and fs
   * - 3
     - the precharge charges a string that conducts while PRE_N is low; ties toward WL0
     - errors 4.75, 8.61, 5.99, 3.03 and 10.68%; the lists chosen from it were those it played
   * - 4
     - an output that stays high is ranked; one access step changed (17 to 48)
     - the same errors; the lists chosen were those it played, selection_stale 0 at every corner
   * - 5
     - rom_margin took its replica from the code and one diode unit
     - errors 4.75, 8.62, 6.02, 3.04 and 10.68%, pull-up current 9.9 uA at sf and 10.9 uA at fs;
       the same lists, selection_stale 0 at every corner. This run wrote the committed table.

The selected lists ran beside the hand-picked ones, and on three product-like codes beside a
48-step random walk, in ``doc/product_codes.rst``. ``make glitch-sweep`` at ss with every block
extracted is recorded in ``doc/periphery.rst``.

The whole macro outside CI
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make plots`` ran in the clean clone of the second CI run after it, on its records: the
schematic access at every corner and the waveform at tt, whose configuration
(``benches/datasheet.toml``) now extracts every drawn block as rom.toml does. On it PRE_N falls
0.28 ns after the address and stays low 0.95 ns, and D3 pulses low 0.53 ns after the address
for 1.16 ns (0.27, 0.87, 0.53 and 1.08 ns with the periphery schematic).

``make macro-read`` (work tree, 2026-12-25, KLU) read the 64 words in random order at 100 MHz at
ss on the whole extracted macro with 0 bit errors, drawing 100.76 uW, in 654 s of user time.
``make macro-margin`` (the same day, KLU) ran the margin bench on the whole extracted macro at
ss and fs with 20 fixed-seed mismatch samples each, because the mirror between rom_margin's
diode and the sense pull-ups meets only through the macro's PB wire. The margin-mode rise of
the worst SN-low level stayed at or above the specification's 100 mV in every sample:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest (mV), sample
     - Highest (mV)
     - Mean (mV)
     - Sigma (mV)
   * - ss
     - 113.29, sample 13
     - 135.60
     - 124.9
     - 6.4
   * - fs
     - 117.09, sample 13
     - 131.75
     - 124.9
     - 4.15

Those runs had the first margin bias, a fixed 15-transistor replica under a diode of two
pull-up units. With the replica programmed from the code and a diode of one unit, ``make
macro-margin`` ran again (work tree, 2026-12-25, KLU, the selector's margin list 7 to 15 and 19
to 23, seed as before):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest (mV), sample
     - Highest (mV)
     - Mean (mV)
     - Sigma (mV)
   * - ss
     - 322.62, sample 8
     - 424.22
     - 368.1
     - 29.2
   * - fs
     - 232.85, sample 8
     - 259.41
     - 243.1
     - 8.2

The larger pull-up current lifts the weakest SN-low level to 425 mV at 6 ns in the worst sample
at ss, about 140 mV under the 563 mV trip point there, so a margin read still resolves a good
string, and the 64-word margin read of rom.toml (nominal) read 0 errors at every corner.

The 40 runs took 6113 s of user time on two cores (51 minutes of wall time).

The planted access fault now patches the drawn ATD and its schematic together (the second
stretch inverter at L = 5 um), and runs on rom_atd's configuration. A patched copy of the tree
gave 7.566 ns at ss and 7.998 ns at sf on the block deck (``signoff sim signoff/rom_atd.toml
access``), against 3.467 and 2.906 ns unpatched.

Cut decks
---------

Each cut deck was first run beside the full deck at every corner, nominal, with the extracted
core in the schematic periphery and the margin diode already split (work-tree runs of
2026-12-24, one thread a run), and both gave the same worst figure. The cut sense deck keeps the
steps to 15, 31 and 63 with their set-ups (``tests/cases/sense_steps.txt``), which hold the worst
SN-high and SN-low levels. The cut margin and block decks keep the two lone bypasses, the steps
to 15 and to 48 with their set-ups (``tests/cases/lone_bypass_steps.txt``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Sense, SN-high margin, mV, full deck
     - 496.31
     - 469.72
     - 525.65
     - 391.21
     - 490.11
   * - Sense, SN-high margin, mV, cut deck
     - 496.25
     - 469.80
     - 525.65
     - 391.17
     - 490.08
   * - Sense, SN-low margin, mV, full deck
     - 645.13
     - 562.31
     - 723.79
     - 620.04
     - 539.76
   * - Sense, SN-low margin, mV, cut deck
     - 645.13
     - 562.45
     - 723.79
     - 620.15
     - 539.77
   * - Margin shift, mV, full deck
     - 152.61
     - 118.59
     - 201.91
     - 142.64
     - 122.77
   * - Margin shift, mV, cut deck
     - 152.61
     - 118.59
     - 201.91
     - 142.64
     - 122.77
   * - Access, ns, full deck (``benches/access.sp``)
     - 2.0123
     - 3.1394
     - 1.5580
     - 2.6653
     - 2.4700
   * - Access, ns, block deck (``benches/access_block.sp``)
     - 2.0121
     - 3.1406
     - 1.5573
     - 2.6654
     - 2.4730

The sense levels agree within 0.15 mV and the access times within 3 ps, and the worst step is
the same in each pair (48 for access, 48 and 15 for the margin shift). The cut sense deck halves
the transient (67 s to 35 s of CPU at sf) and leaves the 11 s trip-point sweep as it was. The cut
margin deck takes 89 s at tt and 110 s at ss against 206 s and 278 s, and the block deck 50 s
and 65 s against 105 s and 137 s.

The sense rows take 10 mismatch samples at each corner, and a sample can move the worst level
to another step, so the sense cut was also run beside the full deck with ``--samples 10`` at
sf and fs (the same draws for both decks, with ``rom_sense`` and ``rom_margin`` drawn). The
worst SN-high level was 372.94 mV in both (sf, sample 6) and the worst SN-low level 525.6 mV in
both (fs, sample 2), and the ranges over the samples agreed within 0.07 mV (sf: 372.94 to
397.61 mV against 372.94 to 397.64 mV SN high, 605.68 to 620.75 mV against 605.68 to 620.78 mV
SN low; fs: 470.78 to 495.32 mV against 470.76 to 495.32 mV, 525.60 to 541.57 mV in both).

The block configurations were then cut once more, to the bit 1 lone bypass alone
(``tests/cases/block_steps.txt``), which set the worst figure at every corner of the two-step
runs. The pairs below ran with ``rom_sense`` and ``rom_margin`` drawn (``signoff run
signoff/BLOCK.toml --only spec -j 1``, work tree, 2026-12-24). The rom_sense configuration's
access deck is the same file as rom_core's and gave the same one-step figures.

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - rom_core access, ns, two steps
     - 2.0563
     - 3.2315
     - 1.5838
     - 2.7262
     - 2.5361
   * - rom_core access, ns, one step
     - 2.0564
     - 3.2310
     - 1.5840
     - 2.7264
     - 2.5369
   * - rom_margin margin shift, mV, two steps
     - 152.63
     - 120.53
     - 201.90
     - 143.84
     - 122.93
   * - rom_margin margin shift, mV, one step
     - 152.63
     - 120.49
     - 201.91
     - 143.84
     - 122.93

The access times agree within 0.8 ps and the margin shifts within 0.04 mV. One step took 106 s
of CPU for the five corners of rom_core's access row and 179 s for rom_margin's margin row.

Set-up on a fresh machine
-------------------------

``make read`` was run in a fresh clone (at the commit that moved the access and model faults)
with an empty HOME and, first on PATH, a Python 3.11 venv that held no package of
``requirements.txt`` (``import gdstk`` failed in it). The make installed the packages into that
venv through ``build/requirements.stamp``, drew and extracted the three blocks, routed the
self-test logic and read the 64 words at tt with 0 bit errors and 121.66 uW. The run took about
nine minutes of wall time beside other runs.

Crossings of supply and temperature
-----------------------------------

``make crossings JOBS=3`` ran the access, sense and glitch benches once each at the crossings
that the specification's ranges allow beyond the five corners, with the extracted core and
without mismatch. The process corner keeps its own resistor and capacitor settings. The macro
holds no resistor or capacitor of the kit, so there is no passive-against-transistor crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Access, ns
     - SN high above trip, mV
     - SN low below trip, mV
     - Glitch bit errors
   * - ss, 1.32 V, -40 C
     - 1.81
     - 581.9
     - 698.4
     - 0
   * - ss, 1.08 V, 85 C
     - 3.21
     - 430.9
     - 576.9
     - 0
   * - ff, 1.08 V, 85 C
     - 2.17
     - 413.0
     - 592.7
     - 0
   * - ff, 1.08 V, -40 C
     - 2.07
     - 454.5
     - 580.1
     - 0
   * - tt, 1.08 V, -40 C
     - 2.55
     - 460.1
     - 573.2
     - 0
   * - sf, 1.08 V, -40 C
     - 2.64
     - 431.6
     - 605.0
     - 0
   * - fs, 1.08 V, 85 C
     - 2.58
     - 450.4
     - 551.2
     - 0

Every crossing meets every row, so no case was added. The lowest SN-high level is at ff, 1.08 V,
85 C, where the stretch inverters are fast and the string's inner nodes have the least time to
charge, and it still clears the trip point by 413 mV (review case L3).

Mismatch
--------

``make mismatch JOBS=3`` ran the sense bench with 100 fixed-seed mismatch samples at sf (worst
SN high) and at fs (worst SN low). The first run had the extracted core in a schematic sense
path on the full sense deck. The second (work tree, 2026-12-24) had ``rom_sense`` and
``rom_margin`` drawn and extracted too, on the cut sense deck. The margin in sigma is (mean -
150 mV) / sigma.

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin
     - Mean, mV
     - Sigma, mV
     - Worst, mV
     - Margin in sigma
   * - sf
     - SN high above trip
     - 385.4
     - 6.59
     - 366.2
     - 35.7
   * - sf
     - SN low below trip
     - 611.1
     - 7.83
     - 581.3
     - 58.9
   * - fs
     - SN high above trip
     - 484.4
     - 6.10
     - 466.4
     - 54.8
   * - fs
     - SN low below trip
     - 531.0
     - 7.31
     - 504.9
     - 52.1
   * - sf, drawn sense path
     - SN high above trip
     - 383.5
     - 8.93
     - 349.6
     - 26.1
   * - sf, drawn sense path
     - SN low below trip
     - 610.9
     - 6.27
     - 593.8
     - 73.5
   * - fs, drawn sense path
     - SN high above trip
     - 482.7
     - 8.23
     - 451.4
     - 40.4
   * - fs, drawn sense path
     - SN low below trip
     - 530.6
     - 6.32
     - 513.8
     - 60.2

The smallest margin of the 200 samples is the SN-high level at sf, 366.2 mV above the trip
point in the first run and 349.6 mV in the second, and its mean lies 35.7 and 26.1 sigma above
the 150 mV limit. The means moved by less than 2 mV, as the nominal levels did when the blocks
were drawn. The sigmas differ by up to 2.3 mV between the runs. The second run changed both the
netlist and the deck, so the two runs do not tell those causes apart. The sigma and the worst are
signoff's own over the 100 samples, and ``make mismatch`` takes the mean from the samples' post
logs.

32-cell string
--------------

The string32 bench reads the two worst cases of a 32-cell string through the macro's sense path
(``doc/string32.rst``) and is a bench of ``signoff/rom.toml`` with the project's rows
string32_access, string32_sn_low and string32_sn_high at every corner. These runs were made in
the work tree on 2026-12-25 with ``signoff sim signoff/rom.toml string32 --corner C``, no
mismatch.

On the 32-cell core as typed out with its estimated wire loads, every other block drawn and
extracted, the bench missed at ss and sf. On the same core drawn and extracted, the sense path
unchanged, it met every row:

.. list-table::
   :header-rows: 1

   * - Corner
     - Estimated-wire core: access, SN-low margin, SN-high margin
     - Drawn and extracted core: access, SN-low margin, SN-high margin
   * - tt
     - 4.306 ns, 426.8 mV, 286.9 mV
     - 2.964 ns, 619.2 mV, 326.7 mV
   * - ss
     - 7.962 ns, -118.5 mV, 342.1 mV
     - 5.114 ns, 378.2 mV, 351.0 mV
   * - ff
     - 3.165 ns, 591.5 mV, 235.0 mV
     - 2.226 ns, 709.6 mV, 293.0 mV
   * - sf
     - 5.822 ns, 104.9 mV, 239.5 mV
     - 3.972 ns, 496.6 mV, 227.8 mV
   * - fs
     - 5.754 ns, 171.8 mV, 318.1 mV
     - 3.832 ns, 484.3 mV, 353.1 mV

The first bench read bit 0 alone against a ladder of 25 spare sense amplifiers and took the
levels 6 ns after A0 crossed half supply. On the estimated-wire core it gave 7.962 ns, 441.9 and
288.5 mV at tt, -109.6 and 342.6 mV at ss, and 131.2 and 239.4 mV at sf; the levels are now taken
6 ns after the address source starts to move, as in the sense bench, which is 0.11 to 0.16 ns
earlier and costs the SN-low margin 8 to 28 mV. The drawn-core column is with the bench's 10 Gohm
shunt (``doc/design_notes.rst``, The 32-cell trip-point sweep under mismatch); with a 1 Tohm
shunt and without one the five corners read the same within 0.2 mV.

Tolerance. At ss on the estimated-wire core, reltol=1e-3 gave 7.999 ns, -120.25 and 343.22 mV in
38 s of CPU, against 7.962 ns, -118.53 and 342.09 mV in 54 s at the deck's 1e-4. A run takes
about a minute a corner at 1e-4 since the solver change, so the bench keeps 1e-4.

Model. The model's 32-cell curve had used the drawn 16-cell core's loads and ran 19 to 30% faster
than the estimated-wire bench (3.324 against 4.306 ns at tt, 5.586 against 7.962 ns at ss). With
the loads of the core that each bench simulates, measured by the model bench as block figures,
the model's access time is within 5% of the drawn-core bench at every corner (sixth model
sweep):

.. list-table::
   :header-rows: 1

   * - Corner
     - Access, transistors and model
     - SN low, transistors and model
     - SN high, transistors and model
   * - tt
     - 2.964 and 2.909 ns
     - 26.0 and 10.8 mV
     - 972.1 and 931.7 mV
   * - ss
     - 5.114 and 4.874 ns
     - 184.6 and 206.6 mV
     - 913.9 and 957.9 mV
   * - ff
     - 2.226 and 2.244 ns
     - 14.3 and 5.2 mV
     - 1017.1 and 914.5 mV
   * - sf
     - 3.972 and 3.788 ns
     - 124.0 and 96.1 mV
     - 848.5 and 747.2 mV
   * - fs
     - 3.832 and 3.776 ns
     - 55.5 and 38.3 mV
     - 893.2 and 928.4 mV

The SN-low level is within 15% at ss alone. Elsewhere it lies 9 to 28 mV from the transistors'
on levels of 14 to 124 mV (22 to 64%), and the SN-low margins agree within 6%. After the trip
point the model falls through SN and the weighted inner nodes (23 fF at tt), while the
transistors' tail follows the string's slowest mode (about 33 fF), and neither capacitance alone
gives the level. The SN-high level is within 12%, and the SN-high margin reads 35 to 45% low at
ff and sf. On the estimated-wire core, with its loads, the model was within 8% of the access and
within 15% of the SN-low level at every corner.

Mismatch. ``make string32`` ran the bench with 20 fixed-seed mismatch samples at ss, sf and fs
on the drawn core (``signoff sim signoff/rom.toml string32 --corner ss,sf,fs --samples 20``,
work tree, 6 runs at once, 11.1 minutes of wall time and 60.3 minutes of CPU). Every sample met
every row:

.. list-table::
   :header-rows: 1

   * - Corner
     - Access
     - SN-low margin
     - SN-high margin
   * - ss
     - 5.119 to 5.307 ns (sigma 0.049)
     - 336.9 to 376.9 mV (sigma 9.2)
     - 314.3 to 352.6 mV (sigma 9.7)
   * - sf
     - 3.954 to 4.085 ns (sigma 0.032)
     - 464.7 to 494.7 mV (sigma 7.7)
     - 182.8 to 228.2 mV (sigma 10.9)
   * - fs
     - 3.832 to 3.943 ns (sigma 0.030)
     - 457.3 to 482.2 mV (sigma 6.2)
     - 314.7 to 353.8 mV (sigma 9.5)

The first run of the target, with a 1 Tohm shunt, lost sample 20 at ss in its trip-point sweep
(``doc/design_notes.rst``, The 32-cell trip-point sweep under mismatch); its other 59 samples
gave the same ranges within 0.3 mV at sf and fs.

Power-up start (review R2)
--------------------------

Every bench ramps the supply from 0 V over 2 ns with the address resting at the complement of
the first step, then changes all six address bits at 10 ns before the first step at 20 ns. The
case of the review runs in the selftest bench: the supply ramps with A at 0, TEST high and
RST_N low, RST_N rises at 22 ns, and the first enabled clock at 25 ns steps BA from 63 to 0.
PASS rose at every corner in the sign-off run.

Margin read at sf and ss (review R3)
------------------------------------

In margin mode the keeper is off and each sense node carries the mirrored pull-up. At sf the
read_margin bench read all 64 words with no error. The smallest rise of the worst SN-low level
is now at ss (124.1 mV on the extracted core), followed by fs (128.8 mV).

Read tolerance (review R4)
--------------------------

These checks were run on the first landing's schematic (estimated wire loads, generated
periphery) and were not repeated on the drawn core.

The read bench at tt, run once at reltol=1e-4 and once at the bench's 1e-3, both with a 100 ps
maximum step:

.. list-table::
   :header-rows: 1

   * - reltol
     - Bit errors
     - Power
     - CPU time
   * - 1e-4
     - 0
     - 134.75 uW
     - 323 s
   * - 1e-3
     - 0
     - 134.82 uW
     - 170 s

The power moved by 0.05%, well inside the 2% that the plan asked for, so the 64-word benches
ran at 1e-3 from then on, and the timing benches at 1e-4 until the comparisons below.

With the self-test's benches added, the sign-off run of rom.toml took 312 minutes of CPU, and
the sense and margin benches held 44% of it. Both read a level 6 ns after the address change,
not an edge, so we ran each at 1e-4 and at 1e-3 on the extracted core, without mismatch, one
thread a run with six runs at once (``signoff sim ... --samples 0``, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - reltol 1e-4
     - reltol 1e-3
     - CPU time, 1e-4 / 1e-3
   * - sense, tt
     - margin_one_mv, margin_zero_mv
     - 495.89, 645.13
     - 496.31, 645.13
     - 127 / 81 s
   * - sense, sf
     - margin_one_mv, margin_zero_mv
     - 390.76, 620.06
     - 391.21, 620.04
     - 123 / 76 s
   * - margin, ss
     - shift_mv
     - 124.05
     - 124.14
     - 441 / 257 s

Every level moved by less than 0.5 mV, against margins of more than 200 mV to their limits, so
the sense and margin benches now run at 1e-3.

The clean-clone CI run at that point took 2504 s, against the 30-minute aim and the 45-minute
bound, so the access and glitch benches got the same comparison, against the clean-clone run's
figures at 1e-4 (extracted core, one thread a run, eight runs at once):

.. list-table::
   :header-rows: 1

   * - Corner
     - t_access_ns at 1e-4
     - t_access_ns at 1e-3
   * - tt
     - 2.0039
     - 2.0122
   * - ss
     - 3.1275
     - 3.1389
   * - ff
     - 1.5491
     - 1.5573
   * - sf
     - 2.6543
     - 2.6653
   * - fs
     - 2.4614
     - 2.4700

At 1e-3 every access time is 8 to 11 ps longer, 0.4% and on the slow side, and the glitch bench
read with 0 bit errors at tt, ss and sf at both tolerances. Two access runs at tt side by side
took 159 s of CPU at 1e-4 and 97 s at 1e-3. The access and glitch benches now run at 1e-3, and
standby stays at 1e-4.

The access bench was checked once against a finer step at tt: with a 10 ps maximum step (and
5 ps print step) it gave 2.3767 ns against 2.3785 ns at the bench's 50 ps, a difference of
0.08%. The finer run took 189 s of CPU against 94 s.

CPU time of each bench
----------------------

One ngspice run on one thread at the corner named. The first six are from the first landing's
schematic, measured with ``signoff sim``. The last four were measured with ``/usr/bin/time
signoff sim ... -j 1`` on the extracted core (user time).

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Simulated time
     - CPU time
   * - read
     - tt
     - 660 ns
     - 170 s
   * - read_margin
     - tt
     - 660 ns
     - 174 s
   * - access
     - tt
     - 160 ns
     - 94 s
   * - sense (one sample, with the trip-point sweep)
     - tt
     - 160 ns
     - 102 s
   * - margin
     - tt
     - 320 ns
     - 191 s
   * - standby
     - ff
     - 170 ns
     - 40 s
   * - glitch
     - tt
     - 80 ns
     - 44 s
   * - access, ``signoff/rom_core.toml``
     - tt
     - 160 ns
     - 91 s
   * - rules (no simulation)
     - none
     - 
     - 1.2 s
   * - string32 (outside CI, schematic)
     - tt
     - 50 ns
     - 62 s
   * - selftest (wall time, 6 runs on 8 cores)
     - tt / ss
     - 680 ns
     - 7.3 / 9.6 min
   * - model (wall time, 6 runs on 8 cores)
     - tt
     - block decks, then the macro to 160 ns
     - 2.5 min
   * - flow (wall time, 3 cores)
     - none
     - 
     - 1.0 min

In the work tree, ``signoff run signoff/rom.toml -j 6``, with the sense and margin benches
still at 1e-4 and two more cores busy with other runs, took 62 minutes of wall time and 312
minutes of CPU (spec check 2803 s, faults 918 s), and ``signoff run signoff/rom_core.toml -j 2``
beside it took 8.6 minutes. Both ended SIGNOFF PASS.

CPU budget
~~~~~~~~~~

``.ci/run`` prints the user and system time of every process it waited for. On the clean
clones of 2026-12-25 it printed 1144 s of wall time and 7995 s (133 minutes) of CPU, and for the
same work on the final commit 1620 s and 11064 s (184 minutes), against about 223 minutes at
the self-test landing. The cuts, each run first beside its full deck and
recorded above: the sense deck to the steps of its worst levels (at sf its transient fell from 67 s to
35 s of CPU, beside an 11 s trip-point sweep, in each of its 50 runs), the margin deck to the two lone bypasses, the block
configurations to the bit 1 lone bypass, and the access and model faults moved onto those
one-step decks (93 s and 84 s of wall time for their runs, against about 9 and 14 CPU-minutes
on the full decks). The configurations run side by side in ``make check``. No row, corner,
sample count or locked bench was dropped, and the wake bench and the three block
configurations were added. signoff reports wall time a check, not CPU, so the split by bench
is not measured here.

With the periphery drawn and the macro assembled, the budget is missed. Three attempts, each
on a clean clone with an empty HOME on 2026-12-25, every configuration SIGNOFF PASS and every
figure the same in each:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Wall time
     - CPU time
   * - 1. every deck on KLU (before it, rom.toml alone took 15,352 s of user time on the
       default solver beside other runs)
     - 1776 s
     - 12,562 s, 209 minutes
   * - 2. the trip-point sweep narrowed, and ``make check`` giving rom.toml every core and
       each other configuration one, where each took one core a corner
     - 1853 s
     - 13,134 s, 218 minutes
   * - 3. the core split taken back, since it saved nothing that the machine's own spread
       (39% between two runs of the same work, above) could show
     - 1775 s
     - 12,592 s, 209 minutes

The cost is in rom.toml: measured alone, the macro's configuration took 381 s of user time and
rom_rowdec's 146 s (work tree, KLU), so the seven block configurations and the macro come to
about 35 minutes, and rom.toml's benches to about 165. Its 64-word reads, margin reads and
self-test runs hold two thirds of that, and each run costs about twice what it did on the
schematic periphery, because the extracted blocks carry every drawn finger as its own device
(``doc/design_notes.rst``). No row, corner, sample count or locked bench was dropped to make up
for it.

Three more attempts followed, on clean clones with an empty HOME on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Wall time
     - CPU time
     - Verdict
   * - 4. every configuration simulates the drawn blocks with their parallel fingers joined
       (``layout/merge_fingers.py``, ``doc/layout.rst``)
     - 1824 s
     - 12,710 s, 211 minutes
     - SIGNOFF FAIL on rom_atd and rom_margin, whose faults still rebuilt Magic's netlist and
       not the merged one, and on rom.toml, whose sense measure found two trip points at fs,
       sample 6 (``doc/design_notes.rst``, The trip-point sweep's first point)
   * - 5. the two faults build the merged netlist, and the sense deck holds its supplies for the
       sweep
     - 1976 s
     - 13,579 s, 226 minutes
     - all nine SIGNOFF PASS
   * - 6. ``make check`` keeps to eight runs at a time: rom.toml on six cores beside two lanes
       of the other configurations on one core each
     - 1691 s
     - 11,577 s, 192 minutes
     - all nine SIGNOFF PASS, every figure the same as in attempt 5

The merged netlist cuts the work of every macro-level run, yet the CPU time that ``.ci/run``
printed rose, because this machine's speed moves by more than the cut. Copies of the 64-word
read that rom.toml's runs wrote, on Magic's netlist (attempt 3) and on the merged one (attempt
4), ran side by side, eight at once on the eight cores (``rusage all``, work tree): 532, 550, 528 and 510 s of user time at tt, ss, ff and sf on Magic's netlist against
368, 345, 371 and 343 s on the merged one, 32% less, with 62,000 Newton iterations either way
and the same supply power to 0.05%. The same two tt copies, run again side by side 70 minutes
later, took 619 and 397 s. Work that the merge did not touch took 29% longer in attempt 5 than in
attempt 3: the macro configuration's five access runs, 1434 against 1115 s of wall time.

A copy of the access run that rom_core's configuration wrote took 28.2 s of user time on
average eight at once on the eight cores, and 35.6 s twenty-four at once (work tree), a quarter
more. With every configuration on every core, attempt 5 held more runs than cores for
its first 489 s, up to 49 at once; attempt 6 holds eight.

Attempt 5's runs, from the start and end of each and the number of runs beside it, come to
about 206 CPU-minutes of simulation: the self-test 44 (five runs of 685 ns, 23,265 time points
and 487 s of user time at tt in a copy), the 64-word reads 34, the sense bench's 50 runs 33, the
margin reads 32, rom.toml's access 12, the block and macro configurations 34, and
rom.toml's margin, glitch, wake and standby benches 18. KLU
stays: copies at ss ran the read in 338 s against 484 s on the default solver, the access in
101 against 141 s, and a sense sample in 34 against 135 s.

Attempt 6 meets the budget, 192 minutes against under 200, in 28 minutes of wall time, and
``ci_cpu`` has left ``signoff/pending``. One more clean-clone run, on the final code commit
(``make check`` taking its core count from ``nproc``, the same six and two on this machine),
gave every figure of every configuration the same, all nine SIGNOFF PASS, in 1502 s of wall
time and 10,396 s (173 minutes) of CPU, and a last one after two clean-ups (rom.toml naming
its blocks' layouts and merged netlists once in ``[library]``, the same netlists) the same again
in 1398 s and 9,574 s (159 minutes). The margin of attempt 6 is 4%, and this machine has moved the CPU
time of the same work by 29% (attempts 3 and 5, above) and 39% (two runs an hour apart, above) from
one run to the next, so a run on a slow hour may cross it again. ``make check`` takes its core
count from ``nproc`` (``CHECK_CORES``) and gives rom.toml all but two, so on a smaller machine
it still runs no more simulations than cores.

With the worst steps chosen from the code file, the model bench plays the fourteen periphery
steps and then the access list, 28 cycles in place of 14, and took about 3.6 minutes a corner
in place of 2.5. The clean-clone run of the qualification code on the final commit took 1384 s of
wall time and 9,387 s (156 minutes) of CPU, all nine SIGNOFF PASS. ``make check`` on the random
product code (``doc/product_codes.rst``), in a clone of the same code after ``make core``, took
1757 s and 11,872 s (197 minutes). Its benches ran slower on that code, or in that hour, and
that run's margin under the 200-minute bound is 1.5%. One more clean-clone run of the
qualification code on the final commit (after a doc-only stimulus change of the waveform plot,
outside CI, and one unused variable taken out of the model) gave every figure of every
configuration the same, all nine SIGNOFF PASS, in 1279 s and 8,635 s (143 minutes).

