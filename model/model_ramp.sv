// Code-density ramp on the model
`timescale 1ns/1ps

module model_ramp;

    integer hits [0:1023];

    // Stage equations, unclocked
    mdac_model stage (
        .amp   (1'b0),
        .s1    (1'b0),
        .trk   (1'b0),
        .strobe(1'b0),
        .vin   (0.0),
        .trim  (6'd0),
        .qtop  (),
        .qbot  ()
    );

    initial begin
        string  params;
        string  out;
        integer trim;
        integer points;
        integer seed;
        integer test;
        integer file;
        integer digit;
        integer code;
        real    start;
        real    stop;
        real    r;
        real    x;
        string  transfer;
        integer trace;

        if (!($value$plusargs("params=%s", params) && $value$plusargs("out=%s", out)
              && $value$plusargs("trim=%d", trim) && $value$plusargs("points=%d", points)
              && $value$plusargs("start=%f", start) && $value$plusargs("stop=%f", stop)
              && $value$plusargs("seed=%d", seed) && $value$plusargs("test=%d", test)))
            $fatal(1, "model_ramp: needs +params +out +trim +points +start +stop +seed +test");
        if (points < 2 || trim < 0 || trim > 63)
            $fatal(1, "model_ramp: points %0d or trim %0d out of range", points, trim);
        stage.set_seed(seed);
        stage.load(params);
        stage.set_trim(trim);
        for (int k = 0; k < 1024; k++)
            hits[k] = 0;

        // Optionally write the first-cycle digit and residue of every point
        trace = 0;
        if ($value$plusargs("transfer=%s", transfer)) begin
            trace = $fopen(transfer, "w");
            if (trace == 0)
                $fatal(1, "model_ramp: cannot write %s", transfer);
        end

        // Convert each point of the ramp
        // The digits are summed here rather than passed through the correction cells, which
        // cost more than the stage itself in Icarus; the logic testbench checks that the cells
        // give this sum for every decision pattern.
        for (int n = 0; n < points; n++) begin
            x = start + (stop - start) * n / (points - 1);
            r = stage.sampled(x);
            code = 0;
            for (int i = 1; i <= 9; i++) begin
                digit = stage.digit(r);
                code = 2 * code + digit;
                r = stage.residue(r, digit, i == 1);
                if (i == 1 && trace != 0)
                    $fdisplay(trace, "%.9e %0d %.9e", x, digit, r);
            end
            code = code + ((r >= stage.threshold_top) && (test == 0));
            hits[code] = hits[code] + 1;
        end

        // Write the hits of every code
        file = $fopen(out, "w");
        if (file == 0)
            $fatal(1, "model_ramp: cannot write %s", out);
        for (int k = 0; k < 1024; k++)
            $fdisplay(file, "%0d %0d", k, hits[k]);
        $fclose(file);
        if (trace != 0)
            $fclose(trace);
        $display("model_ramp: %0d conversions", points);
        $finish;
    end

endmodule
