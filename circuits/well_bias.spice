* Well bias of the stage's PMOS half

.subckt well_bias nw en enb vdd vss

* bias, one PMOS diode and a resistor below vdd
* A diode alone falls by only about 85 mV from -20 to 85 C at ss. The sink current and the rhigh
* resistor both fall with temperature, so their drop deepens nw at cold and little at 85 C.
xdiode diode diode vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 $ weak inversion, steepest fall with temperature
xdrop diode nw vss rhigh w=0.5u l=1.2u                      $ -2300 ppm/K
* Keep the sink, foot and sense device on en. Moved to a local inverter pair, the boost stalled half on
* with sensed at about 0.56 V and nw settled in 10.8 ns (well_bias, slow, extracted core).
xsink nw en foot vss sg13_lv_nmos w=0.8u l=4u               $ 21 uA at slow and 28 uA at tt

* wake boost
xboost nw boost foot vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.6 um overshot by 13.8 mV at fast with this release (well_bias, extracted core)
xfoot foot en vss vss sg13_lv_nmos w=1u l=0.13u       $ short, so it leaks little in sleep and stacks under the sink and boost

* boost release, sensed on a small copy of the diode
* The copy sits in nw and its forward-biased well lowers its threshold, so it ends the boost before nw reaches
* its level. The boost holds sensed down, so the release latches and the copy draws no current once the boost
* is off. The copy's resistor is short because a longer one delays the release and overshoots nw.
xsensedrop vdd sensetop vss rhigh w=0.5u l=2u  $ without it nw settled in 6.65 ns at slow (well_bias, extracted core)
xsense sensed nw sensetop nw sg13_lv_pmos w=1u l=0.13u   $ diode's type and length, so the release follows its level
xsensen sensed en hold vss sg13_lv_nmos w=0.15u l=6u    $ about 3 uA while boosting, sets the release
xhold hold boost vss vss sg13_lv_nmos w=0.15u l=0.13u    $ small, so it loads the boost gate little
xreset sensed enb vss vss sg13_lv_nmos w=0.15u l=0.13u  $ clears the latch in sleep
xholdr hold enb vss vss sg13_lv_nmos w=0.15u l=0.13u   $ holds the stack node in sleep, where it would float between two off devices

* boost gate, en and not sensed
xnorpa norp enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u      $ raises the boost gate in under 0.3 ns
xnorpb boost sensed norp vdd sg13_lv_pmos w=0.3u l=0.13u  $ as xnorpa
xnorna boost enb vss vss sg13_lv_nmos w=0.15u l=0.13u     $ minimum, only holds the boost off
xnornb boost sensed vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, light load on sensed

* hold against the stage's drains
* Each so edge kicks nw through the drain junctions on so. A larger cap lowers the kick but slows the settling
* after wake, and this one balances the two. It sits from nw to vdd, so it holds no voltage and leaks nothing in sleep.
xdecap vdd nw vdd vdd sg13_lv_pmos w=16u l=1u ng=8    $ 0.15 to 0.17 pF awake, about the stage's and DAC's wells

* sleep, well at vdd
xsleep nw en vdd vdd sg13_lv_pmos w=1u l=0.13u       $ enough to lift nw in sleep, small so its gate loads en little

* wire load, estimate
cwnw nw vss 20f
.ends
