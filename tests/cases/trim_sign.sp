trim sign of the receiver at codes +1 and -0

* header.spice holds the typical models, the kit's cells and the project's
* circuits, and is written beside this deck by the logic-bench target.
.include header.spice
.option method=gear reltol=1e-4
.temp 27
.param vdd=1.2 vref=0.6
.csparam level={vdd}

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference and pad through 50 ohm
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
vpad padsrc 0 {vref}
rpad padsrc pad 50

* awake, controls through kit buffers
ven ensrc 0 {vdd}
vcal calsrc 0 0
vsign signsrc 0 {vdd}
vlsb lsbsrc 0 {vdd}
vmag magsrc 0 0
xben en ensrc vddl 0 sg13g2_buf_1
xbcal cal calsrc vddl 0 sg13g2_buf_1
xbt4 trim4 signsrc vddl 0 sg13g2_buf_1
xbt0 trim0 lsbsrc vddl 0 sg13g2_buf_1
xbm trimmag magsrc vddl 0 sg13g2_buf_1

* receiver and its next stage
xdut pad vref out en cal trim4 trimmag trimmag trimmag trim0 vdd 0 umbraslicer_analog
cload out 0 50f

.control
let half = level/2

* code +1
dc vpad 0.55 0.65 0.0005
meas dc tripplus1 when v(out)=$&half rise=1
let plus1 = (tripplus1 - v(vref)[0])*1000
set trip_plus1 = "$&plus1"

* code -0
alter vsign dc = 0
alter vlsb dc = 0
dc vpad 0.55 0.65 0.0005
meas dc tripminus0 when v(out)=$&half rise=1
let minus0 = (tripminus0 - v(vref)[0])*1000

echo "trip_plus1_mv = $trip_plus1"
echo "trip_minus0_mv = $&minus0"
.endc
.end
