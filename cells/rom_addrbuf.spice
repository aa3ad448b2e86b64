* rimstone-rom address bit buffer for A[5:4], which drive the tree muxes
.subckt rom_addrbuf A BA TEST AT AC VDD VSS

* test select
XMNtest test_n TEST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch gates only
XMPtest test_n TEST VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMNfunction address test_n A VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ low resistance into the 8 um input inverter
XMPfunction address TEST A VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNselftest address TEST BA VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPselftest address test_n BA VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* input inverter
XMNinput address_n address VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives both output paths
XMPinput address_n address VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* true output
XMNtrue AT address_n VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ sixteen mux gates of A4
XMPtrue AT address_n VDD VDD sg13_lv_pmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u

* complement output
XMNmiddle address_buffered address_n VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ early AC fall
XMPmiddle address_buffered address_n VDD VDD sg13_lv_pmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMNcomplement AC address_buffered VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as the true output
XMPcomplement AC address_buffered VDD VDD sg13_lv_pmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u

.ends
