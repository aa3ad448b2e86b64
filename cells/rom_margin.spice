* ROM margin-read bias
.subckt rom_margin MARGIN PB VDD VSS

* enable inverter
XMNEN MARGIN_N MARGIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, small
XMPEN MARGIN_N MARGIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, small

* bias off, PB at VDD
XMREST PB MARGIN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, small

* diode
XMDIODEA PB PB VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one pull-up unit, long L for matching
XMDIODEB PB PB VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one pull-up unit, long L for matching

* replica mux
* The two gates copy the tree mux and also cut the replica current while MARGIN is low.
XMN2 PB MARGIN REPLICA_M VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the tree mux
XMP2 PB MARGIN_N REPLICA_M VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the tree mux
XMN1 REPLICA_M MARGIN REPLICA_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the tree mux
XMP1 REPLICA_M MARGIN_N REPLICA_BL VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the tree mux

* replica string
* Fifteen cells only, because the selected bypass of a conducting string adds no device.
XMC0 REPLICA_BL VDD REPLICA_1 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.16p ad=0.272p ps=2u pd=2.28u $ array cell
XMC1 REPLICA_1 VDD REPLICA_2 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.16p ad=0.16p ps=2u pd=2u $ array cell
XMC2 REPLICA_2 VDD REPLICA_3 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.16p ad=0.16p ps=2u pd=2u $ array cell
XMC3 REPLICA_3 VDD REPLICA_4 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.16p ad=0.16p ps=2u pd=2u $ array cell
XMC4 REPLICA_4 VDD REPLICA_5 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.16p ad=0.16p ps=2u pd=2u $ array cell
XMC5 REPLICA_5 VDD REPLICA_6 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.16p ad=0.16p ps=2u pd=2u $ array cell
XMC6 REPLICA_6 VDD REPLICA_7 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.16p ad=0.16p ps=2u pd=2u $ array cell
XMC7 REPLICA_7 VDD REPLICA_8 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.16p ad=0.16p ps=2u pd=2u $ array cell
XMC8 REPLICA_8 VDD REPLICA_9 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.16p ad=0.16p ps=2u pd=2u $ array cell
XMC9 REPLICA_9 VDD REPLICA_10 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.16p ad=0.16p ps=2u pd=2u $ array cell
XMC10 REPLICA_10 VDD REPLICA_11 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.16p ad=0.16p ps=2u pd=2u $ array cell
XMC11 REPLICA_11 VDD REPLICA_12 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.16p ad=0.16p ps=2u pd=2u $ array cell
XMC12 REPLICA_12 VDD REPLICA_13 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.16p ad=0.16p ps=2u pd=2u $ array cell
XMC13 REPLICA_13 VDD REPLICA_14 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.16p ad=0.16p ps=2u pd=2u $ array cell
XMC14 REPLICA_14 VDD VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.16p ps=2.28u pd=2u $ array cell

.ends
