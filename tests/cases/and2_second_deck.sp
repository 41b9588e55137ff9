* newt_and2_1, one delay point and the rising capacitance of A, at tt
* Written by hand, apart from char/, and measured by ngspice itself. Copy 1
* is the middle table point: A ramps up with B high, 0.3294 ns from 20 to
* 80 %, so 0.549 ns in all, into 64.8 fF on both outputs. Copies 2 and 3 ramp
* A up in 0.031 ns (0.0186 ns from 20 to 80 %) into 1 fF, with B low and high.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include "$NETLIST"

vdd vdd 0 1.2
vss vss 0 0
vhigh high 0 1.2

* middle table point
va1 a1 0 pwl(0 0 0.1n 0 0.649n 1.2)
x1 a1 high x1 xn1 vdd vss newt_and2_1
cx1 x1 0 64.8f
cxn1 xn1 0 64.8f

* capacitance of A with B low and with B high
va2 a2 0 pwl(0 0 0.1n 0 0.131n 1.2)
x2 a2 vss x2 xn2 vdd vss newt_and2_1
cx2 x2 0 1f
cxn2 xn2 0 1f
va3 a3 0 pwl(0 0 0.1n 0 0.131n 1.2)
x3 a3 high x3 xn3 vdd vss newt_and2_1
cx3 x3 0 1f
cxn3 xn3 0 1f

.option method=gear reltol=1e-4
.control
tran 0.5p 4n 0 2p
meas tran rise_delay trig v(a1) val=0.6 rise=1 targ v(x1) val=0.6 rise=1
meas tran fall_delay trig v(a1) val=0.6 rise=1 targ v(xn1) val=0.6 fall=1
meas tran charge_low integ i(va2) from=0 to=4n
meas tran charge_high integ i(va3) from=0 to=4n
let capacitance_low = -charge_low / 1.2
let capacitance_high = -charge_high / 1.2
print rise_delay fall_delay capacitance_low capacitance_high
quit
.endc
.end
