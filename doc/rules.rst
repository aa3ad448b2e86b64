Layout rules measured by the project
====================================

Two of the kit's rules are measured by our own script, ``layout/rules.py``, on the drawn core,
besides the kit's KLayout deck. It reads the GDS with KLayout's Python module, flattens the only
top cell and prints two figures, which the bench ``rules`` of ``signoff/rom.toml`` hands to the
rows ``rule_latchup_tie`` and ``rule_wide_metal_space``::

    $PYTHON_EXE layout/rules.py build/gds/rom_core.gds
    lub_max_um = 9.420
    wide_space_violations = 0

The script needs ``$PYTHON_EXE``, because the project's ``python3`` has no klayout module. Each
violation is also printed to stderr with its place. A missing or unreadable GDS, more than one
top cell without ``--cell``, or a layout with no N+ area or no tie exits with status 1 and
prints no figure.

Layers
------

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS
   * - Activ
     - 1/0
   * - Cont
     - 6/0
   * - nSD block
     - 7/21
   * - Metal1 to Metal5
     - 8/0, 10/0, 30/0, 50/0, 67/0
   * - pSD
     - 14/0
   * - NWell
     - 31/0
   * - TopMetal2
     - 134/0

Latch-up tie distance (LU.b)
----------------------------

No point of an N+ area in the substrate may lie more than 20 um from a substrate tie. The N+
area is Activ outside pSD, the nSD block and NWell, so the gates of the cells count as well as
their diffusion. A tie is P+ Activ (Activ in pSD) outside NWell that holds a contact under
Metal1. P+ diffusion with no contact is not a tie.

The figure is the largest distance from any point of the N+ area to its nearest tie. That
distance is the smallest radius d for which the ties, grown by a disk of radius d, cover all of
the N+ area, so the script bisects on d down to 1 nm. The disk is a 256-sided polygon inscribed
in the circle, so the figure can read up to 0.008% long (2 nm at 20 um) and never short. The
kit's own deck grows the ties in 0.5 um octagonal steps and only flags N+ outside the grown
ties, while our figure gives the distance itself.

For example, N+ from x = 0 to 2 um with one tie from x = 25 um reads 25 um. With a second tie
10 um from the other end, the worst point moves to that end and the figure is 12 um.

Spacing beside wide lines
-------------------------

.. list-table::
   :header-rows: 1

   * - Rule
     - Layer
     - Line wider than
     - Parallel run over
     - Space at least
   * - M1.e
     - Metal1
     - 0.3 um
     - 1 um
     - 0.22 um
   * - M1.f
     - Metal1
     - 10 um
     - 10 um
     - 0.6 um
   * - Mx.e
     - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - 0.24 um
   * - Mx.f
     - Metal2 to Metal5
     - 10 um
     - 10 um
     - 0.6 um
   * - TM2.bR
     - TopMetal2
     - 5 um
     - 50 um
     - 5 um

For each rule the wide part of the layer is what survives shrinking the layer by half the width
limit and growing it back. Every edge of the layer is then checked against the edges of the
wide part with KLayout's separation check, with projection metrics and a minimum projection of
the run plus one database unit. Shielding is turned off, because with it on two wide lines
side by side hid each other and gave no error. Two wide lines too close produce one marker from
each side, so the markers are merged and the figure counts the merged markers.

A Metal1 line 0.5 um wide with a neighbour 0.20 um away over 2 um gives one violation. At
0.22 um, or with both lines 0.2 um wide, or with a run of 0.9 um, it gives none.

Tests
-----

``tests/test_rules.py`` draws small layouts with gdstk and runs the script under
``$PYTHON_EXE``. A test fails, and is never skipped, when ``PYTHON_EXE`` is not set.

Result on the drawn core
------------------------

The core drawn by ``layout/rom_core.py`` from the qualification code, as it stood while this
script was written, reads 9.42 um for LU.b and no wide-line violation (``make rules``, 0.3 s).
Its ties are two rows of P+ diffusion across the array, below and above the strings, and the worst
N+ point is at (-0.15, -1.85) um, about halfway between them.
A brute-force check that sampled the same N+ area on a 0.05 um grid, plus every vertex, and took
the exact distance to each tie edge found the same 9.42 um. These figures move with the layout,
so the sign-off run is the one to quote. The bench also measures the 32-cell core of the
string32 bench, whose ties sit 8 um further apart: 13.82 um for LU.b and no wide-line violation
(``$PYTHON_EXE layout/rules.py build/gds/rom_core32.gds``, work tree).
