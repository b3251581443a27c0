.. ----------------------------------------------------------------------------
.. design_notes.rst  Failures met in design, with cause and fix
.. ----------------------------------------------------------------------------

Design notes
============

Each failure met while the macro was brought up is kept here, with its cause
and its fix. Figures name the run that showed them.

1 Decoder wire loads with clashing names
----------------------------------------

The first whole-macro run of function_short stopped before the transient with
ngspice's "device already exists". The generator of row_decoder.spice named
the wire load of input buffer B0 and that of predecoder line B0 both CWB0.
The predecoder line loads are now named CWP followed by the line.

2 Write trip read low with coarse time steps
--------------------------------------------

With the default maximum time step, the write_trip transient stepped over the
flip of the cell and placed the trip up to 25 mV low. The bitline ramp now
takes 2 us with a maximum step of 0.2 ns, which reads about 4 mV below the DC
sweep, the safe side of the row.

3 Cost of the whole-macro transients
------------------------------------

The macro holds about 3,000 MOSFETs, and each ngspice run of it takes about
2.2 GB. With a print step of 20 ps, ngspice also held its internal step to
20 ps, and function_short took 12 minutes at tt in fast mode. The function
benches now print every 100 ps and read_access every 50 ps, which leaves the
internal step to ngspice's error control. On the same read at ss_cold, -40 C,
1.71 V, read_access moved from 2.061 ns (10 ps) to 2.128 ns (50 ps), and the
decode margin from 0.2431 to 0.2429 ns. The coarser step reads access about
3% long, the safe side of the row.

4 Decode margin short of its aim at ss, -40 C, 1.45 V
------------------------------------------------------

The first replica gave a decode margin of 0.381 ns at ss_cold, -40 C,
1.45 V, low-voltage mode, which is 23.3% of the replica's own delay from clk
to its end (read_access, signoff sim at ss_cold). The aim is 25% at ss and fs,
-40 C, 1.45 V. Two inverters now follow the point where both replica ends
have arrived. The same run then gave 0.495 ns, or 30.4%, and access grew from
4.72 to 4.84 ns. At fs_cold, -40 C, 1.45 V the first replica already gave
29.9%.
