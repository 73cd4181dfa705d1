* Trim DAC, 5-bit signed

* one steered unit
* A unit copies half of the stage's PMOS side at 1/20 of its width. Its current then follows the branch current, so the
* step follows I/gm of the input pair over corners.
.subckt trim_unit pg vref to_so_b to_sb_b so sb vdd
xtail tail pg vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ 1/20 of the 12 um tail half
xinput drain vref tail vdd sg13_lv_pmos w=1.2u l=0.13u  $ 1/20 of the 24 um input device
xso so to_so_b drain vdd sg13_lv_pmos w=0.5u l=0.13u    $ switch, drops under 10 mV
xsb sb to_sb_b drain vdd sg13_lv_pmos w=0.5u l=0.13u    $ switch, drops under 10 mV
.ends

* half unit
.subckt trim_half pg vref to_so_b to_sb_b so sb vdd
xtail tail pg vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ half of a unit
xinput drain vref tail vdd sg13_lv_pmos w=0.6u l=0.13u  $ half of a unit
xso so to_so_b drain vdd sg13_lv_pmos w=0.5u l=0.13u    $ same switch as a unit, so so and sb see one load
xsb sb to_sb_b drain vdd sg13_lv_pmos w=0.5u l=0.13u    $ same switch as a unit
.ends

* steering gate, low output turns a switch on
.subckt trim_nand a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ static code, small for leakage
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ as xpa
xna y a mid vss sg13_lv_nmos w=0.3u l=0.13u    $ drives at most eight switch gates, 4 fF
xnb mid b vss vss sg13_lv_nmos w=0.3u l=0.13u  $ as xna
.ends

.subckt trim_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ drives five NAND inputs, static code
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u     $ as xp
.ends

.subckt trim_dac sb so pg vref sign m3 m2 m1 m0 cal vdd vss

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
xu3a pg vref so3b sb3b so sb vdd trim_unit
xu3b pg vref so3b sb3b so sb vdd trim_unit
xu3c pg vref so3b sb3b so sb vdd trim_unit
xu3d pg vref so3b sb3b so sb vdd trim_unit
xu3e pg vref so3b sb3b so sb vdd trim_unit
xu3f pg vref so3b sb3b so sb vdd trim_unit
xu3g pg vref so3b sb3b so sb vdd trim_unit
xu3h pg vref so3b sb3b so sb vdd trim_unit

* weight 4
xu2a pg vref so2b sb2b so sb vdd trim_unit
xu2b pg vref so2b sb2b so sb vdd trim_unit
xu2c pg vref so2b sb2b so sb vdd trim_unit
xu2d pg vref so2b sb2b so sb vdd trim_unit

* weight 2
xu1a pg vref so1b sb1b so sb vdd trim_unit
xu1b pg vref so1b sb1b so sb vdd trim_unit

* weight 1 and half
xu0a pg vref so0b sb0b so sb vdd trim_unit
xuh pg vref sohb sbhb so sb vdd trim_half

* wire loads, estimates until drawn
cwpg pg vss 6f
cwvref vref vss 4f
cwso so vss 3f
cwsb sb vss 3f
.ends
