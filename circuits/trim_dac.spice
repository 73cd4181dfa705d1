* Trim DAC, 5-bit signed

* sourcing unit, a copy of the PMOS half-branch: a device at vref above a copy of the tail on pg
* u is shared by the units of one bit, as c is on the sinking side. The device at vref starves with the
* stage's PMOS inputs at vref 0.65 V and the slow corner, so the step there follows the stage's own current,
* and the tail copy sits next to d, because its drain is the smaller one that a code joins to so.
.subckt trim_punit pg vref u d vdd nw
xcascode u vref vdd nw sg13_lv_pmos w=2.4u l=0.13u ng=2  $ twice the tail copy, limits only where the pair starves
xtail d pg u nw sg13_lv_pmos w=1.14u l=0.13u ng=2        $ +15 reaches 30 mV above the fast corner's offset at 0.6 V
.ends

.subckt trim_phalf pg vref u d vdd nw
xcascode u vref vdd nw sg13_lv_pmos w=1.2u l=0.13u       $ one finger of trim_punit
xtail d pg u nw sg13_lv_pmos w=0.57u l=0.13u            $ as xcascode
.ends

* sinking unit, a copy of the NMOS tail under a device at vref
* c is shared by the units of one bit, so their tails and their cascodes each act as one device. The cascode
* sets most of the current. Its length of 0.2 um holds the sinking reach at ss with vref 0.55 V against the
* largest step at ff, because a shorter device loses more of its current at the slow corner.
.subckt trim_nunit ng vref c e vss
xtail c ng vss vss sg13_lv_nmos w=1.3u l=0.13u ng=2  $ tail's length, so the gate load on ng stays as small
xcascode e vref c vss sg13_lv_nmos w=0.36u l=0.2u ng=2
.ends

.subckt trim_nhalf ng vref c e vss
xtail c ng vss vss sg13_lv_nmos w=0.65u l=0.13u      $ one finger of trim_nunit
xcascode e vref c vss sg13_lv_nmos w=0.18u l=0.2u    $ as xtail
.ends

* steering gates
* A low output turns a sourcing switch on. en is the third input, so every switch is off in sleep and the DAC
* draws the same asleep at every code.
.subckt trim_nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ static code, small for leakage
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ as xpa
xpc y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ as xpa
xna y a mid1 vss sg13_lv_nmos w=0.3u l=0.13u       $ as xpa
xnb mid1 b mid2 vss sg13_lv_nmos w=0.3u l=0.13u    $ as xpa
xnc mid2 c vss vss sg13_lv_nmos w=0.3u l=0.13u     $ as xpa
.ends

.subckt trim_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ static code, small for leakage
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u         $ as xp
.ends

* slow steering gate and inverter for the switches
* A fast switch edge kicks so and reaches inp through the stage, which must stay within 10 mV of vref while
* calibrating. Long, narrow devices slow the switch edges.
.subckt trim_nand3_slow a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=4u
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=4u
xpc y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ short on en, which five long gates loaded at enable
xna y a mid1 vss sg13_lv_nmos w=0.3u l=4u
xnb mid1 b mid2 vss sg13_lv_nmos w=0.3u l=4u
xnc mid2 c vss vss sg13_lv_nmos w=0.3u l=0.13u  $ as xpc, the long pair still slows the switch's turn-on
.ends

.subckt trim_inv_slow a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=4u
xn y a vss vss sg13_lv_nmos w=0.3u l=4u
.ends

.subckt trim_dac so pg ng nw vref sign m3 m2 m1 m0 cal en enb vdd vss

* complements
xsignb sign signb vdd vss trim_inv
xcalb cal calb vdd vss trim_inv

* steering, one pair a bit, each gated by en
xs3 m3 sign en sp3b vdd vss trim_nand3_slow
xb3 m3 signb en sn3b vdd vss trim_nand3
xs2 m2 sign en sp2b vdd vss trim_nand3_slow
xb2 m2 signb en sn2b vdd vss trim_nand3
xs1 m1 sign en sp1b vdd vss trim_nand3_slow
xb1 m1 signb en sn1b vdd vss trim_nand3
xs0 m0 sign en sp0b vdd vss trim_nand3_slow
xb0 m0 signb en sn0b vdd vss trim_nand3
xsh calb sign en sphb vdd vss trim_nand3_slow
xbh calb signb en snhb vdd vss trim_nand3

* high gates for the sinking switches
xi3 sn3b sn3 vdd vss trim_inv_slow
xi2 sn2b sn2 vdd vss trim_inv_slow
xi1 sn1b sn1 vdd vss trim_inv_slow
xi0 sn0b sn0 vdd vss trim_inv_slow
xih snhb snh vdd vss trim_inv_slow

* sourcing units, weights 8, 4, 2, 1 and a half
xp3a pg vref u3 d3 vdd nw trim_punit
xp3b pg vref u3 d3 vdd nw trim_punit
xp3c pg vref u3 d3 vdd nw trim_punit
xp3d pg vref u3 d3 vdd nw trim_punit
xp3e pg vref u3 d3 vdd nw trim_punit
xp3f pg vref u3 d3 vdd nw trim_punit
xp3g pg vref u3 d3 vdd nw trim_punit
xp3h pg vref u3 d3 vdd nw trim_punit
xp2a pg vref u2 d2 vdd nw trim_punit
xp2b pg vref u2 d2 vdd nw trim_punit
xp2c pg vref u2 d2 vdd nw trim_punit
xp2d pg vref u2 d2 vdd nw trim_punit
xp1a pg vref u1 d1 vdd nw trim_punit
xp1b pg vref u1 d1 vdd nw trim_punit
xp0a pg vref u0 d0 vdd nw trim_punit
xph pg vref uh dh vdd nw trim_phalf

* sinking units, weights 8, 4, 2, 1 and a half
xn3a ng vref c3 e3 vss trim_nunit
xn3b ng vref c3 e3 vss trim_nunit
xn3c ng vref c3 e3 vss trim_nunit
xn3d ng vref c3 e3 vss trim_nunit
xn3e ng vref c3 e3 vss trim_nunit
xn3f ng vref c3 e3 vss trim_nunit
xn3g ng vref c3 e3 vss trim_nunit
xn3h ng vref c3 e3 vss trim_nunit
xn2a ng vref c2 e2 vss trim_nunit
xn2b ng vref c2 e2 vss trim_nunit
xn2c ng vref c2 e2 vss trim_nunit
xn2d ng vref c2 e2 vss trim_nunit
xn1a ng vref c1 e1 vss trim_nunit
xn1b ng vref c1 e1 vss trim_nunit
xn0a ng vref c0 e0 vss trim_nunit
xnh ng vref ch eh vss trim_nhalf

* switches onto so
* Every switch drain sits on so at every code, so they are kept small. A sinking switch drops enough to set
* part of its bit's current, so bit 0's and the half unit's are lengthened: bit 0 gave the largest step at ff,
* and the half unit must move the trip point half a step.
xsp3 so sp3b d3 nw sg13_lv_pmos w=1.2u l=0.13u    $ 0.6 um starved bit 3 at ff, 1.08 V, 85 C: +8 fell below +7
xsp2 so sp2b d2 nw sg13_lv_pmos w=0.6u l=0.13u    $ as xsp3, for the carry from +3 to +4
xsp1 so sp1b d1 nw sg13_lv_pmos w=0.2u l=0.13u
xsp0 so sp0b d0 nw sg13_lv_pmos w=0.15u l=0.13u
xsph so sphb dh nw sg13_lv_pmos w=0.15u l=0.13u
xsn3 so sn3 e3 vss sg13_lv_nmos w=0.6u l=0.13u
xsn2 so sn2 e2 vss sg13_lv_nmos w=0.3u l=0.13u
xsn1 so sn1 e1 vss sg13_lv_nmos w=0.2u l=0.13u
xsn0 so sn0 e0 vss sg13_lv_nmos w=0.15u l=0.25u
xsnh so snh eh vss sg13_lv_nmos w=0.15u l=0.4u

* sleep pulls
* With its switch off a sourcing drain node sits between off devices. Each pull holds it at vdd in sleep, so
* that no junction in nw has to charge at wake.
xpd3 d3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ minimum, off awake, only holds the node against leakage
xpd2 d2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ as xpd3
xpd1 d1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ as xpd3
xpd0 d0 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ as xpd3
xpdh dh en vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ as xpd3
.ends
