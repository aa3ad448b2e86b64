Design notes
=====

Failures met while building the first cut, each with its cause and fix.

Precharge pulse too short for the string's inner nodes
-------------------------------------------------------

The first ATD ended PRE_N as soon as its replica word line settled, about 0.3 ns after PRE_N
fell at tt. That is enough for the sense node and the bitline, but not for the inner nodes of a
string that an earlier read left at 0 V. When the same string is then read blocked near its
foot, those nodes take their charge from the sense node after PRE_N ends, and the weak keeper
needs several nanoseconds to restore it. In the first sense run at tt the worst SN-high level
6 ns after the address change was 845 mV (step from word 15 to word 14, bit 0), only 200 mV
above the 645 mV trip point (schematic, ``signoff sim signoff/rom.toml sense --corner tt
--samples 0``).

The fix is a precharge stretch in rom_atd: four long-channel inverters (L = 0.5 um) delay the
start of the replica path, so PRE_N stays low for about 1 ns at tt. With L = 0.6 um the same
case rose to 480 mV of margin at tt and 459 mV at ss (schematic, scratch runs of the sense
bench without mismatch). The pulse is the main lever on the access time, so we trimmed L to
0.5 um. Its delay comes from gates and not from a replica of the string, so it tracks the
string current only loosely.

Trip-point sweep at 0 V supply
------------------------------

The sense bench finds each first inverter's trip point with a DC sweep after the transient. The
supplies were PWL ramps, and a DC analysis takes a PWL source at its value at time zero, so the
whole macro sat at 0 V and the measure found no crossing. The bench's supplies now carry a DC
value equal to the supply as well as the ramp.

Measure looking for the wrong column
------------------------------------

The trip-point measure first looked for ``v(inv0)``, while the deck writes the vectors
``inv0`` to ``inv3``. Its own test with a known transfer curve caught this before any bench
ran.

Margin shift taken from the strongest string
---------------------------------------------

The margin measure first took the smallest rise over every SN-low case. A string of sixteen
stored 1s ties its bitline straight to VSS, so its sense node moves only by the pull-up current
times the resistance of two transmission gates, about 10 mV. The first whole run therefore
reported 9.6 to 18.5 mV at the five corners against a limit of 100 mV. The row is about the worst
SN-low level, the one closest to the trip point, which belongs to the weakest string (one stored
1 among fifteen transistors). The measure now compares the highest SN-low level of the margin
pass with the highest of the normal pass, and the same run's waveforms gave 139.2 mV at fs and
more elsewhere.

Latch clock gate in standby
---------------------------

The plan's sg13g2_lgcp_1 draws 1.43 uA at ff with CLK running and TEST low. It was replaced by
an AND gate, see ``doc/clock_gate.rst``.

Self-test netlist wired by the wrong pin order
----------------------------------------------

The routed netlist of rom_bist was first typed out as a SPICE subcircuit with the pins in the
order of the routed Verilog module (CLK DONE PASS RST_N BA D), while rimstone_rom instantiates
rom_bist as CLK RST_N D BA DONE PASS, the order of its d_cosim view. Nothing checks the order of
a subcircuit's pins by name, so the standby bench shorted outputs onto inputs and drew 456.7 uA
at ff (schematic, ``signoff sim signoff/rom.toml standby --corner ff``). flow/netlist_to_spice.py
now takes the pin order of the instance (``--pins`` from the Makefile) and refuses one that does
not name exactly the module's ports; the same run then gave 2.03 uA.

Self-test logic over its standby share
--------------------------------------

With the pins right, the macro drew 2.03 uA at ff against the 2 uA row. Each cell type of the
routed rom_bist, alone on its own supply at ff in an operating point with RST_N low (a scratch
deck of the typed-out netlist), gave 1.11 uA for the self-test: 0.50 uA in its 25 flip-flops,
0.12 uA in 15 enable multiplexers, 0.11 uA in the 20 buffers that the flow put on every port,
0.10 uA in five sg13g2_buf_4 of the clock tree and 0.07 uA in five hold delay cells on D and
RST_N. The plan had given the self-test 0.5 uA.

The ports are driven and loaded by the macro's own buffers, so the flow now leaves them
unbuffered (DONT_BUFFER_PORTS), the clock tree is built from sg13g2_buf_2, and the hold checks
of D and RST_N start from real figures instead of zero. D moves no earlier than the precharge
pulse that follows BA, 0.41 ns after CLK at ff in the selftest bench (whose rom_bist is the RTL
with 10 ps bridges, so the routed logic's clock-to-BA delay only adds to it), and the datasheet
asks RST_N to rise at least 1 ns after a rising CLK. The constraints take 0.3 ns and 1 ns; one
hold delay cell remains. The self-test then took 0.94 uA in the same deck, and the standby
bench gave 1.85 uA for the macro, of which 0.99 uA flowed into rom_bist (a copy of that run's
deck with a 0 V source in the self-test's supply). The flip-flops alone exceed the plan's share,
so the reserve of the standby budget carries the rest.

Self-test supply drooping at ff
-------------------------------

The header was first sized against the droop at ss, sf and fs only, where the flow's slow
Liberty sits at the supply. With 60 um of header and the decap fillers behind it, the wake
bench gave 23.7 mV at sf but 35.3 mV at ff and 28.1 mV at tt, against the 30 mV row at every
corner (routed self-test netlist, ``signoff sim signoff/rom.toml wake``, one run a corner). The
cells switch fastest at ff, so each clock edge draws its charge in less time, and the fillers
alone could not hold it. Widening the header to reach 30 mV at ff would have taken about 90 um
and 0.1 uA more standby current, which the 1.2 uA target could not spare over its mismatch
samples.

The fix is a gate capacitor inside rom_bist_switch, 24 sg13_lv_nmos units of 5 x 5 um on
VDD_BIST. Behind the header it leaks nothing in standby. In scratch copies of the wake bench,
the droop at ff fell from 35.3 mV to 31.6, 28.7, 26.2 and 24.1 mV for 8, 16, 24 and 32 units,
and at ss from 20.8 to 15.9 mV with 24 units. We took 24 units.

Model bench losing its operating point at ss
--------------------------------------------

With rom_margin drawn, the clean-clone CI run of 2026-12-24 failed one row: the model bench
at ss stopped because ngspice found no operating point for its block deck (gmin and source
stepping and the transient fallback all failed, at an inner node of the model's own 15-cell
string). The same deck with rom_margin's schematic in place of its extraction converged. The extraction holds the same devices in another order and with other junction
areas, and that was enough to tip a deck that was already marginal at -40 C. At ff gmin stepping
had been failing too, rescued by the transient fallback.

The block deck now carries ``rshunt=1e12``, a 1 Tohm shunt from every node to ground. The model
bench then converged at every corner without falling back, and at tt, ff, sf and fs it printed
the same figures to the last digit as the CI run without the shunt (``signoff sim
signoff/rom.toml model --corner tt,ss,ff,sf,fs``). At ss the model's access time came within
1.47% of the transistors', and its margin shift was 120.8 mV against 120.44 mV on transistors.

Self-test decap lost with its free rows
---------------------------------------

Raising the self-test's utilisation from 30% to 80% took away nearly every decap filler, 309
sg13g2_decap_8 and 30 sg13g2_decap_4 at 30% against 9 and 11 at 80%. With the header's 24 decap
units the droop at ff rose from 26.2 mV to 40.8 mV (a scratch copy of the wake bench on the 75%
netlist), over the 30 mV row. A filler puts 2.84 um2 of gate in 14.5 um2 of row, and the header's
decap 25 um2 in about 30 um2, so the decap moved into rom_bist_switch: 60 units gave 25.7 mV at
ff and the wake rows hold at every corner (``doc/selftest_supply.rst``). At 85% the flow failed
in detailed placement during clock tree synthesis, so 80% is the highest that routes.

Periphery layout traps
----------------------

Drawing the address buffers, the decoder and the ATD met a handful of DRC rules that the core
had not: pSD must enclose a PMOS gate by 0.30 um and keep 0.30 um from an NMOS gate (pSD.i,
pSD.j), lone contact and via pads under minimum area (M1.d, M2.d), a Via1 at a Metal1 corner
short of its 0.05 um end enclosure (V1.c1), a 0.175 um notch between a via strap and a drain bar
(M1.b), and a float rounding that put one contact too many in a column, two contacts 0.15 um
apart reading as a contact bar. In the decoder, a gate contact between two drain straps sat
0.095 um from the strap, so every drain now crosses the gap between the strips on Metal2, which
sets the 2.77 um slot. A NAND2 drawn as two-finger series stacks left two middle nodes that LVS
could not match to one schematic device until they were joined on Metal2.

The ATD's first cut put the four stretch inverters in its tall logic band. Their nodes carried
3.2 fF each and the access at tt came out at 2.404 ns against 2.056 ns on the schematic (block
deck, ``signoff sim``). Drawn as a short chain in the free end of the channel, the nodes carry
about 1 fF and the access is 2.187 ns.

Macro assembly, first DRC and LVS
---------------------------------

The first assembled macro failed LVS on the four sense nodes and DRC in four rules. The sense
amplifiers sit 0.2 um under the core, which keeps their buses clear of the core's wide VSS rail,
so each SN line stopped short of the core's (a Metal2 notch as well). A Metal2 bridge now joins
them. The VDD and VSS spines stood 0.2 um apart (M2.b, now 0.4 um). The routing helper put no
Metal3 pad at a turn, so the wire's end covered Via3 by 0.005 um (V3.c1, 51 turns). A TopMetal1
via pad was wider than the strap that it hung from, leaving a notch under the 1.64 um space
(TM1.b). With those mended, the whole macro passed the kit's deck and matched its schematic:
2,076 devices and 18 ports.

The extracted macro fourteen times slower at ss
-----------------------------------------------

The first run of ``signoff/rimstone_rom.toml`` spent 561 s of CPU on the one-step access deck at
ss against 78 to 88 s at the other corners, and a 64-word read or twenty margin samples at ss
would have taken hours. ngspice's statistics (``rusage all`` in a copy of the ss deck, work
tree, 2026-12-25) showed the same 2,614 Newton iterations and 850 accepted points as at tt, but
593 s of the 688 s in matrix factoring against 28 s at tt: on the flat extraction, 9,072
equations with the routed self-test's cells, the default Sparse 1.3 solver factored slowly at
ss. Every deck now asks for KLU (``.options ... klu``), a direct solver for the same equations.
In the same copies the ss run took 47 s and the tt run 46 s against 81 s, with the same
iterations, points and access time (3.5376 and 2.2413 ns). The runs beside it are in
``doc/runs.rst``.

CI over its CPU budget with the periphery drawn
-----------------------------------------------

The first clean-clone CI run with every block drawn took 209 CPU-minutes against the
200-minute budget, although KLU had already removed the slow factoring at ss. rom.toml's benches
cost most of it, and each run of them cost about twice what it had: a copy of the 64-word read
at tt spent 380 of its 419 s in device evaluation on the extracted blocks against 203 of 223 s on
their schematics, with the same 62,000 Newton iterations (``rusage all``, work tree,
2026-12-25). Magic writes every drawn finger as its own device, so the extracted blocks hold 950
transistors where the schematics hold 360 wide ones, 496 of them in the decoder's drivers. Two
changes that keep every run and every figure followed: the sense deck's trip-point sweep covers
only a quarter to three quarters of the supply, on the same grid, and ``make check`` gave
rom.toml every core and each other configuration one. The next clean-clone run took 218
minutes, within the machine's spread of the first, so the core split was taken back.

Fix: ``layout/merge_fingers.py`` joins the parallel fingers of each extracted block into one
device of ``m`` fingers, keeping the drawn finger's width and each net's diffusion area, and
every configuration simulates that netlist (signoff's ``extracted`` key, which it matches
against the schematic). The macro's blocks went from 1,056 devices to 662, and a copy of the
64-word read from 532 to 368 s of user time at tt, side by side, with the access within 0.12%
(``doc/runs.rst``, The merged fingers). That first CI run failed rom_atd's and rom_margin's
planted faults: their build steps still remade Magic's netlist, which the configurations no
longer simulated, so the patched block never reached a bench; both now build the merged netlist,
and both faults were caught in the runs after. It still printed 211 and then
226 minutes, on a slower hour of the machine and with up to 49 runs sharing the eight cores at
the start, where three runs to a core cost a quarter more CPU time each. ``make check`` now
keeps to as many runs as cores, and the next two clean-clone runs took 192 and 173 minutes in
28 and 25 minutes of wall time (``doc/runs.rst``, CPU budget).

The self-test's flow under a parallel make
------------------------------------------

On a fresh machine, ``make -j6 build`` stopped in the flow at once: the OpenROAD flow scripts'
own Makefile, run by ``flow/run_flow.sh`` under the job server of the make above it, raced its
floorplan targets and found no rule for ``2_1_floorplan.sdc``. CI runs ``make check`` serially
and never met it. The script now clears ``MAKEFLAGS`` and ``MFLAGS`` for the flow's make, and
the same ``make -j6 build`` then routed the logic with the slacks of the sign-off run.

The trip-point sweep's first point
----------------------------------

The first clean-clone CI run with the merged fingers (below, and ``doc/runs.rst``, CPU budget)
ended SIGNOFF FAIL on rom.toml: at fs, mismatch sample 6, the sense measure found two trip points
for amplifier 0. The sweep's first point, at 0.27 V on SN, read every first inverter's output at
0 V. ngspice had failed the sweep's operating point (gmin and source stepping, KLU reporting a
singular matrix) and fallen back to its transient op, which runs the sources' waveforms, and
the supplies' PWL starts at 0 V: a copy of the run printed the supply at 0 V at that point and at
1.08 V from the second point on. The merged netlist draws its mismatch in another order, so
this sample was new; the clean-clone CI run before it had the same fallback at ss, sample 10,
where the first point read 0.34 V, which made no crossing and passed unseen. Every other figure
of both runs was a settled point.

Fix: before the sweep, the deck sets both supplies' PWL flat at their value, so that a fallback
holds them up, and writes the supply beside the outputs; the measure refuses a sweep in which
any point's supply is off its value by more than 0.1%, and a test shows it. A copy of the failing
run with the flat supply read the supply and every first inverter's output at 1.08 V at the first
point, and ``signoff sim signoff/rom.toml sense --corner fs --samples 10`` (work tree, 2026-12-25) gave the
same trip points and margins as the CI run at the nine other samples, and 543.4, 528.0, 539.8 and
562.2 mV of trip point at sample 6.

The model's charge and glitch assumptions against the selector
--------------------------------------------------------------

The selector (``model/steps.py``) asks the model about every transition of the code file, far
more than the nine measured steps that the model had been checked on, and the first model sweep
for its table failed at every corner: the model's error, taken over every step whose slowest
output rises, came out near 200%. The fourteen periphery steps showed three faults.

- A data output that stays high (a conducting read after a conducting read) was timed as a glitch
  from VDD whenever the read changed string. On transistors a short string holds SN under the trip
  point through the precharge, and D never moved (0 to 6 at ss: model 2.65 ns, transistors none).
  Other steps did glitch (13 to 0, 2.65 ns on transistors), and the mean precharge current of the
  block figures cannot tell them apart, so the model keeps timing that glitch, which errs slow.
  The model's error is now taken only over steps where the model and the transistors give the
  same output last, rising.
- A string read after another column was taken to start with every inner node charged, and one
  read after its own blocked row with the nodes above that row only. The word lines run across
  all sixteen strings, so the model now carries each string's charge from read to read. More
  important, a string that conducts while PRE_N is low has its inner nodes lifted by the
  precharge current whatever came before, so the model now charges every node in that case. The
  bit 1 lone bypass at WL0 read after WL1 had been modelled with no charged node at all and came
  out 5% fast (3.227 against 3.399 ns at ss in the model), while on transistors it is the
  slowest read of the qualification code.
- The model gives every string with the same transistor count the same resistance wherever its
  bypass sits, so the lone bypasses of the qualification code tie. The selector breaks ties
  within a thousandth toward the selected cell nearer the bitline, which the transistor runs
  found slower at every corner.

With these, the later sweeps gave model errors of 3.0% (sf) to 10.7% (fs) over the steps where
the model and transistors agree on the output (``doc/runs.rst``, Worst steps from the code file).

The selector first ranked only outputs whose data change. On the product-like code set by A[5:4]
alone, whose strings are all bypasses or all transistors, its access list gave 0.949 ns at ss
and 0.730 ns at sf, while the 48-step random walk gave 1.095 and 1.683 ns. The walk's slowest
step at sf, 43 to 12, changes D0 at 0.55 ns, and then D0, D2 and D3, which stay high, pulse low
together at 1.73 ns near the end of PRE_N and return at 1.82 ns. The access bench takes the last
crossing of any output, so that return is the step's access time. The selector now ranks an
output that stays high as well, with the model's time for it, and still starts the access list
with a real data change of every data bit, so that every list holds a step whose data change.

Margin shift of a product code under its row
--------------------------------------------

The first rom_margin held a fixed replica of fifteen transistors, the weakest read of the
qualification code. The pull-up current does not follow the code, so on a code whose weakest
conducting read is shorter the SN-low level rises less: 99.0 mV at ss on a random code with 13
transistors, and 97.9 mV at ss for 12 transistors in the replica sweep (schematic). A code set by
A[5:4] alone leaves only the mux, 9.2 mV.

Fix: the replica is typed out and drawn from the code file as a copy of the string that holds the
weakest read, through the core's own string mapping, and ``make core`` copies it beside the core.
With the first diode that moved the bottom of the range from 13 to 9 transistors.

Diode of two units starving PB on short replicas
------------------------------------------------

With the programmed replica and the diode of two pull-up units, the shift still fell to 99.8 mV
at ss for 8 transistors. A short replica draws more current, the diode's overdrive grows and PB
falls (261 mV at 8 transistors, 69 mV with the mux alone, ss), and with two units the pull-up
carries half the replica's current, so SN rises by only about half of PB.

Fix: the diode is one unit, so the pull-up carries the replica's current and SN settles at PB.
The range grows to 4 to 15 transistors (112.7 mV at ss and 106.1 mV at fs at four). The
qualification code's margin read (read_margin, schematic) still read every word at ss and sf.
Two units in series, which doubles the pull-up current again, and a replica mux of twice the tree
mux's width were tried as well and not kept (``doc/sense_path.rst``, Widening the range).

The self-test's pins moving with the code file
----------------------------------------------

The first ``make check`` on the random product code (in a clone after ``make core``) ended
SIGNOFF FAIL on rimstone_rom.toml: LVS of the assembled macro found PASS joined to another net
and 122 nets of the address buffers unmatched, and the standby bench found no VDD_BIST. Every
block configuration passed. The signature is a constant inside rom_bist's logic, so a new code
file gives other gates, and the flow's pin placer had put eleven of the fourteen signal pins at
other places on the top edge (ba[0] at 36.00 um instead of 42.72 um), with a die 0.02 um
smaller. The macro's wiring reaches each pin where it finds it, but its channels above the
block are ordered for the qualification code's places, so the stubs crossed.

Fix: ``flow/config.mk`` fixes the die at the 56.42 um that 80% utilisation gave for the
qualification code and places the fourteen signal pins with ``flow/pins.tcl`` at that code's
places. For the qualification code the routed netlist is the same as before, with the same
slacks. For the random code the pins and the die then matched the qualification code's, and
LVS of the assembled macro passed.

The trip-point sweep without an operating point on a product code
-----------------------------------------------------------------

In the same ``make check`` on the random product code, rom.toml failed one run of 50: the sense
bench at fs, mismatch sample 10, found no operating point for its trip-point sweep. KLU reported
a singular matrix at a string node of the core (``xarray.xcore.s3_4``), and gmin stepping,
source stepping and the transient op all failed, so the bench gave no value. Every other row of
rom.toml, and every other sample, passed on that code.

Fix: the sense deck sets ``option rshunt=1e12`` before the sweep, a 1 Tohm shunt from every node
to ground, as the model bench's block deck does. The transient is run before it and is not
touched. A copy of the failing run then converged by dynamic gmin stepping and gave trip points
of 538.7, 545.0, 528.3 and 528.2 mV, and a copy of the qualification code's nominal run at fs gave
the same trip points as without the shunt to the 0.1 mV printed (539.8, 539.8, 540.0 and
539.8 mV).

A 32-cell string read on estimated wires
----------------------------------------

The string32 bench first read the 32-cell core as ``cells/gen_rom_core.py --cells 32`` typed it
out, with the estimated wire loads of the schematic core at 0.2 fF/um. The conducting read took
7.96 ns at ss and left SN 118.5 mV above the trip point 6 ns after the address change, and at sf
SN low was only 104.9 mV below it, so the sense path looked too weak for 32-cell strings. Two
attempts on that netlist, a 1.2 um cell and a longer keeper, are in ``doc/string32.rst``.

The cause was the estimate, not the sense path. The estimate doubled the 16-cell core's 30 um
bitline to 60 um, but a NAND string is its own bitline: the drawn string runs from its contact
at the mux straight through its cells, with no wire beside it. The estimated bitline, mux-node
and sense-node wires put 18.3 fF more on SN than the drawn core's wiring, and the typed
junctions gave every inner node 1.30 times its extracted capacitance. The model showed the term
first: its 32-cell curve with the drawn 16-cell core's loads ran 19 to 30% faster than the bench.

Fix: ``layout/rom_core.py --cells 32`` draws the 32-cell core at the core's own pitch, and
``make build`` extracts it like every drawn block. On the extracted core the same sense path
reads the 32-cell string in 5.11 ns at ss with SN 378 mV below the trip point.

The 32-cell trip-point sweep under mismatch
-------------------------------------------

The first ``make string32`` with 20 mismatch samples at ss, sf and fs ran 59 of its 60 samples.
At ss, sample 20, the trip-point sweep after the transient found no operating point: KLU
reported a singular matrix at an inner node of a 32-transistor string (``xcore.s6_2``), gmin and
source stepping failed, and the bench wrote no trip points, so the run failed. The deck then set
the sense bench's 1 Tohm shunt for the sweep alone, and the same sample failed again with the
shunt set for the whole deck.

Fix: a 10 Gohm shunt on every node for the whole deck. In a copy of the failing run it converged
and gave 5.154 ns and margins of 365.3 and 346.8 mV, among the other samples' figures. The
shunt carries 0.1 nA a node at 1 V against the keeper's microampere, and the five nominal corners
read the same within 0.2 mV with and without it. The sense bench's sweep, on the 16-cell core,
keeps its 1 Tohm shunt for the sweep alone.
