* well bias testbench

.include circuits/well_bias.spice
.include circuits/output_driver.spice
.param vdd=1.2 vref=0.6
.csparam level={vdd}

* supplies, the block on its own
vdd vdd 0 {vdd}
vddw vddw 0 {vdd}
vddl vddl 0 {vdd}

* reference and stage inputs through 50 ohm
* inp rests on vref until 20 ns, then carries 1010 at 400 Mb/s, 150 mV about vref.
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
vinm inmsrc 0 {vref}
rinm inmsrc inm 50
vinp inpsrc 0 pwl(0 {vref} 20n {vref} 20.2n {vref+0.15} 22.5n {vref+0.15} 22.7n {vref-0.15}
+ 25n {vref-0.15} 25.2n {vref+0.15} 27.5n {vref+0.15} 27.7n {vref-0.15}
+ 30n {vref-0.15} 30.2n {vref+0.15} 32.5n {vref+0.15} 32.7n {vref-0.15}
+ 35n {vref-0.15} 35.2n {vref+0.15} 37.5n {vref+0.15} 37.7n {vref-0.15})
rinp inpsrc inp 50

* enable at 3 ns through a kit buffer, complement from a kit inverter
ven ensrc 0 pwl(0 0 3n 0 3.1n {vdd})
xben en ensrc vddl 0 sg13g2_buf_1
xenb enb en vddl 0 sg13g2_inv_1

* code +0
vsign sign 0 {vdd}
vmag mag 0 0
vcal cal 0 0

* block under test and the wells it sets
xwell nwsource en enb vddw 0 well_bias

* sense the wells' own current, forward-biased junctions into nw
vwell nw nwsource 0
xcore inp inm sb sb so pg ng nw en enb vref sign mag mag mag mag cal vdd 0 slicer_core
xdriver so out nw vdd 0 output_driver
cload out 0 50f

.control
tran 5p 40n
let half = level/2
let failed = 0

* asleep, before the enable
meas tran nw_asleep avg v(nw) from=1n to=2.5n
meas tran iw_asleep avg i(vddw) from=1n to=2.5n
let nw_sleep = level - nw_asleep
let leak_sleep = -iw_asleep*1e9

* settled level and current, awake with the inputs on vref
meas tran nw_final avg v(nw) from=16n to=20n
meas tran iw_awake avg i(vddw) from=16n to=20n
let nw_bias = level - nw_final
let idd_bias = -iw_awake*1e6
meas tran iwell_awake avg i(vwell) from=16n to=20n
let well_forward = iwell_awake*1e6

* find the enable edge
let ten = -1
meas tran ten when v(en)=$&half rise=1
if ten < 0
  echo "well_bias_error = enable edge not found"
  let failed = 1
end

* settling, last exit from 10 mV about the final level
let upper = nw_final + 0.01
let lower = nw_final - 0.01
meas tran nw_min min v(nw) from=$&ten to=20n
let tupper = -1
meas tran tupper when v(nw)=$&upper cross=last from=$&ten to=20n
if tupper < 0
  echo "well_bias_error = nw never crossed into its settling band"
  let failed = 1
end
let tlower = 0
if nw_min < lower
  let tlower = -1
  meas tran tlower when v(nw)=$&lower cross=last from=$&ten to=20n
  if tlower < 0
    echo "well_bias_error = undershoot crossing not found"
    let failed = 1
  end
end
let tlast = tupper
if tlower > tupper
  let tlast = tlower
end
let settle = (tlast - ten)*1e9
let peak_bias = level - nw_min

* ripple while the stage slices data, after the first bit
meas tran nw_data_max max v(nw) from=22.5n to=40n
meas tran nw_data_min min v(nw) from=22.5n to=40n
let ripple_up = (nw_data_max - nw_final)*1e3
let ripple_down = (nw_final - nw_data_min)*1e3
let ripple = ripple_up
if ripple_down > ripple_up
  let ripple = ripple_down
end

* well current while slicing
meas tran iwell_data avg i(vwell) from=22.5n to=40n
let well_forward_data = iwell_data*1e6

* check that the stage sliced the data
meas tran out_max max v(out) from=22.5n to=40n
meas tran out_min min v(out) from=22.5n to=40n
if out_max - out_min < 0.8*level
  echo "well_bias_error = output did not switch with the data"
  let failed = 1
end

if failed > 0
  quit 1
end
echo "nw_bias_v = $&nw_bias"
echo "nw_settle_ns = $&settle"
echo "nw_peak_bias_v = $&peak_bias"
let overshoot = (peak_bias - nw_bias)*1e3
echo "nw_overshoot_mv = $&overshoot"
echo "nw_sleep_v = $&nw_sleep"
echo "nw_ripple_mv = $&ripple"
echo "idd_bias_ua = $&idd_bias"
echo "leak_sleep_na = $&leak_sleep"
echo "well_forward_ua = $&well_forward"
echo "well_forward_data_ua = $&well_forward_data"
.endc
.end
