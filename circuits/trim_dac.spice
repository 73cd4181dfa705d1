* Trim DAC, 5-bit signed

* one unit
* A unit copies half of the stage's PMOS side at 1/20 of its widths, so its current follows the branch current and
* the step follows I/gm of the input pair over corners. The units of a bit share one pair of switches, because
* per-unit switches put 8.5 um of drain on so and cost about 100 ps at the slow corner.
.subckt trim_unit pg vref drain nw vdd
xtail tail pg vdd nw sg13_lv_pmos w=1.8u l=0.13u   $ 1/20 of the 36 um tail half
xinput drain vref tail nw sg13_lv_pmos w=1.2u l=0.13u $ 1/20 of the 24 um input device, a step of 1.1 mV at slow
.ends

* half unit
.subckt trim_half pg vref drain nw vdd
xtail tail pg vdd nw sg13_lv_pmos w=0.9u l=0.13u   $ half of a unit
xinput drain vref tail nw sg13_lv_pmos w=0.6u l=0.13u $ half of a unit
.ends

* steering gate, low output turns a switch on
.subckt trim_nand a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ static code, small for leakage
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ as xpa
xna y a mid vss sg13_lv_nmos w=0.3u l=0.13u    $ drives one switch gate
xnb mid b vss vss sg13_lv_nmos w=0.3u l=0.13u  $ as xna
.ends

.subckt trim_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ drives five NAND inputs, static code
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u     $ as xp
.ends

.subckt trim_dac sb so pg nw vref sign m3 m2 m1 m0 cal en vdd vss

* complements
xsignb sign signb vdd vss trim_inv
xcalb cal calb vdd vss trim_inv

* steering, one pair a bit
xs3 m3 sign so3b vdd vss trim_nand
xb3 m3 signb sb3b vdd vss trim_nand
xs2 m2 sign so2b vdd vss trim_nand
xb2 m2 signb sb2b vdd vss trim_nand
xs1 m1 sign so1b vdd vss trim_nand
xb1 m1 signb sb1b vdd vss trim_nand
xs0 m0 sign so0b vdd vss trim_nand
xb0 m0 signb sb0b vdd vss trim_nand
xsh calb sign sohb vdd vss trim_nand
xbh calb signb sbhb vdd vss trim_nand

* weight 8
xu3a pg vref d3 nw vdd trim_unit
xu3b pg vref d3 nw vdd trim_unit
xu3c pg vref d3 nw vdd trim_unit
xu3d pg vref d3 nw vdd trim_unit
xu3e pg vref d3 nw vdd trim_unit
xu3f pg vref d3 nw vdd trim_unit
xu3g pg vref d3 nw vdd trim_unit
xu3h pg vref d3 nw vdd trim_unit

* weight 4
xu2a pg vref d2 nw vdd trim_unit
xu2b pg vref d2 nw vdd trim_unit
xu2c pg vref d2 nw vdd trim_unit
xu2d pg vref d2 nw vdd trim_unit

* weight 2
xu1a pg vref d1 nw vdd trim_unit
xu1b pg vref d1 nw vdd trim_unit

* weight 1 and half
xu0a pg vref d0 nw vdd trim_unit
xuh pg vref dh nw vdd trim_half

* switches
* Each pair is sized for its bit's current with under 20 mV of drop at the fast corner. The half unit's pair is the
* kit's minimum width.
xso3 so so3b d3 nw sg13_lv_pmos w=1.5u l=0.13u    $ eight units, up to 120 uA at fast
xsb3 sb sb3b d3 nw sg13_lv_pmos w=1.5u l=0.13u    $ as xso3
xso2 so so2b d2 nw sg13_lv_pmos w=0.75u l=0.13u   $ four units
xsb2 sb sb2b d2 nw sg13_lv_pmos w=0.75u l=0.13u   $ as xso2
xso1 so so1b d1 nw sg13_lv_pmos w=0.4u l=0.13u    $ two units
xsb1 sb sb1b d1 nw sg13_lv_pmos w=0.4u l=0.13u    $ as xso1
xso0 so so0b d0 nw sg13_lv_pmos w=0.2u l=0.13u    $ one unit
xsb0 sb sb0b d0 nw sg13_lv_pmos w=0.2u l=0.13u    $ as xso0
xsoh so sohb dh nw sg13_lv_pmos w=0.15u l=0.13u   $ half unit
xsbh sb sbhb dh nw sg13_lv_pmos w=0.15u l=0.13u   $ as xsoh

* sleep pulls
* In sleep pg turns the units' tails off, and a bit whose switches are off leaves its drain node and the units'
* tail nodes between off devices, set only by femtoamperes of leakage. Each pull holds its node at vdd, where an
* off bit's node sits awake, so that no junction of it in nw has to charge at wake. They sit in the logic well.
xpd3 d3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ minimum, off awake, only holds the node against leakage
xpd2 d2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ as xpd3
xpd1 d1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ as xpd3
xpd0 d0 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ as xpd3
xpdh dh en vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ as xpd3
.ends
