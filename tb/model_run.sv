// Model run on a stimulus file
`timescale 1ns / 1ps

module model_run;
    logic clk = 1'b0;
    real u = 0.0;
    logic [6:0] d;
    integer stimulus, codes, fields, cycles, k, count;
    string stimulus_file, codes_file;

    phasmid_model model (.clk(clk), .u(u), .d(d));

    // One input a line, held over one period; its code is read just after the strobe at CLK's fall
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_file)) $fatal(1, "model_run: no +stimulus=FILE");
        if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "model_run: no +codes=FILE");
        stimulus = $fopen(stimulus_file, "r");
        if (stimulus == 0) $fatal(1, "model_run: cannot open %s", stimulus_file);
        codes = $fopen(codes_file, "w");
        cycles = 0;
        while (!$feof(stimulus)) begin
            fields = $fscanf(stimulus, "%f\n", u);
            if (fields != 1) $fatal(1, "model_run: unreadable line %0d of %s", cycles + 1, stimulus_file);
            #62.5 clk = 1'b1;
            #62.5 clk = 1'b0;
            #0.001;
            count = 0;
            for (k = 0; k < 7; k++) count += d[k];
            $fdisplay(codes, "%0d", count);
            cycles++;
        end
        $fclose(codes);
        $display("model_run: %0d cycles", cycles);
        $finish;
    end
endmodule
