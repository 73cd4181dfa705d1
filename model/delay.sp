* umbraslicer delay at three swings for the model fit

.include @HEADER@
.include @NETLIST@
@INCLUDE@
.csparam level={vdd}

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference and data through 50 ohm
* Two periods of 1010 at 400 Mb/s with 0.5 ns edges at each swing, +-75, +-150 and +-300 mV. The second
* period of each is measured, so every measured edge starts from a bit of its own swing.
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
vpad padsrc 0 pwl(0 {vref-0.075} 2n {vref-0.075} 2.5n {vref+0.075} 4.5n {vref+0.075} 5n {vref-0.075}
+ 7n {vref-0.075} 7.5n {vref+0.075} 9.5n {vref+0.075} 10n {vref-0.075} 12n {vref-0.075}
+ 12.5n {vref+0.15} 14.5n {vref+0.15} 15n {vref-0.15} 17n {vref-0.15} 17.5n {vref+0.15}
+ 19.5n {vref+0.15} 20n {vref-0.15} 22n {vref-0.15} 22.5n {vref+0.3} 24.5n {vref+0.3} 25n {vref-0.3}
+ 27n {vref-0.3} 27.5n {vref+0.3} 29.5n {vref+0.3} 30n {vref-0.3})
rpad padsrc pad 50

* device at code +0 and its next stage
@DEVICE@
cload out 0 50f

.control
tran 5p 32n
let half = level/2

* tpLH + tpHL of the second period at each swing, pad crossing vref to out crossing vdd/2
* Every measure has a name of its own, because a failed measure keeps an old value.
meas tran in_rise_75 when v(pad)=v(vref) rise=1 from=6.5n to=8.5n
meas tran out_rise_75 when v(out)=$&half rise=1 from=$&in_rise_75 to=10n
meas tran in_fall_75 when v(pad)=v(vref) fall=1 from=9n to=11n
meas tran out_fall_75 when v(out)=$&half fall=1 from=$&in_fall_75 to=12n
let delay_75 = (out_rise_75 - in_rise_75 + out_fall_75 - in_fall_75)*1e9
echo "delay_75_ns = $&delay_75"

meas tran in_rise_150 when v(pad)=v(vref) rise=1 from=16.5n to=18.5n
meas tran out_rise_150 when v(out)=$&half rise=1 from=$&in_rise_150 to=20n
meas tran in_fall_150 when v(pad)=v(vref) fall=1 from=19n to=21n
meas tran out_fall_150 when v(out)=$&half fall=1 from=$&in_fall_150 to=22n
let delay_150 = (out_rise_150 - in_rise_150 + out_fall_150 - in_fall_150)*1e9
echo "delay_150_ns = $&delay_150"

meas tran in_rise_300 when v(pad)=v(vref) rise=1 from=26.5n to=28.5n
meas tran out_rise_300 when v(out)=$&half rise=1 from=$&in_rise_300 to=30n
meas tran in_fall_300 when v(pad)=v(vref) fall=1 from=29n to=31n
meas tran out_fall_300 when v(out)=$&half fall=1 from=$&in_fall_300 to=32n
let delay_300 = (out_rise_300 - in_rise_300 + out_fall_300 - in_fall_300)*1e9
echo "delay_300_ns = $&delay_300"
.endc
.end
