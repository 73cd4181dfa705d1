# umbraslicer_cal constraints

current_design umbraslicer_cal

# calibration clock, 20 MHz
set clk_period 50
create_clock -name clk -period $clk_period [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# boundary
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# asynchronous inputs
# en and slice each enter a two-flop synchroniser, and cal_req a latch that
# en closes as it rises, two clocks before the synchronised en lets the search
# start. en also raises cal through gates alone, with no clock. rst_n releases
# only flops whose next state equals their reset state until a search has run,
# so a release at any edge leaves them as they were. None of these paths has a
# clock relation to meet.
set_false_path -from [get_ports {rst_n en cal_req slice}]

# outputs to the DAC and the mux
# A trial code must settle within 20 ns of the edge that sets it, which leaves
# 30 ns of the cycle to the DAC and the slicer before the next edge samples.
set_output_delay 30 -clock clk [get_ports {trim[*] cal ready}]
