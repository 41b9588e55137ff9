* newt_mux2_1, S to X at the middle table point with A0 low and A1 high, at tt
* Written by hand, apart from char/, and measured by ngspice itself. S ramps
* 0.3294 ns from 20 to 80 %, so 0.549 ns in all, into 64.8 fF. Copy 1 takes
* S up, so X rises to A1. Copy 2 starts with S high and takes it down, so X
* falls to A0.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include "$NETLIST"

vdd vdd 0 1.2
vss vss 0 0
vhigh high 0 1.2

* S rising
vs1 s1 0 pwl(0 0 1n 0 1.549n 1.2)
x1 vss high s1 x1 vdd vss newt_mux2_1
cx1 x1 0 64.8f

* S falling
vs2 s2 0 pwl(0 1.2 1n 1.2 1.549n 0)
x2 vss high s2 x2 vdd vss newt_mux2_1
cx2 x2 0 64.8f

.option method=gear reltol=1e-4
.control
tran 0.5p 6n 0 2p
meas tran rise_delay trig v(s1) val=0.6 rise=1 targ v(x1) val=0.6 rise=1
meas tran fall_delay trig v(s2) val=0.6 fall=1 targ v(x2) val=0.6 fall=1
print rise_delay fall_delay
quit
.endc
.end
