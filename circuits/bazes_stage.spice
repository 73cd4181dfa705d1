* Bazes self-biased input stage

.subckt bazes_stage inp inm sb so pg ng en enb vdd vss

* shared tails
* Both tails carry both branches and sit in triode at the typical corner, so they are sized for headroom, not for matching.
xtailp ps pg vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12  $ wide enough to leave the input pair 1.1 V of source at tt
xtailn ns ng vss vss sg13_lv_nmos w=12u l=0.13u ng=6   $ half the PMOS tail, about 50 mV of drop at tt

* bias branch, drain sb
xbiasp sb inm ps vdd sg13_lv_pmos w=24u l=0.13u ng=12  $ wide and short for the slow corner, where Vsg is near threshold
xbiasn sb inm ns vss sg13_lv_nmos w=6u l=0.13u ng=3    $ area for about 4 mV of pair sigma, gm near the PMOS one at tt

* signal branch, drain so
xsigp so inp ps vdd sg13_lv_pmos w=24u l=0.13u ng=12   $ matches xbiasp
xsign so inp ns vss sg13_lv_nmos w=6u l=0.13u ng=3     $ matches xbiasn

* self-bias switches
* These carry no DC current. They only charge the tail gates, so 2 um gives an RC of about 50 ps.
xtgpn sb en pg vss sg13_lv_nmos w=2u l=0.13u      $ passes pg when sb is low
xtgpp sb enb pg vdd sg13_lv_pmos w=2u l=0.13u     $ passes pg when sb is high
xtgnn sb en ng vss sg13_lv_nmos w=2u l=0.13u      $ as xtgpn, for the smaller ng load
xtgnp sb enb ng vdd sg13_lv_pmos w=2u l=0.13u     $ as xtgpp

* sleep pulls and output clamp
xpullp pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u       $ only holds pg against leakage
xpulln ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u      $ only holds ng against leakage
xclamp so en vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ small, because it loads so while the stage runs

* wire loads, estimates until drawn
cwso so vss 4f
cwsb sb vss 4f
cwpg pg vss 3f
cwng ng vss 3f
cwps ps vss 3f
cwns ns vss 3f
.ends
