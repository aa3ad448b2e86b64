Layout
======

Three blocks are drawn so far: the core (``rom_core``), the sense amplifier (``rom_sense``) and
the margin-read bias (``rom_margin``). Each is drawn by its own gdstk script in ``layout/``, and
the scripts share the rectangles, contacts, vias and labels of ``layout/drawing.py``. ``make``
writes ``build/gds/BLOCK.gds`` with the block as its top cell, and the extracted netlist
``build/extracted/BLOCK.spice`` beside it. Every GDS carries a fixed timestamp, so two builds are
byte-identical. The address buffers, the decoder, the ATD and the top level stay schematic and
are simulated around the extracted blocks.

Core
----

The core is drawn by ``layout/rom_core.py`` straight from the code file, so the layout and
``cells/rom_core.spice`` come from the same ``rimstone.codefile`` mapping.

.. image:: rom_core_layout.png
   :width: 100%

The plots on this page are written by ``$PYTHON_EXE layout/plot_core.py --cell BLOCK`` from the
built GDS.

Floorplan
~~~~~~~~~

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
~~~~~~~~~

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
~~~~~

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
~~~~~~~~~~~~~~~~~~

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

Sense amplifier
---------------

``layout/rom_sense.py`` draws one sense amplifier, 6.40 x 6.70 um, exactly the width of a mux
group of the core, so the four amplifiers of the macro are four copies of one cell in one
orientation, side by side under the four muxes. Four such copies abutted at 6.40 um pass the
kit's DRC deck and match four schematic amplifiers in LVS (scratch check of the work tree on
2026-12-24, not in CI).

.. image:: rom_sense_layout.png
   :width: 50%

The upper PMOS strip holds the margin pull-up, the precharge device and the keeper pair, with
every gate vertical and its source on the VDD rail below. The pull-up (W/L 0.50/0.50) lies in
the same orientation as the two diode units of ``rom_margin``, so the mirror sees one direction
of channel in both blocks. SN comes in from the top edge on Metal2, joins both ends of the
keeper pair over the strip and goes straight down to the first inverter's gate, which keeps the
node short (1.7 fF of extracted wiring). The three inverters sit under the VDD rail as one PMOS
strip over one NMOS strip, with gate lines running through the gap between them. The output
inverter has two fingers on either side of D, which LVS merges into the schematic's single
devices. PB, MARGIN and PRE_N run across the full width on Metal1, so the buses join when the
copies abut, and the NWell, the implants and both rails do the same.

.. list-table::
   :header-rows: 1

   * - Port
     - Label
   * - SN
     - Metal2, top edge
   * - D
     - Metal2, bottom edge
   * - PB, MARGIN, PRE_N
     - Metal1, left end of each bus
   * - VDD, VSS
     - Metal1, left end of each rail

Margin bias
-----------

``layout/rom_margin.py`` draws the replica string and its mux with the core's own drawing
routines (``draw_string`` and ``draw_strip`` from ``layout/rom_core.py``), so they have the
core's cell pitch, diffusion lengths and mux strips. The replica string is a core string with
fifteen stored zeros and its selected bypass at WL15, with every word line tied to VDD. The
block is 6.80 x 18.37 um.

.. image:: rom_margin_layout.png
   :width: 30%

Under the string sits the mux, whose four devices all take MARGIN or MARGIN_N. Below it a PMOS
row under an NWell tie holds the diode, the PB reset device and the enable inverter. The diode
is drawn as two units of the sense pull-up's size (W/L 0.50/0.50), with vertical gates like the
pull-up, so the four pull-ups mirror one unit each at the ratio that the schematic gives. The
schematic was split to match (``XMDIODEA`` and ``XMDIODEB`` in place of one W = 1 um device).

.. list-table::
   :header-rows: 1

   * - Port
     - Label
   * - MARGIN, PB
     - Metal2, bottom edge
   * - VDD
     - Metal1, left end of the VDD rail
   * - VSS
     - Metal1, left end of the top rail

Checks of the two blocks
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/rom_sense.toml -j 3`` and ``signoff run signoff/rom_margin.toml -j 3``
were run in the work tree on 2026-12-24 and both ended SIGNOFF PASS: zero errors in the kit's
KLayout deck, an LVS match, and each block's own row met at every corner with the block, the
other drawn blocks and the core extracted (capacitance only) in the schematic periphery.

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - rom_sense
     - rom_margin
   * - Area (``BLOCK.area_um2``)
     - 42.9 um2
     - 124.9 um2
   * - Wiring capacitance (``BLOCK.wiring_fF``)
     - 7.9 fF
     - 10.1 fF

.. list-table::
   :header-rows: 1

   * - Row (extracted)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - rom_sense: access time over the two lone bypasses, ns (limit 6)
     - 2.06
     - 3.23
     - 1.58
     - 2.73
     - 2.54
   * - rom_margin: margin shift over the two lone bypasses, mV (at least 100)
     - 152.6
     - 120.5
     - 201.9
     - 143.8
     - 122.9

CI runs both configurations on the one-step deck (the bit 1 lone bypass), whose figures
``doc/runs.rst`` records beside these.

The PB wire between the diode and the four pull-ups is still the estimated 8 fF in
``cells/rom_array.spice``, because it belongs to the macro's wiring and not to either block.
