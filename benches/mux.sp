* input mux testbench

.param vdd=1.2 vref=0.6
.include circuits/input_mux.spice
.include circuits/well_bias.spice

* supplies, the load on its own so that vdd carries the mux alone
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vmid mid 0 {vdd/2}

* reference through 50 ohm
vref vref_source 0 {vref}
rref vref_source vref 50

* pad through 50 ohm with 0.5 ns edges
* The pad sits at vdd, then at 0 in sleep, then swings 150 mV about vref.
vpad pad_source 0 pwl(0 {vdd} 12n {vdd} 12.5n 0 25n 0 25.5n {vref-0.15}
+ 33n {vref-0.15} 33.5n {vref+0.15} 38n {vref+0.15} 38.5n {vref-0.15}
+ 46n {vref-0.15} 46.5n {vref+0.15} 51n {vref+0.15} 51.5n {vref-0.15})
rpad pad_source pad 50

* control pairs, each complement one gate delay behind its true signal
ven en_source 0 pwl(0 0 28n 0 28.1n {vdd})
venb enb_source 0 pwl(0 {vdd} 28.05n {vdd} 28.15n 0)
vcal cal_source 0 pwl(0 0 41n 0 41.1n {vdd} 56n {vdd} 56.1n 0)
vcalb calb_source 0 pwl(0 {vdd} 41.05n {vdd} 41.15n 0 56.05n 0 56.15n {vdd})
ren en_source en 200
renb enb_source enb 200
rcal cal_source cal 200
rcalb calb_source calb 200

* device under test
xmux pad vref inp inm en enb cal calb nw vdd 0 input_mux

* well of the PMOS gates, from the load's supply so that vdd carries the mux alone
xwell nw en enb vload 0 well_bias

* input gates of the stage on each input, drains at mid-supply
xloadpn mid inp 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xloadpp mid inp vload vload sg13_lv_pmos w=16u l=0.13u ng=8
xloadmn mid inm 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xloadmp mid inm vload vload sg13_lv_pmos w=16u l=0.13u ng=8

.tran 1p 64n 0 5p

* measure sleep leakage, pad at vdd then at 0, adding the inward currents
.meas tran ipad_high avg i(vpad) from=8n to=12n
.meas tran iref_high avg i(vref) from=8n to=12n
.meas tran idd_high avg i(vdd) from=8n to=12n
.meas tran ipad_low avg i(vpad) from=20n to=24n
.meas tran iref_low avg i(vref) from=20n to=24n
.meas tran idd_low avg i(vdd) from=20n to=24n
.meas tran leak_pad_high_na param='(max(0, -ipad_high) + max(0, -iref_high) + max(0, -idd_high))*1e9'
.meas tran leak_pad_low_na param='(max(0, -ipad_low) + max(0, -iref_low) + max(0, -idd_low))*1e9'
.meas tran iq_leak_na param='max(leak_pad_high_na, leak_pad_low_na)'

* check that inp stays on vref in sleep
.meas tran inp_high avg v(inp) from=8n to=12n
.meas tran inp_low avg v(inp) from=20n to=24n
.meas tran sleep_inp_error_mv param='max(abs(inp_high - vref), abs(inp_low - vref))*1e3'

* measure data delay, pad crossing vref to inp crossing vref
* The window opens 4 ns after en, past the data gate's turn-on, whose first swing of inp is no data edge.
.meas tran trise trig v(pad) val={vref} rise=1 td=32n targ v(inp) val={vref} rise=1 td=32n
.meas tran tfall trig v(pad) val={vref} fall=1 td=32n targ v(inp) val={vref} fall=1 td=32n
.meas tran delay_rise_ps param='trise*1e12'
.meas tran delay_fall_ps param='tfall*1e12'
.meas tran delay_sum_ps param='delay_rise_ps + delay_fall_ps'

* measure the data gate's turn-on after en
.meas tran tdata_on trig v(en) val={vdd/2} rise=1 targ v(xmux.nd) val={vdd/2} fall=1
.meas tran data_on_delay_ps param='tdata_on*1e12'

* measure break before make at the wake and at both ends of the calibration
* Each gap runs from the last device of one gate turning off to the first of
* the other turning on: nd low and dn high turn the data gate on, cn high and
* cp low the calibration gate.
.meas tran tgap_wake trig v(xmux.cp) val={vdd/2} rise=1 targ v(xmux.nd) val={vdd/2} fall=1
.meas tran tgap_cal trig v(xmux.dn) val={vdd/2} fall=1 td=40n targ v(xmux.cn) val={vdd/2} rise=1 td=40n
.meas tran tgap_end trig v(xmux.cp) val={vdd/2} rise=1 td=55n targ v(xmux.nd) val={vdd/2} fall=1 td=55n
.meas tran gap_wake_ps param='tgap_wake*1e12'
.meas tran gap_cal_start_ps param='tgap_cal*1e12'
.meas tran gap_cal_end_ps param='tgap_end*1e12'
.meas tran break_before_make_ps param='min(min(gap_wake_ps, gap_cal_start_ps), gap_cal_end_ps)'

* measure what reaches inp from the pad during calibration
.meas tran inp_cal_pp pp v(inp) from=45n to=56n
.meas tran cal_feedthrough_mv param='inp_cal_pp*1e3'

.end
