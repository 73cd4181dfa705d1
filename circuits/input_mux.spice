* Input transmission-gate mux

.subckt input_mux pad vref inp inm en enb cal calb vdd vss

* decode the data gate drive, dn = en and not cal, nd = not dn
* A NAND and a NOR from the two complementary pairs give dn and nd one gate
* apart from the inputs, so a skew inside either pair makes the two gates
* overlap briefly rather than leave inp floating.
xnandp1 nd en vdd vdd sg13_lv_pmos w=1u l=0.13u $ pull-up speed only
xnandp2 nd calb vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xnandp1
xnandn1 nd en nstack vss sg13_lv_nmos w=1.5u l=0.13u $ series pair pulls 100 fF of gate down in under 1 ns at ss
xnandn2 nstack calb vss vss sg13_lv_nmos w=1.5u l=0.13u $ as xnandn1, short NMOS leaks least when off in sleep
xnorp1 pstack cal vdd vdd sg13_lv_pmos w=2u l=0.3u $ series pair, long because one of them is off in sleep
xnorp2 dn enb pstack vdd sg13_lv_pmos w=2u l=0.3u $ as xnorp1
xnorn1 dn cal vss vss sg13_lv_nmos w=1u l=0.13u $ pull-down speed only
xnorn2 dn enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds dn low in sleep

* data gate, pad to inp
* The PMOS carries the signal at ss and -20 C, where a channel at 0.6 V
* leaves the short NMOS below threshold. Lengths are set by the off current
* at ff and 85 C, which falls with length for the PMOS and rises for the NMOS.
xdatan pad dn inp vss sg13_lv_nmos w=6u l=0.2u ng=3 $ helps below vref and at tt, 0.2 um for 20 nA off with pad low
xdatap pad nd inp vdd sg13_lv_pmos w=32u l=0.2u ng=8 $ sets the delay, 0.2 um for 28 nA off with pad high

* calibration gate, vref to inp
xcaln vref nd inp vss sg13_lv_nmos w=1.5u l=0.2u $ quarter of the data gate, only holds inp at DC
xcalp vref dn inp vdd sg13_lv_pmos w=8u l=0.2u ng=2 $ quarter of the data gate, less off capacitance on inp

* reference gates, vref to inm
* Match the load on inp in data mode with one gate on and one gate off.
xrefn vref vdd inm vss sg13_lv_nmos w=6u l=0.2u ng=3 $ copy of xdatan, always on
xrefp vref vss inm vdd sg13_lv_pmos w=32u l=0.2u ng=8 $ copy of xdatap, always on
xoffn vref vss inm vss sg13_lv_nmos w=1.5u l=0.2u $ copy of xcaln, always off
xoffp vref vdd inm vdd sg13_lv_pmos w=8u l=0.2u ng=2 $ copy of xcalp, always off

* estimated wire loads, to be removed once the block is drawn
cwpad pad vss 4f
cwvref vref vss 6f
cwinp inp vss 4f
cwinm inm vss 4f
cwnd nd vss 3f
cwdn dn vss 3f
.ends
