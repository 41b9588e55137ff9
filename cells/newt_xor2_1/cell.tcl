# X = A ^ B and X_N = !(A ^ B). Each DPL network drives a pass node and an
# inverter drives the output from it, so that neither output's load reaches
# the pass sources that both networks share.
set cell {
    name newt_xor2_1
    ports {A B X X_N VDD VSS}
    networks {
        X {style dpl table 0110 inputs {A B} drive inverter}
        X_N {style dpl table 1001 inputs {A B} drive inverter}
    }
    sizes {
        nmos_w 0.74 pmos_w 1.12 l 0.13
        stages {
            X_PASS {nmos_w 0.5 pmos_w 0.74}
            X_N_PASS {nmos_w 0.5 pmos_w 0.74}
        }
    }
}
