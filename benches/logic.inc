* Calibration logic through d_cosim

* The including deck defines the parameter vdd and includes the kit's
* standard-cell SPICE for sg13g2_buf_1. $ROOT is the project's root.
.subckt umbraslicer_logic clk rst_n en cal_req slice trim4 trim3 trim2 trim1 trim0 cal ready vdd vss

* Sample the inputs at mid-supply
abridge_in [clk rst_n en cal_req slice] [d_clk d_rst_n d_en d_cal_req d_slice] logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the logic
* The first node of each list is the most significant bit of the vector.
alogic [d_clk d_rst_n d_en d_cal_req d_slice] [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_ready] logic_core
.model logic_core d_cosim simulation="$ROOT/build/cosim/umbraslicer_cal_cosim.so" delay=10p

* Convert the outputs
abridge_out [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_ready]
+ [trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive cal_drive ready_drive] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

* Buffer every output with a kit cell
xbuffer_trim4 trim4 trim4_drive vdd vss sg13g2_buf_1
xbuffer_trim3 trim3 trim3_drive vdd vss sg13g2_buf_1
xbuffer_trim2 trim2 trim2_drive vdd vss sg13g2_buf_1
xbuffer_trim1 trim1 trim1_drive vdd vss sg13g2_buf_1
xbuffer_trim0 trim0 trim0_drive vdd vss sg13g2_buf_1
xbuffer_cal cal cal_drive vdd vss sg13g2_buf_1
xbuffer_ready ready ready_drive vdd vss sg13g2_buf_1

.ends umbraslicer_logic
