// Calibration logic for d_cosim

// One vector each way, because vlnggen reorders scalar ports.
// in_bus  = {clk, rst_n, en, cal_req, slice}
// out_bus = {trim[4:0], cal, ready}
module umbraslicer_cal_cosim (
    input  wire [4:0] in_bus,
    output wire [6:0] out_bus
);

    umbraslicer_cal logic_core (
        .clk     (in_bus[4]),
        .rst_n   (in_bus[3]),
        .en      (in_bus[2]),
        .cal_req (in_bus[1]),
        .slice   (in_bus[0]),
        .trim    (out_bus[6:2]),
        .cal     (out_bus[1]),
        .ready   (out_bus[0])
    );

endmodule
