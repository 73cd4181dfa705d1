* umbraslicer aborted calibration bench

.include circuits/umbraslicer_analog.spice
.include benches/logic.inc
.param vdd=1.2 vref=0.6
.csparam level={vdd}

* supplies, the logic and bench cells on their own
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference through 50 ohm
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50

* pad 150 mV above vref up to the second stored-code wake, then 150 mV below
vpad padsrc 0 pwl(0 {vref+0.15} 2065n {vref+0.15} 2065.5n {vref-0.15})
rpad padsrc pad 50

* reset, then a complete calibration from 51 ns and sleep at 1301 ns
* The next calibrating wake at 1401 ns is cut short by sleep at 1826 ns, while
* the 8 bit is on trial, and the clock stops while low at 1830 ns. The two
* stored-code wakes at 2001 ns and 2101 ns have cal_req low and no clock.
vrst rstsrc 0 pwl(0 0 2n 0 2.1n {vdd})
ven ensrc 0 pwl(0 0 51n 0 51.1n {vdd} 1301n {vdd} 1301.1n 0 1401n 0 1401.1n {vdd} 1826n {vdd} 1826.1n 0
+ 2001n 0 2001.1n {vdd} 2060n {vdd} 2060.1n 0 2101n 0 2101.1n {vdd})
vreq reqsrc 0 pwl(0 {vdd} 1950n {vdd} 1950.1n 0)
vclk clksrc 0 pulse(0 {vdd} 0 0.1n 0.1n 24.9n 50n)
vclkon clkonsrc 0 pwl(0 {vdd} 1830n {vdd} 1830.1n 0)
xben en ensrc vddl 0 sg13g2_buf_1
xbreq req reqsrc vddl 0 sg13g2_buf_1
xbrst rst_n rstsrc vddl 0 sg13g2_buf_1
xgclk clk clksrc clkonsrc vddl 0 sg13g2_and2_1

* logic, receiver and its next stage
xlogic clk rst_n en req out trim4 trim3 trim2 trim1 trim0 cal ready vddl 0 umbraslicer_logic
xdut pad vref out en cal trim4 trim3 trim2 trim1 trim0 vdd 0 umbraslicer_analog
cload out 0 50f

.control
tran 50p 2160n
let half = level/2
let high = 0.9*level
let low = 0.1*level

* first calibration completes
meas tran tready when v(ready)=$&half rise=1 from=51n to=1300n
let ready_ns = tready*1e9
echo "first_ready_ns = $&ready_ns"

* codes after the first calibration, at the abort and after the stored-code wakes
meas tran stored4 find v(trim4) at=1295n
meas tran stored3 find v(trim3) at=1295n
meas tran stored2 find v(trim2) at=1295n
meas tran stored1 find v(trim1) at=1295n
meas tran stored0 find v(trim0) at=1295n
meas tran trial4 find v(trim4) at=1825n
meas tran trial3 find v(trim3) at=1825n
meas tran trial2 find v(trim2) at=1825n
meas tran trial1 find v(trim1) at=1825n
meas tran trial0 find v(trim0) at=1825n
meas tran kept4 find v(trim4) at=2155n
meas tran kept3 find v(trim3) at=2155n
meas tran kept2 find v(trim2) at=2155n
meas tran kept1 find v(trim1) at=2155n
meas tran kept0 find v(trim0) at=2155n
let stored = (2*(stored4 gt half) - 1)*(8*(stored3 gt half) + 4*(stored2 gt half) + 2*(stored1 gt half) + (stored0 gt half))
let trial = (2*(trial4 gt half) - 1)*(8*(trial3 gt half) + 4*(trial2 gt half) + 2*(trial1 gt half) + (trial0 gt half))
let kept = (2*(kept4 gt half) - 1)*(8*(kept3 gt half) + 4*(kept2 gt half) + 2*(kept1 gt half) + (kept0 gt half))
let same = ((stored4 gt half) eq (kept4 gt half)) + ((stored3 gt half) eq (kept3 gt half))
let same = same + ((stored2 gt half) eq (kept2 gt half)) + ((stored1 gt half) eq (kept1 gt half))
let same = same + ((stored0 gt half) eq (kept0 gt half))
let code_kept = same eq 5
echo "code_stored = $&stored"
echo "code_at_abort = $&trial"
echo "code_at_wake = $&kept"
echo "code_kept = $&code_kept"

* cal high in the cut search, falls with en and stays low
meas tran calsearch find v(cal) at=1825n
meas tran tenfall when v(en)=$&half fall=2
meas tran tcalfall when v(cal)=$&half fall=1 from=1800n to=1835n
let calfall = (tcalfall - tenfall)*1e9
meas tran calmax max v(cal) from=1835n to=2160n
meas tran readymin min v(ready) from=2005n to=2160n
echo "cal_in_search_v = $&calsearch"
echo "cal_fall_ns = $&calfall"
echo "cal_at_wake_v = $&calmax"
echo "ready_at_wake_v = $&readymin"

* out after the stored-code wakes, pad above and then below vref
meas tran tenhigh when v(en)=$&half rise=3
meas tran tenlow when v(en)=$&half rise=4
meas tran touthigh when v(out)=$&high rise=last from=2001n to=2051n
let highfrom = tenhigh + 15e-9
let lowfrom = tenlow + 15e-9
meas tran outhighmin min v(out) from=$&highfrom to=2055n
meas tran outlowmax max v(out) from=$&lowfrom to=2155n
let valid = (touthigh - tenhigh)*1e9
let valid_ok = (outhighmin gt high) * (outlowmax lt low)
echo "abort_valid_ns = $&valid"
echo "abort_out_min_high_v = $&outhighmin"
echo "abort_out_max_low_v = $&outlowmax"
echo "abort_valid_ok = $&valid_ok"
.endc
.end
