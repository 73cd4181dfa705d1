* umbraslicer self-bias loop stability bench

.param vdd=1.2 vref=0.6

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference and a quiet pad at vref through 50 ohm
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
vpad padsrc 0 {vref}
rpad padsrc pad 50

* stage enabled, cal low, code +0, all through kit buffers
ven ensrc 0 {vdd}
vcal calsrc 0 0
vsign signsrc 0 {vdd}
vmag magsrc 0 0
xben en ensrc vddl 0 sg13g2_buf_1
xbcal cal calsrc vddl 0 sg13g2_buf_1
xbt4 trim4 signsrc vddl 0 sg13g2_buf_1
xbm trimmag magsrc vddl 0 sg13g2_buf_1

* receiver blocks as in the analog top, with sb and sbt apart
xenb enb en vdd 0 sg13g2_inv_1
xcalb calb cal vdd 0 sg13g2_inv_1
xmux pad vref inp inm en enb cal calb nw vdd 0 input_mux
xcore inp inm sb sbt so pg ng nw en enb vref trim4 trimmag trimmag trimmag trimmag cal vdd 0 slicer_core
xwell nw en enb vdd 0 well_bias
xdriver so out nw vdd 0 output_driver
cload out 0 50f

* loop probe between the stage's drain side and its tail-gate side
* Both sources are zero at DC, so sb and sbt are one node at the operating point.
vprobe sbt sb dc 0 ac 0
iprobe 0 sb dc 0 ac 0

.control
* print records with 12 digits, so that close time points stay apart
set numdgt=12
* clear old records, so that a failed analysis leaves none to measure
shell rm -f loop_voltage.dat loop_current.dat

save sb sbt vprobe#branch
op
let sb_op = v(sb)
echo "sb_v = $&sb_op"

* inject a voltage, then a current
* Sweep at 1000 points a decade, so that a resonance a few percent wide near the crossover is not stepped over.
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 1000 100k 100g
wrdata loop_voltage.dat v(sb) v(sbt)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 1000 100k 100g
wrdata loop_current.dat i(vprobe)
.endc
.end
