* umbraslicer trim bench

.include circuits/umbraslicer_analog.spice
.param vdd=1.2 vref=0.6 span=0.1 ramp=200n
.csparam level={vdd}

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference, and a slow triangle on the pad
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
vpad padsrc 0 pwl(0 {vref-span} 5n {vref-span} {5n+ramp} {vref+span} {5n+2*ramp} {vref-span})
rpad padsrc pad 50

* controls through kit buffers
ven ensrc 0 {vdd}
vcal calsrc 0 0
vsign signsrc 0 0
vmag3 mag3src 0 0
vmag2 mag2src 0 0
vmag1 mag1src 0 0
vmag0 mag0src 0 0
xben en ensrc vddl 0 sg13g2_buf_1
xbcal cal calsrc vddl 0 sg13g2_buf_1
xbt4 trim4 signsrc vddl 0 sg13g2_buf_1
xbt3 trim3 mag3src vddl 0 sg13g2_buf_1
xbt2 trim2 mag2src vddl 0 sg13g2_buf_1
xbt1 trim1 mag1src vddl 0 sg13g2_buf_1
xbt0 trim0 mag0src vddl 0 sg13g2_buf_1

* receiver and its next stage
xdut pad vref out en cal trim4 trim3 trim2 trim1 trim0 vdd 0 umbraslicer_analog
cload out 0 50f

.control
let half = level/2

* code -15
alter vsign dc = 0
alter vmag3 dc = $&level
alter vmag2 dc = $&level
alter vmag1 dc = $&level
alter vmag0 dc = $&level
tran 0.1n 405n
meas tran tup when v(out)=$&half rise=1
meas tran tdown when v(out)=$&half fall=1
meas tran padup find v(pad) at=tup
meas tran paddown find v(pad) at=tdown
let trip = (padup + paddown)/2*1000
set trip_m15 = "$&trip"

* code -1
alter vsign dc = 0
alter vmag3 dc = 0
alter vmag2 dc = 0
alter vmag1 dc = 0
alter vmag0 dc = $&level
tran 0.1n 405n
meas tran tup when v(out)=$&half rise=1
meas tran tdown when v(out)=$&half fall=1
meas tran padup find v(pad) at=tup
meas tran paddown find v(pad) at=tdown
let trip = (padup + paddown)/2*1000
set trip_m1 = "$&trip"

* code -0
alter vsign dc = 0
alter vmag3 dc = 0
alter vmag2 dc = 0
alter vmag1 dc = 0
alter vmag0 dc = 0
tran 0.1n 405n
meas tran tup when v(out)=$&half rise=1
meas tran tdown when v(out)=$&half fall=1
meas tran padup find v(pad) at=tup
meas tran paddown find v(pad) at=tdown
let trip = (padup + paddown)/2*1000
set trip_m0 = "$&trip"

* code +0
alter vsign dc = $&level
alter vmag3 dc = 0
alter vmag2 dc = 0
alter vmag1 dc = 0
alter vmag0 dc = 0
tran 0.1n 405n
meas tran tup when v(out)=$&half rise=1
meas tran tdown when v(out)=$&half fall=1
meas tran padup find v(pad) at=tup
meas tran paddown find v(pad) at=tdown
let trip = (padup + paddown)/2*1000
set trip_p0 = "$&trip"

* code +1
alter vsign dc = $&level
alter vmag3 dc = 0
alter vmag2 dc = 0
alter vmag1 dc = 0
alter vmag0 dc = $&level
tran 0.1n 405n
meas tran tup when v(out)=$&half rise=1
meas tran tdown when v(out)=$&half fall=1
meas tran padup find v(pad) at=tup
meas tran paddown find v(pad) at=tdown
let trip = (padup + paddown)/2*1000
set trip_p1 = "$&trip"

* code +15
alter vsign dc = $&level
alter vmag3 dc = $&level
alter vmag2 dc = $&level
alter vmag1 dc = $&level
alter vmag0 dc = $&level
tran 0.1n 405n
meas tran tup when v(out)=$&half rise=1
meas tran tdown when v(out)=$&half fall=1
meas tran padup find v(pad) at=tup
meas tran paddown find v(pad) at=tdown
let trip = (padup + paddown)/2*1000
set trip_p15 = "$&trip"

* figures in mV about vref
let ref = v(vref)[0]*1000
let middle = ($trip_m0 + $trip_p0)/2
let lsb = ($trip_p1 - $trip_m1)/3
let zero_step = $trip_p0 - $trip_m0
let reach_up = $trip_p15 - middle
let reach_down = middle - $trip_m15
let range = reach_up
if reach_down < reach_up
  let range = reach_down
end
let systematic = middle - ref
echo "lsb_mv = $&lsb"
echo "step_at_zero_mv = $&zero_step"
echo "range_mv = $&range"
echo "reach_up_mv = $&reach_up"
echo "reach_down_mv = $&reach_down"
echo "systematic_offset_mv = $&systematic"

* trip points less vref, for the datasheet's plot
let minus15 = $trip_m15 - ref
let minus1 = $trip_m1 - ref
let minus0 = $trip_m0 - ref
let plus0 = $trip_p0 - ref
let plus1 = $trip_p1 - ref
let plus15 = $trip_p15 - ref
echo "trip_minus15_mv = $&minus15"
echo "trip_minus1_mv = $&minus1"
echo "trip_minus0_mv = $&minus0"
echo "trip_plus0_mv = $&plus0"
echo "trip_plus1_mv = $&plus1"
echo "trip_plus15_mv = $&plus15"
.endc
.end
