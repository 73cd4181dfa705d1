* Input transmission-gate mux

* small static inverter
.subckt mux_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends

.subckt input_mux pad vref inp inm en enb cal calb nw vdd vss

* data wanted, en and not cal
xwantp1 wantb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ static drive, small for leakage
xwantp2 wantb calb vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ as xwantp1
xwantn1 wantb en wstack vss sg13_lv_nmos w=0.3u l=0.13u $ series pair off in sleep, short NMOS leaks least
xwantn2 wstack calb vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xwantn1
xwanti wantb want vdd vss mux_inv

* delay the data gate's turn-on
* The data gate must wait for cal at a calibrating wake, which reaches the
* mux through the logic and a buffer a few hundred picoseconds after en.
* The chain's rising edges are slow and its falling edges fast, so a short
* pulse on want never reaches wantd and the data gate turns off at once.
xchain1 want chain1 vdd vss mux_inv
xchain2p chain2 chain1 vdd vdd sg13_lv_pmos w=0.15u l=1.5u  $ slow rise, about 0.5 ns at fast and 2 ns at slow
xchain2n chain2 chain1 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ fast fall
xchain3 chain2 chain3 vdd vss mux_inv
xchain4p wantd chain3 vdd vdd sg13_lv_pmos w=0.15u l=1.5u   $ as xchain2p
xchain4n wantd chain3 vss vss sg13_lv_nmos w=0.3u l=0.13u   $ as xchain2n

* data gate drive, on when want has held through the chain
xdatadp1 nd want vdd vdd sg13_lv_pmos w=1u l=0.13u       $ turns the data gate off within a gate delay
xdatadp2 nd wantd vdd vdd sg13_lv_pmos w=1u l=0.13u      $ as xdatadp1
xdatadn1 nd want dstack vss sg13_lv_nmos w=1.5u l=0.13u  $ pulls the 32 um PMOS gate down in under 1 ns at ss
xdatadn2 dstack wantd vss vss sg13_lv_nmos w=1.5u l=0.13u $ as xdatadn1
xdatadi1 dn nd vdd vdd sg13_lv_pmos w=1u l=0.13u         $ drives the 6 um NMOS gate
xdatadi2 dn nd vss vss sg13_lv_nmos w=0.5u l=0.13u       $ as xdatadi1

* calibration gate drive, on when want is low and the data gate is off
* Taking dn as an input makes the calibration gate close only after the
* data gate has opened, so pad and vref are never joined.
xcaldp1 cstack want vdd vdd sg13_lv_pmos w=0.3u l=0.5u   $ long, so the calibration gate opens a few hundred ps after the data gate closes
xcaldp2 cn dn cstack vdd sg13_lv_pmos w=0.3u l=0.5u      $ as xcaldp1
xcaldn1 cn want vss vss sg13_lv_nmos w=0.3u l=0.13u      $ opens the calibration gate at once when want rises
xcaldn2 cn dn vss vss sg13_lv_nmos w=0.3u l=0.13u        $ as xcaldn1
xcaldi cn cp vdd vss mux_inv

* data gate, pad to inp
* The PMOS carries the signal at ss and -20 C, where a channel at 0.6 V
* leaves the short NMOS below threshold. Its well is the stage's nw, whose
* forward bias halves the gate's delay there (115 ps against 226 ps). Lengths
* are set by the off current at ff and 85 C, which falls with length for the
* PMOS and rises for the NMOS.
xdatan pad dn inp vss sg13_lv_nmos w=6u l=0.2u ng=3 $ helps below vref and at tt, 0.2 um for 20 nA off with pad low
xdatap pad nd inp nw sg13_lv_pmos w=32u l=0.2u ng=8 $ sets the delay, 0.2 um for 28 nA off with pad high

* calibration gate, vref to inp
xcaln vref cn inp vss sg13_lv_nmos w=1.5u l=0.2u $ quarter of the data gate, only holds inp at DC
xcalp vref cp inp nw sg13_lv_pmos w=8u l=0.2u ng=2 $ quarter of the data gate, less off capacitance on inp

* reference gates, vref to inm
* Match the load on inp in data mode with one gate on and one gate off.
xrefn vref vdd inm vss sg13_lv_nmos w=6u l=0.2u ng=3 $ copy of xdatan, always on
xrefp vref vss inm nw sg13_lv_pmos w=32u l=0.2u ng=8 $ copy of xdatap, always on
xoffn vref vss inm vss sg13_lv_nmos w=1.5u l=0.2u $ copy of xcaln, always off
xoffp vref vdd inm nw sg13_lv_pmos w=8u l=0.2u ng=2 $ copy of xcalp, always off

* estimated wire loads, to be removed once the block is drawn
cwpad pad vss 4f
cwvref vref vss 6f
cwinp inp vss 4f
cwinm inm vss 4f
cwnd nd vss 3f
cwdn dn vss 3f
.ends
