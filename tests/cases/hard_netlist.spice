* two cells of three MOS devices each, with storage nets m1 to m4 in the first
.subckt hard_latch A VDD VSS
X0 m1 m2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 m3 m4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X2 m2 A m4 VSS sg13_lv_nmos w=0.3u l=0.13u
C0 m1 VSS 1f
.ends hard_latch
.subckt hard_gate A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X2 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends hard_gate
