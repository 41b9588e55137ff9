* F = B'C + ABC' as the split DVL network, one copy per input vector
* Written by hand from the network's branches, not by synth. The inputs of each
* copy are tied to the rails, and each output starts at the opposite rail, so a
* weak or wrong level cannot hide behind the previous vector.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25

.subckt paper_split f a an bn c cn vdd vss
* C high: F = B', a pass pair
Xpass_n f c bn vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xpass_p f cn bn vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* C low: F = A & B, the NMOS qualifier shared by both pull-downs
Xlow_c f cn mid vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xlow_a mid an vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xlow_b mid bn vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xhigh_c f c top vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xhigh_b top bn a vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

VDD vdd 0 1.2
VSS vss 0 0

* ports: f a an bn c cn
X0 f0 vss vdd vdd vss vdd vdd vss paper_split
X1 f1 vss vdd vdd vdd vss vdd vss paper_split
X2 f2 vss vdd vss vss vdd vdd vss paper_split
X3 f3 vss vdd vss vdd vss vdd vss paper_split
X4 f4 vdd vss vdd vss vdd vdd vss paper_split
X5 f5 vdd vss vdd vdd vss vdd vss paper_split
X6 f6 vdd vss vss vss vdd vdd vss paper_split
X7 f7 vdd vss vss vdd vss vdd vss paper_split
C0 f0 0 5f
C1 f1 0 5f
C2 f2 0 5f
C3 f3 0 5f
C4 f4 0 5f
C5 f5 0 5f
C6 f6 0 5f
C7 f7 0 5f

* F is 0 1 0 0 0 1 1 0 over ABC = 000 to 111
.ic v(f0)=1.2 v(f1)=0 v(f2)=1.2 v(f3)=1.2 v(f4)=1.2 v(f5)=0 v(f6)=0 v(f7)=1.2

.control
tran 10p 1n
meas tran hand0 find v(f0) at=900p
meas tran hand1 find v(f1) at=900p
meas tran hand2 find v(f2) at=900p
meas tran hand3 find v(f3) at=900p
meas tran hand4 find v(f4) at=900p
meas tran hand5 find v(f5) at=900p
meas tran hand6 find v(f6) at=900p
meas tran hand7 find v(f7) at=900p
print hand0 hand1 hand2 hand3 hand4 hand5 hand6 hand7
.endc
.end
