* -----------------------------------------------------------------------------
* column_slice.spice  One column with its write driver and sense amplifier
* -----------------------------------------------------------------------------
* This is the drawn block, so it holds devices only. Its wire loads come from
* extraction. The data lines continue to the mux leg of the neighbouring
* column, which shares the write driver and the sense amplifier.
* column.spice brings column_core and the loaded column that the macro
* places beside each slice.

.include column.spice
.include write_driver.spice
.include sense_amp.spice

.subckt column_slice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sel sel_n dl dlb din wd_en sae dout vdd vss
Xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sel sel_n bl blb dl dlb vdd vss column_core
Xwrite din wd_en dl dlb vdd vss write_driver
Xsense dl dlb sae pre_n dout vdd vss sense_amp
.ends column_slice
