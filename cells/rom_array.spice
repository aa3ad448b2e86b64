* rimstone-rom addressed array, address pins to sense nodes
.subckt rom_array A0 A1 A2 A3 A4 A5 BA0 BA1 BA2 BA3 BA4 BA5 TEST MARGIN PRE_N PB SN0 SN1 SN2 SN3 VDD VSS

* address buffers
XB0 A0 BA0 TEST A0T A0C VDD VSS rom_addrbuf_row
XB1 A1 BA1 TEST A1T A1C VDD VSS rom_addrbuf_row
XB2 A2 BA2 TEST A2T A2C VDD VSS rom_addrbuf_row
XB3 A3 BA3 TEST A3T A3C VDD VSS rom_addrbuf_row
XB4 A4 BA4 TEST A4T A4C VDD VSS rom_addrbuf
XB5 A5 BA5 TEST A5T A5C VDD VSS rom_addrbuf

* row decoder and precharge timing
XDEC A0T A0C A1T A1C A2T A2C A3T A3C WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS rom_rowdec
XATD A0T A1T A2T A3T A4T A5T PRE_N VDD VSS rom_atd

* margin bias
XMB MARGIN PB VDD VSS rom_margin

* cell array and tree muxes
XCORE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 A4T A4C A5T A5C SN0 SN1 SN2 SN3 VDD VSS rom_core

* estimated periphery wires, 0.2 fF/um: decoder rails 40 um, PRE_N 50 um, PB 40 um
CA0T A0T VSS 8f
CA0C A0C VSS 8f
CA1T A1T VSS 8f
CA1C A1C VSS 8f
CA2T A2T VSS 8f
CA2C A2C VSS 8f
CA3T A3T VSS 8f
CA3C A3C VSS 8f
CPRE PRE_N VSS 10f
CPB PB VSS 8f
.ends
