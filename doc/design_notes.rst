Design notes
============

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
