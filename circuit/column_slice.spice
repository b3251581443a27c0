* -----------------------------------------------------------------------------
* column_slice.spice  One column with its write driver and sense amplifier
* -----------------------------------------------------------------------------
* The data lines continue to the mux leg of the neighbouring column, which
* shares the write driver and the sense amplifier.

.include column.spice
.include write_driver.spice
.include sense_amp.spice

.subckt column_slice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sel sel_n dl dlb din wd_en sae dout vdd vss
Xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sel sel_n dl dlb vdd vss column
Xwrite din wd_en dl dlb vdd vss write_driver
Xsense dl dlb sae dout vdd vss sense_amp

* wire loads
CWDL   dl    vss 8f  $ 40 um of data line over two columns and the periphery
CWDLB  dlb   vss 8f  $ 40 um of data line over two columns and the periphery
CWSAE  sae   vss 2f  $ 10 um crossing of two columns
CWWDEN wd_en vss 2f  $ 10 um crossing of two columns
.ends column_slice
