* -----------------------------------------------------------------------------
* pair.spice  Expected subcircuit of pair.v
* -----------------------------------------------------------------------------

.subckt pair clk en d0 d1 q0 q1 gclk tie vdd_logic vss
Xu_nand vdd_logic d1 vss vss vdd_logic vdd_logic n1 sky130_fd_sc_hd__nand2_1
Xu_flop clk n1 vss vss vdd_logic vdd_logic q1 sky130_fd_sc_hd__dfxtp_1
Xu_gate clk en vss vss vdd_logic vdd_logic gclk sky130_fd_sc_hd__dlclkp_1
Xu_buf d0 vss vss vdd_logic vdd_logic q0 sky130_fd_sc_hd__buf_1
Xu_tie vss vss vdd_logic vdd_logic tie open_u_tie_LO sky130_fd_sc_hd__conb_1
.ends pair
