// Reset test of the calibration logic

module reset_test;

    localparam int CASES = 16;

    logic             rst_n = 1'b1;
    logic [CASES-1:0] clk = '0;
    logic [4:0]       trim [CASES];
    logic             cal [CASES];
    logic             ready [CASES];
    int               unknowns = 0;

    // One instance per input combination
    // Bit 3 of the index keeps the clock running, bits 2 to 0 set en,
    // cal_req and slice. Each instance starts from unknown state.
    for (genvar i = 0; i < CASES; i++) begin : instance_case
        umbraslicer_cal dut (
            .clk     (clk[i]),
            .rst_n   (rst_n),
            .en      (1'((i >> 2) & 1)),
            .cal_req (1'((i >> 1) & 1)),
            .slice   (1'(i & 1)),
            .trim    (trim[i]),
            .cal     (cal[i]),
            .ready   (ready[i])
        );
    end

    // Run the clock of the upper half
    always #25 clk[CASES-1:CASES/2] = ~clk[CASES-1:CASES/2];

    // Count unknown output bits
    task automatic count_unknowns(input string moment);
        int earlier;
        earlier = unknowns;
        for (int i = 0; i < CASES; i++) begin
            for (int b = 0; b < 5; b++)
                if (trim[i][b] !== 1'b0 && trim[i][b] !== 1'b1) unknowns++;
            if (cal[i] !== 1'b0 && cal[i] !== 1'b1) unknowns++;
            if (ready[i] !== 1'b0 && ready[i] !== 1'b1) unknowns++;
        end
        $display("reset test: %0d unknown output bits %s", unknowns - earlier, moment);
    endtask

    initial begin
        $display("reset test: %0d instances, inputs driven, rst_n asserted at 10 ns", CASES);
        #10 rst_n = 1'b0;
        #140 count_unknowns("with rst_n asserted");
        rst_n = 1'b1;
        #160 count_unknowns("after release");
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
