Layout
======

Every block of rimstone_rom is drawn, each by its own gdstk script in ``layout/``, and the
scripts share the rectangles, contacts, vias and labels of ``layout/drawing.py``. ``make`` writes
``build/gds/BLOCK.gds`` with the block as its top cell and Magic's extracted netlist
``build/extracted/BLOCK.spice`` beside it (``signoff extract`` on ``layout/extract.toml``).
``layout/merge_fingers.py`` then joins each set of parallel fingers, the same model, gate, bulk,
width, length and diffusion nets, into one device of ``m`` fingers with each net's drawn diffusion
area and perimeter, in ``build/merged/BLOCK.spice``: the netlist that every configuration
simulates (``extracted = ...``), which signoff matches against the schematic and Magic's
capacitance. The decoder goes from 496 fingers to 176 devices, the ATD from 160 to 135, the
address buffers from 26 and 18 to 14, the sense amplifier from 12 to 10 and the margin bias
from 24 to 23; the core has no parallel fingers. ``layout/rimstone_rom.py`` then places the blocks
with the routed self-test and three of the kit's gates into the macro, ``build/gds/rimstone_rom.gds``,
and Magic writes its LEF, ``build/lef/rimstone_rom.lef``. Every GDS carries a fixed timestamp, so
two builds are byte-identical.

.. image:: rimstone_rom_layout.png
   :width: 80%

The plots on this page are written by ``$PYTHON_EXE layout/plot_core.py --cell BLOCK`` from the
built GDS (with ``--upper`` for the macro, which shows Metal3, Metal4 and TopMetal1 as well).

Macro
-----

Floorplan
~~~~~~~~~

The core sits in the upper middle with the four sense amplifiers abutted under its muxes and the
margin bias abutted on its right, so the core's VDD line and top VSS rail run straight on into
the bias. A sense node crosses the 0.2 um between the core and its amplifier on Metal2. The gap
keeps the sense buses 0.36 um from the core's wide VSS rail. Left of the core, a 6 um fan takes
the sixteen word lines from the decoder's 2.77 um slots to the core's 0.50 um pitch. Left of
the decoder stands the column of address buffers, A0 at the bottom, and the ATD lies under both.
The routed self-test, mirrored so that its BA pins face the buffers, and the header fill the
bottom of the macro, with the clock gate and the two output gates in the channel over them.

.. list-table::
   :header-rows: 1

   * - Part
     - Outline (um)
   * - rimstone_rom
     - 116.02 x 149.08, 17,296 um2
   * - rom_core
     - 28.20 x 20.87
   * - rom_sense (four)
     - 6.40 x 6.70 each
   * - rom_margin
     - 6.80 x 18.37
   * - rom_rowdec
     - 22.59 x 44.68
   * - rom_addrbuf (two), rom_addrbuf_row (four)
     - 11.90 x 7.99, 11.90 x 5.59, a column of 11.90 x 38.34
   * - rom_atd
     - 38.40 x 20.96
   * - rom_bist (routed)
     - 56.42 x 56.42
   * - rom_bist_switch
     - 55.70 x 51.38
   * - sg13g2_and2_1 (three)
     - 2.40 x 3.78 each

Wiring
~~~~~~

The blocks use Metal1 and Metal2 only, so the macro's own wires run over them on Metal3 (along
x) and Metal4 (along y), each landing on a block's Metal2 pad through a stack of vias. The
script names every point from the blocks' own port labels, so a block that moves its pads moves
the wires with it. It is a placement and wiring script for this macro, not a router, and DRC and
LVS of the whole macro are what show that no two wires meet.

In the fan, each word line runs on Metal1 from its decoder stub to one of eight Metal2 tracks,
up or down the track, and on Metal1 into the core. The eight rows under the middle of the core
share the tracks with the eight over it, whose spans never overlap. The four rows next to the
middle take the leftmost tracks, because a row's decoder-side line and a neighbour's core-side
line would otherwise run 0.14 um apart.

The complement rails of A[3:0] run straight across on Metal3 to their decoder columns, which
pass their height. The true rails jog on Metal4 in the gap beside the buffers, up to their
columns and down to the ATD's inputs through a channel of six tracks over it. The mux selects
cross the decoder on Metal3 and land on the core's own Metal2 joins of each select pair. BA
comes up the left of the buffer column on Metal4 from the self-test's top edge, the data leave
the sense amplifiers down their Metal2 lines onto four tracks under them and run out to the
right edge and down to the self-test, and PRE_N climbs the fan's left side from the ATD's corner
to the sense buses. PB and MARGIN run on as the sense buses' own Metal1 to the bias's pins.

Supplies
~~~~~~~~

Three pairs of Metal2 spines carry VDD and VSS: one at the macro's left edge for the buffers,
the ATD and the gate row, one in the gap beside the decoder, and one right of the margin bias
for the sense amplifiers and, through the abutted rails, the core and the bias. The VSS spines
meet on a Metal3 strap along the top, and the VDD spines on a TopMetal1 strap along the top
edge, which is the macro's VDD pin. The macro's VSS pin is a TopMetal1 strap along the bottom
edge, which the left VSS spine, the header's VSS spine and the self-test's VSS straps reach. The
self-test's VDD straps rise over its top edge onto a TopMetal1 strap of VDD_BIST that runs over
the header and lands on its drains.

Ports
~~~~~

Every port of rimstone_rom is labelled in the top cell on the pin purpose of its metal, at the
macro's edge: the inputs, DONE and PASS on Metal3 at the left edge, the data and MARGIN on Metal3
at the right edge, and VDD and VSS on TopMetal1 along the top and bottom edges. The datasheet's
pin table gives each pin's position from the LEF.

Core
----

The core is drawn by ``layout/rom_core.py`` straight from the code file, so the layout and
``cells/rom_core.spice`` come from the same ``rimstone.codefile`` mapping. The cell's width and
length are ``CELL_W`` and ``CELL_L`` of ``layout/drawing.py``, which rom_margin's replica string,
rom_atd's dummy word line, the core's netlist writer and the model bench's chains take as well.
With ``--cells 32`` the script draws the 32-cell core of the string32 bench (``doc/string32.rst``)
from its own 128-word code file at the same pitches, its string ends, top ties and top VSS rail
moved up by sixteen word-line pitches.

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
core's cell pitch, diffusion lengths and mux strips. The replica string is drawn from the code
file as a copy of the core string that holds the weakest conducting read, with every word line
tied to VDD (``doc/sense_path.rst``, Margin bias over product codes). On the qualification code
it is string 0, fifteen stored zeros and a bypass at WL15. The block is 6.80 x 18.37 um.

.. image:: rom_margin_layout.png
   :width: 30%

Under the string sits the mux, whose four devices all take MARGIN or MARGIN_N. Below it a PMOS
row under an NWell tie holds the diode, the PB reset device and the enable inverter. The diode
is one unit of the sense pull-up's size (W/L 0.50/0.50), with a vertical gate like the pull-up,
so each of the four pull-ups mirrors it one to one. It was first drawn as two units, and the
second unit's place is now empty.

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

The PB wire between the diode and the four pull-ups belongs to the macro's wiring and not to
either block, so ``cells/rom_array.spice`` keeps an estimated 8 fF for it, and the macro's
extraction carries the drawn wire (Macro, below).

Address buffers
---------------

``layout/rom_addrbuf.py`` draws the buffer of one address bit, and ``layout/rom_addrbuf_row.py``
draws the smaller buffer of A[3:0] with the same routine and its own table of finger widths.
Both cells are 11.90 um wide (rom_addrbuf 7.99 um tall, rom_addrbuf_row 5.59 um), so the macro
stacks the six bits in one column with A0 at the bottom and mirrors every second cell, and
neighbours share a rail. VSS runs along the bottom edge and VDD along the top, each over its tie
row. Every stage is an NMOS strip under a PMOS strip, with vertical gates through a 1.34 um gap.
From left to right come the select, the TEST inverter, the input inverter, the AT output, the
middle inverter and the AC output. The wide devices are equal fingers, and the 9 um outputs are
three of 3 um. TEST runs over the full height on Metal2 at x = 0.40 um in both cells, so the
stacked column joins it by abutment.

.. list-table::
   :header-rows: 1

   * - Port
     - Label
   * - A, BA
     - Metal2 pads near the left edge
   * - TEST
     - Metal2, a line over the full height
   * - AT, AC
     - Metal2 pads at the right edge
   * - VDD, VSS
     - Metal1, top and bottom rails

Row decoder
-----------

``layout/rom_rowdec.py`` draws the decoder as sixteen slots of 2.77 um, one for each word line,
with WL0 at the bottom. Odd slots are mirrored, so two neighbouring slots share a VSS or VDD rail
and their PMOS strips share one NWell. The row sits on the right of its slot as a NAND2, the
first driver stage and the output stage, each an NMOS strip under a PMOS strip on shared
vertical gates. The wider devices are split into fingers (the output stage has four 0.5 um NMOS
and six 0.75 um PMOS fingers). The gap between the strips holds two Metal1 tracks of gate
contacts, and the drains cross it on Metal2, which sets the slot pitch. Every word line leaves on
a 0.21 um Metal1 line from its output stage to the right edge, so all sixteen have the same
length and 1.5 fF of extracted wiring.

The eight predecode lines run up on Metal2 between the ties and the rows. Each predecoder sits in
the left part of a slot whose row takes its line (LOW0 to LOW3 beside rows 0, 5, 10 and 15, and
HIGH0 to HIGH3 beside rows 2, 7, 8 and 13), so its output runs straight on into that row's input
track. The address inputs come in on six Metal2 columns at the left edge, where A1C and A1T share
one column and A3C and A3T another. Each NAND2 is drawn as two series stacks side by side with
their middle nodes joined on Metal2, because netgen merges only parallel devices. The extracted
predecode lines carry 15.5 to 20.2 fF (LOW0 to LOW3) and 7.1 to 7.6 fF (HIGH0 to HIGH3),
coupling included, against the 6 fF that the schematic estimated.

Transition detector
-------------------

``layout/rom_atd.py`` draws the ATD in three bands, 38.40 x 20.96 um. The six detectors sit side
by side along the top at a 5.92 um pitch, each drawn by one function, with its input coming in
on Metal2 from the top edge. Below them a channel of six Metal1 tracks brings the change_n lines
to the two NAND3 gates in the logic band, which also holds the latch, PRE_N's inverter and the
replica row. The four long stretch inverters are drawn as a short chain in the free end of the
channel, because in the tall logic band their nodes carried 3.2 fF each and made the precharge
0.26 ns longer at tt. The dummy word line under the logic band is a core word line (Metal1,
0.20 x 28.2 um) with sixteen cells drawn by rom_core's ``draw_cell_gate`` at the 1.60 um string
pitch, with sources and drains on the VSS rails above and below. Its extracted net carries
11.2 fF against the 5 fF that the schematic assumed.

The drawn ATD slows the access at tt from 2.056 ns to 2.187 ns (``signoff sim`` of the block
deck, work tree, 2026-12-25, before and after). Of the 0.13 ns, the dummy word line takes 8 ps
(a schematic run with its extracted 11.2 fF as one capacitor) and the block's own wiring the
rest, most of it in the stretch chain. The longer PRE_N gives the string's inner nodes more
time to charge, and every row still holds with room (Checks of the periphery, below).

Self-test header
----------------

``layout/rom_bist_switch.py`` draws the header and its decap, 55.7 x 51.4 um. Six strips of ten
5 x 5 um NMOS gates, each strip on its own tied VSS rail, carry the decap, with each strip's
gates run past its top onto a contacted bar of VDD_BIST. Over them, in one NWell under the VDD
rail, sit the header's twelve 5 um fingers and the gate driver. The header's drains go down on
Metal2 straps that tie every decap bar together, and a Metal2 spine at the right edge joins the
VSS rails. The block has no configuration of its own and is checked inside the macro.

Checks of the periphery
~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/BLOCK.toml -j 3`` for rom_rowdec, rom_atd, rom_addrbuf and
rom_addrbuf_row in the work tree on 2026-12-25 ended SIGNOFF PASS each: zero errors in the kit's
KLayout deck, an LVS match, and the block's access row met at every corner with every drawn
block extracted (capacitance only).

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - rom_rowdec
     - rom_atd
     - rom_addrbuf
     - rom_addrbuf_row
   * - Area (``BLOCK.area_um2``)
     - 1009.3 um2
     - 804.9 um2
     - 95.1 um2
     - 66.5 um2
   * - Wiring capacitance (``BLOCK.wiring_fF``)
     - 205.0 fF
     - 150.8 fF
     - 16.0 fF
     - 9.9 fF

Checks of the macro
~~~~~~~~~~~~~~~~~~~

``signoff run signoff/rimstone_rom.toml -j 3`` in the work tree on 2026-12-25 ended SIGNOFF PASS:
zero errors in the kit's KLayout deck on the whole macro, the routed self-test included, an LVS
match of 2,076 devices and 18 ports against ``build/cells/rimstone_rom_lvs.spice``, and the LEF
check passed (18 pins, no metal outside a pin or an obstruction, 116.02 by 149.08 um). The flat
extraction holds 2,072 fF of wiring (capacitance only). The access row, at every corner, and
standby at ff were met on that extraction; ``doc/runs.rst`` has the figures beside those of
the drawn leaves and the schematic periphery.
