// Offset calibration logic

module umbraslicer_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal_req,
    input  logic       slice,
    output logic [4:0] trim,
    output logic       cal,
    output logic       ready
);

    localparam logic [4:0] PLUS_ZERO = 5'b10000;

    typedef enum logic [2:0] {
        SETTLE,
        DECIDE,
        WRITE,
        FLIP,
        FINISH,
        DONE
    } state_t;

    logic       request_held;
    logic       request;
    logic [1:0] en_sync;
    logic       awake;
    logic [1:0] slice_sync;
    logic       above;
    state_t     state;
    logic [1:0] count;
    logic [3:0] bit_under_trial;
    logic [4:0] trial;
    logic       finished;
    logic [4:0] bank0;
    logic [4:0] bank1;
    logic       select;
    logic       ready_reg;
    logic [4:0] stored;

    // Hold cal_req for the wake
    // The latch is open in sleep and closes as en rises, so cal_req can
    // neither start nor stop a search while en is high. It is also open
    // during reset rather than cleared, because a cleared latch maps to a
    // plain latch whose data and gate would both switch as rst_n rises.
    always_latch begin
        if (!en || !rst_n)
            request_held = cal_req;
    end

    assign request = en & rst_n & request_held;

    // Synchronise the wake
    always_ff @(posedge clk or negedge request) begin
        if (!request)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], 1'b1};
    end

    assign awake = en_sync[1];

    // Synchronise slice
    // Near the final code the overdrive is tiny and slice can sit at
    // mid-supply for a while, hence the second flop.
    always_ff @(posedge clk or negedge awake) begin
        if (!awake)
            slice_sync <= 2'b00;
        else
            slice_sync <= {slice_sync[0], slice};
    end

    assign above = slice_sync[1];

    // Search in the trial register
    // Each decision sets the trial code, lets slice settle for one cycle,
    // then spends two cycles in the synchroniser. bit_under_trial is zero
    // while the sign is decided at a magnitude of zero.
    always_ff @(posedge clk or negedge awake) begin
        if (!awake) begin
            state           <= SETTLE;
            count           <= 2'd0;
            bit_under_trial <= 4'b0000;
            trial           <= 5'b00000;
            finished        <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (count == 2'd1) begin
                        state <= DECIDE;
                        count <= 2'd0;
                    end else begin
                        count <= count + 2'd1;
                    end
                end

                DECIDE: begin
                    if (count == 2'd2) begin
                        count <= 2'd0;
                        if (bit_under_trial == 4'b0000) begin
                            trial           <= {above, 4'b1000};
                            bit_under_trial <= 4'b1000;
                        end else begin
                            if (above != trial[4])
                                trial[3:0] <= (trial[3:0] & ~bit_under_trial) | (bit_under_trial >> 1);
                            else
                                trial[3:0] <= trial[3:0] | (bit_under_trial >> 1);
                            bit_under_trial <= bit_under_trial >> 1;
                            if (bit_under_trial[0])
                                state <= WRITE;
                        end
                    end else begin
                        count <= count + 2'd1;
                    end
                end

                WRITE:   state <= FLIP;
                FLIP:    state <= FINISH;

                FINISH: begin
                    state    <= DONE;
                    finished <= 1'b1;
                end

                default: state <= DONE;
            endcase
        end
    end

    // Commit to the idle bank, then flip
    // The finished code is written to the bank not in use and selected one
    // cycle later, so en falling at any edge leaves a complete code, old or
    // new. Only rst_n clears these flops.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bank0     <= PLUS_ZERO;
            bank1     <= PLUS_ZERO;
            select    <= 1'b0;
            ready_reg <= 1'b0;
        end else begin
            if (state == WRITE && select)
                bank0 <= trial;
            if (state == WRITE && !select)
                bank1 <= trial;
            if (state == FLIP)
                select <= ~select;
            if (state == FINISH)
                ready_reg <= 1'b1;
        end
    end

    assign stored = select ? bank1 : bank0;

    // Drive the outputs
    assign cal   = request & ~finished;
    assign trim  = cal ? trial : stored;
    assign ready = ready_reg & ~cal;

endmodule
