rimstone-rom 32-cell string, worst SN-low and SN-high reads through the same sense path
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/ba_hold.inc
.csparam supply={vdd}
.csparam trip_from={0.25*vdd}
.csparam trip_to={0.75*vdd}
Vmargin margin_source 0 0
Vclk clk_source 0 0

* address 0, 30 (setup), 31 (SN low), 32 (setup), 63 (SN high), 10 ns each
VA0 a0_source 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
VA1 a1_source 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
VA2 a2_source 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
VA3 a3_source 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
VA4 a4_source 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
VA5 a5_source 0 pwl(0 0 30n 0 30.1n {vdd})
VA6 a6_source 0 0
XDA6 a6 a6_source vbench 0 sg13g2_buf_2

* address buffers, A[4:0] for the rows and A[6:5] for the tree muxes
XB0 a0 ba0 test a0t a0c vdd 0 rom_addrbuf_row
XB1 a1 ba1 test a1t a1c vdd 0 rom_addrbuf_row
XB2 a2 ba2 test a2t a2c vdd 0 rom_addrbuf_row
XB3 a3 ba3 test a3t a3c vdd 0 rom_addrbuf_row
XB4 a4 ba4 test a4t a4c vdd 0 rom_addrbuf_row
XB5 a5 ba5 test a5t a5c vdd 0 rom_addrbuf
XB6 a6 0 test a6t a6c vdd 0 rom_addrbuf

* 32-row decoder from two rom_rowdec halves
* A4 gates the A3 rails of each half, so both rails of the idle half stay low and all its word
* lines stay high. A 32-row macro would fold A4 into a three-input predecoder instead.
XG3TL a3t_low a3t a4c vdd 0 sg13g2_and2_1
XG3CL a3c_low a3c a4c vdd 0 sg13g2_and2_1
XG3TH a3t_high a3t a4t vdd 0 sg13g2_and2_1
XG3CH a3c_high a3c a4t vdd 0 sg13g2_and2_1
XDEC0 a0t a0c a1t a1c a2t a2c a3t_low a3c_low
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rom_rowdec
XDEC1 a0t a0c a1t a1c a2t a2c a3t_high a3c_high
+ wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 vdd 0 rom_rowdec

* precharge timing from A[5:0]; A6 stays low through the bench
XATD a0t a1t a2t a3t a4t a5t pre_n vdd 0 rom_atd
XMB margin pb vdd 0 rom_margin

* core, A[6:5] on the tree muxes
XCORE wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31
+ a5t a5c a6t a6c sn0 sn1 sn2 sn3 vdd 0 rom_core32

XS0 sn0 pre_n margin pb d0 vdd 0 rom_sense
XS1 sn1 pre_n margin pb d1 vdd 0 rom_sense
XS2 sn2 pre_n margin pb d2 vdd 0 rom_sense
XS3 sn3 pre_n margin pb d3 vdd 0 rom_sense

* estimated periphery wires as in rom_array
CA0T a0t 0 8f
CA0C a0c 0 8f
CA1T a1t 0 8f
CA1C a1c 0 8f
CA2T a2t 0 8f
CA2C a2c 0 8f
CA3T a3t 0 8f
CA3C a3c 0 8f
CPRE pre_n 0 10f
CPB pb 0 8f

* trip-point probe, open during the transient and 1 ohm for the sweep afterwards
Vtrip trip 0 0
RT0 sn0 trip 1e12
RT1 sn1 trip 1e12
RT2 sn2 trip 1e12
RT3 sn3 trip 1e12

* A 10 Gohm shunt on every node: under mismatch at ss (sample 20) the trip-point sweep found no
* operating point for an inner node of a 32-cell string with a 1 Tohm shunt, set for the sweep
* alone as in the sense bench or for the whole deck. 0.1 nA a node against the keeper's 1 uA
* moves no figure here.
.options reltol=1e-4 method=gear klu rshunt=1e10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(a0) v(d0) v(d1) v(d2) v(d3) v(sn0) v(sn1) v(sn2) v(sn3) v(xs0.stage1) v(xs1.stage1) v(xs2.stage1) v(xs3.stage1)
tran 10p 50n 0 50p
wrdata string32.txt v(a0) v(d0) v(d1) v(d2) v(d3) v(sn0) v(sn1) v(sn2) v(sn3)

* each first inverter's trip point, swept as in the sense bench, with the supplies held flat
alter @vdd[pwl] = [ 0 $&supply 2n $&supply ]
alter @vbench[pwl] = [ 0 $&supply 2n $&supply ]
alter RT0 1
alter RT1 1
alter RT2 1
alter RT3 1
dc Vtrip $&trip_from $&trip_to 2m
let inv0 = v(xs0.stage1)
let inv1 = v(xs1.stage1)
let inv2 = v(xs2.stage1)
let inv3 = v(xs3.stage1)
let supply_dc = v(vdd)
wrdata trip.txt inv0 inv1 inv2 inv3 supply_dc
.endc
.end
