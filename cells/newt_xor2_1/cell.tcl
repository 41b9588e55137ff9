# X = A ^ B and X_N = !(A ^ B), both DPL, with the pass networks chosen so
# that A and B each drive one NMOS and one PMOS gate besides their inverters
set cell {
    name newt_xor2_1
    ports {A B X X_N VDD VSS}
    networks {
        X {style dpl table 0110 inputs {A B}}
        X_N {style dpl table 1001 inputs {A B}}
    }
    sizes {
        nmos_w 0.74 pmos_w 1.12 l 0.13
        stages {
            A_N {nmos_w 1.48 pmos_w 2.24}
            B_N {nmos_w 1.48 pmos_w 2.24}
        }
    }
}
