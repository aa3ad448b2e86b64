Self-test supply
================

The self-test logic rom_bist works only while TEST is high, yet as routed transistors it leaked
0.99 uA of the 1.85 uA standby current at ff. We therefore moved it onto its own supply,
VDD_BIST, behind a PMOS header that TEST switches. With TEST low the header is off and the logic
loses its state. The standby current at ff drops to 1.076 uA.

Design
------

rom_bist_switch (``cells/rom_bist_switch.spice``) holds the header, its gate drive and a decap.
An inverter on VDD (0.5 um NMOS and PMOS) turns TEST into the header's gate, so the header
conducts while TEST is high. The header is one sg13_lv_pmos of 60 um, 12 fingers of 5 um at
L = 0.13 um, from VDD to VDD_BIST. The decap is 60 sg13_lv_nmos units of 5 x 5 um (1500 um2
of gate) from VDD_BIST to VSS.

In rimstone_rom only rom_bist sits on VDD_BIST. Everything around it stays on VDD:

- the clock gate (sg13g2_and2_1 of CLK and TEST), which stops GCLK while TEST is low,
- two sg13g2_and2_1 gates that pass DONE_BIST and PASS_BIST to the DONE and PASS pins while
  TEST is high and hold both pins at 0 while it is low,
- the address buffers, whose select switches take BA only while TEST is high.

The flow fills the logic's free rows with the decap fillers (``FILL_CELLS`` in
``flow/config.mk``: sg13g2_decap_8 and sg13g2_decap_4 first, then sg13g2_fill_2 and
sg13g2_fill_1). They were left out at first because they leak about 0.4 uA at ff, but behind the
header that leakage is gone in standby. While the logic was routed at 30% utilisation, its free
rows held 309 sg13g2_decap_8 and 30 sg13g2_decap_4, and with the logic's own capacitance they put
9.0 pF on VDD_BIST at ss and 11.6 pF at ff, taken from the charge that VDD delivers while
VDD_BIST rises (the sizing runs below, 60 um). A decap filler is a poor capacitor, though, with
2.84 um2 of gate in 14.5 um2 of row, while the decap of rom_bist_switch puts 25 um2 of gate in
about 30 um2. The logic is therefore routed at 80% now, and the decap moved into the switch
(Routed size, below).

Operation
---------

A self-test run starts as before, with RST_N low while TEST rises. TEST switches the header on,
and VDD_BIST rises while the logic is held in reset. **RST_N is released no earlier than 10 ns
after TEST rises**, and as before at least 1 ns after and at least 2 ns before a rising CLK.

**DONE and PASS are valid only while TEST is high.** When TEST falls, the header turns off, the
logic loses its state, and both pins read 0 through their gates. When TEST returns, the logic
wakes in an unknown state, so a run that follows starts with a reset as every run does. The
selftest bench ends with TEST falling at 681 ns with RST_N still high, and its measure fails
unless DONE and PASS read 0 at the pins 2 ns later. At tt both read 0.000 V (``signoff sim
signoff/rom.toml selftest --corner tt``, 0 failures, drawn blocks extracted). The cocotb bench
forces the logic's state to unknown while TEST is low, and its TEST-drop case shows that PASS
never rises after TEST returns without a reset and that a run after a reset passes (``python3
tb/run_bench.py``, 7 tests, 0 failures, logic).

The 10 ns wait comes from the wake bench at ss, the slowest corner. There VDD_BIST comes within
2% of VDD 5.0 ns after TEST reaches half supply, and the wait is twice that. At the release,
VDD_BIST is within 0.8 mV of VDD at every corner (read from the same runs' waveforms).

The inverter pulls the header's gate down within 0.2 ns (ff) to 0.4 ns (ss), so VDD_BIST charges
as fast as the header lets it. The inrush from VDD peaks at 5.3 mA at ss and 14.3 mA at ff for
about 1 ns (the sizing runs below, 60 um, before the decap was added). TEST also hands the address to BA, so no read of A is
in progress while this happens.

Header size
-----------

Two limits pull the header in opposite directions. The flow times rom_bist with the kit's slow
Liberty at 1.08 V, which is already the supply at ss, sf and fs, so any droop on VDD_BIST runs
the logic below its characterised voltage. A cell's delay grows about 1.5% for every 10 mV
(dfrbp_1 clock to Q is 0.429 ns at 1.08 V and 0.283 ns at 1.35 V). We hold the droop to 30 mV,
and the flow's late derate grows from 5% to 10% to cover it (``flow/rom_bist.sdc``). The wake
bench judges the droop at every corner. On the other side the header's off current counts in the standby row,
and the target there is 1.2 uA at ff.

The decap fillers carry most of the charge of each clock edge, so the droop falls only slowly
as the header grows. We swept the width in a copy of the wake bench that takes the finger count
as a parameter (5 um fingers, ``signoff sim ... --at``), and ran the standby bench at ff for two
widths. These scratch runs had the drawn core extracted and the sense amplifiers and rom_margin
still schematic:

.. list-table::
   :header-rows: 1

   * - Header width
     - Droop at sf
     - Droop at ff
     - Standby at ff
   * - 40 um
     - 28.2 mV
     -
     -
   * - 50 um
     - 25.8 mV
     -
     -
   * - 60 um
     - 23.7 mV
     - 35.3 mV
     - 1.074 uA
   * - 80 um
     - 20.4 mV
     - 31.0 mV
     - 1.139 uA

We chose 60 um, which leaves about 0.08 uA of standby margin over the worst of 10 mismatch
samples (below). The header leaks 0.20 uA at ff, about 3.3 nA a micron.

At tt and ff the droop is larger, because each clock edge draws more charge, and faster, at
1.2 V and 1.32 V. With the header and the fillers alone it reached 35.3 mV at ff and 28.1 mV at
tt, over the 30 mV that the wake_droop row allows at every corner, and holding 30 mV at ff with
the header alone would take about 90 um and 0.1 uA more standby current. A gate capacitor
behind the header costs nothing in standby, so rom_bist_switch carries one. In scratch copies
of the wake bench with the 60 um header (drawn blocks extracted):

.. list-table::
   :header-rows: 1

   * - Decap units of 5 x 5 um
     - Droop at ff
     - Droop at tt
     - Droop at sf
     - Droop at ss
   * - none
     - 35.3 mV
     - 28.1 mV
     - 23.7 mV
     - 20.8 mV
   * - 8
     - 31.6 mV
     -
     - 21.6 mV
     -
   * - 16
     - 28.7 mV
     -
     - 19.9 mV
     - 17.3 mV
   * - 24
     - 26.2 mV
     - 21.3 mV
     -
     - 15.9 mV
   * - 32
     - 24.1 mV
     - 19.7 mV
     -
     - 14.7 mV

We took 24 units, which left 3.8 mV to the row at ff and slowed the settling of VDD_BIST at ss
from 3.6 ns to 5.0 ns. That was with the logic routed at 30%. At 80% the switch carries 60
units (Routed size, below).

Wake bench
----------

``benches/wake.sp`` holds the routed gate netlist (``build/cells/rom_bist.spice``, the kit's
cells as transistors, no routing parasitics) behind rom_bist_switch, with the clock gate and
the two output gates as in rimstone_rom, and estimated loads on GCLK, RST_N, BA and the pins.
TEST rises at 3 ns with RST_N low, and RST_N follows 10 ns later, 2 ns before a rising CLK. D
counts up from its own sources, so the MISR toggles on every clock. The measure
(``python3 -m rimstone.measure wake``) reads BA 0.2 ns before each of the five rising CLK edges
after the release and expects 63, then 0 to 3. It also checks that DONE and PASS stay low from
TEST rising to the end, and takes the worst drop of VDD_BIST below VDD from the release to the
end.

The table holds one run a corner (``signoff sim signoff/rom.toml wake --corner
tt,ss,ff,sf,fs``, work tree, 2026-12-25, the logic routed at 80%, 60 um header with 60 decap
units, core, sense amplifiers and rom_margin extracted). The rows wake_steps and wake_droop judge
it at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - BA steps wrong
     - Droop
     - VDD_BIST within 2% of VDD after TEST
     - Lowest VDD_BIST after the release
   * - tt
     - 0
     - 21.15 mV
     - 3.92 ns
     - 1.179 V
   * - ss
     - 0
     - 15.81 mV
     - 5.02 ns
     - 1.064 V
   * - ff
     - 0
     - 26.00 mV
     - 3.12 ns
     - 1.294 V
   * - sf
     - 0
     - 18.40 mV
     - 4.23 ns
     - 1.062 V
   * - fs
     - 0
     - 17.47 mV
     - 4.76 ns
     - 1.063 V

The bench runs at reltol 1e-3 with a 100 ps maximum step. We checked it once at tt against
reltol 1e-4 and a 20 ps step, with an 80 um header: 24.38 mV against 24.40 mV.

Routed size
-----------

At 30% utilisation the routed rom_bist held 2,123 um2 of cells on a die of 117.3 x 117.3 um
(13,760 um2), more than twenty times the core. Most of that was the stock power grid's ring on
TopMetal1 and TopMetal2, which needs a 17.5 um margin around the rows, and the rest was empty
rows filled with decap fillers. The flow now takes its own power grid (``flow/pdn.tcl``), the
rails on the rows and TopMetal1 straps 20 um apart with no ring, so the die keeps only 3 um
around the rows, and every signal pin sits on the top edge, which faces the array in the macro.
We raised the utilisation until the flow failed (scratch copies of ``flow/config.mk`` run with
``$FLOW_HOME/Makefile`` as ``flow/run_flow.sh`` runs it, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Utilisation asked
     - Margin, grid
     - Die
     - Route violations
     - Setup and hold slack, slow corner
     - Decap fillers (decap_8, decap_4)
   * - 30%
     - 17.5 um, stock ring
     - 117.3 x 117.3 um, 13,760 um2
     - 0
     - 0.384, 0.136 ns
     - 309, 30
   * - 60%
     - 17.5 um, stock ring
     - 93.2 x 93.2 um, 8,690 um2
     - 0
     - 0.402, 0.127 ns
     - 60, 26
   * - 60%
     - 3 um, straps only
     - 64.2 x 64.2 um, 4,124 um2
     - 0
     - 0.422, 0.068 ns
     - 61, 22
   * - 75%
     - 3 um, straps only
     - 58.1 x 58.1 um, 3,373 um2
     - 0
     - 0.386, 0.097 ns
     - 14, 14
   * - 80%
     - 3 um, straps only
     - 56.4 x 56.4 um, 3,183 um2
     - 0
     - 0.378, 0.085 ns
     - 9, 11
   * - 85%
     - 3 um, straps only
     - detailed placement failed in clock tree synthesis
     -
     -
     -

The fast corner's slacks stayed at 0.99 to 1.00 ns (setup) and 0.09 ns (hold) in every run that
routed. We took 80% with the pins on the top edge, which ``make flow`` routed with no violation
and slacks of 0.402 and 0.082 ns at the slow corner and 0.998 and 0.091 ns at the fast one. The
cells then fill 87% of the rows after repair.

Nearly every decap filler went with the free rows, so the droop at ff rose from 26.2 mV to 40.8
mV with 24 units in the switch (scratch copy of the wake bench on the 75% netlist). We grew the
switch's decap until the droop was back where it was, in the same scratch copies at ff:

.. list-table::
   :header-rows: 1

   * - Netlist, decap units of 5 x 5 um
     - Droop at ff
   * - 30%, 24 units (as before)
     - 26.23 mV
   * - 75%, 24 units
     - 40.77 mV
   * - 75%, 48 units
     - 29.31 mV
   * - 75%, 60 units
     - 25.65 mV
   * - 80%, 60 units
     - 25.65 mV

Sixty units take 1500 um2 of gate, which ``layout/rom_bist_switch.py`` draws in 55.7 x 51.4 um
(2,862 um2), so the self-test with its supply now takes about 6,050 um2 against 13,760 um2 for
the routed block alone before.

Nets between the two supplies
-----------------------------

With VDD_BIST off, each net that crosses between the supplies either drives only gates on the
far side or meets a switch that is off. We saved every crossing in a copy of the standby bench
with a 0 V source in series with each net and in each block's supply (ff, 1.32 V, 85 C, TEST
low, CLK running, RST_N low, average over the bench's 100 ns window). In the table, a positive
current flows toward the self-test.

.. list-table::
   :header-rows: 1

   * - Net
     - From, to
     - Level with VDD_BIST off
     - Current
   * - VDD_BIST
     - header, rom_bist
     - 29 mV
     - 0.20 uA through the header
   * - BA[5:0]
     - rom_bist outputs, select switches of the address buffers (off)
     - 30 to 100 mV
     - 0.05 to 10.2 nA each, 22 nA in all, leaking through the off switches
   * - D[3:0]
     - sense outputs, gate inputs of rom_bist
     - at the rail of the last word (0 V or 1.32 V)
     - at most 1.7 nA
   * - RST_N
     - pin, reset buffers and flip-flop resets (gates)
     - 0 V
     - 0.25 nA
   * - GCLK
     - clock gate, rom_bist's clock buffer (gate)
     - 0 V, held by TEST
     - 0.13 nA
   * - DONE_BIST, PASS_BIST
     - rom_bist outputs, A inputs of the output gates
     - 42 to 57 mV
     - 0.62 nA and 0.48 nA

None of these nets sits near mid-supply on the VDD side, so no gate on VDD draws a crowbar
current from them. DONE_BIST and PASS_BIST meet the output gates' A inputs, whose NMOS is in
series with TEST's NMOS, so they could float anywhere without a path to VSS. With RST_N held
high instead of low the total moved by less than 1 nA (RST_N 0.51 nA), so the reset pin's
level does not matter in standby.

Standby
-------

Standby at ff (``benches/standby.sp``, drawn core, sense amplifiers and rom_margin extracted,
schematic periphery, routed self-test netlist as transistors):

.. list-table::
   :header-rows: 1

   * - Run
     - Standby current
   * - ``signoff sim signoff/rom.toml standby --corner ff``, header with 60 decap units, logic routed
       at 80% (work tree, 2026-12-25)
     - 1.078 uA
   * - the same with 24 units, logic routed at 30% (work tree, 2026-12-24)
     - 1.078 uA
   * - the same with ``--samples 10`` (sigma 0.017 uA)
     - 1.066 to 1.119 uA
   * - header without the decap, nominal and 10 samples
     - 1.076 uA, 1.065 to 1.116 uA
   * - before the header, nominal and 10 samples
     - 1.85 uA, 1.87 to 1.90 uA

The runs with the decap are from the work tree on 2026-12-24, VDD_BIST sitting at 21 mV. The
crossing run above (without the decap) splits the 1.076 uA into the address buffers (0.25 uA), the decoder (0.33 uA),
the ATD (0.19 uA), the header (0.20 uA), the sense amplifiers (0.08 uA) and about 0.03 uA for
the clock gate, the output gates, rom_margin and the core. The header alone reaches the 1.2 uA
target, so the decoder and the ATD keep their channel lengths.
