* umbraslicer analog top

.subckt umbraslicer_analog pad vref out en cal trim4 trim3 trim2 trim1 trim0 vdd vss

* enable and calibrate complements
xenb enb en vdd vss sg13g2_inv_1
xcalb calb cal vdd vss sg13g2_inv_1

* blocks
xmux pad vref inp inm en enb cal calb nw vdd vss input_mux
xcore inp inm sb sb so pg ng nw en enb vref trim4 trim3 trim2 trim1 trim0 cal vdd vss slicer_core
xwell nw en enb vdd vss well_bias
xdriver so out nw vdd vss output_driver
.ends
