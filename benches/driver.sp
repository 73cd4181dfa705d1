* output driver testbench

.param vdd=1.2
.include circuits/output_driver.spice
.include circuits/well_bias.spice

* supplies, the well bias on its own so that vdd carries the driver alone
vdd vdd 0 {vdd}
vwell vwell 0 {vdd}

* awake until 23 ns, so nw is biased while in toggles and at vdd once in holds high
ven en 0 pwl(0 {vdd} 23n {vdd} 23.1n 0)
venb enb 0 pwl(0 0 23n 0 23.1n {vdd})
xwell nw en enb vwell 0 well_bias

* feed an so-like 1010 pattern at 400 Mb/s, then hold in high as in sleep
* Levels stop 5% short of the rails and edges take 375 ps, as the stage output does.
vin in_source 0 pwl(0 {0.05*vdd} 1n {0.05*vdd} 1.375n {0.95*vdd}
+ 3.5n {0.95*vdd} 3.875n {0.05*vdd} 6n {0.05*vdd} 6.375n {0.95*vdd}
+ 8.5n {0.95*vdd} 8.875n {0.05*vdd} 11n {0.05*vdd} 11.375n {0.95*vdd}
+ 13.5n {0.95*vdd} 13.875n {0.05*vdd} 16n {0.05*vdd} 16.375n {0.95*vdd}
+ 18.5n {0.95*vdd} 18.875n {0.05*vdd} 21n {0.05*vdd} 21.375n {vdd})
rin in_source in 50

* device under test and its next stage
xdriver in out nw vdd 0 output_driver
cload out 0 50f

.tran 1p 30n 0 5p

* measure delay on the third period
.meas tran tphl trig v(in) val={vdd/2} rise=3 targ v(out) val={vdd/2} fall=3
.meas tran tplh trig v(in) val={vdd/2} fall=3 targ v(out) val={vdd/2} rise=3
.meas tran tphl_ps param='tphl*1e12'
.meas tran tplh_ps param='tplh*1e12'
.meas tran delay_sum_ps param='tphl_ps + tplh_ps'

* measure supply current over four whole periods
.meas tran idd_avg avg i(vdd) from=1.1875n to=21.1875n
.meas tran idd_ua param='-idd_avg*1e6'

* check the phase at the middle of a high and a low input bit
.meas tran out_at_in_high find v(out) at=12.5n
.meas tran out_at_in_low find v(out) at=15n
.meas tran phase_ok param='(out_at_in_high < 0.1*vdd) && (out_at_in_low > 0.9*vdd) ? 1 : 0'

* measure the current with in held at vdd, as in sleep
.meas tran idd_hold avg i(vdd) from=26n to=30n
.meas tran idd_hold_na param='-idd_hold*1e9'

.end
