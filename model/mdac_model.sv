// MDAC stage and comparators, real-number model
`timescale 1ns/1ps

module mdac_model (
    input  logic       amp,
    input  logic       s1,
    input  logic       trk,
    input  logic       strobe,
    input  real        vin,
    input  logic [5:0] trim,
    output logic       qtop,
    output logic       qbot
);

    // Parameters from the block benches
    real vref;
    real gain_first;
    real dac_gain_first;
    real gain_recirculating;
    real dac_gain_recirculating;
    real trim_code;
    real trim_step_down;
    real trim_step_up;
    real threshold_top;
    real threshold_bottom;
    real settling_error;
    real noise_rms;

    logic [31:0] state = 32'h9e3779b9;
    logic        loaded = 1'b0;

    // Decimal number with an optional exponent
    function bit is_number(input string text);
        bit digits;
        bit exponent;
        bit point;
        byte character;
        digits = 1'b0;
        exponent = 1'b0;
        point = 1'b0;
        is_number = 1'b1;
        for (int k = 0; k < text.len(); k++) begin
            character = text[k];
            if (character >= "0" && character <= "9")
                digits = 1'b1;
            else if ((character == "+" || character == "-") && (k == 0 || text[k - 1] == "e" || text[k - 1] == "E"))
                ;
            else if (character == "." && !point && !exponent)
                point = 1'b1;
            else if ((character == "e" || character == "E") && digits && !exponent)
                exponent = 1'b1;
            else
                is_number = 1'b0;
        end
        if (!digits || text[text.len() - 1] == "e" || text[text.len() - 1] == "E")
            is_number = 1'b0;
    endfunction

    // Read one parameter file, failing on any line it cannot take
    task automatic load(input string path);
        integer      file;
        integer      count;
        integer      found;
        integer      index;
        string       line;
        string       name;
        string       equals;
        string       value;
        string       rest;
        real         number;
        logic [11:0] seen;

        seen = '0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "mdac_model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            name = "";
            found = $sscanf(line, "%s", name);
            if (count == 0 || found < 1 || name.len() == 0 || name[0] == "#")
                continue;
            equals = "";
            value = "";
            rest = "";
            // Simulators differ in what $sscanf returns at the end of a line, so the fields are
            // judged by their contents and not by its count.
            found = $sscanf(line, "%s %s %s %s", name, equals, value, rest);
            if (equals != "=" || value.len() == 0 || (rest.len() > 0 && rest[0] != "#"))
                $fatal(1, "mdac_model: %s: garbled line: %s", path, line);
            if (!is_number(value))
                $fatal(1, "mdac_model: %s: %s is not a number: %s", path, name, value);
            number = value.atoreal();
            if (name == "vref") begin index = 0; vref = number; end
            else if (name == "gain_first") begin index = 1; gain_first = number; end
            else if (name == "dac_gain_first") begin index = 2; dac_gain_first = number; end
            else if (name == "gain_recirculating") begin index = 3; gain_recirculating = number; end
            else if (name == "dac_gain_recirculating") begin index = 4; dac_gain_recirculating = number; end
            else if (name == "trim_code") begin index = 5; trim_code = number; end
            else if (name == "trim_step_down") begin index = 6; trim_step_down = number; end
            else if (name == "trim_step_up") begin index = 11; trim_step_up = number; end
            else if (name == "threshold_top") begin index = 7; threshold_top = number; end
            else if (name == "threshold_bottom") begin index = 8; threshold_bottom = number; end
            else if (name == "settling_error") begin index = 9; settling_error = number; end
            else if (name == "noise_rms") begin index = 10; noise_rms = number; end
            else $fatal(1, "mdac_model: %s: unknown parameter %s", path, name);
            if (seen[index])
                $fatal(1, "mdac_model: %s: %s given twice", path, name);
            seen[index] = 1'b1;
        end
        $fclose(file);
        if (seen != '1)
            $fatal(1, "mdac_model: %s: %0d of the 12 parameters given", path, $countones(seen));
        if (vref <= 0.0 || trim_code < 0.0 || trim_code > 63.0 || trim_code != $floor(trim_code)
            || noise_rms < 0.0)
            $fatal(1, "mdac_model: %s: vref, trim_code or noise_rms out of range", path);
        loaded = 1'b1;
    endtask

    // Gains at the trim code in use
    real gain_1;
    real dac_gain_1;
    real gain_r;
    real dac_gain_r;

    // The steps either side of trim_code differ, because the bridged array changes a different
    // set of units at each code.
    task set_trim(input integer code);
        real change;
        change = (code - trim_code) * (code < trim_code ? trim_step_down : trim_step_up);
        gain_1     = gain_first + change;
        dac_gain_1 = dac_gain_first + change;
        gain_r     = gain_recirculating + change;
        dac_gain_r = dac_gain_recirculating + change;
    endtask

    // Uniform draw in (0, 1) from a xorshift generator
    // $random is not used because simulators implement it differently, and the same seed must
    // give the same codes in Icarus and in the compiled ramp.
    function real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        uniform = (state + 0.5) / 4294967296.0;
    endfunction

    // Gaussian draw by Box-Muller
    function real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        gaussian = radius * $cos(6.283185307179586 * uniform());
    endfunction

    // Start the generator from a seed
    task set_seed(input integer value);
        state = 32'h9e3779b9 ^ value;
        if (state == 0)
            state = 32'h9e3779b9;
    endtask

    // Stage digit: the number of comparators that trip
    function integer digit(input real r);
        digit = (r >= threshold_top) + (r >= threshold_bottom);
    endfunction

    // Residue r(i) = G r(i-1) - (e(i) - 1) Gd vref, less the unsettled part of the step
    function real residue(input real r, input integer e, input bit first);
        real settled;
        if (first) begin
            settled = gain_1 * r - (e - 1) * dac_gain_1 * vref;
            residue = settled - settling_error * settled;
        end else begin
            settled = gain_r * r - (e - 1) * dac_gain_r * vref;
            residue = settled - settling_error * (settled - r);
        end
    endfunction

    // Input with its noise, once per conversion
    function real sampled(input real x);
        sampled = noise_rms > 0.0 ? x + noise_rms * gaussian() : x;
    endfunction

    // Clocked stage
    real tracked;
    real held;
    bit  first = 1'b1;

    always @(posedge s1)
        first = 1'b1;

    always @(trim or posedge loaded)
        if (loaded)
            set_trim(trim);

    always @(negedge trk)
        tracked = s1 ? vin : held;

    always @(posedge strobe) begin
        qtop = tracked >= threshold_top;
        qbot = tracked >= threshold_bottom;
    end

    always @(posedge amp) begin
        if (!loaded)
            $fatal(1, "mdac_model: amplification before the parameters were loaded");
        if (first)
            held = sampled(vin);
        held = residue(held, int'(qtop) + int'(qbot), first);
        first = 1'b0;
    end

endmodule
