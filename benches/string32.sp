rimstone-rom 32-cell string, worst SN-low and SN-high reads through the same sense path
.include $ROOT/build/cells/rom_core32.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/ba_hold.inc
.csparam supply={vdd}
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

* trip-point ladder: spare rom_sense copies with SN held at 0.400 to 0.760 of the supply
* A DC sweep of the whole bench stalled in source stepping at ss, and a slow SN ramp lagged the
* first inverter by up to 50 mV there. With no mismatch in this bench every rom_sense has the
* same trip point, so we read the settled ladder at the end and interpolate.
Vprobe0 sn_probe0 0 {0.400*vdd}
XPROBE0 sn_probe0 vdd 0 vdd d_probe0 vdd 0 rom_sense
Vprobe1 sn_probe1 0 {0.415*vdd}
XPROBE1 sn_probe1 vdd 0 vdd d_probe1 vdd 0 rom_sense
Vprobe2 sn_probe2 0 {0.430*vdd}
XPROBE2 sn_probe2 vdd 0 vdd d_probe2 vdd 0 rom_sense
Vprobe3 sn_probe3 0 {0.445*vdd}
XPROBE3 sn_probe3 vdd 0 vdd d_probe3 vdd 0 rom_sense
Vprobe4 sn_probe4 0 {0.460*vdd}
XPROBE4 sn_probe4 vdd 0 vdd d_probe4 vdd 0 rom_sense
Vprobe5 sn_probe5 0 {0.475*vdd}
XPROBE5 sn_probe5 vdd 0 vdd d_probe5 vdd 0 rom_sense
Vprobe6 sn_probe6 0 {0.490*vdd}
XPROBE6 sn_probe6 vdd 0 vdd d_probe6 vdd 0 rom_sense
Vprobe7 sn_probe7 0 {0.505*vdd}
XPROBE7 sn_probe7 vdd 0 vdd d_probe7 vdd 0 rom_sense
Vprobe8 sn_probe8 0 {0.520*vdd}
XPROBE8 sn_probe8 vdd 0 vdd d_probe8 vdd 0 rom_sense
Vprobe9 sn_probe9 0 {0.535*vdd}
XPROBE9 sn_probe9 vdd 0 vdd d_probe9 vdd 0 rom_sense
Vprobe10 sn_probe10 0 {0.550*vdd}
XPROBE10 sn_probe10 vdd 0 vdd d_probe10 vdd 0 rom_sense
Vprobe11 sn_probe11 0 {0.565*vdd}
XPROBE11 sn_probe11 vdd 0 vdd d_probe11 vdd 0 rom_sense
Vprobe12 sn_probe12 0 {0.580*vdd}
XPROBE12 sn_probe12 vdd 0 vdd d_probe12 vdd 0 rom_sense
Vprobe13 sn_probe13 0 {0.595*vdd}
XPROBE13 sn_probe13 vdd 0 vdd d_probe13 vdd 0 rom_sense
Vprobe14 sn_probe14 0 {0.610*vdd}
XPROBE14 sn_probe14 vdd 0 vdd d_probe14 vdd 0 rom_sense
Vprobe15 sn_probe15 0 {0.625*vdd}
XPROBE15 sn_probe15 vdd 0 vdd d_probe15 vdd 0 rom_sense
Vprobe16 sn_probe16 0 {0.640*vdd}
XPROBE16 sn_probe16 vdd 0 vdd d_probe16 vdd 0 rom_sense
Vprobe17 sn_probe17 0 {0.655*vdd}
XPROBE17 sn_probe17 vdd 0 vdd d_probe17 vdd 0 rom_sense
Vprobe18 sn_probe18 0 {0.670*vdd}
XPROBE18 sn_probe18 vdd 0 vdd d_probe18 vdd 0 rom_sense
Vprobe19 sn_probe19 0 {0.685*vdd}
XPROBE19 sn_probe19 vdd 0 vdd d_probe19 vdd 0 rom_sense
Vprobe20 sn_probe20 0 {0.700*vdd}
XPROBE20 sn_probe20 vdd 0 vdd d_probe20 vdd 0 rom_sense
Vprobe21 sn_probe21 0 {0.715*vdd}
XPROBE21 sn_probe21 vdd 0 vdd d_probe21 vdd 0 rom_sense
Vprobe22 sn_probe22 0 {0.730*vdd}
XPROBE22 sn_probe22 vdd 0 vdd d_probe22 vdd 0 rom_sense
Vprobe23 sn_probe23 0 {0.745*vdd}
XPROBE23 sn_probe23 vdd 0 vdd d_probe23 vdd 0 rom_sense
Vprobe24 sn_probe24 0 {0.760*vdd}
XPROBE24 sn_probe24 vdd 0 vdd d_probe24 vdd 0 rom_sense

.options reltol=1e-4 method=gear klu
.control
set num_threads=1
save v(a0) v(d0) v(sn0)
save v(xprobe0.stage1) v(xprobe1.stage1) v(xprobe2.stage1) v(xprobe3.stage1) v(xprobe4.stage1) v(xprobe5.stage1) v(xprobe6.stage1) v(xprobe7.stage1) v(xprobe8.stage1) v(xprobe9.stage1) v(xprobe10.stage1) v(xprobe11.stage1) v(xprobe12.stage1) v(xprobe13.stage1) v(xprobe14.stage1) v(xprobe15.stage1) v(xprobe16.stage1) v(xprobe17.stage1) v(xprobe18.stage1) v(xprobe19.stage1) v(xprobe20.stage1) v(xprobe21.stage1) v(xprobe22.stage1) v(xprobe23.stage1) v(xprobe24.stage1)
tran 10p 50n 0 50p
let half = supply/2

* string of 31 transistors, selected bypass at WL31, D rises
meas tran edge_low when v(a0)=$&half rise=1 td=15n
meas tran data_low when v(d0)=$&half rise=1 td=20n
let sample_low = edge_low + 6n
meas tran sn_low find v(sn0) at=$&sample_low
meas tran d_low find v(d0) at=29.8n

* same string blocked at WL31 after it discharged, D falls
meas tran edge_high when v(a0)=$&half rise=1 td=35n
meas tran data_high when v(d0)=$&half fall=last
let sample_high = edge_high + 6n
meas tran sn_high find v(sn0) at=$&sample_high
meas tran d_high find v(d0) at=49.8n
let t_access_low_ns = (data_low - edge_low)*1e9
let t_access_high_ns = (data_high - edge_high)*1e9
let t_access_ns = t_access_low_ns
if t_access_high_ns > t_access_low_ns
  let t_access_ns = t_access_high_ns
end
let sn_low_mv = sn_low*1e3
let sn_high_mv = sn_high*1e3
let d_low_end_mv = d_low*1e3
let d_high_end_mv = d_high*1e3
echo "t_access_low_ns = $&t_access_low_ns"
echo "t_access_high_ns = $&t_access_high_ns"
echo "t_access_ns = $&t_access_ns"
echo "sn_low_mv = $&sn_low_mv"
echo "sn_high_mv = $&sn_high_mv"
echo "d_low_end_mv = $&d_low_end_mv"
echo "d_high_end_mv = $&d_high_end_mv"

* first inverter's trip point, between the two rungs where its output crosses its input
let low = 0.4*supply
let rung = 0.015*supply
let trip_point = -1
let last = -1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let stage = v(xprobe{$k}.stage1)
  let now = stage[length(stage) - 1] - (low + $k*rung)
  if trip_point < 0
    if last > 0
      if now <= 0
        let trip_point = low + ($k - 1 + last/(last - now))*rung
      end
    end
  end
  let last = now
end
if trip_point < 0
  echo "string32: the trip point lies outside the probe ladder"
  quit 1
end
let trip_mv = trip_point*1e3
let sn_low_margin_mv = trip_mv - sn_low_mv
let sn_high_margin_mv = sn_high_mv - trip_mv
echo "trip_mv = $&trip_mv"
echo "sn_low_margin_mv = $&sn_low_margin_mv"
echo "sn_high_margin_mv = $&sn_high_margin_mv"
.endc
.end
