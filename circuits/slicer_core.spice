* Input stage with its trim DAC

.subckt slicer_core inp inm sb sbt so pg ng nw en enb vref sign m3 m2 m1 m0 cal vdd vss
xstage inp inm sb sbt so pg ng nw en enb ps ns vdd vss bazes_stage
xdac so pg ng nw vref sign m3 m2 m1 m0 cal en enb vdd vss trim_dac
.ends
