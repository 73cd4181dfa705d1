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
* print records with 12 digits, so that close time points stay apart
set numdgt=12
* A 10 ps step gave the settling times of a 5 ps step within 1 ps at slow.
tran 10p 60n
meas tran sblow_start find v(xlow.sb) at=0.2n
meas tran sbhigh_start find v(xhigh.sb) at=0.2n
echo "sb_start_low_v = $&sblow_start"
echo "sb_start_high_v = $&sbhigh_start"

* records for the settling measurement
wrdata startup_low.dat v(xlow.sb) v(en) v(xlow.nw)
wrdata startup_high.dat v(xhigh.sb) v(en) v(xhigh.nw)
.endc
.end
