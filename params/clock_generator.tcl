# Clock generator parameters

set delay_stages                  8
set delay_vctrl_low_v             0.8
set delay_pfet_width_um           3
set delay_pfet_length_um          0.15
set delay_input_nfet_width_um     2
set delay_input_nfet_length_um    0.15
set delay_starving_nfet_width_um  2
set delay_starving_nfet_length_um 1.1
set delay_load_mim_side_um        2.2
