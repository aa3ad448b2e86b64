rimstone-rom access time over the worst-case steps
.include $ROOT/cells/rimstone_rom.spice
.include $ROOT/cells/rom_array.spice
.include $ROOT/cells/rom_bist_cosim.spice
.include $ROOT/cells/rom_addrbuf.spice
.include $ROOT/cells/rom_addrbuf_row.spice
.include $ROOT/cells/rom_rowdec.spice
.include $ROOT/cells/rom_atd.spice
.include $ROOT/cells/rom_margin.spice
.include $ROOT/cells/rom_sense.spice
.include $ROOT/build/stimulus/access.inc
.include $ROOT/benches/fixture.inc
.csparam supply={vdd}
Vmargin margin_source 0 0
Vclk clk_source 0 0
XDUT a0 a1 a2 a3 a4 a5 test margin clk rst_n d0 d1 d2 d3 done pass vdd 0 rimstone_rom
.options reltol=1e-3 method=gear klu
.control
set num_threads=1
save v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(d0) v(d1) v(d2) v(d3)
tran 10p $&window_stop 0 50p
set wr_singlescale
set wr_vecnames
wrdata access.txt v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(d0) v(d1) v(d2) v(d3)
.endc
.end
