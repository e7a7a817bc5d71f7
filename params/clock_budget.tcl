# Clock generator budget

# Written by sizing/sizing.tcl (make sizing) from its study; run it again rather than edit.
# Edges are 10 to 90 % at the filter's tap pins, under the load of one tap wire and
# two phase drivers. The dead time is the gap at half supply from phase k falling
# to phase k+1 rising, at the switch gates.
set phases 8
set tap_buffer sky130_fd_sc_hd__clkbuf_8
set tap_wire_um 263.2
set tap_wire_ff 46.6
set gate_wire_ff 9.1
set tap_edge_fastest_ps(tt) 126.1
set tap_edge_slowest_ps(tt) 184.8
set tap_edge_fastest_ps(slow) 206.0
set tap_edge_slowest_ps(slow) 256.0
set tap_edge_fastest_ps(slow_lowrc) 206.0
set tap_edge_slowest_ps(slow_lowrc) 256.0
set tap_edge_fastest_ps(fast) 91.2
set tap_edge_slowest_ps(fast) 162.4
set spacing_loop_ps(100) 4.00
set spacing_cell_ps(100) 6.25
set spacing_buffer_ps(100) 7.40
set spacing_excess_ps(100) 17.65
set spacing_loop_ps(200) 4.00
set spacing_cell_ps(200) 3.12
set spacing_buffer_ps(200) 7.40
set spacing_excess_ps(200) 14.53
set dead_time_min_ps 22.9
set dead_time_max_ps 55.3
set power_fast_mw 3.213
set tap_power_fast_mw 0.674
