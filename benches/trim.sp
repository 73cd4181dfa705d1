* umbraslicer trim bench

.include circuits/umbraslicer_analog.spice
.param vdd=1.2 vref=0.6
.csparam level={vdd}
.csparam half={vdd/2}
.csparam vrefmid={vref}
.csparam sweeplow={vref-0.1}
.csparam sweephigh={vref+0.1}

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference, and the pad that the DC sweeps move
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
vpad padsrc 0 {vref}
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
* trip points
* A trip point is where out crosses vdd/2 in a DC sweep of the pad, the limit
* of the mean of a slow ramp's two crossings. A 1 mV sweep finds it and a
* 20 uV sweep about it sets it.

* code -15
alter vsign dc = 0
alter vmag3 dc = $&level
alter vmag2 dc = $&level
alter vmag1 dc = $&level
alter vmag0 dc = $&level
dc vpad $&sweeplow $&sweephigh 1m
meas dc coarse when v(out)=$&half cross=1
let finelow = coarse - 2m
let finehigh = coarse + 2m
dc vpad $&finelow $&finehigh 20u
meas dc trip when v(out)=$&half cross=1
let trip_mv = trip*1000
set trip_m15 = "$&trip_mv"

* code -1
alter vsign dc = 0
alter vmag3 dc = 0
alter vmag2 dc = 0
alter vmag1 dc = 0
alter vmag0 dc = $&level
dc vpad $&sweeplow $&sweephigh 1m
meas dc coarse when v(out)=$&half cross=1
let finelow = coarse - 2m
let finehigh = coarse + 2m
dc vpad $&finelow $&finehigh 20u
meas dc trip when v(out)=$&half cross=1
let trip_mv = trip*1000
set trip_m1 = "$&trip_mv"

* code -0
alter vsign dc = 0
alter vmag3 dc = 0
alter vmag2 dc = 0
alter vmag1 dc = 0
alter vmag0 dc = 0
dc vpad $&sweeplow $&sweephigh 1m
meas dc coarse when v(out)=$&half cross=1
let finelow = coarse - 2m
let finehigh = coarse + 2m
dc vpad $&finelow $&finehigh 20u
meas dc trip when v(out)=$&half cross=1
let trip_mv = trip*1000
set trip_m0 = "$&trip_mv"

* code +0
alter vsign dc = $&level
alter vmag3 dc = 0
alter vmag2 dc = 0
alter vmag1 dc = 0
alter vmag0 dc = 0
dc vpad $&sweeplow $&sweephigh 1m
meas dc coarse when v(out)=$&half cross=1
let finelow = coarse - 2m
let finehigh = coarse + 2m
dc vpad $&finelow $&finehigh 20u
meas dc trip when v(out)=$&half cross=1
let trip_mv = trip*1000
set trip_p0 = "$&trip_mv"

* code +1
alter vsign dc = $&level
alter vmag3 dc = 0
alter vmag2 dc = 0
alter vmag1 dc = 0
alter vmag0 dc = $&level
dc vpad $&sweeplow $&sweephigh 1m
meas dc coarse when v(out)=$&half cross=1
let finelow = coarse - 2m
let finehigh = coarse + 2m
dc vpad $&finelow $&finehigh 20u
meas dc trip when v(out)=$&half cross=1
let trip_mv = trip*1000
set trip_p1 = "$&trip_mv"

* code +15
alter vsign dc = $&level
alter vmag3 dc = $&level
alter vmag2 dc = $&level
alter vmag1 dc = $&level
alter vmag0 dc = $&level
dc vpad $&sweeplow $&sweephigh 1m
meas dc coarse when v(out)=$&half cross=1
let finelow = coarse - 2m
let finehigh = coarse + 2m
dc vpad $&finelow $&finehigh 20u
meas dc trip when v(out)=$&half cross=1
let trip_mv = trip*1000
set trip_p15 = "$&trip_mv"

* figures in mV about vref
let ref = vrefmid*1000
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
let step_up = reach_up/15.5
let step_down = reach_down/15.5
echo "lsb_mv = $&lsb"
echo "step_at_zero_mv = $&zero_step"
echo "step_up_mv = $&step_up"
echo "step_down_mv = $&step_down"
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
