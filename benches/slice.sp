* umbraslicer slice bench

.include circuits/umbraslicer_analog.spice
.param vdd=1.2 vref=0.6 ui=2.5n edge=0.5n
.csparam level={vdd}

* supplies, the bench's own logic on its own
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference and data through 50 ohm
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
vpad padsrc 0 pulse({vref-0.15} {vref+0.15} 2n {edge} {edge} {ui-edge} {2*ui})
rpad padsrc pad 50

* controls through kit buffers
ven ensrc 0 {vdd}
vcal calsrc 0 0
vsign signsrc 0 {vdd}
vmag magsrc 0 0
xben en ensrc vddl 0 sg13g2_buf_1
xbcal cal calsrc vddl 0 sg13g2_buf_1
xbt4 trim4 signsrc vddl 0 sg13g2_buf_1
xbt3 trim3 magsrc vddl 0 sg13g2_buf_1
xbt2 trim2 magsrc vddl 0 sg13g2_buf_1
xbt1 trim1 magsrc vddl 0 sg13g2_buf_1
xbt0 trim0 magsrc vddl 0 sg13g2_buf_1

* receiver and its next stage
xdut pad vref out en cal trim4 trim3 trim2 trim1 trim0 vdd 0 umbraslicer_analog
cload out 0 50f

.control
* code +0
tran 5p 32n
let half = level/2
meas tran tin_rise when v(pad)=v(vref) rise=4
meas tran tout_rise when v(out)=$&half rise=4
meas tran tin_fall when v(pad)=v(vref) fall=4
meas tran tout_fall when v(out)=$&half fall=4
let tplh = tout_rise - tin_rise
let tphl = tout_fall - tin_fall
let delay_sum = (tplh + tphl)*1e9
let pwd = abs(tplh - tphl)*1e12
meas tran idd_avg avg i(vdd) from=12n to=32n
let idd = -idd_avg*1e6
meas tran out_at_high find v(out) at=29.5n
meas tran out_at_low find v(out) at=27n
print delay_sum pwd idd out_at_high out_at_low
echo "delay_sum_ns = $&delay_sum"
echo "pwd_ps = $&pwd"
echo "idd_ua = $&idd"
echo "tplh_ns = $&tplh"
let phase = (out_at_high gt 0.9*level)*(out_at_low lt 0.1*level)
echo "phase_ok = $&phase"

* waveform of six bits around the measured edges
* The cut-tstart and cut-tstop vectors bound the copy that cutout makes, and
* twelve digits keep close time points apart in the record.
let cut-tstart = 12n
let cut-tstop = 27n
cutout v(pad) v(vref) v(out)
set numdgt=12
wrdata slice.dat v(pad) v(vref) v(out)

* codes +15 and -15
alter vmag dc = $&level
tran 5p 32n
meas tran idd_avg avg i(vdd) from=12n to=32n
let idd = -idd_avg*1e6
echo "idd_fullscale_ua = $&idd"
alter vsign dc = 0
tran 5p 32n
meas tran idd_avg avg i(vdd) from=12n to=32n
let idd = -idd_avg*1e6
echo "idd_fullscale_ua = $&idd"
.endc
.end
