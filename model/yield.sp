* umbraslicer calibration yield on the model

.include @HEADER@
.include @LOGIC@
.include @DATA@
.csparam level={vdd}

* model and its next stage
n1 pad vref out en cal trim4 trim3 trim2 trim1 trim0 vdd 0 umbraslicer_model
.model umbraslicer_model umbraslicer @PARAMETERS@
cload out 0 50f

* supply
vdd vdd 0 {vdd}

* reference, and PRBS7 data through 50 ohm
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
rpad padsrc pad 50

* reset, then a calibrating wake 1 ns after a clock edge, 20 MHz clock
vrst rstsrc 0 pwl(0 0 2n 0 2.1n {vdd})
ven en 0 pwl(0 0 351n 0 351.1n {vdd})
vreq reqsrc 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 0.1n 0.1n 24.9n 50n)
xlogic clk rstsrc en reqsrc out trim4 trim3 trim2 trim1 trim0 cal ready vdd 0 umbraslicer_logic_direct

.control
* print records with 12 digits, so that close time points stay apart
set numdgt=12
save v(out) v(ready) v(en) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let half = level/2
@WAKE@
.endc
.end
