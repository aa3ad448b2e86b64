Design review
=============

The plan was reviewed before design work by reading it against the specification, and the
faults found were fixed in the plan. A second reading later added three cases (S1 to S3), a review of the first
landing four more (L1 to L4), a review of the self-test landing eight more (P1 to P4, and M1
to M4 for the plan's new parts), and a review of the sense-path landing S1, S2 and Q1 to Q6, and the 32-cell work one case of its
own (string_32). Each
row gives the failing case, its severity, the fix, and the test or run that covers it. A row
whose cover is a part not yet built says so, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CLK keeps running at 100 MHz in standby. Ungated, the self-test's flip-flops draw about
       85 uA at ff against the 2 uA row.
     - serious
     - CLK reaches the self-test only through a gate opened by TEST, and standby is defined
       with CLK running.
     - standby bench, CLK toggling with TEST low (standby_current); read bench
   * - R2
     - Self-test from power-up with A at 0. With BA reset to 0 no address changes, PRE_N never
       fires and word 0 is read from an unprecharged sense node.
     - serious
     - Reset holds BA at 63, so the first read follows a six-bit transition. Every bench
       starts with a supply ramp and a six-bit warm-up transition.
     - warm-up step of every bench (``rimstone/stimulus.py``); selftest bench, rom_bist in
       d_cosim from power-up with A at 0, at every corner (selftest)
   * - R3
     - Margin read at sf. A fixed pull-up sized for a 100 mV shift at fs, plus the keeper,
       leaves almost no net pull-down near the trip point, so the bit never flips.
     - serious
     - The keeper is forced off while MARGIN is high, and the pull-up mirrors half the current
       of a replica string, so it tracks the NMOS corner.
     - read_margin bench at sf (read_margin); margin bench at fs (margin_shift)
   * - R4
     - CI time. Three 64-word benches at five corners at reltol=1e-4 come to 33 to 38 minutes.
     - serious
     - The 64-word benches run at reltol=1e-3 once a run at 1e-4 has shown the same bit
       errors and power. With the self-test benches added, the sense, margin, access and
       glitch benches followed after the same comparison.
     - tolerance comparison in ``doc/runs.rst``; CI wall time printed by ``.ci/run``
   * - R5
     - Access at sf, hot. The string is slowest at sf, and with Liberty gate delays the access
       came to 5.6 ns, 0.4 ns from the limit.
     - serious
     - The budget has an sf column, and PRE_N ends from a replica of the decoder path.
     - access bench at every corner (access_time, access_time_stretch)
   * - R6
     - Data 1 and SN high were both called '1', so a bench picking cases by data bit could test
       the wrong side of the trip point.
     - minor
     - Cases are named by sense-node level. SN high is data 0, SN low is data 1.
     - ``rimstone/measure.py`` classifies by stored bit; tests in ``tests/test_measure.py``
   * - R7
     - A single inverting driver after a NAND2 would select fifteen word lines.
     - minor
     - The word-line driver is a non-inverting two-stage buffer.
     - read bench at typical (read_typical)
   * - R8
     - An A[5:4] change onto a string that was conducting dips SN before PRE_N falls, so D
       can pulse. A[4] drives 16 gates a rail.
     - minor
     - The access bench holds that transition and takes the last crossing. rom_addrbuf is
       sized for 16 mux gates.
     - last step of ``tests/cases/worst_steps.txt`` (access_time)
   * - R9
     - A fixed pull-up sized for 16 cells exceeds a 32-cell string's current at sf.
     - minor
     - The replica string in rom_margin matches the string length.
     - the string32 rows read a 32-cell string in normal mode only; margin mode needs a replica of
       up to 31 cells in rom_margin and waits for the 32-cell macro (``doc/string32.rst``)
   * - R10
     - The stock flow's decap fillers leak about 0.4 uA at ff.
     - minor
     - The self-test's flow fills with sg13g2_fill_1 and sg13g2_fill_2 only.
     - flow (flow/config.mk), and standby with the routed netlist and its fill cells
       (standby_current)
   * - S1
     - Standby could pass without the self-test's own leakage, because no bench holds its
       transistors and d_cosim draws no supply current.
     - serious
     - The routed rom_bist netlist, with its fill cells, goes into the standby bench as the
       kit's transistor-level cells on the measured supply.
     - standby bench with ``build/cells/rom_bist.spice``, typed out from the routed netlist
       by ``make build`` (standby_current); the self-test's share at ff is recorded in
       ``doc/runs.rst``
   * - S2
     - The latch clock gate sg13g2_lgcp_1 toggles its inner clock nodes with TEST low. The
       plan gave it 0.2 uA of the standby budget.
     - serious
     - Held. The gate draws 1.43 uA at ff, 1.32 V, 85 C with CLK at 100 MHz and its enable
       low (schematic, run recorded in ``doc/clock_gate.rst``). It is replaced by an
       sg13g2_and2_1 (0.0095 uA in the same run). RST_N must be low whenever TEST changes.
     - standby bench (standby_current)
   * - S3
     - A second self-test run without a reset reports the first run's PASS, and a TEST drop in
       mid-run can capture D before it settles.
     - serious
     - Every self-test run starts with RST_N low while TEST is high, and MARGIN changes only
       then. The cocotb bench gets a second run with a planted data error.
     - cocotb bench (logic_bench): a planted data error after reset, a second run without
       reset, TEST dropped in mid-run; the rule is in ``rtl/rom_bist.sv``, the README and the
       datasheet
   * - L1
     - The periphery was typed out by a small netlist writer from a table of sizes, so the
       reason for each size was repeated on every copy of a device and no block read as a
       schematic.
     - minor
     - rom_addrbuf, rom_rowdec and rom_atd are written by hand, with each repeated row (a
       predecoder, a word line, a transition detector) as a subcircuit in its block's file.
       A flattened comparison found every device and node as before, and read, access and
       standby at tt and ff came out identical to the last digit (``doc/periphery.rst``).
     - every bench of ``signoff/rom.toml``
   * - L2
     - One address buffer for all six bits gave A[3:0] the 6 um and 9 um outputs sized for
       sixteen mux gates. The periphery leaked 1.06 uA at ff against the 0.5 uA planned.
     - minor
     - A[3:0] get their own buffer, rom_addrbuf_row, with a third of the output width. Standby
       at ff fell from 1.062 to 0.865 uA and power at tt from 130.5 to 117.9 uW (schematic,
       block by block in ``doc/periphery.rst``). The decoder (0.33 uA) and the ATD (0.19 uA)
       still hold the periphery at 0.77 uA.
     - standby bench (standby_current)
   * - L3
     - PRE_N is stretched by four long-channel inverters, not by a replica of the string, so
       at a crossing of supply and temperature the worst SN-high case (a blocked string at
       WL15 after the same string discharged) might lose its 150 mV.
     - minor
     - None needed. At the seven crossings outside the five corners, with the extracted core,
       the worst SN-high level stayed at least 413 mV above the trip point (ff, 1.08 V, 85 C,
       nominal), and mismatch at sf is recorded in ``doc/runs.rst``. The stretch stays as it is.
     - sense bench at every corner with mismatch (sense_margin_one); ``make crossings``
   * - L4
     - No bench had address bits arriving apart or a short pulse on one bit, and the
       set-dominant latch in rom_atd can take a runt pulse from a detector.
     - serious
     - The glitch bench reads after a 1 ns skew of all six bits and after 0.2 ns and 0.5 ns
       pulses on A0. No circuit change was needed. At ss the 0.2 ns pulse falls in the runt
       window (0.18 to 0.20 ns there), PRE_N dips only to 0.69 V, and SN0 falls to 0.84 V,
       still 280 mV above the trip point, before the keeper restores it.
     - glitch bench at every corner (glitch_read); ``make crossings``
   * - P1
     - Standby at ff was 1.85 uA, and 1.87 to 1.90 uA over 10 mismatch samples, against 2 uA.
       The idle self-test took 0.99 uA of it.
     - serious
     - rom_bist sits on VDD_BIST behind rom_bist_switch (a 60 um sg13_lv_pmos header driven
       from TEST), and DONE and PASS reach the pins through AND2 gates with TEST. Standby at ff
       fell to 1.078 uA nominal and 1.066 to 1.119 uA over 10 samples, under the 1.2 uA target,
       so the decoder and the ATD kept their channel lengths (``doc/selftest_supply.rst``).
     - standby bench (standby_current); ``--samples 10`` at ff, recorded
   * - P2
     - With the header the self-test powers up on every TEST rise, which d_cosim cannot show.
     - serious
     - The wake bench holds the routed gate netlist behind the header: TEST rises with RST_N low,
       RST_N is released 10 ns later (the datasheet's wait), and BA must read 63, then 0 to 3,
       with DONE and PASS low.
     - wake bench at every corner (wake_steps)
   * - P3
     - CI took about 223 CPU-minutes, over a 200-minute budget, before any block was drawn, and
       209 minutes again once the periphery was drawn, because the extracted blocks hold every
       drawn finger as its own device (950 against 360 in the schematic), which doubles the
       device evaluation of every run.
     - serious
     - ``.ci/run`` prints its CPU time. The sense deck is cut to the steps of its worst levels,
       the margin deck to the two lone bypasses, the block decks to one, the access and model
       faults run on the block decks, and ``make check`` runs the configurations side by side.
       With the periphery drawn, every deck asks for KLU (the extracted macro factored its
       matrix fourteen times slower at ss on the default solver) and the trip-point sweep
       covers a quarter to three quarters of the supply, each after a run beside the earlier
       deck with the same figures (``doc/runs.rst``). Giving rom.toml every core and each other
       configuration one saved nothing measurable and was taken back. CI still took 209, 218
       and 209 CPU-minutes. Every configuration now simulates the drawn blocks with their
       parallel fingers joined (``layout/merge_fingers.py``: 1,056 devices to 662, the access
       within 0.12%, the 64-word read 32% faster side by side), and ``make check`` keeps to as
       many runs as cores (rom.toml on all but two, two lanes of the other configurations).
       The clean-clone runs on that code took 192 and 173 CPU-minutes in 1691 and 1502 s of
       wall time, every configuration SIGNOFF PASS (``doc/runs.rst``, CPU budget).
     - ``.ci/run``'s printed wall and CPU time
   * - P4
     - The glitch bench's runt window came from a sweep outside the project, and the core GDS
       differed on every build.
     - minor
     - ``make glitch-sweep`` sweeps the A0 pulse width at ss, with a recorded run (runt window
       0.20 ns, ``doc/periphery.rst``). Every GDS is written with a fixed timestamp.
     - ``make glitch-sweep``; ``tests/test_layout_core.py`` and the two block tests build the
       GDS twice and compare the bytes
   * - M1
     - The flow's slow Liberty is at 1.08 V, the supply at ss, sf and fs, so any droop behind the
       header runs the logic below its characterised voltage, and a 100 ohm header would droop
       0.12 V.
     - serious
     - The droop is held to 30 mV at every corner by the 60 um header and 1500 um2 of gate decap
       in rom_bist_switch (600 um2 while the logic was routed at 30% with its rows full of decap
       fillers), and the flow's late derate grew from 5% to 10%. With the logic at 80% the worst
       droop is 26.0 mV at ff and 18.4 mV at sf (``doc/selftest_supply.rst``).
     - wake bench at every corner (wake_droop); flow bench slacks with the 10% derate
   * - M2
     - Six block configurations on the full access deck would add about 41 CPU-minutes to a
       budget that was already over.
     - serious
     - The block configurations run one step through their block (the bit 1 lone bypass), after
       runs beside the two-step and full decks at every corner gave the same figures. With the
       periphery drawn, rom_rowdec, rom_atd and rom_addrbuf_row play the same step, rom_addrbuf
       adds the slowest step that moves A[5:4] (21 to 42), and the whole macro plays the bit 1
       lone bypass as well, each after a run beside the full deck at every corner
       (``doc/runs.rst``).
     - ``.ci/run``'s printed CPU time
   * - M3
     - With the header, TEST falling loses the self-test's state, yet the cocotb bench asserted
       that the logic holds it.
     - minor
     - DONE and PASS are valid only while TEST is high (README and datasheet). The cocotb
       wrapper makes the state unknown while TEST is low, and the selftest bench ends with TEST
       falling and fails unless DONE and PASS then read 0.
     - cocotb bench (logic_bench); selftest bench at every corner (selftest)
   * - M4
     - rom_margin is idle while MARGIN is low, so an access row judges nothing it does, and its
       mirror with the sense pull-ups meets only through the macro's PB wire.
     - minor
     - rom_margin's configuration judges the margin shift (rom_margin_shift). The diode is drawn
       as two units of the pull-up's size in the pull-up's orientation. On the assembled macro,
       extracted whole, the shift stayed at 113.3 mV or more at ss and 117.1 mV or more at fs
       over 20 mismatch samples each, and with the replica programmed from the code and one diode
       unit (Q1) at 322.6 and 232.9 mV or more (``doc/runs.rst``, The whole macro outside CI).
     - rom_margin configuration (rom_margin_shift); ``make macro-margin`` on the extracted
       macro, run once outside CI on 2026-12-25
   * - S1
     - A product code signed off on the qualification's steps. On a random code file the
       committed access steps gave 2.86 ns at ss and 2.45 ns at sf, a 48-step random walk 2.96
       and 2.53 ns, so the committed list missed the code's worst read.
     - serious
     - ``model/steps.py`` chooses every bench's steps from the code file with the model at
       every corner, and the benches play the lists it writes into ``build/cases/``
       (``doc/product_codes.rst``).
     - the selected lists beside the hand-picked ones on the qualification code at every corner,
       and beside a 48-step random walk on the three product-like codes, recorded in
       ``doc/product_codes.rst``; ``tests/test_steps.py``
   * - S2
     - The glitch sweep's runt window was recorded with the sense path and margin bias still
       schematic.
     - minor
     - ``benches/extra.toml`` takes the layout keys of all seven drawn blocks.
     - ``make glitch-sweep`` at ss, recorded beside the old run in ``doc/periphery.rst``: the
       runt window moved from 0.20 ns to 0.24 and 0.26 ns
   * - Q1
     - Margin mode on a code whose weakest conducting read has fewer transistors. The 15-cell
       replica fixed the pull-up current, so a code whose weakest read had 13 transistors shifted
       99.0 mV at ss, and one set by A[5:4] alone only a few tens of mV.
     - serious
     - rom_margin's replica string is typed out and drawn from the code file as a copy of the
       weakest conducting read, and the diode is one pull-up unit, so the row holds for 4 to 15
       transistors; ``make core`` warns outside that range.
     - rom_margin configuration (rom_margin_shift, rebuilt); ``make replica-sweep`` at ss and fs
       over 0 to 15 transistors (``doc/sense_path.rst``); the margin bench on the selected margin
       list of the qualification code at every corner and of the three product-like codes at ss
       and fs (``doc/product_codes.rst``); ``tests/test_margin_range.py``
   * - Q2
     - The model ranks wrongly. It is a few percent off, while cases of one list lie a few
       percent apart, so the selector can list a step that is not the worst.
     - serious
     - Each list keeps every case within the model's measured error of its worst, up to its
       length, and prints what it left out. Every signed-off code also gets a recorded random
       walk beside its lists.
     - ``tests/test_steps.py`` (a code with one known worst string, two unequal strings in both
       places); the random walks of ``doc/product_codes.rst``
   * - Q3
     - The selector's table of block figures goes stale when a block changes, while CI still
       plays lists chosen from the old table.
     - serious
     - The model bench chooses again with its fresh block figures at each corner and counts the
       chosen steps that the lists do not play.
     - model bench at every corner (selection_stale, at most 0)
   * - Q4
     - Longer lists break the CPU budget: fourteen periphery classes and the data bits give 14 to
       18 access steps before setup reads.
     - serious
     - Each list is capped at the length of the hand-picked list it replaces (access 13, sense
       6, margin 4, block 2, select 4), cases of equal structure merged.
     - ``tests/test_steps.py`` (list lengths); ``.ci/run``'s printed CPU time
   * - Q5
     - The 32-cell levers spend SN-high headroom that is not there. The SN-low read was 249 mV
       short at ss, the 16-cell SN-high margin is about 200 mV over its row, and the 32-cell
       SN-high read kept only 225 mV at sf, so a higher trip point or a weaker keeper uses it
       up first.
     - serious
     - The cell width was tried first, in the model and on transistors, a later PRE_N end in the
       model, then the keeper and the trip point. None was kept: on the 32-cell core drawn and
       extracted the sense path is unchanged and every row holds. The wider cell lost SN high at
       ff and sf in the model and on transistors.
     - string32 rows at every corner (string32_access, string32_sn_low, string32_sn_high);
       ``make string32``, 20 samples at ss, sf and fs; ``python3 -m model.levers``;
       ``doc/string32.rst``
   * - Q6
     - A wider core cell without the same change in rom_margin's replica and rom_atd's dummy
       word line drops the margin shift and mistimes PRE_N.
     - minor
     - One cell size, ``CELL_W`` and ``CELL_L`` in ``layout/drawing.py``, serves the core,
       rom_margin's replica, rom_atd's dummy word line, the core's netlist writer and the
       model's chains. Every GDS and netlist was rebuilt byte-identical after the change.
     - ``tests/test_layout_rom_atd.py`` (the hand-written dummy cells against the drawing's
       size); margin and access rows after any cell change
   * - string_32
     - A conducting 32-cell string, 31 transistors in series, against the keeper at ss. On the
       32-cell core typed out with estimated wires it took 7.96 ns and left SN 118.5 mV above
       the trip point 6 ns after the address change.
     - serious
     - The estimates were the cause: a 60 um bitline that a NAND string does not have, and typed
       junctions 1.30 times the extracted ones. The 32-cell core is drawn by the core's script
       and extracted, and reads in 5.11 ns at ss with SN 378 mV below the trip point.
     - string32 rows at every corner in ``signoff/rom.toml``; ``doc/design_notes.rst``, A
       32-cell string read on estimated wires
