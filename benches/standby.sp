rimstone-rom standby current after an access, CLK running with TEST low
.include $ROOT/cells/rimstone_rom.spice
.include $ROOT/cells/rom_array.spice
.include $ROOT/build/cells/rom_bist.spice
.include $ROOT/build/stimulus/standby.inc
.include $ROOT/benches/fixture.inc
.csparam supply={vdd}
Vmargin margin_source 0 0
Vclk clk_source 0 pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
XDUT a0 a1 a2 a3 a4 a5 test margin clk rst_n d0 d1 d2 d3 done pass vdd 0 rimstone_rom
.options reltol=1e-4 method=gear klu
.control
set num_threads=1
save i(vdd) v(xdut.vdd_bist)
* the quiet window starts 50 ns after the last address change and spans ten clock periods
tran 10p 170n 0 100p
meas tran standby_current avg i(vdd) from=70n to=170n
meas tran switched_supply avg v(xdut.vdd_bist) from=70n to=170n
let i_standby_ua = -standby_current*1e6
echo "i_standby_ua = $&i_standby_ua"
echo "VDD_BIST with its header off: $&switched_supply V"
.endc
.end
