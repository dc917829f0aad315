// Phasmid real-number model
`timescale 1ns / 1ps

module phasmid_model (
    input  logic       clk,
    input  real        u,
    output logic [6:0] d
);

    // summing node, in summing-node volts
    real g_u = 0.19, g_1 = 0.38, g_2 = 0.19;
    real trip [7];

    // first integrator: capacitors in fF, references in V
    real cs1 = 7.0, ci1 = 7.0, vref = 1.0;
    real dac [7];

    // OTAs, as measured in circuit
    real a1 = 1e12, a2 = 1e12;
    real tau1_ns = 0.0, tau2_ns = 0.0;
    real slew1_v_per_us = 1e12, slew2_v_per_us = 1e12;
    real swing1_v = 1e3, swing2_v = 1e3;
    real t_int_ns = 55.0;

    // sampled noise referred to u, rms: an estimate from .noise
    real noise_v = 0.0;
    integer seed = 1;

    real x1 = 0.0, x2 = 0.0;

    // Set one parameter by name; 0 for an unknown name
    function automatic bit set(string name, real value);
        integer k;
        for (k = 0; k < 7; k++) begin
            if (name == $sformatf("trip_%0d", k)) begin trip[k] = value; return 1; end
            if (name == $sformatf("dac_%0d", k)) begin dac[k] = value; return 1; end
        end
        if (name == "g_u") g_u = value;
        else if (name == "g_1") g_1 = value;
        else if (name == "g_2") g_2 = value;
        else if (name == "cs1") cs1 = value;
        else if (name == "ci1") ci1 = value;
        else if (name == "vref") vref = value;
        else if (name == "a1") a1 = value;
        else if (name == "a2") a2 = value;
        else if (name == "tau1_ns") tau1_ns = value;
        else if (name == "tau2_ns") tau2_ns = value;
        else if (name == "slew1_v_per_us") slew1_v_per_us = value;
        else if (name == "slew2_v_per_us") slew2_v_per_us = value;
        else if (name == "swing1_v") swing1_v = value;
        else if (name == "swing2_v") swing2_v = value;
        else if (name == "t_int_ns") t_int_ns = value;
        else if (name == "noise_v") noise_v = value;
        else return 0;
        return 1;
    endfunction

    // Load ideal values, then the measured ones from +params=FILE ("name value" lines)
    initial begin : load
        integer fd, fields, k;
        string file, name;
        real value;
        for (k = 0; k < 7; k++) begin
            trip[k] = g_u * 2.0 * (k - 3) / 7.0;
            dac[k] = 1.0;
        end
        void'($value$plusargs("seed=%d", seed));
        d = 7'b0;
        if ($value$plusargs("params=%s", file)) begin
            fd = $fopen(file, "r");
            if (fd == 0) $fatal(1, "model: cannot open %s", file);
            while (!$feof(fd)) begin
                fields = $fscanf(fd, "%s %f\n", name, value);
                if (fields != 2) $fatal(1, "model: unreadable line in %s after %s", file, name);
                if (!set(name, value)) $fatal(1, "model: unknown parameter %s in %s", name, file);
            end
            $fclose(fd);
        end
    end

    // Gaussian of unit variance (Box-Muller on the seeded generator)
    function automatic real gauss();
        real r1, r2;
        r1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        r2 = (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
        return $sqrt(-2.0 * $ln(r1)) * $cos(6.283185307179586 * r2);
    endfunction

    // Move from x toward target in t ns: slew first where the step exceeds slew*tau, then an
    // exponential error on what is left; clip at the swing
    function automatic real settle(real x, real target, real tau, real slew_v_per_us, real t, real swing);
        real step, size, rate, t_slew, error, y;
        step = target - x;
        size = (step < 0.0) ? -step : step;
        rate = slew_v_per_us / 1000.0;
        if (tau <= 0.0)
            y = target;
        else if (size <= rate * tau)
            y = target - step * $exp(-t / tau);
        else begin
            t_slew = (size - rate * tau) / rate;
            if (t_slew >= t)
                y = x + ((step < 0.0) ? -rate * t : rate * t);
            else begin
                error = rate * tau * $exp(-(t - t_slew) / tau);
                y = target - ((step < 0.0) ? -error : error);
            end
        end
        if (y > swing) y = swing;
        if (y < -swing) y = -swing;
        return y;
    endfunction

    // One cycle: the comparators strobe at PH1's fall, then both integrators move in PH2
    always @(negedge clk) begin : cycle
        real u1, s, q, c_dac, load1, x1_new, x2_new;
        integer k;
        logic [6:0] decision;

        // quantizer
        s = g_u * u + g_1 * x1 + g_2 * x2;
        for (k = 0; k < 7; k++) decision[k] = (s > trip[k]);

        // DAC charge, each unit its own value
        q = 0.0;
        c_dac = 0.0;
        for (k = 0; k < 7; k++) begin
            q += dac[k] * (decision[k] ? 1.0 : -1.0);
            c_dac += dac[k];
        end
        q = q * vref / ci1;

        // first integrator: sampled input with its noise, less the DAC; leak and gain error of A
        u1 = u + ((noise_v > 0.0) ? noise_v * gauss() : 0.0);
        load1 = (cs1 + c_dac) / ci1;
        x1_new = (1.0 - load1 / a1) * x1 + ((cs1 / ci1) * u1 - q) / (1.0 + (1.0 + load1) / a1);

        // second integrator takes x1 as sampled in PH1, Cs2 = Ci2
        x2_new = (1.0 - 1.0 / a2) * x2 + x1 / (1.0 + 2.0 / a2);

        x1 = settle(x1, x1_new, tau1_ns, slew1_v_per_us, t_int_ns, swing1_v);
        x2 = settle(x2, x2_new, tau2_ns, slew2_v_per_us, t_int_ns, swing2_v);
        d <= decision;
    end

endmodule
