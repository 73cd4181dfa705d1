* Trim DAC, 5-bit signed

* trim fingers
* A unit is an extra finger of the stage's input pair on the sb side, with its gate at vref and its source on the
* tail node, so the code moves current between the branches and leaves the tails' bias alone. A current source
* sinking from sb shifted that bias and added 108 ps at code +15 at slow. The trip point moves less with each
* added finger (at ff, 85 C and vref 0.55 V the first sourcing unit moves it 4.3 mV and the others 2.3 mV on
* average), and the sourcing side must reach 4.5 sigma plus the +24 mV systematic offset there.
.subckt trim_punit ps vref drain nw
xinput drain vref ps nw sg13_lv_pmos w=3u l=0.13u ng=2    $ 1/8 of the 24 um device, -15 reaches 38 mV at ff 0.55 V
.ends

.subckt trim_phalf ps vref drain nw
xinput drain vref ps nw sg13_lv_pmos w=1.2u l=0.13u  $ 0.4 of a unit, keeps the step across zero near one unit
.ends

.subckt trim_nunit ns vref drain vss
xinput drain vref ns vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ 0.13 of the 12 um device, +15 reaches 17 mV at ss 0.65 V
.ends

.subckt trim_nhalf ns vref drain vss
xinput drain vref ns vss sg13_lv_nmos w=0.64u l=0.13u $ 0.4 of a unit, as trim_phalf
.ends

* steering gate, low output turns a switch on
.subckt trim_nand a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ static code, small for leakage
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ as xpa
xna y a mid vss sg13_lv_nmos w=0.3u l=0.13u    $ drives one switch gate
xnb mid b vss vss sg13_lv_nmos w=0.3u l=0.13u  $ as xna
.ends

.subckt trim_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ static code, small for leakage
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u     $ as xp
.ends

* slow steering gate and inverter for the switches
* A bit carries up to half the sb branch's current, and a fast switch edge made sb jump by 0.1 V at a
* trial, which reached inp through the tails (12 mV at tt against the 10 mV allowed while calibrating).
* Long, narrow devices slow the switch edges so that the self-bias loop can follow them (7.4 mV at tt).
.subckt trim_nand_slow a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=4u
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=4u
xna y a mid vss sg13_lv_nmos w=0.3u l=4u
xnb mid b vss vss sg13_lv_nmos w=0.3u l=4u
.ends

.subckt trim_inv_slow a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=4u
xn y a vss vss sg13_lv_nmos w=0.3u l=4u
.ends

.subckt trim_dac sb ps ns nw vref sign m3 m2 m1 m0 cal en enb vdd vss

* complements
xsignb sign signb vdd vss trim_inv
xcalb cal calb vdd vss trim_inv

* steering, one pair a bit
xs3 m3 sign sn3b vdd vss trim_nand
xb3 m3 signb sp3b vdd vss trim_nand_slow
xs2 m2 sign sn2b vdd vss trim_nand
xb2 m2 signb sp2b vdd vss trim_nand_slow
xs1 m1 sign sn1b vdd vss trim_nand
xb1 m1 signb sp1b vdd vss trim_nand_slow
xs0 m0 sign sn0b vdd vss trim_nand
xb0 m0 signb sp0b vdd vss trim_nand_slow
xsh calb sign snhb vdd vss trim_nand
xbh calb signb sphb vdd vss trim_nand_slow

* high gates for the sinking side's NMOS switches
xi3 sn3b sn3 vdd vss trim_inv_slow
xi2 sn2b sn2 vdd vss trim_inv_slow
xi1 sn1b sn1 vdd vss trim_inv_slow
xi0 sn0b sn0 vdd vss trim_inv_slow
xih snhb snh vdd vss trim_inv_slow

* sourcing fingers, weights 8, 4, 2, 1 and 0.4
xp3a ps vref d3 nw trim_punit
xp3b ps vref d3 nw trim_punit
xp3c ps vref d3 nw trim_punit
xp3d ps vref d3 nw trim_punit
xp3e ps vref d3 nw trim_punit
xp3f ps vref d3 nw trim_punit
xp3g ps vref d3 nw trim_punit
xp3h ps vref d3 nw trim_punit
xp2a ps vref d2 nw trim_punit
xp2b ps vref d2 nw trim_punit
xp2c ps vref d2 nw trim_punit
xp2d ps vref d2 nw trim_punit
xp1a ps vref d1 nw trim_punit
xp1b ps vref d1 nw trim_punit
xp0a ps vref d0 nw trim_punit
xph ps vref dh nw trim_phalf

* sinking fingers, weights 8, 4, 2, 1 and 0.4
xn3a ns vref e3 vss trim_nunit
xn3b ns vref e3 vss trim_nunit
xn3c ns vref e3 vss trim_nunit
xn3d ns vref e3 vss trim_nunit
xn3e ns vref e3 vss trim_nunit
xn3f ns vref e3 vss trim_nunit
xn3g ns vref e3 vss trim_nunit
xn3h ns vref e3 vss trim_nunit
xn2a ns vref e2 vss trim_nunit
xn2b ns vref e2 vss trim_nunit
xn2c ns vref e2 vss trim_nunit
xn2d ns vref e2 vss trim_nunit
xn1a ns vref e1 vss trim_nunit
xn1b ns vref e1 vss trim_nunit
xn0a ns vref e0 vss trim_nunit
xnh ns vref eh vss trim_nhalf

* switches onto sb
* At ff and vref 0.55 V sb sits within about 0.2 V of ps, so the sourcing switches' drop takes the fingers out of
* saturation at full scale: halving them cut the reach at -15 from 35 to 26 mV. They are twice the first size, and
* the wide ones have sb on their inner stripes, because sb's capacitance costs phase margin in the self-bias loop.
xsp3 sb sp3b d3 nw sg13_lv_pmos w=7.2u l=0.13u ng=4  $ eight units, sb on the inner stripes
xsp2 sb sp2b d2 nw sg13_lv_pmos w=3.6u l=0.13u ng=2  $ four units, as xsp3
xsp1 sb sp1b d1 nw sg13_lv_pmos w=1.8u l=0.13u ng=2  $ two units, as xsp3
xsp0 sb sp0b d0 nw sg13_lv_pmos w=0.9u l=0.13u         $ one unit
xsph sb sphb dh nw sg13_lv_pmos w=0.45u l=0.13u        $ half unit
xsn3 sb sn3 e3 vss sg13_lv_nmos w=0.8u l=0.13u    $ eight units, NMOS carries about twice the current a width
xsn2 sb sn2 e2 vss sg13_lv_nmos w=0.4u l=0.13u    $ four units
xsn1 sb sn1 e1 vss sg13_lv_nmos w=0.2u l=0.13u    $ two units
xsn0 sb sn0 e0 vss sg13_lv_nmos w=0.15u l=0.13u   $ one unit, minimum width
xsnh sb snh eh vss sg13_lv_nmos w=0.15u l=0.13u   $ half unit, minimum width

* sleep pulls
* In sleep a sourcing bit whose switch is off leaves its drain node between off devices, set only by femtoamperes
* of leakage, and awake the node sits near ps, close to vdd. Each pull holds its node at vdd, so that no junction in
* nw has to charge at wake. The sinking side has no pulls: a pull to vss would open a path from vdd through the
* sourcing pulls, both input pairs and the fingers, all on in sleep with their gates at vref (234 uA at ff).
xpd3 d3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ minimum, off awake, only holds the node against leakage
xpd2 d2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ as xpd3
xpd1 d1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ as xpd3
xpd0 d0 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ as xpd3
xpdh dh en vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ as xpd3
.ends
