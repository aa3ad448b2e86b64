* read bench body: the macro, its pins, the run and the measures
.csparam supply={vdd}
Vmargin margin_source 0 {margin_level*vdd}
Vclk clk_source 0 0
XDUT a0 a1 a2 a3 a4 a5 test margin clk rst_n d0 d1 d2 d3 done pass vdd 0 rimstone_rom
.options reltol=1e-3 method=gear klu
.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) i(vdd)
tran 10p $&window_stop 0 100p
meas tran supply_current avg i(vdd) from=$&window_start to=$&window_stop
let power_uw = -supply_current*supply*1e6
echo "power_uw = $&power_uw"
set wr_singlescale
set wr_vecnames
wrdata read.txt v(d0) v(d1) v(d2) v(d3)
.endc
