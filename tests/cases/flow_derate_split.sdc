current_design keel_logic
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -early -net_delay 0.9700
set_timing_derate -late 1.0500
set_timing_derate -late -cell_check 1.0100
set_timing_derate -late -cell_delay 1.0200 [get_cells {_40_}]
