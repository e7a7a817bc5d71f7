# Tap budget case

set phases 8
set tap_buffer {
