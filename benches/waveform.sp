rimstone-rom read waveforms over the qualification code's hand-picked steps, for the datasheet
.include $ROOT/cells/rom_array.spice
.include $ROOT/build/stimulus/waveform.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/ba_hold.inc
.csparam supply={vdd}
Vmargin margin_source 0 0
Vclk clk_source 0 0

* the macro as rimstone_rom wires it, with PRE_N and the sense nodes at bench level
XARRAY a0 a1 a2 a3 a4 a5 ba0 ba1 ba2 ba3 ba4 ba5 test margin pre_n pb sn0 sn1 sn2 sn3 vdd 0 rom_array
XS0 sn0 pre_n margin pb d0 vdd 0 rom_sense
XS1 sn1 pre_n margin pb d1 vdd 0 rom_sense
XS2 sn2 pre_n margin pb d2 vdd 0 rom_sense
XS3 sn3 pre_n margin pb d3 vdd 0 rom_sense

.options reltol=1e-4 method=gear klu
.control
set num_threads=1
save v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(pre_n) v(sn0) v(sn1) v(sn2) v(sn3) v(d0) v(d1) v(d2) v(d3)
tran 10p $&window_stop 0 50p
set wr_singlescale
set wr_vecnames
wrdata waveform.txt v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(pre_n) v(sn0) v(sn1) v(sn2) v(sn3) v(d0) v(d1) v(d2) v(d3)

* The stimulus rests at word 14, steps to its complement 49 at 10 ns and back to 14 at 20 ns. We
* time the precharge of the first step, and the low pulse of D3 in the second, where D3 stays 1:
* the timing diagram of the datasheet.
let half = supply / 2
meas tran t_address when v(a0)=$&half rise=1
meas tran t_pre_fall when v(pre_n)=$&half fall=1
meas tran t_pre_rise when v(pre_n)=$&half rise=2
meas tran t_d3_fall when v(d3)=$&half fall=1
meas tran t_d3_rise when v(d3)=$&half rise=2
meas tran t_step when v(a0)=$&half fall=1
let pre_n_delay_ns = (t_pre_fall - t_address) * 1e9
let pre_n_width_ns = (t_pre_rise - t_pre_fall) * 1e9
let d_pulse_start_ns = (t_d3_fall - t_step) * 1e9
let d_pulse_width_ns = (t_d3_rise - t_d3_fall) * 1e9
echo "pre_n_delay_ns = $&pre_n_delay_ns"
echo "pre_n_width_ns = $&pre_n_width_ns"
echo "d_pulse_start_ns = $&d_pulse_start_ns"
echo "d_pulse_width_ns = $&d_pulse_width_ns"
.endc
.end
