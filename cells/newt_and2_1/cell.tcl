# X = A & B and X_N = !(A & B), the DVL gate built from the faster halves.
# The NAND passes its own copy of A_N, so that the X_N load stays off the
# A_N that drives X.
set cell {
    name newt_and2_1
    ports {A B X X_N VDD VSS}
    networks {
        X {style dvl table 0001 inputs {A B}}
        X_N {style dvl table 1110 inputs {A B} sources own}
    }
    sizes {
        nmos_w 0.74 pmos_w 1.12 l 0.13
        stages {
            A_N {nmos_w 1.48}
            A_BUF {pmos_w 2.24}
            A_N_X_N {pmos_w 0.74}
            X {pmos_w 2.24}
        }
    }
}
