* Bazes self-biased input stage

.subckt bazes_stage inp inm sb sbt so pg ng nw en enb ps ns vdd vss

* shared tails
* Both tails carry both branches. They are three and four times the input widths because the tails' drain
* capacitance sits on ps and ns and not on so, so that tail width buys current at the slow corner cheaply.
xtailp ps pg vdd nw sg13_lv_pmos w=72u l=0.13u ng=36  $ 0.89 ns at slow against 1.01 ns with 48 um, triode at tt
xtailn ns ng vss vss sg13_lv_nmos w=48u l=0.13u ng=24  $ NMOS side sets the slow-corner speed once the PMOS half is biased

* bias branch, drain sb
xbiasp sb inm ps nw sg13_lv_pmos w=24u l=0.13u ng=12  $ wide and short for the slow corner, forward biased through nw
xbiasn sb inm ns vss sg13_lv_nmos w=12u l=0.13u ng=8   $ 4.4 mV pair sigma from 3.9 mV um, twice the first cut for speed

* signal branch, drain so
xsigp so inp ps nw sg13_lv_pmos w=24u l=0.13u ng=12   $ matches xbiasp
xsign so inp ns vss sg13_lv_nmos w=12u l=0.13u ng=8    $ matches xbiasn

* self-bias switches
* These carry no DC current. They only charge the tail gates, so 2 um gives an RC of about 50 ps.
xtgpn sbt en pg vss sg13_lv_nmos w=2u l=0.13u      $ passes pg when sb is low
xtgpp sbt enb pg vdd sg13_lv_pmos w=2u l=0.13u     $ passes pg when sb is high
xtgnn sbt en ng vss sg13_lv_nmos w=2u l=0.13u      $ as xtgpn, ng carries the DAC's tail copies too
xtgnp sbt enb ng vdd sg13_lv_pmos w=2u l=0.13u     $ as xtgnn

* sleep pulls and output clamp
xpullp pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u       $ only holds pg against leakage
xpulln ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u      $ only holds ng against leakage
xclamp so en vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ small, because it loads so while the stage runs
.ends
