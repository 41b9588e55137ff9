# X = S ? A1 : A0, the DVL multiplexer: a transmission pair from each buffered data input
set cell {
    name newt_mux2_1
    ports {A0 A1 S X VDD VSS}
    networks {
        X {style dvl table 00110101 inputs {S A0 A1}}
    }
    sizes {
        nmos_w 0.74 pmos_w 1.12 l 0.13
        stages {
            A0_BUF {pmos_w 1.68}
            A1_BUF {pmos_w 1.68}
            X {nmos_w 1.48}
        }
    }
}
