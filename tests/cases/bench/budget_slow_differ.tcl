# Tap budget case

set phases 8
set tap_buffer sky130_fd_sc_hd__clkbuf_8
set tap_edge_fastest_ps(fast) 91.2
set tap_edge_slowest_ps(tt) 184.8
set tap_edge_slowest_ps(slow) 256.0
set tap_edge_slowest_ps(slow_lowrc) 250.0
set spacing_excess_ps(100) 17.65
set spacing_excess_ps(200) 14.53
