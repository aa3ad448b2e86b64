rimstone-rom precharge and SN0 against the width of a pulse on A0
.include $ROOT/cells/rimstone_rom.spice
.include $ROOT/cells/rom_array.spice
.include $ROOT/cells/rom_bist_cosim.spice
.include $ROOT/build/stimulus/glitch_sweep.inc
.include $ROOT/benches/fixture.inc
.csparam supply={vdd}
Vmargin margin_source 0 0
Vclk clk_source 0 0
XDUT a0 a1 a2 a3 a4 a5 test margin clk rst_n d0 d1 d2 d3 done pass vdd 0 rimstone_rom
.options reltol=1e-3 method=gear klu
.control
set num_threads=1
save v(xdut.pre_n) v(xdut.sn0)
tran 10p $&window_stop 0 50p
set wr_singlescale
set wr_vecnames
let pre_n = v(xdut.pre_n)
let sn0 = v(xdut.sn0)
wrdata glitch_sweep.txt pre_n sn0
.endc
.end
