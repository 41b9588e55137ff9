# Test input for tests/cell.test: "drive" is no key of a cell description.
set cell {
    name newt_and2_1
    ports {A B X X_N VDD VSS}
    networks {
        X {style dvl table 0001 inputs {A B}}
        X_N {style dvl table 1110 inputs {A B}}
    }
    sizes {nmos_w 0.74 pmos_w 1.12 l 0.13}
    drive 2
}
