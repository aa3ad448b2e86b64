* ROM sense amplifier
.subckt rom_sense SN PRE_N MARGIN PB D VDD VSS

* precharge
XMPRE SN PRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fills SN, bitline and string within PRE_N

* keeper, off in margin mode
XMKEEP KEEP STAGE1 VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.03p ps=0.98u pd=0.7u $ about 2 uA, a 31-cell string wins at sf
XMKEEPOFF SN MARGIN KEEP VDD sg13_lv_pmos w=0.15u l=0.13u as=0.03p ad=0.051p ps=0.7u pd=0.98u $ series switch, minimum

* margin pull-up
XMPULL SN PB VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ the replica diode's size, same L

* first inverter
* The trip point sits above half supply, so a conducting string is seen after a shorter fall.
XMN1 STAGE1 SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small load on SN
XMP1 STAGE1 SN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ trip near 0.65 V at tt

* second inverter
XMN2 STAGE2 STAGE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ taper toward the output
XMP2 STAGE2 STAGE1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ taper toward the output

* output inverter
XMN3 D STAGE2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 20 fF plus wire
XMP3 D STAGE2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 20 fF plus wire

.ends
