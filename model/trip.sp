* umbraslicer trip points and gain for the model fit

.include @HEADER@
.include @NETLIST@
@INCLUDE@
.csparam level={vdd}

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference and pad through 50 ohm
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
vpad padsrc 0 {vref}
rpad padsrc pad 50

* controls
ven ensrc 0 {vdd}
vcal calsrc 0 0
vsign signsrc 0 {vdd}
vmag3 mag3src 0 0
vmag2 mag2src 0 0
vmag1 mag1src 0 0
vmag0 mag0src 0 0

* device and its next stage
@DEVICE@
cload out 0 50f

.control
let half = level/2

* Every measure has a name of its own, because a failed measure keeps an old value.

* code +0
dc vpad 0.5 0.7 0.5m
meas dc trip_plus0 when v(out)=$&half rise=1
echo "trip_plus0_v = $&trip_plus0"

* gains on a fine sweep about that trip point, on transistors only
if @GAINS@
  let low = trip_plus0 - 4e-3
  let high = trip_plus0 + 4e-3
  dc vpad $&low $&high 0.05m
  let out_slope = deriv(v(out))
  let stage_slope = deriv(v(xdut.so))
  meas dc gain find out_slope when v(out)=$&half rise=1
  meas dc stage_gain find stage_slope when v(out)=$&half rise=1
  echo "gain = $&gain"
  echo "stage_gain = $&stage_gain"
end

* code +1
alter vmag0 dc = $&level
dc vpad 0.5 0.7 0.5m
meas dc trip_plus1 when v(out)=$&half rise=1
echo "trip_plus1_v = $&trip_plus1"

* code +15
alter vmag3 dc = $&level
alter vmag2 dc = $&level
alter vmag1 dc = $&level
dc vpad 0.5 0.7 0.5m
meas dc trip_plus15 when v(out)=$&half rise=1
echo "trip_plus15_v = $&trip_plus15"

* code -15
alter vsign dc = 0
dc vpad 0.5 0.7 0.5m
meas dc trip_minus15 when v(out)=$&half rise=1
echo "trip_minus15_v = $&trip_minus15"

* code -1
alter vmag3 dc = 0
alter vmag2 dc = 0
alter vmag1 dc = 0
dc vpad 0.5 0.7 0.5m
meas dc trip_minus1 when v(out)=$&half rise=1
echo "trip_minus1_v = $&trip_minus1"

* code -0
alter vmag0 dc = 0
dc vpad 0.5 0.7 0.5m
meas dc trip_minus0 when v(out)=$&half rise=1
echo "trip_minus0_v = $&trip_minus0"
let ref = v(vref)[0]
echo "vref_v = $&ref"
.endc
.end
