* case deck holding a block alone
xmux pad vref inp inm en enb cal calb nw vdd vss input_mux
.end
