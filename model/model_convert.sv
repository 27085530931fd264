// DC conversions on the clocked model
`timescale 1ns/1ps

module model_convert;

    localparam real PERIOD = 125.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test = 1'b0;
    logic [5:0] trim;
    logic [9:0] dout;
    logic       eoc;
    real        vinp = 0.8;
    real        vinn = 0.8;

    adc_model converter (.*);

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        string  inputs;
        string  out;
        integer code;
        integer mode;
        integer source;
        integer sink;
        integer count;
        integer found;
        real    x;
        real    values [$];

        if (!($value$plusargs("inputs=%s", inputs) && $value$plusargs("out=%s", out)
              && $value$plusargs("trim=%d", code) && $value$plusargs("test=%d", mode)))
            $fatal(1, "model_convert: needs +params +inputs +out +trim +test (+seed)");
        trim = code[5:0];
        test = mode != 0;

        // Read one differential input a line
        source = $fopen(inputs, "r");
        if (source == 0)
            $fatal(1, "model_convert: cannot open %s", inputs);
        while (!$feof(source)) begin
            found = $fscanf(source, "%f\n", x);
            if (found == 1)
                values.push_back(x);
            else if (!$feof(source))
                $fatal(1, "model_convert: %s: not a number after %0d inputs", inputs, values.size());
        end
        $fclose(source);
        if (values.size() == 0)
            $fatal(1, "model_convert: %s holds no input", inputs);

        // Release reset across a rising edge, then convert one input a frame
        sink = $fopen(out, "w");
        if (sink == 0)
            $fatal(1, "model_convert: cannot write %s", out);
        vinp = 0.8 + values[0] / 2;
        vinn = 0.8 - values[0] / 2;
        repeat (2) @(posedge clk);
        #10 rst_n = 1'b1;
        count = 0;
        while (count < values.size()) begin
            @(posedge eoc);
            #1 $fdisplay(sink, "%0d", dout);
            count++;
            if (count < values.size()) begin
                vinp = 0.8 + values[count] / 2;
                vinn = 0.8 - values[count] / 2;
            end
        end
        $fclose(sink);
        $display("model_convert: %0d conversions", count);
        $finish;
    end

endmodule
