// Phasmid output logic

// Pipeline, one clock cycle a stage, all on CLK's rising edge:
//   1. d_q  <= D0..D6 (thermometer, D0 the lowest threshold; valid at the rising edge).
//   2. code <= the count of ones in d_q, so a bubble moves the code by one LSB, never more.
// A code on `code` is that of the D sampled one cycle before it appeared.
//
// Overload: `overload` is high exactly while the code now on `code` and the 15 codes before
// it, all registered since the last reset, are each 0 or 7 (any mix of the two); it rises
// with the 16th such code in a row and falls with the first code from 1 to 6. 16 clears the
// runs of an in-range input (the plan's ideal loop: at most 7 cycles at 0.95 FS).
//
// Reset (rst_n low, asynchronous): d_q holds three ones, code reads 3 (next to mid-scale,
// never an extreme, so a run counts only codes sampled after reset), and the flag and its run
// clear. Release rst_n away from CLK's rising edge.
module phasmid_out (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] d,
    output logic [2:0] code,
    output logic       overload
);

    localparam logic [6:0] D_RESET = 7'b000_0111;
    localparam logic [2:0] CODE_RESET = 3'd3;
    // the 16th code 0 or 7 in a row sets the flag
    localparam logic [3:0] RUN_LAST = 4'd15;

    logic [6:0] d_q;
    logic [2:0] count;
    logic       extreme;
    // codes 0 or 7 in a row up to and including `code`, held at RUN_LAST
    logic [3:0] run;

    // Count the ones of the sampled thermometer code
    always_comb begin
        count = 3'd0;
        for (int k = 0; k < 7; k++) count = count + {2'b00, d_q[k]};
    end

    assign extreme = (count == 3'd0) || (count == 3'd7);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d_q      <= D_RESET;
            code     <= CODE_RESET;
            run      <= 4'd0;
            overload <= 1'b0;
        end else begin
            d_q  <= d;
            code <= count;
            if (extreme) begin
                overload <= (run == RUN_LAST);
                if (run != RUN_LAST) run <= run + 4'd1;
            end else begin
                overload <= 1'b0;
                run      <= 4'd0;
            end
        end
    end

endmodule
