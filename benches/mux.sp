* input mux testbench

.param vdd=1.2 vref=0.6
.include circuits/input_mux.spice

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
vcal cal_source 0 pwl(0 0 41n 0 41.1n {vdd})
vcalb calb_source 0 pwl(0 {vdd} 41.05n {vdd} 41.15n 0)
ren en_source en 200
renb enb_source enb 200
rcal cal_source cal 200
rcalb calb_source calb 200

* device under test
xmux pad vref inp inm en enb cal calb vdd 0 input_mux

* input gates of the stage on each input, drains at mid-supply
xloadpn mid inp 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xloadpp mid inp vload vload sg13_lv_pmos w=16u l=0.13u ng=8
xloadmn mid inm 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xloadmp mid inm vload vload sg13_lv_pmos w=16u l=0.13u ng=8

.tran 1p 56n 0 5p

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
.meas tran trise trig v(pad) val={vref} rise=1 td=30n targ v(inp) val={vref} rise=1 td=30n
.meas tran tfall trig v(pad) val={vref} fall=1 td=30n targ v(inp) val={vref} fall=1 td=30n
.meas tran delay_rise_ps param='trise*1e12'
.meas tran delay_fall_ps param='tfall*1e12'
.meas tran delay_sum_ps param='delay_rise_ps + delay_fall_ps'

* measure what reaches inp from the pad during calibration
.meas tran inp_cal_pp pp v(inp) from=45n to=56n
.meas tran cal_feedthrough_mv param='inp_cal_pp*1e3'

.end
