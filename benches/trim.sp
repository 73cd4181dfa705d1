* umbraslicer trim bench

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
vcalmux calmuxsrc 0 0
vcal calsrc 0 0
vsign signsrc 0 0
vmag3 mag3src 0 0
vmag2 mag2src 0 0
vmag1 mag1src 0 0
vmag0 mag0src 0 0
xben en ensrc vddl 0 sg13g2_buf_1
xbcalmux calmux calmuxsrc vddl 0 sg13g2_buf_1
xbcal cal calsrc vddl 0 sg13g2_buf_1
xbt4 trim4 signsrc vddl 0 sg13g2_buf_1
xbt3 trim3 mag3src vddl 0 sg13g2_buf_1
xbt2 trim2 mag2src vddl 0 sg13g2_buf_1
xbt1 trim1 mag1src vddl 0 sg13g2_buf_1
xbt0 trim0 mag0src vddl 0 sg13g2_buf_1

* receiver blocks as in the analog top, with the core's cal apart from the mux's
* The mux stays on the pad while the core's cal turns the half units off, so the
* trip point with the half units off can be swept as the others are.
xenb enb en vdd 0 sg13g2_inv_1
xcalb calb calmux vdd 0 sg13g2_inv_1
xmux pad vref inp inm en enb calmux calb nw vdd 0 input_mux
xcore inp inm sb sb so pg ng nw en enb vref trim4 trim3 trim2 trim1 trim0 cal vdd 0 slicer_core
xwell nw en enb vdd 0 well_bias
xdriver so out nw vdd 0 output_driver
cload out 0 50f

.control
save out
set failed = 0

* codes to run
* Each entry is 1000 cal + 100 sign + magnitude. The binary carries and the
* half units' figures are taken at vref 0.6 V only.
set codes = ( 15 1 0 100 101 115 )
if abs(vrefmid - 0.6) < 1e-6
  set codes = ( 15 8 7 4 3 2 1 0 100 101 102 103 104 107 108 115 1100 1101 1001 )
end

* trip points
* A trip point is where out crosses vdd/2 in a DC sweep of the pad, the limit
* of the mean of a slow ramp's two crossings. A 2 mV sweep finds it and a
* 50 uV sweep about it sets it.
foreach code $codes
  let entry = $code
  let calhigh = floor(entry/1000)
  let signhigh = floor(entry/100) - 10*calhigh
  let magnitude = entry - 1000*calhigh - 100*signhigh
  let bit3 = floor(magnitude/8)
  let bit2 = floor(magnitude/4) - 2*bit3
  let bit1 = floor(magnitude/2) - 2*floor(magnitude/4)
  let bit0 = magnitude - 2*floor(magnitude/2)

  * set the code
  let volts = calhigh*level
  alter vcal dc = $&volts
  let volts = signhigh*level
  alter vsign dc = $&volts
  let volts = bit3*level
  alter vmag3 dc = $&volts
  let volts = bit2*level
  alter vmag2 dc = $&volts
  let volts = bit1*level
  alter vmag1 dc = $&volts
  let volts = bit0*level
  alter vmag0 dc = $&volts

  * name it
  set digits = "$&magnitude"
  set name = minus{$digits}
  if signhigh > 0.5
    set name = plus{$digits}
  end
  if calhigh > 0.5
    set name = {$name}_cal
  end
  if entry = 1100
    set name = cal
  end

  * find the crossing
  * A failed meas keeps its old value, so each one starts from zero, which lies outside every sweep.
  dc vpad $&sweeplow $&sweephigh 2m
  let coarse = 0
  meas dc coarse when v(out)=$&half cross=1
  if coarse = 0
    echo "trim: no crossing at code $name"
    set failed = 1
  else
    let finelow = coarse - 2.5m
    let finehigh = coarse + 2.5m
    dc vpad $&finelow $&finehigh 50u
    let trip = 0
    meas dc trip when v(out)=$&half cross=1
    if trip = 0
      echo "trim: no fine crossing at code $name"
      set failed = 1
    else
      let relative = (trip - vrefmid)*1000
      set trip_{$name} = "$&relative"
    end
  end
end

if $failed = 0

  * figures in mV about vref
  let middle = ($trip_minus0 + $trip_plus0)/2
  let lsb = ($trip_plus1 - $trip_minus1)/3
  let zero_step = $trip_plus0 - $trip_minus0
  let reach_up = $trip_plus15 - middle
  let reach_down = middle - $trip_minus15
  let range = reach_up
  if reach_down < reach_up
    let range = reach_down
  end
  let step_up = reach_up/15.5
  let step_down = reach_down/15.5
  echo "lsb_mv = $&lsb"
  echo "step_at_zero_mv = $&zero_step"
  echo "step_up_mv = $&step_up"
  echo "step_down_mv = $&step_down"
  echo "range_mv = $&range"
  echo "reach_up_mv = $&reach_up"
  echo "reach_down_mv = $&reach_down"
  echo "systematic_offset_mv = $&middle"
  echo "trip_minus15_mv = $trip_minus15"
  echo "trip_minus1_mv = $trip_minus1"
  echo "trip_minus0_mv = $trip_minus0"
  echo "trip_plus0_mv = $trip_plus0"
  echo "trip_plus1_mv = $trip_plus1"
  echo "trip_plus15_mv = $trip_plus15"

  if abs(vrefmid - 0.6) < 1e-6

    * trip points on both sides of every carry
    echo "trip_minus8_mv = $trip_minus8"
    echo "trip_minus7_mv = $trip_minus7"
    echo "trip_minus4_mv = $trip_minus4"
    echo "trip_minus3_mv = $trip_minus3"
    echo "trip_minus2_mv = $trip_minus2"
    echo "trip_plus2_mv = $trip_plus2"
    echo "trip_plus3_mv = $trip_plus3"
    echo "trip_plus4_mv = $trip_plus4"
    echo "trip_plus7_mv = $trip_plus7"
    echo "trip_plus8_mv = $trip_plus8"

    * one-code steps, each toward the higher code
    let steps = vector(11)
    let steps[0] = $trip_minus7 - $trip_minus8
    let steps[1] = $trip_minus3 - $trip_minus4
    let steps[2] = $trip_minus2 - $trip_minus3
    let steps[3] = $trip_minus1 - $trip_minus2
    let steps[4] = $trip_minus0 - $trip_minus1
    let steps[5] = $trip_plus0 - $trip_minus0
    let steps[6] = $trip_plus1 - $trip_plus0
    let steps[7] = $trip_plus2 - $trip_plus1
    let steps[8] = $trip_plus3 - $trip_plus2
    let steps[9] = $trip_plus4 - $trip_plus3
    let steps[10] = $trip_plus8 - $trip_plus7
    let step_max = vecmax(steps)
    let step_min = vecmin(steps)
    echo "step_max_mv = $&step_max"
    echo "step_min_mv = $&step_min"

    * half units against the trip point with both off
    let half_plus = ($trip_plus0 - $trip_cal)/($trip_plus1_cal - $trip_cal)
    let half_minus = ($trip_cal - $trip_minus0)/($trip_cal - $trip_minus1_cal)
    echo "trip_cal_mv = $trip_cal"
    echo "trip_plus1_cal_mv = $trip_plus1_cal"
    echo "trip_minus1_cal_mv = $trip_minus1_cal"
    echo "half_plus_ratio = $&half_plus"
    echo "half_minus_ratio = $&half_minus"
  end
end
.endc
.end
