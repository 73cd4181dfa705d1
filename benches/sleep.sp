* umbraslicer sleep bench

.include circuits/umbraslicer_analog.spice
.include build/gates/umbraslicer_cal_gates.spice
.param vdd=1.32 vref=0.6 ui=2.5n edge=0.5n
.csparam level={vdd}

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
* The logic's supply ramps up after the operating point, because the gate netlist's latches stall it at ss and -20 C.
vlogic vlogic 0 pwl(0 0 1n {vdd})

* one zero-volt source a leakage group of the logic
vregister vlogic vlogic_register 0
vsearch vlogic vlogic_search 0
vsync vlogic vlogic_sync 0

* reference and pad through 50 ohm
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
vpad padsrc 0 pulse(0 {vdd} 1n {edge} {edge} {ui-edge} {2*ui})
rpad padsrc pad 50

* asleep, with a stored code of +15, then -15
ven ensrc 0 0
vcal calsrc 0 0
vsign signsrc 0 {vdd}
vmag magsrc 0 {vdd}
xben en ensrc vddl 0 sg13g2_buf_1
xbcal cal calsrc vddl 0 sg13g2_buf_1
xbt4 trim4 signsrc vddl 0 sg13g2_buf_1
xbm trimmag magsrc vddl 0 sg13g2_buf_1

* receiver and its next stage
xdut pad vref out en cal trim4 trimmag trimmag trimmag trimmag vdd 0 umbraslicer_analog
cload out 0 50f

* the logic as placed kit cells on its own supply, reset as it powers up, clock stopped
vrst rstsrc 0 pwl(0 0 3n 0 3.1n {vdd})
vclk clksrc 0 0
vreq reqsrc 0 0
xbrst rst rstsrc vddl 0 sg13g2_buf_1
xbclk clk clksrc vddl 0 sg13g2_buf_1
xbreq req reqsrc vddl 0 sg13g2_buf_1
xlogic clk rst en req out logic0 logic1 logic2 logic3 logic4 logiccal logicready vlogic_register vlogic_search vlogic_sync 0 umbraslicer_cal

.control
* Leakage from vref and pad bypasses vdd, so every terminal that draws current inward is added.
* Each stored code is run with the pad at 0 V, at vdd and toggling.
foreach code 15 -15
  if $code < 0
    alter vsign dc = 0
  end

  * pad at 0 V
  alter @vpad[pulse] = [ 0 $&level 1e-9 5e-10 5e-10 2e-9 5e-9 ]
  op
  let inward = 0
  if i(vdd) < 0
    let inward = inward - i(vdd)
  end
  if i(vvref) < 0
    let inward = inward - i(vvref)
  end
  if i(vpad) < 0
    let inward = inward - i(vpad)
  end
  let total = inward*1e9
  let outlevel = v(out)
  echo "idd_analog_na = $&total"
  echo "out_asleep_v = $&outlevel"

  * pad at vdd
  alter @vpad[pulse] = [ $&level $&level 1e-9 5e-10 5e-10 2e-9 5e-9 ]
  op
  let inward = 0
  if i(vdd) < 0
    let inward = inward - i(vdd)
  end
  if i(vvref) < 0
    let inward = inward - i(vvref)
  end
  if i(vpad) < 0
    let inward = inward - i(vpad)
  end
  let total = inward*1e9
  echo "idd_analog_na = $&total"

  * pad toggling rail to rail at 400 Mb/s
  * A 20 ps step gave the currents of a 10 ps step within 2 nA at fast, in half the time. The second code
  * averages over two periods from 11 ns, which gave the analog current of four periods from 21 ns within
  * 0.1 nA at fast. The logic's supply is still settling then, so its leakage comes from the first code.
  alter @vpad[pulse] = [ 0 $&level 1e-9 5e-10 5e-10 2e-9 5e-9 ]
  if $code > 0
    tran 20p 41n
    meas tran ivdd avg i(vdd) from=21n to=41n
    meas tran ivref avg i(vvref) from=21n to=41n
    meas tran ipad avg i(vpad) from=21n to=41n
  else
    tran 20p 21n
    meas tran ivdd avg i(vdd) from=11n to=21n
    meas tran ivref avg i(vvref) from=11n to=21n
    meas tran ipad avg i(vpad) from=11n to=21n
  end
  let inward = 0
  if ivdd < 0
    let inward = inward - ivdd
  end
  if ivref < 0
    let inward = inward - ivref
  end
  if ipad < 0
    let inward = inward - ipad
  end
  let total = inward*1e9
  echo "idd_analog_na = $&total"

  * logic leakage, once, since the logic does not see the stored code of these sources
  if $code > 0
    meas tran ilogic avg i(vlogic) from=21n to=41n
    meas tran iregister avg i(vregister) from=21n to=41n
    meas tran isearch avg i(vsearch) from=21n to=41n
    meas tran isync avg i(vsync) from=21n to=41n
    let logic = -ilogic*1e9
    echo "idd_logic_na = $&logic"
    let register = iregister*1e9
    let search = isearch*1e9
    let sync = isync*1e9
    echo "idd_logic_register_na = $&register"
    echo "idd_logic_search_na = $&search"
    echo "idd_logic_sync_na = $&sync"
  end
end
.endc
.end
