* umbraslicer wake bench

.include circuits/umbraslicer_analog.spice
.param vdd=1.2 vref=0.6
.csparam level={vdd}

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference and pads through 50 ohm
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
vpad padsrc 0 {vref+0.15}
rpad padsrc pad 50
vpadtrip padtripsrc 0 {vref}
rpadtrip padtripsrc padtrip 50

* enable at 5 ns, stored code, all through kit buffers
ven ensrc 0 pwl(0 0 5n 0 5.1n {vdd})
venon enonsrc 0 {vdd}
vcal calsrc 0 0
vsign signsrc 0 {vdd}
vmag magsrc 0 0
xben en ensrc vddl 0 sg13g2_buf_1
xbenon enon enonsrc vddl 0 sg13g2_buf_1
xbcal cal calsrc vddl 0 sg13g2_buf_1
xbt4 trim4 signsrc vddl 0 sg13g2_buf_1
xbm trimmag magsrc vddl 0 sg13g2_buf_1

* receiver that wakes, and an awake copy for its trip points
xdut pad vref out en cal trim4 trimmag trimmag trimmag trimmag vdd 0 umbraslicer_analog
xtrip padtrip vref outtrip enon cal trim4 trimmag trimmag trimmag trimmag vdd 0 umbraslicer_analog
cload out 0 50f
cloadtrip outtrip 0 50f

.control
* print records with 12 digits, so that close time points stay apart
set numdgt=12
let half = level/2

* trip points at codes +0, +15 and -15
op
let ref = v(vrefsrc)
let padhigh = ref + 0.15
let padlow = ref - 0.15
set pad_high = "$&padhigh"
set pad_low = "$&padlow"
dc vpadtrip 0.45 0.75 0.0005
meas dc trip0 when v(outtrip)=$&half rise=1
let t0 = trip0*1000
set trip_code0 = "$&t0"
alter vmag dc = $&level
dc vpadtrip 0.45 0.75 0.0005
meas dc trip15 when v(outtrip)=$&half rise=1
let t15 = trip15*1000
let padmid = ($trip_code0 + t15)/2000
set pad_mid = "$&padmid"
set trip_code15 = "$&t15"
alter vsign dc = 0
dc vpadtrip 0.45 0.75 0.0005
meas dc tripm15 when v(outtrip)=$&half rise=1
let tm15 = tripm15*1000
let padmidm = ($trip_code0 + tm15)/2000
set pad_mid_minus = "$&padmidm"
alter vsign dc = $&level
echo "trip_code0_mv = $trip_code0"
echo "trip_code15_mv = $trip_code15"
echo "trip_code_minus15_mv = $&tm15"

* wake, pad 150 mV above vref
* A 20 ps step gave the valid times of a 10 ps step within 3 ps at slow, in half the time.
alter vmag dc = 0
alter vpad dc = $pad_high
tran 20p 56n
wrdata wake_high.dat v(out) v(en) v(xdut.nw)

* wake, pad 150 mV below vref
alter vmag dc = 0
alter vpad dc = $pad_low
tran 20p 56n
wrdata wake_low.dat v(out) v(en) v(xdut.nw)

* wake, code +15 stored, pad midway between the trip points of +0 and +15
alter vmag dc = $&level
alter vpad dc = $pad_mid
tran 20p 56n
wrdata wake_code15.dat v(out) v(en) v(xdut.nw)

* wake, code -15 stored, pad midway between the trip points of +0 and -15
alter vsign dc = 0
alter vpad dc = $pad_mid_minus
tran 20p 56n
wrdata wake_code_minus15.dat v(out) v(en) v(xdut.nw)
.endc
.end
