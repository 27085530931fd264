// Sequencer self-check
`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 125.0;
    localparam int  FRAMES = 400;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test = 1'b0;
    logic       qtop = 1'b0;
    logic       qbot = 1'b0;
    logic       amp, samp, s1, trk, strobe, eoc;
    logic [9:0] dout;

    logic [1:9] top;
    logic [1:9] bot;
    logic [1:9] pattern_top;
    logic [1:9] pattern_bot;
    logic [9:0] code;
    logic       b;
    logic       test_next;
    logic       test_frame;
    int         tick;
    int         passed = 0;
    int         failed = 0;
    int         idle_ticks;

    sequencer dut (.*);

    correction correct (.top(top), .bot(bot), .b(b), .code(code));

    always #(PERIOD / 2) clk = ~clk;

    // Score one comparison
    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            if (failed <= 20)
                $display("FAIL %s", what);
        end
    endtask

    // Turn a digit into a comparator pair
    task automatic encode(input int digit, output logic upper, output logic lower);
        case (digit)
            0: begin upper = 1'b0; lower = 1'b0; end
            2: begin upper = 1'b1; lower = 1'b1; end
            default: begin
                upper = $urandom_range(1);
                lower = !upper;
            end
        endcase
    endtask

    function automatic int digit_of(input logic upper, input logic lower);
        return int'(upper) + int'(lower);
    endfunction

    // Expected phase outputs in the first or second half of a tick
    function automatic logic [5:0] phases(input int t, input bit second_half);
        logic a, s, o, st, tr, e;
        a  = (t >= 2) && (t <= 35) && (t % 4 >= 2);
        s  = (t >= 4) && (t <= 37) && (t % 4 <= 1);
        o  = !a && !s;
        st = (t <= 37) && (t % 4 == 1) && !second_half;
        tr = (t >= 40) || (t % 4 == 0);
        e  = (t == 38);
        return {a, s, o, st, tr, e};
    endfunction

    int expected;
    int digits [1:9];
    int final_top;

    initial begin
        // Check the correction logic over every digit pattern
        $display("correction: every digit pattern, b = 0 and 1");
        for (int pattern = 0; pattern < 19683; pattern++) begin
            int rest;
            rest = pattern;
            expected = 0;
            for (int i = 9; i >= 1; i--) begin
                digits[i] = rest % 3;
                rest = rest / 3;
                encode(digits[i], top[i], bot[i]);
                expected += digits[i] << (9 - i);
            end
            for (int final_bit = 0; final_bit <= 1; final_bit++) begin
                b = final_bit;
                #1;
                check(code == expected + final_bit,
                      $sformatf("correction pattern %0d b %0d: code %0d, expected %0d",
                                pattern, final_bit, code, expected + final_bit));
            end
        end
        $display("correction: %0d passed, %0d failed", passed, failed);

        // Release reset between edges
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        tick = 40;
        idle_ticks = 0;
        test_next = 1'b0;
        test_frame = 1'b0;

        $display("sequencer: %0d frames with random digits and TEST", FRAMES);
        for (int frame = 0; frame < FRAMES + 1; frame++) begin
            for (int i = 1; i <= 9; i++)
                encode($urandom_range(2), pattern_top[i], pattern_bot[i]);
            final_top = $urandom_range(1);

            while (1) begin
                @(posedge clk);
                tick = (tick + 1) % 80;
                if (tick == 0)
                    test_frame = test_next;

                // Present the decision for the coming capture
                #10;
                if (tick % 4 == 1 && tick <= 33) begin
                    qtop = pattern_top[tick / 4 + 1];
                    qbot = pattern_bot[tick / 4 + 1];
                end else if (tick == 37) begin
                    qtop = final_top;
                    qbot = $urandom_range(1);
                end else begin
                    qtop = $urandom_range(1);
                    qbot = $urandom_range(1);
                end

                // Toggle TEST, then settle it for the next frame
                if (tick >= 2 && tick <= 70)
                    test = $urandom_range(1);
                else if (tick == 71) begin
                    test_next = $urandom_range(1);
                    test = test_next;
                end

                check({amp, samp, s1, strobe, trk, eoc} == phases(tick, 0),
                      $sformatf("frame %0d tick %0d, first half: phases %b, expected %b", frame,
                                tick, {amp, samp, s1, strobe, trk, eoc}, phases(tick, 0)));
                @(negedge clk);
                #10;
                check({amp, samp, s1, strobe, trk, eoc} == phases(tick, 1),
                      $sformatf("frame %0d tick %0d, second half: phases %b, expected %b", frame,
                                tick, {amp, samp, s1, strobe, trk, eoc}, phases(tick, 1)));
                if (frame == 0 && s1)
                    idle_ticks++;

                if (tick == 38 && frame > 0) begin
                    expected = 0;
                    for (int i = 1; i <= 9; i++)
                        expected += digit_of(pattern_top[i], pattern_bot[i]) << (9 - i);
                    if (!test_frame)
                        expected += final_top;
                    check(dout == expected,
                          $sformatf("frame %0d test %0d: dout %0d, expected %0d",
                                    frame, test_frame, dout, expected));
                end
                if (tick == 79)
                    break;
            end
            if (frame == 0)
                check(idle_ticks >= 20, $sformatf("only %0d idle ticks after reset", idle_ticks));
            if (frame % 100 == 0)
                $display("sequencer: frame %0d, %0d passed, %0d failed", frame, passed, failed);
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "sequencer self-check failed");
        $finish;
    end

endmodule
