// Phasmid output logic bench
`timescale 1ns / 1ps

// The model drives D through a mask that flips chosen bits in chosen cycles (bubbles); a
// reference written from the logic's definition takes the same D, and every cycle the
// logic's code and flag are checked against it. The flag must stay low at +-0.9 V DC and
// for a -1 dBFS sine, and be set at +-1.1 V DC. Prints "RESULT failures N" and
// "RESULT cycles N" at the end, and never an equals sign.
module phasmid_out_tb;

    localparam real PERIOD = 125.0;
    localparam real PI = 3.141592653589793;
    localparam int SINE_CYCLES = 8192;
    localparam int SINE_BIN = 67;
    localparam int RUN_FLAG = 16;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [2:0] code;
    logic overload;

    // One loop for the in-range sections and a fresh one for each overload, so that no
    // section starts from another's wound-up integrators
    real u_main = 0.0, u_pos = 0.0, u_neg = 0.0;
    logic [6:0] d_main, d_pos, d_neg, d_model, d;
    logic [6:0] flip = 7'b0;
    int source = 0;

    phasmid_model loop_main (.clk(clk), .u(u_main), .d(d_main));
    phasmid_model loop_pos (.clk(clk), .u(u_pos), .d(d_pos));
    phasmid_model loop_neg (.clk(clk), .u(u_neg), .d(d_neg));

    assign d_model = (source == 1) ? d_pos : (source == 2) ? d_neg : d_main;
    assign d = d_model ^ flip;

    phasmid_out dut (.clk(clk), .rst_n(rst_n), .d(d), .code(code), .overload(overload));

    always #(PERIOD / 2) clk = ~clk;

    // Reference: the sample, its count one cycle later, the run of codes 0 or 7 up to it
    logic [6:0] ref_d;
    int ref_code, ref_run;
    logic ref_flag;

    always @(posedge clk) begin
        if (!rst_n) begin
            ref_d = 7'b000_0111;
            ref_code = 3;
            ref_run = 0;
        end else begin
            ref_code = $countones(ref_d);
            ref_d = d;
            ref_run = (ref_code == 0 || ref_code == 7) ? ref_run + 1 : 0;
        end
        ref_flag = (ref_run >= RUN_FLAG);
    end

    // Counts over the bench and over one section
    int failures = 0, cycles = 0, reported = 0;
    int seed = 20261221;
    string section;
    bit flag_must_stay_low;
    int sec_cycles, sec_flag_high, sec_longest, sec_run, sec_bubbles, sec_saw_0, sec_saw_7;
    real sec_sum_y;

    task automatic fail(input string what);
        failures++;
        if (reported < 20) $display("FAIL %s, cycle %0d: %s", section, cycles, what);
        reported++;
    endtask

    // Check the outputs against the reference, a quarter period after CLK's rise
    task automatic check();
        cycles++;
        sec_cycles++;
        if (code !== 3'(ref_code) || overload !== ref_flag)
            fail($sformatf("code %b flag %b, reference code %0d flag %0d", code, overload, ref_code, ref_flag));
        if (flag_must_stay_low && overload !== 1'b0) begin
            sec_flag_high++;
            fail("flag high in range");
        end else if (overload === 1'b1) sec_flag_high++;
        sec_run = (ref_code == 0 || ref_code == 7) ? sec_run + 1 : 0;
        if (sec_run > sec_longest) sec_longest = sec_run;
        if (ref_code == 0) sec_saw_0++;
        if (ref_code == 7) sec_saw_7++;
        sec_sum_y += (2.0 * ref_code - 7.0) / 7.0;
    endtask

    // One cycle: check after CLK's rise, then a quarter period after its fall (when the model
    // has taken u and driven D) set the input for the next strobe, this cycle's mask and reset
    task automatic step(input real u_next, input logic [6:0] flip_next, input logic rst_next);
        @(posedge clk);
        #(PERIOD / 4);
        check();
        @(negedge clk);
        #(PERIOD / 4);
        case (source)
            1: u_pos = u_next;
            2: u_neg = u_next;
            default: u_main = u_next;
        endcase
        flip = flip_next;
        rst_n = rst_next;
        if (flip_next != 7'b0) sec_bubbles++;
    endtask

    task automatic begin_section(input string name, input int loop, input bit low);
        section = name;
        source = loop;
        flag_must_stay_low = low;
        sec_cycles = 0;
        sec_flag_high = 0;
        sec_longest = 0;
        sec_run = 0;
        sec_bubbles = 0;
        sec_saw_0 = 0;
        sec_saw_7 = 0;
        sec_sum_y = 0.0;
    endtask

    task automatic end_section();
        $display("section %s: %0d cycles, %0d bubbles, longest run at code 0 or 7 %0d, flag high in %0d cycles, mean output %+.4f V",
                 section, sec_cycles, sec_bubbles, sec_longest, sec_flag_high, sec_sum_y / sec_cycles);
    endtask

    // A random single-bit mask in about one cycle of `every`
    function automatic logic [6:0] bubble(input int every);
        if (($random(seed) & 32'h7fffffff) % every != 0) return 7'b0;
        return 7'b1 << (($random(seed) & 32'h7fffffff) % 7);
    endfunction

    task automatic dc_section(input string name, input real level, input int n);
        begin_section(name, 0, 1);
        for (int k = 0; k < n; k++) step(level, 7'b0, 1'b1);
        end_section();
        if ((sec_sum_y / sec_cycles - level) > 0.02 || (level - sec_sum_y / sec_cycles) > 0.02)
            fail($sformatf("mean output %+.4f V, not within 0.02 V of the input", sec_sum_y / sec_cycles));
    endtask

    // Overload: the flag must rise with the 16th code in a row, clear on a bubble that breaks
    // the run and on a reset, and be high again by the section's end
    task automatic overload_section(input string name, input int loop, input real level);
        begin_section(name, loop, 0);
        for (int k = 0; k < 64; k++) step(level, 7'b0, 1'b1);
        step(level, 7'b000_1000, 1'b1);
        for (int k = 0; k < 40; k++) step(level, 7'b0, 1'b1);
        step(level, 7'b0, 1'b0);
        step(level, 7'b0, 1'b0);
        for (int k = 0; k < 40; k++) step(level, 7'b0, 1'b1);
        end_section();
        if (sec_flag_high == 0) fail("flag never set");
        if (overload !== 1'b1) fail("flag low at the section's end");
    endtask

    initial begin
        // reset from the start, released a quarter period after a fall
        begin_section("reset", 0, 1);
        for (int k = 0; k < 4; k++) step(0.0, 7'b0, 1'b0);
        step(0.0, 7'b0, 1'b1);
        end_section();

        // bubbles in about one cycle in four on a -6 dBFS sine, and in every cycle for a while
        begin_section("bubbles", 0, 1);
        for (int k = 0; k < 1024; k++)
            step(0.5 * $sin(2.0 * PI * 13.0 * k / 1024.0), bubble(4), 1'b1);
        for (int k = 0; k < 64; k++)
            step(0.5 * $sin(2.0 * PI * 13.0 * k / 1024.0), bubble(1), 1'b1);
        end_section();

        dc_section("dc +0.9 V", 0.9, 1024);
        dc_section("dc -0.9 V", -0.9, 1024);

        // -1 dBFS sine, coherent over the record, in band
        begin_section("sine -1 dBFS", 0, 1);
        for (int k = 0; k < SINE_CYCLES; k++)
            step($pow(10.0, -1.0 / 20.0) * $sin(2.0 * PI * SINE_BIN * k / SINE_CYCLES), 7'b0, 1'b1);
        end_section();
        if (sec_saw_0 == 0 || sec_saw_7 == 0) fail("the sine never reached code 0 and code 7");

        overload_section("dc +1.1 V", 1, 1.1);
        overload_section("dc -1.1 V", 2, -1.1);

        $display("RESULT failures %0d", failures);
        $display("RESULT cycles %0d", cycles);
        $finish;
    end

endmodule
