// Sequencer reset bench
`timescale 1ns/1ps

module reset_bench;

    localparam real PERIOD = 125.0;
    localparam int  FRAMES = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test = 1'b0;
    logic       qtop = 1'bx;
    logic       qbot = 1'bx;
    logic       amp, samp, s1, trk, strobe, eoc;
    logic [9:0] dout;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int seed = 1;
    int tick;
    int samples = 0;
    int unknown = 0;
    int failures = 0;

    // Count unknown output pins
    task automatic check(input string moment);
        logic [15:0] pins;
        pins = {amp, samp, s1, trk, strobe, eoc, dout};
        samples++;
        for (int k = 0; k < 16; k++)
            if ($isunknown(pins[k])) begin
                unknown++;
                if (unknown <= 20)
                    $display("UNKNOWN %s: %s is %b", moment,
                             k < 10 ? $sformatf("dout[%0d]", k) : pin_name(k), pins[k]);
            end
    endtask

    function automatic string pin_name(input int k);
        case (k)
            15: return "amp";
            14: return "samp";
            13: return "s1";
            12: return "trk";
            11: return "strobe";
            default: return "eoc";
        endcase
    endfunction

    // Compare with the reset state
    task automatic check_reset_state(input string moment);
        if ({amp, samp, s1, trk, strobe, eoc, dout} !== {6'b001100, 10'd0}) begin
            failures++;
            $display("FAIL %s: amp %b samp %b s1 %b trk %b strobe %b eoc %b dout %b", moment,
                     amp, samp, s1, trk, strobe, eoc, dout);
        end
    endtask

    // Run ticks from the current one, decisions known only while they are read
    task automatic run_ticks(input int count);
        for (int n = 0; n < count; n++) begin
            #5;
            if ((tick % 4 == 1 && tick <= 33) || tick == 37) begin
                qtop = $random(seed);
                qbot = $random(seed);
            end else begin
                qtop = 1'bx;
                qbot = 1'bx;
            end
            check($sformatf("tick %0d, first half", tick));
            @(negedge clk);
            #5;
            check($sformatf("tick %0d, second half", tick));
            @(posedge clk);
            tick = (tick + 1) % 80;
        end
    endtask

    initial begin
        // Hold reset across rising edges, since a reset low from time zero has no falling edge
        $display("reset held from time zero");
        repeat (3) begin
            @(posedge clk);
            #1;
            check("reset held, after a rising edge");
            check_reset_state("reset held, after a rising edge");
        end

        // Release between edges and run the idle start and the first frames
        @(negedge clk);
        #20 rst_n = 1'b1;
        tick = 40;
        @(posedge clk);
        tick = 41;
        $display("reset released: idle start and %0d frames", FRAMES);
        run_ticks(39 + FRAMES * 80 + 20);

        // Assert reset inside a conversion, between edges
        #30 rst_n = 1'b0;
        #1;
        $display("reset asserted in tick %0d", tick);
        check("right after reset asserted in a conversion");
        check_reset_state("right after reset asserted in a conversion");
        repeat (2) @(posedge clk);
        #1;
        check("reset held in a conversion");
        check_reset_state("reset held in a conversion");

        // Release again with TEST high
        test = 1'b1;
        @(negedge clk);
        #20 rst_n = 1'b1;
        tick = 40;
        @(posedge clk);
        tick = 41;
        $display("reset released again, TEST high: idle start and %0d frames", FRAMES);
        run_ticks(39 + FRAMES * 80);

        $display("reset bench: %0d samples of 16 output pins, %0d unknown, %0d failures", samples,
                 unknown, failures);
        $display("result unknown_outputs %0d", unknown);
        $display("result reset_samples %0d", samples);
        $display("result failures %0d", failures);
        $finish;
    end

endmodule
