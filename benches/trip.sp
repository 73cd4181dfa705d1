* umbraslicer untrimmed trip point bench

.include circuits/umbraslicer_analog.spice
.param vdd=1.2 vref=0.6 span=0.05 ramp=50n
.csparam level={vdd}
.csparam ramp_time={ramp}

* receiver first
* It takes the first mismatch draws of a seed, so sample N here is the same
* receiver as sample N of the calib bench.
xdut pad vref out en cal trim4 trimmag trimmag trimmag trimmag vdd 0 umbraslicer_analog
cload out 0 50f

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference, and two slow triangles on the pad
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
vpad padsrc 0 pwl(0 {vref-span} 5n {vref-span} {5n+ramp} {vref+span} {5n+2*ramp} {vref-span}
+ {10n+2*ramp} {vref-span} {10n+3*ramp} {vref+span} {10n+4*ramp} {vref-span})
rpad padsrc pad 50

* controls through kit buffers, code +0 on the first triangle and -0 on the second
ven ensrc 0 {vdd}
vcal calsrc 0 0
vsign signsrc 0 pwl(0 {vdd} {7n+2*ramp} {vdd} {7.1n+2*ramp} 0)
vmag magsrc 0 0
xben en ensrc vddl 0 sg13g2_buf_1
xbcal cal calsrc vddl 0 sg13g2_buf_1
xbt4 trim4 signsrc vddl 0 sg13g2_buf_1
xbm trimmag magsrc vddl 0 sg13g2_buf_1

.control
let half = level/2
let peak1 = 5e-9 + ramp_time
let valley1 = 5e-9 + 2*ramp_time
let start2 = 10e-9 + 2*ramp_time
let peak2 = 10e-9 + 3*ramp_time
let valley2 = 10e-9 + 4*ramp_time
let stop = valley2 + 1e-9
tran 0.2n $&stop

* trip points, the mean of a rising and a falling crossing
meas tran tupp0 when v(out)=$&half rise=1 from=5n to=$&peak1
meas tran tdownp0 when v(out)=$&half fall=1 from=$&peak1 to=$&valley1
meas tran tupm0 when v(out)=$&half rise=1 from=$&start2 to=$&peak2
meas tran tdownm0 when v(out)=$&half fall=1 from=$&peak2 to=$&valley2
meas tran padupp0 find v(pad) at=tupp0
meas tran paddownp0 find v(pad) at=tdownp0
meas tran padupm0 find v(pad) at=tupm0
meas tran paddownm0 find v(pad) at=tdownm0
meas tran ref find v(vref) at=5n

* figures in mV about vref
let plus_zero = ((padupp0 + paddownp0)/2 - ref)*1000
let minus_zero = ((padupm0 + paddownm0)/2 - ref)*1000
let before = (plus_zero + minus_zero)/2
let zero_step = plus_zero - minus_zero
echo "offset_before_mv = $&before"
echo "trip_plus0_mv = $&plus_zero"
echo "trip_minus0_mv = $&minus_zero"
echo "step_at_zero_mv = $&zero_step"
.endc
.end
