* umbraslicer model with the calibration logic

.include @HEADER@
.include @NETLIST@
.include @LOGIC@
.csparam level={vdd}

* model and its next stage
n1 pad vref out en cal trim4 trim3 trim2 trim1 trim0 vdd 0 umbraslicer_model
.model umbraslicer_model umbraslicer @PARAMETERS@
cload out 0 50f

* supplies, the logic and bench cells on their own
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference, and 1010 at 400 Mb/s, +-150 mV with 0.5 ns edges, through 50 ohm, running from the start
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
vpad padsrc 0 pulse({vref-0.15} {vref+0.15} 2n 0.5n 0.5n 2n 5n)
rpad padsrc pad 50

* reset, then a calibrating wake 1 ns after a clock edge, 20 MHz clock
vrst rstsrc 0 pwl(0 0 2n 0 2.1n {vdd})
ven ensrc 0 pwl(0 0 51n 0 51.1n {vdd})
vreq reqsrc 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 0 0.1n 0.1n 24.9n 50n)
xbclk clk clksrc vddl 0 sg13g2_buf_1
xben en ensrc vddl 0 sg13g2_buf_1
xlogic clk rstsrc en reqsrc out trim4 trim3 trim2 trim1 trim0 cal ready vddl 0 umbraslicer_logic

.control
save v(pad) v(vref) v(out) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 0.1n 1300n
let half = level/2

* Every measure has a name of its own, because a failed measure keeps an old value.
meas tran ready_rise when v(ready)=$&half rise=1
echo "ready_s = $&ready_rise"

* tpLH + tpHL after calibration, from the first low bit at least 20 ns after ready
* The window opens 1 ns into a low bit, when out has settled low. The differences are taken by
* trig and targ, which keep their digits at a microsecond.
let start = 5e-9*floor((ready_rise + 20e-9)/5e-9) + 1e-9
let ref = v(vref)[0]
meas tran tplh trig v(pad) val=$&ref rise=1 td=$&start targ v(out) val=$&half rise=1 td=$&start
meas tran tphl trig v(pad) val=$&ref fall=1 td=$&start targ v(out) val=$&half fall=1 td=$&start
let delay = (tplh + tphl)*1e9
echo "model_delay_ns = $&delay"

* stored code after calibration
let done = ready_rise + 10e-9
meas tran code4 find v(trim4) at=$&done
meas tran code3 find v(trim3) at=$&done
meas tran code2 find v(trim2) at=$&done
meas tran code1 find v(trim1) at=$&done
meas tran code0 find v(trim0) at=$&done
let magnitude = 8*(code3 gt half) + 4*(code2 gt half) + 2*(code1 gt half) + (code0 gt half)
let sign = 2*(code4 gt half) - 1
echo "code_sign = $&sign"
echo "code_magnitude = $&magnitude"
.endc
.end
