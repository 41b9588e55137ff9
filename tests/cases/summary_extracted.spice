* a made-up extracted netlist for the summary tests
.subckt newt_case_1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.1u as=0.1p ps=1.1u w=0.74u l=0.13u
Cw0 A VSS 1.5e-16
Cw1 Y
+ VDD 2.5e-16
.ends
