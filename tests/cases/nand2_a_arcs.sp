* sg13g2_nand2_1, A to Y at the middle point of the kit's tables, tt
* Written by hand, not by study/bench.tcl, to check its arcs. A ramps over
* 0.549 ns (0.3294 ns from 20 % to 80 %) with B high, Y carries 64.8 fF, and
* each delay runs from A crossing 0.6 V to Y crossing 0.6 V.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-3 trtol=0.15

VDD vdd 0 1.2
VSS vss 0 0
VA a 0 PWL(0 0 0.5n 0 1.049n 1.2 2.5n 1.2 3.049n 0)
X0 y a vdd vdd vss sg13g2_nand2_1
CY y 0 64.8f

.control
tran 1p 4.5n 0 1p
meas tran hand_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran hand_rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
print hand_fall
print hand_rise
.endc
.end
