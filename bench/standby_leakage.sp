standby_leakage: array idle, precharge on
* -----------------------------------------------------------------------------
* standby_leakage.sp  Standby current of the 256-cell array
* -----------------------------------------------------------------------------
* The sixteen columns (cells, precharge and mux legs) run on their own
* source, so the figure is the array's alone. The periphery that holds them
* idle (wordline drivers, select driver, write drivers and sense amplifiers)
* runs on vdd. The cells start from a checkerboard.
* The columns are the schematic ones. The drawn slice has a single supply for
* its column, write driver and sense amplifier, so its extracted view cannot
* give the array's current alone, and a capacitance-only extraction adds no
* path for a static current.

.param vdd=1.8 mode=0

.include ../circuit/column_slice.spice
.include ../circuit/wordline_driver.spice
.include ../circuit/select_driver.spice
.include stimulus/array_state.spice

* supplies
Varray varray 0 {vdd}
Vdd    vdd    0 {vdd}

* idle controls through kit buffers: rows off, precharge on, column 0
Vs_row  s_row  0 {vdd}
Xd_row  s_row  0 0 vdd vdd row_n  sky130_fd_sc_hd__buf_4
Vs_pre  s_pre  0 0
Xd_pre  s_pre  0 0 vdd vdd pre_n  sky130_fd_sc_hd__buf_4
Vs_col  s_col  0 0
Xd_col  s_col  0 0 vdd vdd col    sky130_fd_sc_hd__buf_2
Vs_off  s_off  0 0
Xd_off  s_off  0 0 vdd vdd off    sky130_fd_sc_hd__buf_4
Xselect col sel sel_n vdd 0 select_driver

* wordline drivers, all rows deselected
Xwl0 row_n wl0 vdd 0 wordline_driver
Xwl1 row_n wl1 vdd 0 wordline_driver
Xwl2 row_n wl2 vdd 0 wordline_driver
Xwl3 row_n wl3 vdd 0 wordline_driver
Xwl4 row_n wl4 vdd 0 wordline_driver
Xwl5 row_n wl5 vdd 0 wordline_driver
Xwl6 row_n wl6 vdd 0 wordline_driver
Xwl7 row_n wl7 vdd 0 wordline_driver
Xwl8 row_n wl8 vdd 0 wordline_driver
Xwl9 row_n wl9 vdd 0 wordline_driver
Xwl10 row_n wl10 vdd 0 wordline_driver
Xwl11 row_n wl11 vdd 0 wordline_driver
Xwl12 row_n wl12 vdd 0 wordline_driver
Xwl13 row_n wl13 vdd 0 wordline_driver
Xwl14 row_n wl14 vdd 0 wordline_driver
Xwl15 row_n wl15 vdd 0 wordline_driver

* array: column pairs share data lines
Xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel sel_n dl0 dlb0 varray 0 column
Xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel_n sel dl0 dlb0 varray 0 column
Xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel sel_n dl1 dlb1 varray 0 column
Xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel_n sel dl1 dlb1 varray 0 column
Xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel sel_n dl2 dlb2 varray 0 column
Xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel_n sel dl2 dlb2 varray 0 column
Xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel sel_n dl3 dlb3 varray 0 column
Xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel_n sel dl3 dlb3 varray 0 column
Xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel sel_n dl4 dlb4 varray 0 column
Xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel_n sel dl4 dlb4 varray 0 column
Xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel sel_n dl5 dlb5 varray 0 column
Xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel_n sel dl5 dlb5 varray 0 column
Xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel sel_n dl6 dlb6 varray 0 column
Xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel_n sel dl6 dlb6 varray 0 column
Xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel sel_n dl7 dlb7 varray 0 column
Xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel_n sel dl7 dlb7 varray 0 column

* data-line periphery of each pair, idle
Xwrite0 off off dl0 dlb0 vdd 0 write_driver
Xsense0 dl0 dlb0 off pre_n dout0 vdd 0 sense_amp
Xnext0 dout0 0 0 vdd vdd next0 sky130_fd_sc_hd__buf_1
Xwrite1 off off dl1 dlb1 vdd 0 write_driver
Xsense1 dl1 dlb1 off pre_n dout1 vdd 0 sense_amp
Xnext1 dout1 0 0 vdd vdd next1 sky130_fd_sc_hd__buf_1
Xwrite2 off off dl2 dlb2 vdd 0 write_driver
Xsense2 dl2 dlb2 off pre_n dout2 vdd 0 sense_amp
Xnext2 dout2 0 0 vdd vdd next2 sky130_fd_sc_hd__buf_1
Xwrite3 off off dl3 dlb3 vdd 0 write_driver
Xsense3 dl3 dlb3 off pre_n dout3 vdd 0 sense_amp
Xnext3 dout3 0 0 vdd vdd next3 sky130_fd_sc_hd__buf_1
Xwrite4 off off dl4 dlb4 vdd 0 write_driver
Xsense4 dl4 dlb4 off pre_n dout4 vdd 0 sense_amp
Xnext4 dout4 0 0 vdd vdd next4 sky130_fd_sc_hd__buf_1
Xwrite5 off off dl5 dlb5 vdd 0 write_driver
Xsense5 dl5 dlb5 off pre_n dout5 vdd 0 sense_amp
Xnext5 dout5 0 0 vdd vdd next5 sky130_fd_sc_hd__buf_1
Xwrite6 off off dl6 dlb6 vdd 0 write_driver
Xsense6 dl6 dlb6 off pre_n dout6 vdd 0 sense_amp
Xnext6 dout6 0 0 vdd vdd next6 sky130_fd_sc_hd__buf_1
Xwrite7 off off dl7 dlb7 vdd 0 write_driver
Xsense7 dl7 dlb7 off pre_n dout7 vdd 0 sense_amp
Xnext7 dout7 0 0 vdd vdd next7 sky130_fd_sc_hd__buf_1

* Nothing moves after the first nanoseconds, so ngspice's own step serves.
* At ff_hot the figure read 0.029055 uA against 0.029056 uA with a 50 ps
* print step, in 12 s against 72 s.
.save i(Varray)
.tran 1n 40n

.meas tran array_avg avg i(Varray) from=30n to=40n
.meas tran leakage_ua param='-array_avg*1e6'
.end
