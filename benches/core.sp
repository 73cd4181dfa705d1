* slicer_core DC bench

.param vdd=1.2 vref=0.6
.csparam level={vdd}
.csparam low={vref-0.03}
.csparam high={vref+0.03}

* supplies, with the well nw held at vdd
vdd vdd 0 {vdd}
vnw nw 0 {vdd}

* inputs, inm on vref
vvref vref 0 {vref}
vinm inm 0 {vref}
vinp inp 0 {vref}

* enabled, code +0 with the half unit off
ven en 0 {vdd}
venb enb 0 0
vsign sign 0 {vdd}
vm3 m3 0 0
vm2 m2 0 0
vm1 m1 0 0
vm0 m0 0 0
vcal cal 0 {vdd}

* core, with sb joined to sbt as in the receiver
xcore inp inm sb sb so pg ng nw en enb vref sign m3 m2 m1 m0 cal vdd 0 slicer_core

.control
set num_threads=1

* supply current with both inputs at vref
op
let idd = -i(vdd)*1e6
let inw = -i(vnw)*1e6
echo "idd_ua = $&idd"
echo "nw_current_ua = $&inw"

* trip points, where so crosses sb, at codes +0, +1 and -1
dc vinp $&low $&high 0.1m
let balance = v(so) - v(sb)
meas dc trip_p0 when balance=0 cross=1
set trip_p0 = "$&trip_p0"
alter vm0 dc = $&level
dc vinp $&low $&high 0.1m
let balance = v(so) - v(sb)
meas dc trip_p1 when balance=0 cross=1
set trip_p1 = "$&trip_p1"
alter vsign dc = 0
dc vinp $&low $&high 0.1m
let balance = v(so) - v(sb)
meas dc trip_m1 when balance=0 cross=1
set trip_m1 = "$&trip_m1"

let lsb = ($trip_p1 - $trip_m1)/2*1000
echo "lsb_mv = $&lsb"
.endc
.end
