Recorded runs
=============

Every figure of the macro here comes from ngspice 45 with the kit's models, and is tagged by
its netlist. "Extracted core" is the drawn core after Magic extraction (capacitance only) inside
the hand-written periphery and sense amplifiers, which stay schematic. "Schematic core" is the
generated core netlist with its estimated wire loads (0.2 fF/um) in the same periphery.
"Layout" figures are read from the drawn GDS.

The sign-off figures come from ``signoff run signoff/rom.toml -j 5`` and ``signoff run
signoff/rom_core.toml -j 5`` in the work tree on 2026-12-24, at the commit that added the
planted access fault. rom_core.toml ended SIGNOFF PASS and rom.toml SIGNOFF OPEN, with only the
model, the self-test logic and its flow open. ``.ci/run`` in a clean clone with an empty HOME,
at the commit that recorded the mismatch runs, repeated both runs with the same verdicts and
every figure of this page's sign-off tables equal, and took 1429 s of wall time on 8 cores
(rom.toml's spec check 1224 s, its fault 96 s, rom_core.toml's spec check 95 s).

Sign-off figures
----------------

.. list-table::
   :header-rows: 1

   * - Figure (extracted core)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Access time, ns (limit 6, stretch 4)
     - 2.01
     - 3.14
     - 1.55
     - 2.66
     - 2.47
   * - Bit errors, normal mode, 64 words
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bit errors, margin mode, 64 words
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Margin-mode rise of the worst SN-low level, mV (at least 100)
     - 160.9
     - 124.1
     - 214.2
     - 152.7
     - 128.8
   * - Bit errors after address skew and glitches
     - 0
     - 0
     - 0
     - 0
     - 0

Supply power at tt over the 64-word read was 121.0 uW against 600 uW. Standby current at ff,
1.32 V, 85 C, with CLK running and TEST low, was 0.865 uA against 2 uA, without transistors of
the self-test logic. Over 50 runs (5 corners, 10 mismatch samples each) the worst SN-high level
sat 372.7 mV above its own first inverter's trip point (sf, sample 7), and the worst SN-low
level 523.4 mV below it (fs, sample 1). The limit is 150 mV for both.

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
both in the same hand-written periphery. The schematic column is from ``signoff sim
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
SN high) and at fs (worst SN low), extracted core. The margin in sigma is (mean - 150 mV) / sigma.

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

The smallest margin of the 200 samples is the SN-high level at sf, 366.2 mV above the trip
point, and its mean lies 35.7 sigma above the 150 mV limit. The sigma and the worst are
signoff's own over the 100 samples, and ``make mismatch`` takes the mean from the samples' post
logs.

32-cell string
--------------

``make string32`` reads the two worst cases of a 32-cell string through the same sense path
(schematic core with estimated wire loads, no mismatch; ``doc/string32.rst``). At ss the access
takes 7.67 ns and the SN-low level is still 99 mV above the trip point at 6 ns, so the sense path
does not carry over to 32 cells at ss as it stands. At sf the access is 5.63 ns and the SN-low
level 173 mV below the trip point. The row stays open in ``signoff/pending``.

Power-up start (review R2)
--------------------------

Every bench ramps the supply from 0 V over 2 ns with the address resting at the complement of
the first step, then changes all six address bits at 10 ns before the first step at 20 ns. The
read bench read all 64 words right after that start at every corner, with no self-test logic in
the macro. The case of the review, a self-test that starts from reset with A at 0, waits for the
self-test logic.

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
run at 1e-3. The timing benches (access, sense, margin, standby) run at 1e-4.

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

In the work tree, ``signoff run signoff/rom.toml -j 5`` took 30 minutes of wall time while
three more cores ran the mismatch samples, and ``signoff run signoff/rom_core.toml -j 5`` took
2 minutes.
