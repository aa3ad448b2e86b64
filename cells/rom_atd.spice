* rimstone-rom address-transition detector and precharge pulse
.subckt rom_atd A0T A1T A2T A3T A4T A5T PRE_N VDD VSS

* transition detectors
XDET0 A0T change0_n VDD VSS rom_atd_detector
XDET1 A1T change1_n VDD VSS rom_atd_detector
XDET2 A2T change2_n VDD VSS rom_atd_detector
XDET3 A3T change3_n VDD VSS rom_atd_detector
XDET4 A4T change4_n VDD VSS rom_atd_detector
XDET5 A5T change5_n VDD VSS rom_atd_detector

* transition OR, two NAND3
XMNlowa change_low change0_n low_stack1 VSS sg13_lv_nmos w=2u l=0.13u as=0.4p ad=0.68p ps=4.4u pd=4.68u $ three in series
XMNlowb low_stack1 change1_n low_stack2 VSS sg13_lv_nmos w=2u l=0.13u as=0.4p ad=0.4p ps=4.4u pd=4.4u
XMNlowc low_stack2 change2_n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.4p ps=4.68u pd=4.4u
XMPlowa change_low change0_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ fast set edge
XMPlowb change_low change1_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPlowc change_low change2_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNhigha change_high change3_n high_stack1 VSS sg13_lv_nmos w=2u l=0.13u as=0.4p ad=0.68p ps=4.4u pd=4.68u
XMNhighb high_stack1 change4_n high_stack2 VSS sg13_lv_nmos w=2u l=0.13u as=0.4p ad=0.4p ps=4.4u pd=4.4u
XMNhighc high_stack2 change5_n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.4p ps=4.68u pd=4.4u
XMPhigha change_high change3_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPhighb change_high change4_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPhighc change_high change5_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* set-dominant latch
* PRE_N is the latch node itself. The replica closes a one-shot loop through precharge, so
* PRE_N returns high after every set and also after power-up.
XMNsetlow PRE_N change_low VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ overrides the hold pull-up
XMNsethigh PRE_N change_high VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMNhold PRE_N precharge hold_stack VSS sg13_lv_nmos w=0.6u l=0.13u as=0.12p ad=0.204p ps=1.6u pd=1.88u $ holds PRE_N low, small
XMNdone hold_stack replica_word VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.12p ps=1.88u pd=1.6u
XMPsetlow set_stack1 change_low VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=1.2p ps=12.68u pd=12.4u $ three in series, the release path of PRE_N
XMPsethigh set_stack2 change_high set_stack1 VDD sg13_lv_pmos w=6u l=0.13u as=1.2p ad=1.2p ps=12.4u pd=12.4u
XMPhold PRE_N precharge set_stack2 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.1p ad=0.17p ps=1.4u pd=1.68u $ holds PRE_N high, weak against the set
XMPdone PRE_N replica_word set_stack2 VDD sg13_lv_pmos w=6u l=0.13u as=1.2p ad=2.04p ps=12.4u pd=12.68u
XMNprecharge precharge PRE_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starts the replica
XMPprecharge precharge PRE_N VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* precharge stretch
* The word line settles well before the string's inner nodes are charged, so the replica starts
* only after these four long inverters.
XMNstretch1 stretch1 precharge VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ precharge width
XMPstretch1 stretch1 precharge VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNstretch2 stretch2 stretch1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPstretch2 stretch2 stretch1 VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNstretch3 stretch3 stretch2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPstretch3 stretch3 stretch2 VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNstretch4 precharge_late stretch3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPstretch4 precharge_late stretch3 VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* replica row, sized as rom_rowdec_row
* The switching input sits at the bottom of the stack, the slower case of the row NAND2.
XMNreplicaa replica_select_n VDD replica_stack VSS sg13_lv_nmos w=1.2u l=0.13u as=0.24p ad=0.408p ps=2.8u pd=3.08u
XMNreplicab replica_stack precharge_late VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.24p ps=3.08u pd=2.8u
XMPreplicaa replica_select_n VDD VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPreplicab replica_select_n precharge_late VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNreplicadrive replica_row replica_select_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPreplicadrive replica_row replica_select_n VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMNreplicaword replica_word replica_row VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPreplicaword replica_word replica_row VDD VDD sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u

* dummy word line, sixteen cell gates on a core word line
XMNcell0 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u
XMNcell1 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u
XMNcell2 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u
XMNcell3 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u
XMNcell4 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u
XMNcell5 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u
XMNcell6 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u
XMNcell7 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u
XMNcell8 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u
XMNcell9 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u
XMNcell10 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u
XMNcell11 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u
XMNcell12 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u
XMNcell13 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u
XMNcell14 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u
XMNcell15 VSS replica_word VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.396p ad=0.396p ps=2.59u pd=2.59u

.ends

* one transition detector, change_n low for a delay-chain time after either edge of A
* The delay chain gives a true (A, delay2, delay4) and complement (delay1, delay3) copy. A rise
* pulls change_n low until delay3 falls, and a fall until delay4 falls.
.subckt rom_atd_detector A CHANGE_N VDD VSS

* delay chain
XMNdelay1 delay1 A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the detector and the next stage
XMPdelay1 delay1 A VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNdelay2 delay2 delay1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pulse width
XMPdelay2 delay2 delay1 VDD VDD sg13_lv_pmos w=0.45u l=0.25u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMNdelay3 delay3 delay2 VSS VSS sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulse width, drives the detector
XMPdelay3 delay3 delay2 VDD VDD sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNdelay4 delay4 delay3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the detector
XMPdelay4 delay4 delay3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* XNOR of A against its delayed copy
XMNrisea CHANGE_N A rise VSS sg13_lv_nmos w=1.5u l=0.13u as=0.3p ad=0.51p ps=3.4u pd=3.68u $ two in series
XMNriseb rise delay3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.3p ps=3.68u pd=3.4u
XMNfalla CHANGE_N delay1 fall VSS sg13_lv_nmos w=1.5u l=0.13u as=0.3p ad=0.51p ps=3.4u pd=3.68u
XMNfallb fall delay4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.3p ps=3.68u pd=3.4u
XMPsamea CHANGE_N A same VDD sg13_lv_pmos w=2u l=0.13u as=0.4p ad=0.68p ps=4.4u pd=4.68u $ two in series
XMPsameb CHANGE_N delay3 same VDD sg13_lv_pmos w=2u l=0.13u as=0.4p ad=0.68p ps=4.4u pd=4.68u
XMPsamec same delay1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.4p ps=4.68u pd=4.4u
XMPsamed same delay4 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.4p ps=4.68u pd=4.4u
.ends
