* newt_dfrbp_1, setup of D falling to CLK rising at D slew 0.0186 ns and
* CLK slew 2.5074 ns, with RESET_B high from the operating point on
* Written by hand, apart from char/. The test fills in the corner, VDD and
* D's lead over CLK. CLK rises at 0.6 ns with D high to store a 1 and falls
* at 1.5 ns. The probed CLK edge ramps 4.179 ns and crosses half way at
* 10 ns, and D ramps 0.031 ns.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $MODELS
.temp $TEMP
.include "$NETLIST"

.param lead = $LEAD
.param d_start = {10n - lead - 0.0155n}
vdd vdd 0 $VDD
vss vss 0 0
vreset reset_b 0 $VDD
vclk clk 0 pwl(0 0 0.6n 0 0.631n $VDD 1.5n $VDD 1.531n 0 7.9105n 0 12.0895n $VDD)
vd d 0 pwl(0 $VDD {d_start} $VDD {d_start + 0.031n} 0)
x1 clk d reset_b q q_n vdd vss newt_dfrbp_1
cq q 0 1f
cq_n q_n 0 1f

.option noinit method=gear reltol=1e-4
.control
tran 5p 14n 0 5p

* Q's fall is measured only once Q has ended low, since a meas that finds
* no crossing prints an error and fails the run. A delay of 1 s stands for
* no fall.
let q_end = v(q)[length(time) - 1]
let q_n_end = v(q_n)[length(time) - 1]
meas tran q_stored find v(q) at=7.9n
let delay = 1
if q_end < $HALF
  meas tran clock_time when v(clk)=$HALF rise=2
  meas tran q_time when v(q)=$HALF fall=1 td=7.9n
  let delay = q_time - clock_time
end
print delay q_stored q_end q_n_end
quit
.endc
.end
