rimstone-rom sense-node levels 6 ns after the address change, against each trip point
.include $ROOT/cells/rom_array.spice
.include $ROOT/build/stimulus/sense.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/ba_hold.inc
.csparam supply={vdd}
* the trip-point sweep holds a quarter to three quarters of the supply on the same 2 mV grid as a
* sweep from 0 V, and every trip point lies near half supply
.csparam trip_from={0.25*vdd}
.csparam trip_to={0.75*vdd}
Vmargin margin_source 0 0
Vclk clk_source 0 0

* the macro as rimstone_rom wires it, with the sense nodes at bench level
XARRAY a0 a1 a2 a3 a4 a5 ba0 ba1 ba2 ba3 ba4 ba5 test margin pre_n pb sn0 sn1 sn2 sn3 vdd 0 rom_array
XS0 sn0 pre_n margin pb d0 vdd 0 rom_sense
XS1 sn1 pre_n margin pb d1 vdd 0 rom_sense
XS2 sn2 pre_n margin pb d2 vdd 0 rom_sense
XS3 sn3 pre_n margin pb d3 vdd 0 rom_sense

* trip-point probe, open during the transient and 1 ohm for the sweep afterwards
* The sweep's operating point can leave the ATD latch unsettled, but only the first inverters are read.
Vtrip trip 0 0
RT0 sn0 trip 1e12
RT1 sn1 trip 1e12
RT2 sn2 trip 1e12
RT3 sn3 trip 1e12

.options reltol=1e-3 method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(sn0) v(sn1) v(sn2) v(sn3) v(xs0.stage1) v(xs1.stage1) v(xs2.stage1) v(xs3.stage1)
tran 10p $&window_stop 0 50p
let sn0 = v(sn0)
let sn1 = v(sn1)
let sn2 = v(sn2)
let sn3 = v(sn3)
wrdata sense.txt sn0 sn1 sn2 sn3

* The supplies hold their full value for the sweep. Where the sweep's operating point falls back
* to ngspice's transient op, that op runs the sources' PWL, and with the ramp from 0 V it once left
* the first point unpowered (doc/design_notes.rst, The trip-point sweep's first point). The supply
* goes into trip.txt, and the measure refuses a point where it is not at its value.
alter @vdd[pwl] = [ 0 $&supply 2n $&supply ]
alter @vbench[pwl] = [ 0 $&supply 2n $&supply ]
alter RT0 1
alter RT1 1
alter RT2 1
alter RT3 1
* A 1 Tohm shunt on every node for the sweep alone: on the random product code the sweep's
* operating point found a string node with no DC path at fs (sample 10), and every stepping
* failed. The transient before it is not touched.
option rshunt=1e12
dc Vtrip $&trip_from $&trip_to 2m
let inv0 = v(xs0.stage1)
let inv1 = v(xs1.stage1)
let inv2 = v(xs2.stage1)
let inv3 = v(xs3.stage1)
let supply_dc = v(vdd)
wrdata trip.txt inv0 inv1 inv2 inv3 supply_dc
.endc
.end
