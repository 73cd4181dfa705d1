cosim smoke test of the calibration logic

* The slicer is a behavioural comparator with a known offset of +3.3 steps
* of 1 mV, so the search must store code -3 (residual -0.2 mV).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/logic.inc
.temp 27

.param vdd=1.2 vref=0.6 offset=3.3m step=1m

* Supplies and stimulus
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 0 30n 0 31n {vdd})
ven en 0 pwl(0 0 201n 0 202n {vdd} 1500n {vdd} 1501n 0 1700n 0 1701n {vdd})
vreq cal_req 0 pwl(0 {vdd} 1550n {vdd} 1551n 0)
vdata data 0 pulse({vref-0.15} {vref+0.15} 0 0.5n 0.5n 12n 25n)

* Slicer model
* The half unit is on only while cal is low, and inp is vref while cal is high.
.func bit(node) {u(node - vdd/2)}
bsign sign 0 v={2*bit(v(trim4)) - 1}
bmagnitude magnitude 0 v={8*bit(v(trim3)) + 4*bit(v(trim2)) + 2*bit(v(trim1)) + bit(v(trim0))}
btrip trip 0 v={vref + offset + v(sign)*(v(magnitude) + 0.5*(1 - bit(v(cal))))*step}
binp inp 0 v={bit(v(cal))*vref + (1 - bit(v(cal)))*v(data)}
bslice slice_ideal 0 v={vdd*u(v(inp) - v(trip))}
rslice slice_ideal slice 1k
cslice slice 0 20f

xlogic clk rst_n en cal_req slice trim4 trim3 trim2 trim1 trim0 cal ready vdd vss umbraslicer_logic
cload4 trim4 0 5f
cload3 trim3 0 5f
cload2 trim2 0 5f
cload1 trim1 0 5f
cload0 trim0 0 5f
cloadc cal 0 5f
cloadr ready 0 5f

.control
tran 0.2n 1900n
meas tran t_en when v(en)=0.6 rise=1
meas tran t_cal when v(cal)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_cal_fall when v(cal)=0.6 fall=1
meas tran code_sign find v(trim4) at=1450n
meas tran code_8 find v(trim3) at=1450n
meas tran code_4 find v(trim2) at=1450n
meas tran code_2 find v(trim1) at=1450n
meas tran code_1 find v(trim0) at=1450n
meas tran wake_sign find v(trim4) at=1850n
meas tran wake_8 find v(trim3) at=1850n
meas tran wake_4 find v(trim2) at=1850n
meas tran wake_2 find v(trim1) at=1850n
meas tran wake_1 find v(trim0) at=1850n
meas tran wake_cal_max max v(cal) from=1702n to=1900n
meas tran wake_ready find v(ready) at=1850n
let magnitude = 8*(code_8 gt 0.6) + 4*(code_4 gt 0.6) + 2*(code_2 gt 0.6) + (code_1 gt 0.6)
let code = (2*(code_sign gt 0.6) - 1)*magnitude
let wake_magnitude = 8*(wake_8 gt 0.6) + 4*(wake_4 gt 0.6) + 2*(wake_2 gt 0.6) + (wake_1 gt 0.6)
let wake_code = (2*(wake_sign gt 0.6) - 1)*wake_magnitude
let cal_delay_ns = (t_cal - t_en)*1e9
let ready_cycles = (t_ready - t_en)/50n
let ready_lag_ns = (t_ready - t_cal_fall)*1e9
echo "smoke_code = $&code"
echo "smoke_cal_delay_ns = $&cal_delay_ns"
echo "smoke_ready_cycles = $&ready_cycles"
echo "smoke_ready_lag_ns = $&ready_lag_ns"
echo "smoke_wake_code = $&wake_code"
echo "smoke_wake_cal_max_v = $&wake_cal_max"
echo "smoke_wake_ready_v = $&wake_ready"
quit
.endc

.end
