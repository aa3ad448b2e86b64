Recorded runs
=============

Every figure here is from the schematic: the hand-written and generated cells with estimated
wire loads, simulated in ngspice 45 with the kit's models. Nothing is
drawn or extracted yet. The sign-off figures come from ``.ci/run`` in a clean clone on 2026-12-24, which ran
``signoff run signoff/rom.toml`` whole (5 corners, 10 mismatch samples on the sense row) and
ended SIGNOFF OPEN after 1299 s. An earlier run in the work tree gave the same figures except
the margin shift, whose measure was corrected in between (see ``doc/design_notes.rst``).

Sign-off figures
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Access time, ns (limit 6, stretch 4)
     - 2.38
     - 3.89
     - 1.80
     - 3.19
     - 2.99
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
   * - Supply power, normal read, uW (limit 600 at tt)
     - 134.8
     - 102.4
     - 181.5
     - 111.3
     - 105.1
   * - Margin-mode rise of the worst SN-low level, mV (at least 100)
     - 164.7
     - 179.6
     - 215.3
     - 191.4
     - 139.2

Over 50 runs (5 corners, 10 mismatch samples each) the worst SN-high level sat 355.7 mV above
its own first inverter's trip point (sf, sample 6), and the worst SN-low level 523.4 mV below it
(fs, sample 1). The limit is 150 mV for both. Standby current at ff, 1.32 V, 85 C, with CLK
running and TEST low, was 1.059 uA against 2 uA. That figure holds no transistors of the
self-test logic yet.

Power-up start (review R2)
--------------------------

Every bench ramps the supply from 0 V over 2 ns with the address resting at the complement of
the first step, then changes all six address bits at 10 ns before the first step at 20 ns. The
read bench read all 64 words right after that start at every corner, with no self-test logic in
the macro. The case of the review, a self-test that starts from reset with A at 0, waits for the
self-test logic.

Margin read at sf and fs (review R3)
------------------------------------

In margin mode the keeper is off and each sense node carries the mirrored pull-up. At sf the
read_margin bench read all 64 words with no error. At fs, where the string is strongest, the
worst SN-low level rose by 139.2 mV, the smallest rise of the five corners.

Read tolerance (review R4)
--------------------------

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

Access at ss and sf (review R5)
-------------------------------

The access bench takes the worst of seven steps, from the address pin at half supply to the
last half-supply crossing of any data output. It gave 3.89 ns at ss and 3.19 ns at sf. In both
the slowest step is the lone stored 1 at WL0 of bit 1 (word 48 after word 49), closely followed
by the lone stored 1 at WL15 of bit 0 (3.80 ns at ss). At ss this is
0.11 ns inside the 4 ns stretch goal.

CPU time of each bench
----------------------

One ngspice run on one thread at the corner named, measured with ``signoff sim`` (wall time,
which equals the CPU time of a single-thread run here):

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

The whole ``signoff run`` in the work tree took 20 minutes of wall time on 8 cores (150 minutes
of CPU), most of it in the 50 sense runs and the slow-corner reads.
