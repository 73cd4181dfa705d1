* umbraslicer calibration bench

.include circuits/umbraslicer_analog.spice
.include benches/logic.inc
.include benches/prbs7_calib.inc
.param vdd=1.2 vref=0.6
.csparam level={vdd}

* receiver first
* It takes the first mismatch draws of a seed, so sample N here is the same
* receiver as sample N of the trip bench.
xdut pad vref out en cal trim4 trim3 trim2 trim1 trim0 vdd 0 umbraslicer_analog
cload out 0 50f

* supplies, the logic and bench cells on their own
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference through 50 ohm
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50

* pad is PRBS7 from 300 ns to 800 ns, through the calibration, then a slow triangle for the trip point
* The data source holds vref+0.15 V outside its record, so the triangle is offset by -0.15 V.
vramp padmid padsrc pwl(0 0 805n 0 810n -0.17 840n -0.13 870n -0.17)
rpad padmid pad 50

* reset, enable, request and clock
* The receiver sleeps until 351 ns and wakes 1 ns after the clock edge at 350 ns. The untrimmed offset
* comes from the trip bench on the same samples, so no wake with a stored code comes first.
* The search is clocked at 50 MHz, not the part's 20 MHz, and the clock runs only from 310 ns to
* 820 ns, because every clock edge costs many time steps. At slow, out crosses 13.2 ns after the pad
* steps from 20 mV beyond the trip point to 0.03 mV past it, inside the 20 ns cycle.
vrst rstsrc 0 pwl(0 0 2n 0 2.1n {vdd})
ven ensrc 0 pwl(0 0 351n 0 351.1n {vdd})
vreq reqsrc 0 pwl(0 0 280n 0 280.1n {vdd})
vclk clksrc 0 pulse(0 {vdd} 310n 0.1n 0.1n 9.9n 20n 26)
xbclk clk clksrc vddl 0 sg13g2_buf_1
xben en ensrc vddl 0 sg13g2_buf_1

* logic
xlogic clk rstsrc en reqsrc out trim4 trim3 trim2 trim1 trim0 cal ready vddl 0 umbraslicer_logic

.control
* print figures with 12 digits
set numdgt=12

* run with steps of up to 1 ns
* At slow the trip points moved by under 0.001 mV against the default 50 ps limit.
tran 50p 870n 0 1n
let half = level/2

* trip point after calibration, the mean of a rising and a falling crossing
meas tran upcal when v(out)=$&half rise=1 from=810n to=840n
meas tran downcal when v(out)=$&half fall=1 from=840n to=870n
meas tran pupcal find v(pad) at=upcal
meas tran pdowncal find v(pad) at=downcal
meas tran ref find v(vref) at=100n
let after = abs((pupcal + pdowncal)/2 - ref)*1000
let signed_after = ((pupcal + pdowncal)/2 - ref)*1000
echo "offset_after_mv = $&after"
echo "offset_after_signed_mv = $&signed_after"

* charge drawn from the pad while calibrating
meas tran tcal when v(en)=$&half rise=1
meas tran tready when v(ready)=$&half rise=1 from=300n
meas tran qpad integ i(vramp) from=tcal to=tready
let charge = abs(qpad)*1e15
* This figure moves with the time step, because ready rises during a data edge.
echo "pad_charge_fc = $&charge"

* inp held at vref while calibrating
* The stage's wake kicks inp through its gates for under a nanosecond, so the
* check starts 20 ns after en, still a clock cycle before the first trial, and
* ends as cal falls. The kick is printed on its own.
meas tran tcalend when v(cal)=$&half fall=1 from=tcal
let settled = tcal + 20e-9
let inp_offset = abs(v(xdut.inp) - v(vref))
meas tran inpmax max inp_offset from=$&settled to=tcalend
meas tran inpkick max inp_offset from=tcal to=$&settled
let excursion = inpmax*1000
let kick = inpkick*1000
echo "inp_excursion_mv = $&excursion"
echo "inp_wake_kick_mv = $&kick"

* data gate held off while calibrating, nd at vdd and dn at vss
meas tran ndmin min v(xdut.xmux.nd) from=tcal to=tcalend
meas tran dnmax max v(xdut.xmux.dn) from=tcal to=tcalend
let drive = level - ndmin
if dnmax > drive
  let drive = dnmax
end
echo "data_gate_drive_v = $&drive"
meas tran calmax max v(cal) from=300n to=350n
echo "cal_asleep_v = $&calmax"

* stored code after calibration
meas tran code4 find v(trim4) at=805n
meas tran code3 find v(trim3) at=805n
meas tran code2 find v(trim2) at=805n
meas tran code1 find v(trim1) at=805n
meas tran code0 find v(trim0) at=805n
let magnitude = 8*(code3 gt half) + 4*(code2 gt half) + 2*(code1 gt half) + (code0 gt half)
let sign = 2*(code4 gt half) - 1
let code = sign*magnitude
echo "code_after = $&code"
.endc
.end
