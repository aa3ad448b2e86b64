* rimstone-rom self-test supply header
.subckt rom_bist_switch TEST VDD_BIST VDD VSS

* gate drive from TEST
XMNdrive header_gate TEST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPdrive header_gate TEST VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* header, 12 fingers of 5 um
* Sized against droop and standby together: a narrower header droops more at sf, where the
* decap behind it already carries most of each clock edge, and a wider one leaks more at ff.
XMheader VDD_BIST header_gate VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u

* decap behind the header
* The logic is routed at 80%, so few decap fillers sit behind the header, and this gate carries
* each clock edge. A wider header would leak in standby, while a gate capacitor here costs nothing
* with VDD_BIST off.
XMdecap VSS VDD_BIST VSS VSS sg13_lv_nmos w=5u l=5u m=60 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 1500 um2 of gate, droop 25.7 mV at ff with the logic routed at 80%

.ends
