* newt_xor2_1, rising capacitance of A and of B at the first table point, at tt
* Written by hand, apart from char/, and measured by ngspice itself. Each
* input ramps up in 0.031 ns (0.0186 ns from 20 to 80 %) into 1 fF on both
* outputs, once with the other input low and once with it high.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include "$NETLIST"

vdd vdd 0 1.2
vss vss 0 0
vhigh high 0 1.2

* A rising
va1 a1 0 pwl(0 0 0.1n 0 0.131n 1.2)
x1 a1 vss x1 xn1 vdd vss newt_xor2_1
cx1 x1 0 1f
cxn1 xn1 0 1f
va2 a2 0 pwl(0 0 0.1n 0 0.131n 1.2)
x2 a2 high x2 xn2 vdd vss newt_xor2_1
cx2 x2 0 1f
cxn2 xn2 0 1f

* B rising
vb3 b3 0 pwl(0 0 0.1n 0 0.131n 1.2)
x3 vss b3 x3 xn3 vdd vss newt_xor2_1
cx3 x3 0 1f
cxn3 xn3 0 1f
vb4 b4 0 pwl(0 0 0.1n 0 0.131n 1.2)
x4 high b4 x4 xn4 vdd vss newt_xor2_1
cx4 x4 0 1f
cxn4 xn4 0 1f

.option method=gear reltol=1e-4
.control
tran 0.5p 4n 0 2p
meas tran charge_a_low integ i(va1) from=0 to=4n
meas tran charge_a_high integ i(va2) from=0 to=4n
meas tran charge_b_low integ i(vb3) from=0 to=4n
meas tran charge_b_high integ i(vb4) from=0 to=4n
let capacitance_a = -(charge_a_low + charge_a_high) / 2 / 1.2
let capacitance_b = -(charge_b_low + charge_b_high) / 2 / 1.2
print capacitance_a capacitance_b
quit
.endc
.end
