* rimstone-rom macro top level
.include rom_bist_switch.spice
.subckt rimstone_rom A0 A1 A2 A3 A4 A5 TEST MARGIN CLK RST_N D0 D1 D2 D3 DONE PASS VDD VSS
XARRAY A0 A1 A2 A3 A4 A5 BA0 BA1 BA2 BA3 BA4 BA5 TEST MARGIN PRE_N PB SN0 SN1 SN2 SN3 VDD VSS rom_array

* sense amplifiers
XS0 SN0 PRE_N MARGIN PB D0 VDD VSS rom_sense
XS1 SN1 PRE_N MARGIN PB D1 VDD VSS rom_sense
XS2 SN2 PRE_N MARGIN PB D2 VDD VSS rom_sense
XS3 SN3 PRE_N MARGIN PB D3 VDD VSS rom_sense

* self-test clock gate
* A plain AND2 and not the latch gate sg13g2_lgcp_1, whose inner clock nodes toggle with TEST low
* (1.4 uA at ff, 85 C). RST_N must be low whenever TEST changes, so no short clock pulse counts.
XCG GCLK CLK TEST VDD VSS sg13g2_and2_1

* self-test supply
* The header is off while TEST is low, so the logic loses its state and DONE and PASS are valid
* only while TEST is high. RST_N stays low for 10 ns after TEST rises, while VDD_BIST settles.
XSW TEST VDD_BIST VDD VSS rom_bist_switch

* self-test logic; each bench includes one view of rom_bist
XBIST GCLK RST_N D0 D1 D2 D3 BA0 BA1 BA2 BA3 BA4 BA5 DONE_BIST PASS_BIST VDD_BIST VSS rom_bist

* output gates
* DONE_BIST and PASS_BIST float while VDD_BIST is off. TEST's NMOS is in series in each NAND
* stage, so a floating input draws no current there.
XDONE DONE DONE_BIST TEST VDD VSS sg13g2_and2_1
XPASS PASS PASS_BIST TEST VDD VSS sg13g2_and2_1

* estimated wires and the self-test's inputs, 0.2 fF/um: clock root 30 um, reset 60 um
CGCLK GCLK VSS 6f
CRST RST_N VSS 12f
.ends
