rimstone-rom margin-mode rise of the SN-low levels
.include $ROOT/cells/rimstone_rom.spice
.include $ROOT/cells/rom_array.spice
.include $ROOT/cells/rom_bist_cosim.spice
.include $ROOT/build/stimulus/margin_twice.inc
.include $ROOT/benches/fixture.inc
.csparam supply={vdd}
Vclk clk_source 0 0
XDUT a0 a1 a2 a3 a4 a5 test margin clk rst_n d0 d1 d2 d3 done pass vdd 0 rimstone_rom
.options reltol=1e-3 method=gear klu
.control
set num_threads=1
save v(xdut.sn0) v(xdut.sn1) v(xdut.sn2) v(xdut.sn3)
tran 10p $&window_stop 0 50p
let sn0 = v(xdut.sn0)
let sn1 = v(xdut.sn1)
let sn2 = v(xdut.sn2)
let sn3 = v(xdut.sn3)
set wr_singlescale
set wr_vecnames
wrdata margin.txt sn0 sn1 sn2 sn3
.endc
.end
