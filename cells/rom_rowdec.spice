* rimstone-rom row decoder and word-line drivers
.subckt rom_rowdec A0T A0C A1T A1C A2T A2C A3T A3C WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* predecoder A1 A0
XLOW0 A0C A1C LOW0 VDD VSS rom_rowdec_predecode
XLOW1 A0T A1C LOW1 VDD VSS rom_rowdec_predecode
XLOW2 A0C A1T LOW2 VDD VSS rom_rowdec_predecode
XLOW3 A0T A1T LOW3 VDD VSS rom_rowdec_predecode

* predecoder A3 A2
XHIGH0 A2C A3C HIGH0 VDD VSS rom_rowdec_predecode
XHIGH1 A2T A3C HIGH1 VDD VSS rom_rowdec_predecode
XHIGH2 A2C A3T HIGH2 VDD VSS rom_rowdec_predecode
XHIGH3 A2T A3T HIGH3 VDD VSS rom_rowdec_predecode

* word lines
XROW0 LOW0 HIGH0 WL0 VDD VSS rom_rowdec_row
XROW1 LOW1 HIGH0 WL1 VDD VSS rom_rowdec_row
XROW2 LOW2 HIGH0 WL2 VDD VSS rom_rowdec_row
XROW3 LOW3 HIGH0 WL3 VDD VSS rom_rowdec_row
XROW4 LOW0 HIGH1 WL4 VDD VSS rom_rowdec_row
XROW5 LOW1 HIGH1 WL5 VDD VSS rom_rowdec_row
XROW6 LOW2 HIGH1 WL6 VDD VSS rom_rowdec_row
XROW7 LOW3 HIGH1 WL7 VDD VSS rom_rowdec_row
XROW8 LOW0 HIGH2 WL8 VDD VSS rom_rowdec_row
XROW9 LOW1 HIGH2 WL9 VDD VSS rom_rowdec_row
XROW10 LOW2 HIGH2 WL10 VDD VSS rom_rowdec_row
XROW11 LOW3 HIGH2 WL11 VDD VSS rom_rowdec_row
XROW12 LOW0 HIGH3 WL12 VDD VSS rom_rowdec_row
XROW13 LOW1 HIGH3 WL13 VDD VSS rom_rowdec_row
XROW14 LOW2 HIGH3 WL14 VDD VSS rom_rowdec_row
XROW15 LOW3 HIGH3 WL15 VDD VSS rom_rowdec_row

.ends

* one predecode line, high when selected
.subckt rom_rowdec_predecode LOWER UPPER LINE VDD VSS
XMNA line_n LOWER stack VSS sg13_lv_nmos w=1.2u l=0.13u as=0.24p ad=0.408p ps=2.8u pd=3.08u $ two in series
XMNB stack UPPER VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.24p ps=3.08u pd=2.8u
XMPA line_n LOWER VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one device against two, so the deselect edge is faster
XMPB line_n UPPER VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNL LINE line_n VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ deselect edge, wider than the select edge
XMPL LINE line_n VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four row gates and 30 um of wire
.ends

* one word line, low when selected
* Devices on the deselect edge are the wider ones, so the old word line rises before the new
* one falls and no two rows are low together.
.subckt rom_rowdec_row LOWER UPPER WL VDD VSS
XMNA select_n LOWER stack VSS sg13_lv_nmos w=1.2u l=0.13u as=0.24p ad=0.408p ps=2.8u pd=3.08u $ as the predecoder
XMNB stack UPPER VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.24p ps=3.08u pd=2.8u
XMPA select_n LOWER VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPB select_n UPPER VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMND row select_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ deselect edge
XMPD row select_n VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u $ drives the output stage
XMNW WL row VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sixteen cell gates
XMPW WL row VDD VDD sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u $ deselect edge, twice the pull-down
.ends
