* a driver drawn as three fingers, a lone device and a finger of another width, in the form of the extraction
.subckt drv A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.1425p pd=1.13u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
X1 VDD A Y VDD sg13_lv_pmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X2 Y A VDD VDD sg13_lv_pmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X3 Y A VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X4 Y A VDD VDD sg13_lv_pmos ad=0.12p pd=1.0u as=0.12p ps=1.0u w=0.6u l=0.13u pre_layout=0
C0 Y VSS 1.5f
.ends drv
