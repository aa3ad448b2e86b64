Strings of 32 cells
===================

A later macro doubles the string length to 32 cells and keeps the sense path of this one: the
4:1 tree muxes, rom_sense with its keeper, the ATD and its precharge stretch. This note reads the
two worst cases of such a string on the schematic, to show how much of the sense path carries
over.

Core and code file
------------------

``cells/gen_rom_core.py --cells 32`` types the core with strings of 32 cells as the subcircuit
``rom_core32``. It keeps the sixteen strings and four tree muxes, so the code file holds 128
words. Bit b of word A sits in string 4b + A[6:5] at cell A[4:0], and the mux ports keep their
names A4 and A5 (in the macro they would carry A5 and A6). The 32-cell core is not drawn, so
it keeps the estimated wire loads. The bitline estimate doubles to 60 um and the others stay
as in the 16-cell core. The default of ``--cells`` is 16,
which types ``cells/rom_core.spice`` exactly as before.

``tests/cases/string32.hex`` stores 1 in words 31 and 32 and 0 everywhere else, so every data
bit has the same two strings under A[6:5] = 0 and 1:

.. list-table::
   :header-rows: 1

   * - String
     - Contents
     - Role
   * - A[6:5] = 0
     - 31 transistors, bypass at WL31
     - worst SN-low read (word 31)
   * - A[6:5] = 1
     - bypass at WL0, 31 transistors
     - discharged by word 32, then blocked at WL31 (word 63)
   * - A[6:5] = 2 and 3
     - 32 transistors
     - not read

Bench
-----

``benches/string32.sp`` wires the real address buffers (rom_addrbuf_row for A[4:0], rom_addrbuf
for A[6:5] on the tree muxes), rom_atd, rom_margin and four rom_sense to the 32-cell core. The word lines come from a bench-local
decoder of two rom_rowdec halves. A4 gates the A3 rails of each half through sg13g2_and2_1, so
the idle half keeps all its word lines high. PRE_N comes from the real rom_atd on A[5:0]. A6
stays low through the bench, so the ATD needs no seventh detector here. The estimated periphery
wires of rom_array are added.

The address steps every 10 ns through 0, 30, 31, 32 and 63:

.. list-table::
   :header-rows: 1

   * - Step
     - Read
     - Data
     - Purpose
   * - 30
     - first string blocked at WL30
     - 0
     - charges 30 inner nodes and the bitline
   * - 31
     - first string, bypass at WL31 behind 31 transistors
     - F
     - worst SN-low case, against the keeper
   * - 32
     - second string, bypass at WL0
     - F
     - discharges the whole second string
   * - 63
     - second string blocked at WL31
     - 0
     - worst SN-high case, 31 nodes share the charge of SN

The access time runs from A0 at half supply to D0 at half supply (the first rise for word 31, the
last fall for word 63). Both sense-node levels are taken on SN0 6 ns after the A0 edge and
compared with the trip point of the first inverter of rom_sense. The transient uses reltol=1e-4
and gear with a 50 ps maximum step. A run at tt with a 10 ps maximum step agreed within 3 ps
and 0.5 mV.

The sense bench of the macro finds the trip point with a DC sweep of SN after the transient. On
this bench the sweep's operating point stalled in source stepping at ss for many minutes, even
with PRE_N held high, and a slow ramp on a spare sense amplifier lagged its first inverter by
up to 50 mV there. The bench therefore carries a ladder of 25 spare rom_sense instances with SN
held at 0.400 to 0.760 of the supply in steps of 0.015. At the end of the transient it
interpolates between the two rungs where the first inverter's output crosses its input. There
is no mismatch in this bench, so every rom_sense has the same trip point. The ladder read
645.25 mV at tt and 620.46 mV at sf, against 645.17 mV and 620.55 mV from the DC sweep, and a
trip point outside the ladder stops the run with an error.

Results
-------

``make string32`` builds ``build/cells/rom_core32.spice`` and runs the bench at ss and sf through
``signoff sim benches/extra.toml string32``. The bench sits in ``benches/extra.toml``, outside
``signoff/``, so ``make check`` never runs it and it has no row. Schematic, no mismatch:

.. list-table::
   :header-rows: 1

   * - Corner
     - Access time
     - Trip point
     - SN low at 6 ns
     - SN high at 6 ns
     - CPU time
   * - tt
     - 4.17 ns
     - 645 mV
     - 185 mV (460 mV below)
     - 917 mV (272 mV above)
     - 62 s
   * - ss
     - 7.67 ns
     - 563 mV
     - 662 mV (99 mV above)
     - 889 mV (326 mV above)
     - 6.9 min
   * - sf
     - 5.63 ns
     - 620 mV
     - 448 mV (173 mV below)
     - 845 mV (225 mV above)
     - 1.0 min

The tt row comes from ``signoff sim benches/extra.toml string32 --corner tt``. At ss the read of
word 31 is still wrong 6 ns after the address change. The SN-low level sits 99 mV above the trip
point, where the macro's rows ask for 150 mV below it, and D0 only rises 7.67 ns after the edge.
It reads right by the end of the 10 ns cycle. At slow and cold the 31 transistors in series
discharge SN too slowly, so this sense path does not carry over to 32-cell strings as it
stands. At sf the same read meets 6 ns with 173 mV to spare. No fix was tried here.

The word-63 access is short (0.56 ns at tt) because D only has to fall when PRE_N lifts SN. Its
SN-high level is set by charge sharing with the 31 discharged nodes and stays more than 220 mV
above the trip point at every corner run. Only bit 0 is measured. All four bits hold the same
strings, so the other three sense amplifiers see the same case.
