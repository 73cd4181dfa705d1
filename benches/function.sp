* umbraslicer function bench

.include circuits/umbraslicer_analog.spice
.include benches/logic.inc
.include benches/prbs7_data.inc
.param vdd=1.2 vref=0.6

* supplies, the logic and bench cells on their own
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference and data through 50 ohm
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
rpad padsrc pad 50

* reset, then a calibrating wake at 51 ns
vrst rstsrc 0 pwl(0 0 2n 0 2.1n {vdd})
ven ensrc 0 pwl(0 0 51n 0 51.1n {vdd})
vreq reqsrc 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 0 0.1n 0.1n 24.9n 50n)
xbclk clk clksrc vddl 0 sg13g2_buf_1
xben en ensrc vddl 0 sg13g2_buf_1

* logic and receiver
xlogic clk rstsrc en reqsrc out trim4 trim3 trim2 trim1 trim0 cal ready vddl 0 umbraslicer_logic
xdut pad vref out en cal trim4 trim3 trim2 trim1 trim0 vdd 0 umbraslicer_analog
cload out 0 50f

.control
* print records with 12 digits, so that close time points stay apart
set numdgt=12
* A 100 ps step gave the bits and the first bit of a 50 ps step at slow, in two thirds of the time.
tran 100p 1500n
wrdata function.dat v(out) v(ready) v(en)
.endc
.end
