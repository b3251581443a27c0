* -----------------------------------------------------------------------------
* macro_harness.spice  Supplies, input drivers and loads of the macro
* -----------------------------------------------------------------------------
* Each input comes from a kit buffer on the bench supply, so the macro sees
* real edges and a real source impedance. Each dout drives a kit buffer
* input and 10 fF of wire, as the next stage would.

* Device bypass skips the model of a device whose terminals moved less than
* the tolerances. It cut the run time of the macro by about a fifth. The KLU
* sparse solver cut function_short in low-voltage mode at tt from about 6 to
* 2.4 minutes with the same bits.
.option bypass=1 klu

.param tedge=100p
.param per={10n+10n*mode}

.include ../circuit/bilevel_store.spice
.include ../build/control.spice

* supplies, ramped from zero under reset
Vdd    vdd       0 PWL(0 0 4n {vdd})
Vlogic vdd_logic 0 PWL(0 0 4n {vdd})
Vbench vbench    0 PWL(0 0 4n {vdd})

* input drivers
Xd_clk s_clk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xd_rst_n s_rst_n 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
Xd_ce s_ce 0 0 vbench vbench ce sky130_fd_sc_hd__buf_2
Xd_we s_we 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
Xd_addr0 s_addr0 0 0 vbench vbench addr0 sky130_fd_sc_hd__buf_2
Xd_addr1 s_addr1 0 0 vbench vbench addr1 sky130_fd_sc_hd__buf_2
Xd_addr2 s_addr2 0 0 vbench vbench addr2 sky130_fd_sc_hd__buf_2
Xd_addr3 s_addr3 0 0 vbench vbench addr3 sky130_fd_sc_hd__buf_2
Xd_addr4 s_addr4 0 0 vbench vbench addr4 sky130_fd_sc_hd__buf_2
Xd_din0 s_din0 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_2
Xd_din1 s_din1 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_2
Xd_din2 s_din2 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_2
Xd_din3 s_din3 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_2
Xd_din4 s_din4 0 0 vbench vbench din4 sky130_fd_sc_hd__buf_2
Xd_din5 s_din5 0 0 vbench vbench din5 sky130_fd_sc_hd__buf_2
Xd_din6 s_din6 0 0 vbench vbench din6 sky130_fd_sc_hd__buf_2
Xd_din7 s_din7 0 0 vbench vbench din7 sky130_fd_sc_hd__buf_2
Vs_mode s_mode 0 PWL(0 0 4n {mode*vdd})
Xd_mode s_mode 0 0 vbench vbench mode sky130_fd_sc_hd__buf_2

* macro
Xdut clk rst_n ce we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 mode vdd 0 vdd_logic bilevel_store

* output loads
Xl_dout0 dout0 0 0 vbench vbench next0 sky130_fd_sc_hd__buf_1
Cl_dout0 dout0 0 10f
Xl_dout1 dout1 0 0 vbench vbench next1 sky130_fd_sc_hd__buf_1
Cl_dout1 dout1 0 10f
Xl_dout2 dout2 0 0 vbench vbench next2 sky130_fd_sc_hd__buf_1
Cl_dout2 dout2 0 10f
Xl_dout3 dout3 0 0 vbench vbench next3 sky130_fd_sc_hd__buf_1
Cl_dout3 dout3 0 10f
Xl_dout4 dout4 0 0 vbench vbench next4 sky130_fd_sc_hd__buf_1
Cl_dout4 dout4 0 10f
Xl_dout5 dout5 0 0 vbench vbench next5 sky130_fd_sc_hd__buf_1
Cl_dout5 dout5 0 10f
Xl_dout6 dout6 0 0 vbench vbench next6 sky130_fd_sc_hd__buf_1
Cl_dout6 dout6 0 10f
Xl_dout7 dout7 0 0 vbench vbench next7 sky130_fd_sc_hd__buf_1
Cl_dout7 dout7 0 10f
