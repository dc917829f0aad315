// Phasmid output logic reset test
`timescale 1ns / 1ps

// The logic powers up unknown, with D unknown and the clock stopped (a clock edge would let
// the RTL's if-on-X clear some registers by itself); rst_n falls, and every output bit that is
// X or Z from 1 ns after that on is counted: then, at every cycle of the reset with the clock
// running, and at every cycle after its release, once the model drives D (D stays unknown
// until just before the first sample). A code other than 3 or a flag other
// than 0 in reset is a failure. Prints "RESULT unknown_outputs N", "RESULT failures N" and
// "RESULT cycles N", and never an equals sign.
module phasmid_out_reset_tb;

    localparam real PERIOD = 125.0;
    localparam int RESET_CYCLES = 4;
    localparam int RUN_CYCLES = 256;

    logic clk = 1'b0;
    logic clk_on = 1'b0;
    logic rst_n = 1'b1;
    logic [2:0] code;
    logic overload;
    real u = 0.5;
    logic [6:0] d_model, d;
    logic d_known = 1'b0;

    phasmid_model loop (.clk(clk), .u(u), .d(d_model));

    assign d = d_known ? d_model : 7'bx;

    phasmid_out dut (.clk(clk), .rst_n(rst_n), .d(d), .code(code), .overload(overload));

    initial begin
        wait (clk_on);
        forever #(PERIOD / 2) clk = ~clk;
    end

    int unknown = 0, failures = 0, cycles = 0;

    // Count the output bits that are X or Z
    task automatic count_unknown(input string when);
        int bad;
        bad = 0;
        for (int k = 0; k < 3; k++) if ($isunknown(code[k])) bad++;
        if ($isunknown(overload)) bad++;
        if (bad != 0) $display("UNKNOWN %s, cycle %0d: code %b flag %b", when, cycles, code, overload);
        unknown += bad;
        cycles++;
    endtask

    task automatic check_reset_values(input string when);
        if (code !== 3'd3 || overload !== 1'b0) begin
            failures++;
            $display("FAIL %s, cycle %0d: code %b flag %b, reset holds code 3 flag 0", when, cycles, code, overload);
        end
    endtask

    initial begin
        // power up with no clock and no reset
        #(PERIOD);
        $display("before reset: code %b flag %b", code, overload);

        // assert reset: the outputs must be known without a clock edge
        rst_n = 1'b0;
        #1;
        count_unknown("1 ns after reset");
        check_reset_values("1 ns after reset");
        clk_on = 1'b1;
        for (int k = 0; k < RESET_CYCLES; k++) begin
            @(posedge clk);
            #(PERIOD / 4);
            count_unknown("in reset");
            check_reset_values("in reset");
        end

        // release a quarter period after a fall, with D valid from then on
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        d_known = 1'b1;
        for (int k = 0; k < RUN_CYCLES; k++) begin
            @(posedge clk);
            #(PERIOD / 4);
            count_unknown("after reset");
        end
        $display("after reset: code %b flag %b", code, overload);

        $display("RESULT unknown_outputs %0d", unknown);
        $display("RESULT failures %0d", failures);
        $display("RESULT cycles %0d", cycles);
        $finish;
    end

endmodule
