# -----------------------------------------------------------------------------
# control.sdc  Controller clock, port budgets and analog loads
# -----------------------------------------------------------------------------

# =============================================================================
# Clock
# =============================================================================

# The flow closes at the fast-mode period. flow/timing.tcl sets
# control_period to 20 ns at the low-voltage corners before it reads this
# file.
if {![info exists ::control_period]} { set ::control_period 10.0 }
set period $::control_period

create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# =============================================================================
# Drive and loads
# =============================================================================

# Every input, clk too, comes from a sky130_fd_sc_hd__buf_2 on the bench.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Loads in pF: the analog input charge from flow/port_loads.sp at tt, plus
# the wire capacitor of the macro top.
set_load 0.0069 [get_ports {row[*] col}]        ;# 1.94 fF decoder or select driver input, 5 fF wire
set_load 0.0088 [get_ports launch]              ;# 3.85 fF replica row and select inputs, 5 fF wire in timing_chain
set_load 0.0122 [get_ports {data[*]}]           ;# 4.17 fF write driver din, 8 fF wire
set_load 0.0060 [get_ports pre_off]             ;# 3.00 fF precharge gate, 3 fF wire
set_load 0.0048 [get_ports wl_on]               ;# 1.84 fF wordline enable gate, 3 fF wire
set_load 0.0054 [get_ports {sense_on write_on}] ;# 2.37 fF sense or write enable gate, 3 fF wire

# =============================================================================
# Port budgets
# =============================================================================

# Budgets count from the mean clock arrival at the registers once the tree
# is built, and from the clk pin before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Inputs settle a quarter period before the rising edge that samples them,
# which is a quarter period after the falling edge. They must hold until the
# clock has reached the registers, the tree's insertion delay after the clk
# pin. An address or data bit that changes at the rising edge of clk itself
# can be taken as the next cycle's. Counting the settling time from the
# falling edge lets the falling-edge register that samples rst_n take it one
# phase later, as it does in the benches.
set inputs [all_inputs -no_clocks]

set_input_delay {*}$outside -clock_fall -max [expr {0.25 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 -add_delay $inputs

# A reset may also fall at 40% of the high phase, ending an open access.
set_input_delay {*}$outside -max [expr {0.4 * $period}] -add_delay [get_ports rst_n]

# Each output must settle within the clock phase that launched it. The rising
# edge launches the registers and the phases, and the falling edge ends the
# phases and returns launch low. An output must not change before the edge
# that launches it.
set outputs [all_outputs]

set_output_delay {*}$outside -max 0.0 $outputs
set_output_delay {*}$outside -min 0.0 -add_delay $outputs
set_output_delay {*}$outside -clock_fall -max 0.0 -add_delay $outputs
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay $outputs
