# ==========================================================================
# constraint.sdc  Timing constraints of ninrow_trim
# ==========================================================================
current_design ninrow_trim

# --------------------------------------------------------------------------
# Clock
# --------------------------------------------------------------------------
set period      20.0
set derate      0.05
set host_io_pct 0.20
set host_min    1.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The SDC is read again once the tree is built, and create_clock above makes
# the clock ideal again, so it is set propagated here.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# --------------------------------------------------------------------------
# On-chip variation
# --------------------------------------------------------------------------
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late  [expr {1.0 + $derate}]

# --------------------------------------------------------------------------
# Drive and load
# --------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# --------------------------------------------------------------------------
# Macro pins
# --------------------------------------------------------------------------
# Macro setup 1.5 ns and hold 1.0 ns at its rising clk edge are design
# values, not characterised figures of the macro. Its pins are launched on
# the falling edge, so they have half a period against these.
set macro_setup  1.5
set macro_hold   1.0
set macro_inputs [get_ports {mem_ce mem_we mem_addr[*] mem_din[*] mem_tap[*] mem_rrdv_en}]

set_output_delay -clock clk -max $macro_setup            $macro_inputs
set_output_delay -clock clk -min [expr {-$macro_hold}]   $macro_inputs

# Read data is valid at most 6 ns and held at least 1.5 ns after the edge.
set_input_delay  -clock clk -max 6.0 [get_ports {mem_dout[*]}]
set_input_delay  -clock clk -min 1.5 [get_ports {mem_dout[*]}]

# --------------------------------------------------------------------------
# Host ports
# --------------------------------------------------------------------------
# The host is on the same clock. It takes 20% of the period on either side,
# and its earliest change comes 1 ns after the edge.
set host_inputs  [get_ports {rrdv_en retrim host_req host_we host_addr[*] host_din[*]}]
set host_outputs [get_ports {host_ack host_dout[*] trim_done trim_fail trim_code[*]}]
set host_delay   [expr {$period * $host_io_pct}]

set_input_delay  -clock clk -max $host_delay $host_inputs
set_input_delay  -clock clk -min $host_min   $host_inputs
set_output_delay -clock clk -max $host_delay $host_outputs
set_output_delay -clock clk -min 0.0         $host_outputs

# --------------------------------------------------------------------------
# Asynchronous inputs
# --------------------------------------------------------------------------
# por_n, rst_n and vddl_ok each enter a two-stage synchroniser (the resets
# only assert through it asynchronously). They are given a zero input delay
# as a time origin, then a bound of half a period and no hold check.
set async_inputs [get_ports {por_n rst_n vddl_ok}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
