// Sequencer activity bench
`timescale 1ns/1ps

module activity_bench;

    localparam real PERIOD  = 125.0;
    localparam int  FRAMES  = 32;
    localparam int  CYCLES  = 13;
    localparam real RESOLVE = 3.0;
    localparam real QUIET   = 100.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test = 1'b0;
    logic       qtop = 1'b0;
    logic       qbot = 1'b0;
    logic       amp, samp, s1, trk, strobe, eoc;
    logic [9:0] dout;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    real residue;
    int  decision = 0;
    int  expected = 0;
    int  frame = 0;
    int  checked = 0;
    int  dumped = 0;
    bit  dumping = 1'b0;
    int  failures = 0;

    // Draw the stage input of a frame from a sine
    // The sine has 13 periods in 32 frames, so no two frames of the window share a phase.
    function automatic real sample(input int index);
        return 0.9 * $sin(2.0 * 3.14159265358979 * CYCLES * index / FRAMES + 0.3);
    endfunction

    // Decide a few nanoseconds after each strobe, then hold like the comparators
    // The ideal 1.5-bit stage (thresholds at a quarter of the reference) gives the decisions and
    // the code that a conversion of the frame's sample would give.
    always @(posedge strobe) begin
        #(RESOLVE);
        if (decision == 0) begin
            residue = sample(frame);
            expected = 0;
        end
        qtop = residue >= 0.25;
        qbot = residue >= -0.25;
        if (decision < 9) begin
            expected += (int'(qtop) + int'(qbot)) << (8 - decision);
            residue = 2.0 * residue - (int'(qtop) + int'(qbot) - 1);
            decision++;
        end else begin
            expected += int'(qtop);
            decision = 0;
        end
    end

    // Check the code registered with EOC
    always @(negedge clk)
        if (eoc === 1'b1) begin
            checked++;
            dumped += dumping;
            if (dout !== expected) begin
                failures++;
                if (failures <= 10)
                    $display("FAIL frame %0d: code %0d, expected %0d", frame, dout, expected);
            end
            frame++;
        end else if (eoc !== 1'b0) begin
            failures++;
            $display("FAIL frame %0d: EOC is %b", frame, eoc);
        end

    initial begin
        string path;
        if (!$value$plusargs("vcd=%s", path))
            path = "activity.vcd";

        // Pulse reset across a rising edge
        #30 rst_n = 1'b0;
        #70 rst_n = 1'b1;

        // Wait out the idle ticks and the first frame, up to the edge into tick 0
        @(posedge eoc);
        repeat (42) @(posedge clk);

        // Dump whole frames from a quiet moment of tick 0 to the same moment of a later frame
        // The power reader takes the window from the first and the last time stamp, so the
        // closing $dumpall marks the end without adding a transition.
        #(QUIET);
        $display("activity window: %0d frames from %0t", FRAMES, $realtime);
        $dumpfile(path);
        $dumpvars(0, dut);
        dumping = 1'b1;
        #(FRAMES * 80 * PERIOD);
        $dumpall;
        $dumpflush;
        dumping = 1'b0;

        $display("activity window: %0d codes checked, %0d failures", checked, failures);
        $display("result frames %0d", dumped);
        $display("result failures %0d", failures);
        $finish;
    end

endmodule
