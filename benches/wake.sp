rimstone-rom self-test wake behind its header, routed gate netlist
.include $ROOT/build/cells/rom_bist.spice
.include $ROOT/cells/rom_bist_switch.spice
.csparam supply={vdd}

* supplies; the bench drivers have their own
Vdd vdd 0 dc {vdd} pwl(0 0 2n {vdd})
Vbench vbench 0 dc {vdd} pwl(0 0 2n {vdd})

* TEST rises at 3 ns with RST_N low, and RST_N follows after the datasheet's 10 ns, 2 ns
* before a rising CLK
Vtest test_source 0 pwl(0 0 3n 0 3.1n {vdd})
Vrst rst_source 0 pwl(0 0 13n 0 13.1n {vdd})
Vclk clk_source 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
XDTEST test test_source vbench 0 sg13g2_buf_2
XDRST rst_n rst_source vbench 0 sg13g2_buf_2
XDCLK clk clk_source vbench 0 sg13g2_buf_2

* read data counting up, 6 ns after each rising CLK
Vd0 d0_source 0 pulse(0 {vdd} 10.95n 100p 100p 9.9n 20n)
Vd1 d1_source 0 pulse(0 {vdd} 20.95n 100p 100p 19.9n 40n)
Vd2 d2_source 0 pulse(0 {vdd} 40.95n 100p 100p 39.9n 80n)
Vd3 d3_source 0 pulse(0 {vdd} 80.95n 100p 100p 79.9n 160n)
XDD0 d0 d0_source vbench 0 sg13g2_buf_2
XDD1 d1 d1_source vbench 0 sg13g2_buf_2
XDD2 d2 d2_source vbench 0 sg13g2_buf_2
XDD3 d3 d3_source vbench 0 sg13g2_buf_2

* the self-test corner of rimstone_rom
XCG gclk clk test vdd 0 sg13g2_and2_1
XSW test vdd_bist vdd 0 rom_bist_switch
XBIST gclk rst_n d0 d1 d2 d3 ba0 ba1 ba2 ba3 ba4 ba5 done_bist pass_bist vdd_bist 0 rom_bist
XDONE done done_bist test vdd 0 sg13g2_and2_1
XPASS pass pass_bist test vdd 0 sg13g2_and2_1

* loads: clock root and reset wires, address select gates, pins
CGCLK gclk 0 6f
CRST rst_n 0 12f
CBA0 ba0 0 10f
CBA1 ba1 0 10f
CBA2 ba2 0 10f
CBA3 ba3 0 10f
CBA4 ba4 0 10f
CBA5 ba5 0 10f
CDONE done 0 20f
CPASS pass 0 20f

.options reltol=1e-3 method=gear klu
.control
set num_threads=1
save v(vdd) v(vdd_bist) v(test) v(rst_n) v(clk) v(ba0) v(ba1) v(ba2) v(ba3) v(ba4) v(ba5) v(done) v(pass)
tran 10p 56n 0 100p
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vdd) v(vdd_bist) v(test) v(rst_n) v(clk) v(ba0) v(ba1) v(ba2) v(ba3) v(ba4) v(ba5) v(done) v(pass)
.endc
.end
