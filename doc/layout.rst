Drawn core
==========

The core (``rom_core``) is drawn by ``layout/rom_core.py`` with gdstk, straight from the code
file, so the layout and ``cells/rom_core.spice`` come from the same ``rimstone.codefile``
mapping. ``make build/gds/rom_core.gds`` writes ``build/gds/rom_core.gds`` with top cell
``rom_core``. Only the core is drawn. The periphery stays schematic and is simulated around the
extracted core.

.. image:: rom_core_layout.png
   :width: 100%

The plot above is written by ``$PYTHON_EXE layout/plot_core.py`` from the built GDS.

Floorplan
---------

The sixteen strings stand side by side, string 0 on the left, so each data bit owns four
neighbouring strings (4b to 4b + 3). Each string runs up from its bitline contact, through WL0
to WL15, to the VSS rail at the top. The four tree muxes sit under the strings, one under each
group of four, all drawn alike so the four data bits see the same wiring. Substrate ties run
under the VSS rails along the top and bottom edges of the core.

.. list-table::
   :header-rows: 1

   * - Item
     - Size (um)
   * - Cell pitch along a string (word line pitch)
     - 0.50
   * - String pitch
     - 1.60
   * - Cell transistor, W / L
     - 0.80 / 0.13
   * - Mux devices, n and p, W / L
     - 1.00 / 0.13
   * - Core outline
     - 28.2 x 20.9

A string is one strip of Activ with no contact between cells. A stored 0 is a GatPoly gate across
the strip with its own contacted pad under the word line. A stored 1 is the bare N+ strip, so
the code changes GatPoly and Cont only. The pads alternate sides from row to row, which lets the
rows sit at 0.50 um while neighbouring pads keep the GatPoly spacing. The 1.60 um string pitch
is set by a pad plus the next string's gate end cap. Between cells the diffusion is 0.37 um
long, longer than the 0.20 um the schematic assumes for its junctions, and the extraction
carries the real areas.

Each mux is four rows of horizontal devices, the gates running vertically to their select
lines: the first-level NMOS and PMOS (two strips of two devices each), then the second-level
PMOS and NMOS (one strip). Every strip holds three contact columns and two gates. The PMOS rows
share one NWell across the core, tied along the VDD line that runs between them.

Metal use
---------

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1, horizontal
     - word lines (0.20 um), select lines (0.22 um), VDD, the two VSS rails
   * - Metal1, local
     - bitline pads at the string ends, contact pads of the mux strips
   * - Metal2, vertical
     - bitlines down to the mux, the first-level outputs down to the second level, SN to the bottom edge
   * - Metal2, edges
     - the two copies of each select line joined at the left edge, the VSS rails joined at the right edge

Each select net is drawn twice, once beside each row of gates that it drives, and the two copies
are joined by a Metal2 strap at the left edge. Metal2 never runs over the array, so the word
lines see no crossing bitlines. The only wide metal is the two VSS rails (0.9 um). They keep
0.23 um from the nearest word or select line, inside the 0.22 um wide-line rule.

Ports
-----

Every port is labelled in the top cell on the pin purpose of its metal (Metal1 8/2, Metal2
10/2), with the schematic's names.

.. list-table::
   :header-rows: 1

   * - Port
     - Label
   * - WL0 to WL15
     - Metal1, left end of each word line
   * - A4T, A4C, A5T, A5C
     - Metal1, left end of the upper copy of each select line
   * - SN0 to SN3
     - Metal2, bottom end under each mux
   * - VDD
     - Metal1, left end of the VDD line
   * - VSS
     - Metal1, left end of the top rail

Checks and figures
------------------

``signoff run signoff/rom_core.toml -j 2`` was run in the work tree on 2026-12-24 and ended
SIGNOFF PASS in 238 s: zero errors in the kit's KLayout deck (its main and maximum rule sets),
an LVS match of 180 NMOS and 24 PMOS, and the access row met at every corner. The access bench
is ``benches/access.sp`` over ``tests/cases/worst_steps.txt``, with the extracted core
(capacitance only) inside the schematic periphery as it stood in the work tree that day.

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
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

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - Value
   * - ``rom_core.wiring_fF``
     - 147 fF
   * - ``rom_core.area_um2``
     - 588.5 um2
   * - Area per bit
     - 2.30 um2

The select lines carry most of the wiring, about 16 fF each, half of it the coupling between
the true and complement lines, which run side by side. A word line carries 7.4 to 9.4 fF, a
bitline 1.3 fF and a sense node 1.4 fF (sums over ``build/extracted/rom_core.spice``). The
strings with their top tie take 25.6 x 9.4 um, 0.94 um2 a bit. The rest of the area is the
muxes, which have room to spare.

The planted fault ``tests/faults/fault_layout.patch`` draws cell 7 of string 5 with the
opposite programming, and LVS reports one NMOS too many.
