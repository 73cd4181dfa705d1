* umbraslicer slice bench

.include circuits/umbraslicer_analog.spice
.param vdd=1.2 vref=0.6 ui=2.5n edge=0.5n
.csparam level={vdd}
.csparam half={vdd/2}
.csparam vrefmid={vref}
.csparam sweeplow={vref-0.1}
.csparam sweephigh={vref+0.1}

* supplies, the bench's own logic on its own
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference and data through 50 ohm
* voff moves the data's centre onto a code's trip point.
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
vpad padsrc padshift pulse({vref-0.15} {vref+0.15} 2n {edge} {edge} {ui-edge} {2*ui})
voff padshift 0 0
rpad padsrc pad 50

* controls through kit buffers
ven ensrc 0 {vdd}
vcal calsrc 0 0
vsign signsrc 0 {vdd}
vm3 m3src 0 0
vmag magsrc 0 0
xben en ensrc vddl 0 sg13g2_buf_1
xbcal cal calsrc vddl 0 sg13g2_buf_1
xbt4 trim4 signsrc vddl 0 sg13g2_buf_1
xbt3 trim3 m3src vddl 0 sg13g2_buf_1
xbt2 trim2 magsrc vddl 0 sg13g2_buf_1
xbt1 trim1 magsrc vddl 0 sg13g2_buf_1
xbt0 trim0 magsrc vddl 0 sg13g2_buf_1

* receiver and its next stage
xdut pad vref out en cal trim4 trim3 trim2 trim1 trim0 vdd 0 umbraslicer_analog
cload out 0 50f

.control
* code +0, data about vref
* A 10 ps step gave the delays of a 5 ps step within 0.2 ps at slow, in half the time.
tran 10p 32n
meas tran tin_rise when v(pad)=v(vref) rise=4
meas tran tout_rise when v(out)=$&half rise=4
meas tran tin_fall when v(pad)=v(vref) fall=4
meas tran tout_fall when v(out)=$&half fall=4
let tplh = tout_rise - tin_rise
let tphl = tout_fall - tin_fall
let delay_sum = (tplh + tphl)*1e9
let pwd = abs(tplh - tphl)*1e12
meas tran idd_avg avg i(vdd) from=12n to=32n
let idd = -idd_avg*1e6
meas tran out_at_high find v(out) at=29.5n
meas tran out_at_low find v(out) at=27n
echo "delay_sum_ns = $&delay_sum"
echo "pwd_ps = $&pwd"
echo "idd_ua = $&idd"
set i_p0 = "$&idd"
echo "tplh_ns = $&tplh"
let phase = (out_at_high gt 0.9*level)*(out_at_low lt 0.1*level)
echo "phase_ok = $&phase"

* waveform of six bits around the measured edges
* The cut-tstart and cut-tstop vectors bound the copy that cutout makes, and
* twelve digits keep close time points apart in the record.
let cut-tstart = 12n
let cut-tstop = 27n
cutout v(pad) v(vref) v(out)
set numdgt=12
wrdata slice.dat v(pad) v(vref) v(out)

* delay over the trim range
* Each code's trip point comes from a DC sweep of the pad, which has no
* hysteresis to average out, and the data is then centred on it, as a sample
* whose offset the code cancels sees it. Delay runs from the pad crossing the
* trip point.

* code -15
alter vsign dc = 0
alter vm3 dc = $&level
alter vmag dc = $&level
alter voff dc = 0
dc vpad $&sweeplow $&sweephigh 2m
meas dc coarse_m15 when v(out)=$&half cross=1
let finelow = coarse_m15 - 2m
let finehigh = coarse_m15 + 2m
dc vpad $&finelow $&finehigh 50u
meas dc trip_m15 when v(out)=$&half cross=1
let shift = trip_m15 - vrefmid
let offset = shift*1000
echo "trip_m15_mv = $&offset"
set trip = "$&trip_m15"
alter voff dc = $&shift
tran 10p 16n
meas tran in_rise_m15 when v(pad)=$trip rise=3
meas tran out_rise_m15 when v(out)=$&half rise=3
meas tran in_fall_m15 when v(pad)=$trip fall=3
meas tran out_fall_m15 when v(out)=$&half fall=3
meas tran idd_m15 avg i(vdd) from=6n to=16n
let delay = (out_rise_m15 - in_rise_m15 + out_fall_m15 - in_fall_m15)*1e9
let idd = -idd_m15*1e6
echo "delay_m15_ns = $&delay"
set d_m15 = "$&delay"
echo "idd_m15_ua = $&idd"
set i_m15 = "$&idd"

* codes -7 and +7, at vref 0.6 V only
* At tt, slow and fast and vref 0.55, 0.6 and 0.65 V (schematic, all five codes), -7 and +7 never took
* longer than both of their neighbours, so at the ends of the drift the largest lies at -15, +0 or +15.
if abs(vrefmid - 0.6) < 1e-6

  * code -7
  alter vsign dc = 0
  alter vm3 dc = 0
  alter vmag dc = $&level
  alter voff dc = 0
  dc vpad $&sweeplow $&sweephigh 2m
  meas dc coarse_m7 when v(out)=$&half cross=1
  let finelow = coarse_m7 - 2m
  let finehigh = coarse_m7 + 2m
  dc vpad $&finelow $&finehigh 50u
  meas dc trip_m7 when v(out)=$&half cross=1
  let shift = trip_m7 - vrefmid
  let offset = shift*1000
  echo "trip_m7_mv = $&offset"
  set trip = "$&trip_m7"
  alter voff dc = $&shift
  tran 10p 16n
  meas tran in_rise_m7 when v(pad)=$trip rise=3
  meas tran out_rise_m7 when v(out)=$&half rise=3
  meas tran in_fall_m7 when v(pad)=$trip fall=3
  meas tran out_fall_m7 when v(out)=$&half fall=3
  meas tran idd_m7 avg i(vdd) from=6n to=16n
  let delay = (out_rise_m7 - in_rise_m7 + out_fall_m7 - in_fall_m7)*1e9
  let idd = -idd_m7*1e6
  echo "delay_m7_ns = $&delay"
  set d_m7 = "$&delay"
  echo "idd_minus7_ua = $&idd"
  set i_m7 = "$&idd"
end

* code +0
alter vsign dc = $&level
alter vm3 dc = 0
alter vmag dc = 0
alter voff dc = 0
dc vpad $&sweeplow $&sweephigh 2m
meas dc coarse_p0 when v(out)=$&half cross=1
let finelow = coarse_p0 - 2m
let finehigh = coarse_p0 + 2m
dc vpad $&finelow $&finehigh 50u
meas dc trip_p0 when v(out)=$&half cross=1
let shift = trip_p0 - vrefmid
let offset = shift*1000
echo "trip_p0_mv = $&offset"
set trip = "$&trip_p0"
alter voff dc = $&shift
tran 10p 16n
meas tran in_rise_p0 when v(pad)=$trip rise=3
meas tran out_rise_p0 when v(out)=$&half rise=3
meas tran in_fall_p0 when v(pad)=$trip fall=3
meas tran out_fall_p0 when v(out)=$&half fall=3
let delay = (out_rise_p0 - in_rise_p0 + out_fall_p0 - in_fall_p0)*1e9
echo "delay_p0_ns = $&delay"
set d_p0 = "$&delay"

if abs(vrefmid - 0.6) < 1e-6
  * code +7
  alter vsign dc = $&level
  alter vm3 dc = 0
  alter vmag dc = $&level
  alter voff dc = 0
  dc vpad $&sweeplow $&sweephigh 2m
  meas dc coarse_p7 when v(out)=$&half cross=1
  let finelow = coarse_p7 - 2m
  let finehigh = coarse_p7 + 2m
  dc vpad $&finelow $&finehigh 50u
  meas dc trip_p7 when v(out)=$&half cross=1
  let shift = trip_p7 - vrefmid
  let offset = shift*1000
  echo "trip_p7_mv = $&offset"
  set trip = "$&trip_p7"
  alter voff dc = $&shift
  tran 10p 16n
  meas tran in_rise_p7 when v(pad)=$trip rise=3
  meas tran out_rise_p7 when v(out)=$&half rise=3
  meas tran in_fall_p7 when v(pad)=$trip fall=3
  meas tran out_fall_p7 when v(out)=$&half fall=3
  meas tran idd_p7 avg i(vdd) from=6n to=16n
  let delay = (out_rise_p7 - in_rise_p7 + out_fall_p7 - in_fall_p7)*1e9
  let idd = -idd_p7*1e6
  echo "delay_p7_ns = $&delay"
  set d_p7 = "$&delay"
  echo "idd_plus7_ua = $&idd"
  set i_p7 = "$&idd"
end

* code +15
alter vsign dc = $&level
alter vm3 dc = $&level
alter vmag dc = $&level
alter voff dc = 0
dc vpad $&sweeplow $&sweephigh 2m
meas dc coarse_p15 when v(out)=$&half cross=1
let finelow = coarse_p15 - 2m
let finehigh = coarse_p15 + 2m
dc vpad $&finelow $&finehigh 50u
meas dc trip_p15 when v(out)=$&half cross=1
let shift = trip_p15 - vrefmid
let offset = shift*1000
echo "trip_p15_mv = $&offset"
set trip = "$&trip_p15"
alter voff dc = $&shift
tran 10p 16n
meas tran in_rise_p15 when v(pad)=$trip rise=3
meas tran out_rise_p15 when v(out)=$&half rise=3
meas tran in_fall_p15 when v(pad)=$trip fall=3
meas tran out_fall_p15 when v(out)=$&half fall=3
meas tran idd_p15 avg i(vdd) from=6n to=16n
let delay = (out_rise_p15 - in_rise_p15 + out_fall_p15 - in_fall_p15)*1e9
let idd = -idd_p15*1e6
echo "delay_p15_ns = $&delay"
set d_p15 = "$&delay"
echo "idd_p15_ua = $&idd"
set i_p15 = "$&idd"

* the largest delay over the codes run, and the largest currents
let worst = $d_m15
if $d_p0 > worst
  let worst = $d_p0
end
if $d_p15 > worst
  let worst = $d_p15
end
let fullscale = $i_m15
if $i_p15 > fullscale
  let fullscale = $i_p15
end
if abs(vrefmid - 0.6) < 1e-6
  if $d_m7 > worst
    let worst = $d_m7
  end
  if $d_p7 > worst
    let worst = $d_p7
  end
  let trimrange = $i_m7
  if $i_p0 > trimrange
    let trimrange = $i_p0
  end
  if $i_p7 > trimrange
    let trimrange = $i_p7
  end
  echo "idd_trim_range_ua = $&trimrange"
end
echo "delay_trim_range_ns = $&worst"
echo "idd_fullscale_ua = $&fullscale"
.endc
.end
