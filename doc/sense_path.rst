Sense path sizing
=================

Each sense amplifier precharges its sense node SN through a 1 um PMOS while PRE_N is low. A
keeper holds SN high afterwards, and three inverters carry SN to D. A conducting string (one
stored 1 among fifteen transistors) pulls SN down against the keeper. Once SN passes the first
inverter's trip point, the keeper turns off and the settled read draws leakage only.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Reason
   * - Precharge PMOS
     - 1 / 0.13
     - charges SN, the bitline and the string's inner nodes within PRE_N
   * - Keeper PMOS
     - 0.15 / 2
     - about 2.8 uA at tt and 1.9 uA at sf, well below a 31-cell string's current
   * - Keeper enable PMOS (gate MARGIN)
     - 0.15 / 0.13
     - series switch that turns the keeper off in margin mode
   * - Margin pull-up PMOS (gate PB)
     - 0.5 / 0.5
     - the size of the replica diode of rom_margin, so the replica string's current
   * - First inverter
     - N 0.3, P 1 / 0.13
     - puts the trip point above half supply, 645 mV at tt
   * - Second and output inverters
     - 0.5 / 1 and 1 / 2
     - drive 20 fF on D with real edges

The keeper was sized from the V_OL equation of the series string, V_OL = I_keeper x R_string.
From DC sweeps of one string with its mux (schematic, a block deck run outside the repository),
the fifteen-transistor string is about 22 kOhm at sf and a 31-transistor string about 44 kOhm.
With the keeper left on, the SN-low level would sit at about 43 mV and 85 mV, against a trip
point of about 620 mV at sf. In the same deck, keeper lengths of 1, 2 and 3 um moved the sf
access by less than 0.05 ns, and 2 um was kept.

``make sizing-tables`` reruns these sweeps in the project (the sizing bench of
benches/extra.toml, schematic, one run a corner) and writes doc/sizing_tables.rst, a generated
page. In its run of 2026-12-24 the 0.15 / 2 um keeper carries 1.53 uA at tt, 1.06 uA at sf and
1.66 uA at ff with 0.2 VDD across it (gm/ID 0.8 to 1.8 per volt: a fully-on switch, as a keeper
should be), and SN behind a 15-cell string falls to 0.55 VDD in 0.93, 0.92 and 0.93 ns at tt for
keeper lengths of 1, 2 and 3 um (1.33, 1.31 and 1.31 ns at sf): the length sets the holding
current, not the read.

In margin mode rom_margin enables a replica string and two transmission gates under a PMOS
diode. With the first bias (fifteen cells, a diode of two pull-up units), PB settled at 0.39 V (tt), 0.32 V (fs) and 0.39 V (sf), so each pull-up
carried 9.5, 6.8 and 6.3 uA, about half the replica's current, at a gm/ID of 4 to 6 per volt, in
strong inversion for matching. The pull-up table of doc/sizing_tables.rst gives the 0.5 / 0.5 um
device at PB = 0.40 V as 8.97 uA and 4.4 per volt at tt, and at PB = 0.30 V as 7.69 uA and 5.4 per
volt at fs; the 0.13 um length would carry three times the current at the same PB, and a
longer, wider device matches better for the same current. Because the pull-up is a mirror of the string, the rise of the
SN-low level follows the NMOS corner. The sign-off run gives the rise at every corner in
``doc/runs.rst``.

Margin bias over product codes
------------------------------

In margin mode the SN-low level of a conducting read rises by the pull-up current times the
resistance of the read's path. The replica sets that current, so it must look like the code's
weakest conducting read: the read with the most transistors in series, which is the string with
the most stored 0s among the strings that hold at least one stored 1. ``cells/gen_rom_margin.py``
and ``layout/rom_margin.py`` therefore build the replica from the code file. It is a copy, bit for
bit, of the first string that holds the weakest read, with every word line at VDD, so its stored
1s are bypasses exactly as in the core and its transistors sit where the read's do. Both take the
string from the core's own generators (``string_devices`` and ``draw_string``). On the
qualification code that string is string 0 (fifteen stored 0s and a stored 1 at WL15), and the
netlist keeps the devices that it had when it was typed by hand. A code with no stored 1 has no
SN-low read, and its replica keeps that 15-transistor string.

For example, a table whose weakest conducting string holds stored 0s at WL4, WL5 and WL11 only
gets a replica of three transistors at those three rows.

The replica sweep
~~~~~~~~~~~~~~~~~

``make replica-sweep`` runs the replica_sweep bench of ``benches/extra.toml``
(``model/replica_sweep.py``) at ss and fs. For each count N from 0 (the mux alone) to 15 it types
out a code whose only conducting string is string 0, with stored 0s in its lowest N cells, and the
replica that the generators build from it. The bench reads the bypass at WL15 after a read that
blocks string 0 at WL0, once with MARGIN low and once with it high, and prints the rise of SN0
6 ns after the address change, as the margin row takes it. The core is typed out with its
estimated wire loads and every other block is its schematic, with one thread a run and no
mismatch. The second bench, replica_sweep_fixed, keeps the qualification code's 15-transistor
replica for every count, which shows the problem that the programmed replica solves.

With a diode of one pull-up unit, each pull-up carries the replica's current, and because the
read's path is a copy of the replica's, SN settles at PB. The table gives the rise at 6 ns. At
ss the longer reads have not settled by then, so the level just before the next address (9.8 ns)
is given as well.

.. list-table:: Margin-mode rise of the weakest SN-low read, mV (schematic, replica sweep, no mismatch)
   :header-rows: 1

   * - Transistors
     - Fixed 15-cell replica, two units, ss
     - Programmed, two units, ss
     - Programmed, two units, fs
     - Programmed, one unit, ss (at 9.8 ns)
     - Programmed, one unit, fs
   * - 0 (mux alone)
     - 9.2
     - 32.7
     - 31.4
     - 36.6
     - 34.6
   * - 1
     - 15.3
     - 48.4
     - 46.7
     - 57.8
     - 54.5
   * - 2
     - 21.5
     - 60.9
     - 59.4
     - 77.5
     - 73.0
   * - 3
     - 27.7
     - 71.0
     - 69.9
     - 95.8
     - 90.1
   * - 4
     - 34.1
     - 79.2
     - 78.7
     - 112.7
     - 106.1
   * - 5
     - 40.6
     - 85.8
     - 86.1
     - 128.5
     - 121.0
   * - 6
     - 47.2
     - 91.3
     - 92.4
     - 143.3
     - 134.9
   * - 7
     - 54.0
     - 95.9
     - 97.8
     - 157.4
     - 148.0
   * - 8
     - 61.0
     - 99.8
     - 102.4
     - 171.9
     - 160.3
   * - 9
     - 68.3
     - 103.7
     - 106.5
     - 189.7 (182.1)
     - 172.0
   * - 10
     - 76.3
     - 108.2
     - 110.1
     - 214.6 (193.5)
     - 183.6
   * - 11
     - 85.8
     - 114.0
     - 113.5
     - 250.4 (204.6)
     - 195.8
   * - 12
     - 97.9
     - 122.1
     - 117.0
     - 298.3 (215.9)
     - 209.5
   * - 13
     - 113.7
     - 132.6
     - 120.7
     - 357.9 (228.5)
     - 225.9
   * - 14
     - 134.3
     - 145.5
     - 125.1
     - 414.0 (244.0)
     - 245.8
   * - 15
     - 160.1
     - 160.1
     - 130.2
     - 476.0 (263.7)
     - 269.6

PB in the same runs with two units fell from 336 mV (ss) and 325 mV (fs) at 15 transistors to
69 and 65 mV with the mux alone, so the shift follows PB at about half its value. With one unit,
PB at the sample equals the settled SN level to within 2 mV at every count.

The fixed replica settled at 98.1 mV for 13 transistors at ss (113.7 mV at 6 ns, where the read
is still falling), which agrees with the 99.0 mV that the margin bench gave on a random code of
that weakest read. At 15 transistors the sweep's 160.1 mV at ss lies above the 123.4 mV of the
sign-off run with the same bias, because the sweep's read at WL15 is still falling at 6 ns (it
settles at 115.1 mV), while the block deck reads the bypass at WL0.

Range of weakest reads
~~~~~~~~~~~~~~~~~~~~~~

The margin row holds (at least 100 mV at every corner) for the weakest-read counts below:

.. list-table::
   :header-rows: 1

   * - Bias
     - Range
     - First count that misses
   * - Fixed 15-cell replica, two units (the first bias)
     - 13 to 15
     - 12: 97.9 mV at ss
   * - Programmed replica, two units
     - 9 to 15
     - 8: 99.8 mV at ss
   * - Programmed replica, one unit (as built)
     - 4 to 15
     - 3: 95.8 mV at ss, 90.1 mV at fs

With one unit, counts 3, 4 and 15 were also run at tt, ff and sf (105.8, 124.9 and 290.1 mV at
tt, 134.2, 158.0 and 345.9 mV at ff, 108.5, 128.0 and 413.5 mV at sf), so ss and fs stay the
tightest corners. The figures are nominal and schematic. At four transistors fs keeps only
6 mV over the row, which mismatch and the extracted wiring can take, so a product code at the
bottom of the range needs its own sign-off run before it is trusted. ``rimstone/margin_range.py``
holds the range, and ``make core`` prints a warning for a code outside it.

Widening the range
~~~~~~~~~~~~~~~~~~

The bias alone can't take the range much lower. As the replica shortens, PB falls toward ground
and the pull-up becomes a fully-on 0.5 / 0.5 um PMOS whose saturation current, times the read's
resistance, bounds the shift. The pull-up sits on every
sense node, so a larger one would change the normal read, and we left it alone. The attempts,
each with the programmed replica:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figures (schematic, replica sweep)
     - Result
   * - Diode of one pull-up unit in place of two
     - 3 transistors 95.8 (ss) and 90.1 mV (fs), 4 transistors 112.7 and 106.1 mV, 15
       transistors 476.0 and 269.6 mV
     - range 4 to 15, kept
   * - Diode of two units in series, so the pull-up carries twice the replica's current
     - fs only: 3 transistors 104.7 mV, 15 transistors 612.5 mV with PB at 143 mV
     - not kept, because the 15-transistor read then sits near the first inverter's trip point
       in margin mode
   * - One unit, and the replica's two transmission gates at twice the tree mux's width
     - 3 transistors 102.0 (ss) and 94.9 mV (fs), 15 transistors 527.3 and 286.5 mV
     - not kept, because fs still misses at three transistors and the replica would no longer
       copy the tree mux

On the qualification code with one unit, ``signoff run signoff/rom_margin.toml -j 3`` (work
tree, extracted blocks, the one-step deck) ended SIGNOFF PASS with zero DRC errors, an LVS match
and a rise of 277.3, 357.0, 343.2, 328.9 and 236.4 mV at tt, ss, ff, sf and fs. Its planted
fault, the pull-up at 0.15 um, still fails the row (77.8, 61.1, 101.9, 73.1 and 64.5 mV). The
qualification code keeps its margin read with one unit too: ``signoff sim signoff/rom.toml
read_margin --schematic`` read all 64 words with no error at sf (the slowest margin read) and
at ss, and so did ``signoff sim signoff/rom.toml read_margin --corner sf`` with the drawn blocks
extracted. The normal read does not see the change, because PB sits at VDD while MARGIN is low and
the diode is then off. ``signoff sim signoff/rom.toml standby --corner ff`` (drawn blocks
extracted) gave 1.083 uA, as before the change.
