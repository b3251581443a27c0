* -----------------------------------------------------------------------------
* bitcell.spice  Six-transistor cell from two crossed halves
* -----------------------------------------------------------------------------

.include bitcell_half.spice

.subckt bitcell bl blb wl vdd vss
Xtrue bl  wl q  qb vdd vss bitcell_half
Xcomp blb wl qb q  vdd vss bitcell_half
.ends bitcell
