* umbraslicer start-up bench

.include circuits/umbraslicer_analog.spice
.param vdd=1.2 vref=0.6
.csparam level={vdd}

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference and a quiet pad at vref
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
vpad padsrc 0 {vref}
rpad padsrc pad 50

* enable at 0.2 ns through a kit buffer, before leakage moves the preset bias node
ven ensrc 0 pwl(0 0 0.2n 0 0.3n {vdd})
vcal calsrc 0 0
vsign signsrc 0 {vdd}
vmag magsrc 0 0
xben en ensrc vddl 0 sg13g2_buf_1
xbcal cal calsrc vddl 0 sg13g2_buf_1
xbt4 trim4 signsrc vddl 0 sg13g2_buf_1
xbm trimmag magsrc vddl 0 sg13g2_buf_1

* two receivers, bias node preset to each rail
xlow pad vref outlow en cal trim4 trimmag trimmag trimmag trimmag vdd 0 umbraslicer_analog
xhigh pad vref outhigh en cal trim4 trimmag trimmag trimmag trimmag vdd 0 umbraslicer_analog
cloadlow outlow 0 50f
cloadhigh outhigh 0 50f
.ic v(xlow.sb)=0 v(xhigh.sb)={vdd}

.control
tran 5p 60n
let half = level/2
meas tran ten when v(en)=$&half rise=1
meas tran sblow_start find v(xlow.sb) at=0.2n
meas tran sbhigh_start find v(xhigh.sb) at=0.2n
echo "sb_start_low_v = $&sblow_start"
echo "sb_start_high_v = $&sbhigh_start"
let tenable = ten*1e9
set enable_ns = "$&tenable"

* last moment each bias node is 10 mV or more from its final value
linearize v(xlow.sb) v(xhigh.sb)
let last = length(time) - 1
let finallow = v(xlow.sb)[last]
let finalhigh = v(xhigh.sb)[last]
let errlow = abs(v(xlow.sb) - finallow)
let errhigh = abs(v(xhigh.sb) - finalhigh)
let k = last
let tlow = 0
while k > 0
  if errlow[k] > 0.01
    let tlow = time[k]
    break
  end
  let k = k - 1
end
let k = last
let thigh = 0
while k > 0
  if errhigh[k] > 0.01
    let thigh = time[k]
    break
  end
  let k = k - 1
end
let settlelow = tlow*1e9 - $enable_ns
let settlehigh = thigh*1e9 - $enable_ns
echo "settle_ns = $&settlelow"
echo "settle_ns = $&settlehigh"
echo "sb_final_v = $&finallow"
.endc
.end
