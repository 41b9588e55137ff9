# Q takes D on the rising CLK and RESET_B low clears it: a master and a slave
# DICE latch. Each master node is written by its own clocked inverter, and
# each slave node by a clocked C-element of the two master nodes that hold
# its level, so that one disturbed master node cannot write the slave.
set cell {
    name newt_dfrbp_1
    ports {CLK D RESET_B Q Q_N VDD VSS}
    flop {clocked_on CLK next_state D clear RESET_B q Q q_n Q_N}
    gates {
        {inverter CLK_N CLK {nmos 0.74 pmos 1.12}}
        {inverter CLK_B CLK_N {nmos 0.74 pmos 1.12}}
        {nand2 DB D RESET_B {nmos 0.6 pmos 0.6}}
        {inverter D_P DB {nmos 0.5 pmos 0.74}}

        {dice m1 m2 m3 m4 {nmos 0.3 pmos 0.3}}
        {clocked_inverter m1 DB CLK_N CLK_B {nmos 0.5 pmos 0.74}}
        {clocked_inverter m2 D_P CLK_N CLK_B {nmos 0.5 pmos 0.74}}
        {clocked_inverter m3 DB CLK_N CLK_B {nmos 0.5 pmos 0.74}}
        {clocked_inverter m4 D_P CLK_N CLK_B {nmos 0.5 pmos 0.74}}
        {pullup m2 RESET_B {pmos 0.6}}
        {pullup m4 RESET_B {pmos 0.6}}

        {dice s1 s2 s3 s4 {nmos 0.3 pmos 0.3}}
        {clocked_celement s1 m2 m4 CLK_B CLK_N {nmos 0.6 pmos 0.84}}
        {clocked_celement s2 m3 m1 CLK_B CLK_N {nmos 0.6 pmos 0.84}}
        {clocked_celement s3 m4 m2 CLK_B CLK_N {nmos 0.6 pmos 0.84}}
        {clocked_celement s4 m1 m3 CLK_B CLK_N {nmos 0.6 pmos 0.84}}
        {pullup s2 RESET_B {pmos 0.6}}
        {pullup s4 RESET_B {pmos 0.6}}

        {inverter Q s2 {nmos 0.74 pmos 1.12}}
        {inverter Q_N s1 {nmos 0.74 pmos 1.12}}
    }
    sizes {l 0.13}
}
