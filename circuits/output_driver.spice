* Output driver

.subckt output_driver in out nw vdd vss

* drive the load in one stage
* A single inverter is used because a tapered chain of three costs about
* 480 ps of tpLH + tpHL at ss, 1.08 V and -20 C behind an so edge of 300 ps,
* and its inner nodes add about 20 uA of switching current at 400 Mb/s.
xoutn out in vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ near 300 ps of tpLH + tpHL at ss into 50 fF, wider adds gate load on so
xoutp out in vdd nw sg13_lv_pmos w=6u l=0.15u ng=3 $ in nw, which makes 6 um as strong as 10 um in the vdd well at ss and loads so less

* estimated wire loads, to be removed once the block is drawn
cwin in vss 2f
cwout out vss 3f
.ends
