* Calibration logic through d_cosim, driving the model straight from its bridges

* The model reads its controls as logic levels, so the kit buffers of
* benches/logic.inc are left out here. Their transistors took 95% of the
* time of a wake. The including deck defines the parameter vdd. $ROOT is
* the project's root.
.subckt umbraslicer_logic_direct clk rst_n en cal_req slice trim4 trim3 trim2 trim1 trim0 cal ready vdd vss

* Sample the inputs at mid-supply
abridge_in [clk rst_n en cal_req slice] [d_clk d_rst_n d_en d_cal_req d_slice] logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the logic
* The first node of each list is the most significant bit of the vector.
alogic [d_clk d_rst_n d_en d_cal_req d_slice] [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_ready] logic_core
.model logic_core d_cosim simulation="$ROOT/build/cosim/umbraslicer_cal_cosim.so" delay=10p

* Drive the outputs
abridge_out [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_ready] [trim4 trim3 trim2 trim1 trim0 cal ready] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

.ends umbraslicer_logic_direct
