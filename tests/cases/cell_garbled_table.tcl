# Test input for tests/cell.test: the X_N table holds a 2.
set cell {
    name newt_and2_1
    ports {A B X X_N VDD VSS}
    networks {
        X {style dvl table 0001 inputs {A B}}
        X_N {style dvl table 1120 inputs {A B}}
    }
    sizes {nmos_w 0.74 pmos_w 1.12 l 0.13}
}
