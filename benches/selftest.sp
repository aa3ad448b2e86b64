rimstone-rom self-test from power-up on the transistor-level macro, A held at 0
.include $ROOT/cells/rimstone_rom.spice
.include $ROOT/cells/rom_array.spice
.include $ROOT/cells/rom_bist_cosim.spice
.include $ROOT/benches/fixture.inc
.csparam supply={vdd}

* address at 0 and margin off throughout
VA0 a0_source 0 0
VA1 a1_source 0 0
VA2 a2_source 0 0
VA3 a3_source 0 0
VA4 a4_source 0 0
VA5 a5_source 0 0
Vmargin margin_source 0 0

* CLK at 100 MHz from power-up, rising through half supply at 5 ns + k*10 ns
Vclk clk_source 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)

XDUT a0 a1 a2 a3 a4 a5 test margin clk rst_n d0 d1 d2 d3 done pass vdd 0 rimstone_rom
CDONE done 0 20f
CPASS pass 0 20f

.options reltol=1e-3 method=gear klu
.control
set num_threads=1

* The fixture holds TEST and RST_N low. We raise TEST from power-up and release RST_N at
* 22 ns, so the first enabled edge is the one at 25 ns and DONE rises at its 65th. TEST falls
* at 681 ns with RST_N still high, so DONE and PASS must fall through the output gates and
* not through a reset.
let release = 22n
let release_end = 22.1n
let test_fall = 681n
let test_fall_end = 681.1n
alter @vtest[pwl] = [ 0 $&supply $&test_fall $&supply $&test_fall_end 0 ]
alter @vrst[pwl] = [ 0 0 $&release 0 $&release_end $&supply ]

save v(clk) v(rst_n) v(test) v(done) v(pass) v(d0) v(d1) v(d2) v(d3)
tran 10p 685n 0 100p
set wr_singlescale
set wr_vecnames
wrdata selftest.txt v(clk) v(rst_n) v(test) v(done) v(pass) v(d0) v(d1) v(d2) v(d3)
.endc
.end
