// Sequencer logic bench
`timescale 1ns/1ps

module logic_bench;

    localparam real PERIOD        = 125.0;
    localparam int  PATTERNS      = 19683;
    localparam int  TOGGLE_FRAMES = 2000;
    localparam int  CELL_NETS     = 55;
    localparam int  ALL_NETS      = 73;
    localparam int  NORMAL        = 0;
    localparam int  TESTING       = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test = 1'b0;
    logic       qtop = 1'b0;
    logic       qbot = 1'b0;
    logic       amp, samp, s1, trk, strobe, eoc;
    logic [9:0] dout;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int  seed = 1;
    int  failures = 0;
    int  tick;
    int  frames = 0;
    bit  mode;
    bit  mode_next;
    bit  toggling = 1'b0;

    // Codes reached, per mode, with the last pattern that reached each
    int  hits [2][0:1023];
    int  pattern_of [2][0:1023];
    bit  final_of [2][0:1023];
    bit  detected [2][0:ALL_NETS - 1][2];

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    function automatic string mode_name(input bit in_test);
        if (in_test)
            return "TEST";
        return "normal mode";
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL %s", what);
    endtask

    // Stuck-at faults on the correction and decoder nets
    int   fault_net = -1;
    logic fault_value = 1'b0;
    event fault_change;

    generate
        for (genvar i = 1; i <= 9; i++) begin : inject
            localparam int BASE = (i - 1) * 6;
            localparam int INPUTS = CELL_NETS + (i - 1) * 2;

            always @(fault_change) begin
                release dut.correct.stage[i].thermometer.msb;
                release dut.correct.stage[i].thermometer.lsb;
                release dut.correct.stage[i].adder.o1;
                release dut.correct.stage[i].adder.o2;
                release dut.correct.stage[i].adder.o3;
                release dut.correct.stage[i].adder.o4;
                release dut.correct.stage[i].adder.c;
                release dut.correct.stage[i].thermometer.qtop;
                release dut.correct.stage[i].thermometer.qbot;
                case (fault_net)
                    BASE:       force dut.correct.stage[i].thermometer.msb = fault_value;
                    BASE + 1:   force dut.correct.stage[i].thermometer.lsb = fault_value;
                    BASE + 2:   force dut.correct.stage[i].adder.o1 = fault_value;
                    BASE + 3:   force dut.correct.stage[i].adder.o2 = fault_value;
                    BASE + 4:   force dut.correct.stage[i].adder.o3 = fault_value;
                    BASE + 5:   force dut.correct.stage[i].adder.o4 = fault_value;
                    INPUTS:     force dut.correct.stage[i].thermometer.qtop = fault_value;
                    INPUTS + 1: force dut.correct.stage[i].thermometer.qbot = fault_value;
                    default:
                        if (i == 9 && fault_net == CELL_NETS - 1)
                            force dut.correct.stage[i].adder.c = fault_value;
                endcase
            end
        end
    endgenerate

    function automatic string net_name(input int net);
        int stage;
        if (net == CELL_NETS - 1)
            return "sequencer.correct.carry[10]";
        if (net >= CELL_NETS) begin
            stage = (net - CELL_NETS) / 2 + 1;
            return $sformatf("sequencer.correct.%s[%0d]", (net - CELL_NETS) % 2 ? "bot" : "top", stage);
        end
        stage = net / 6 + 1;
        case (net % 6)
            0: return $sformatf("sequencer.correct.msb[%0d]", stage);
            1: return $sformatf("sequencer.correct.lsb[%0d]", stage);
            2: return $sformatf("sequencer.correct.carry[%0d]", stage);
            3: return $sformatf("sequencer.correct.code[%0d]", 9 - stage);
            4: return $sformatf("sequencer.correct.stage[%0d].adder.o3", stage);
            default: return $sformatf("sequencer.correct.stage[%0d].adder.o4", stage);
        endcase
    endfunction

    // Digit i of a pattern, the first digit most significant
    function automatic int digit(input int pattern, input int i);
        int rest = pattern;
        for (int k = 9; k > i; k--)
            rest = rest / 3;
        return rest % 3;
    endfunction

    function automatic int expected_code(input int pattern, input bit final_upper, input bit in_test);
        int code = 0;
        for (int i = 1; i <= 9; i++)
            code += digit(pattern, i) << (9 - i);
        return code + (in_test ? 0 : int'(final_upper));
    endfunction

    // Turn a pattern into comparator decisions
    // Digit 1 is the lower comparator alone unless MIXED, which also draws upper-high, lower-low.
    task automatic decisions(input int pattern, input bit mixed,
                             output logic [1:9] upper, output logic [1:9] lower);
        for (int i = 1; i <= 9; i++)
            case (digit(pattern, i))
                0: begin upper[i] = 1'b0; lower[i] = 1'b0; end
                1: begin
                    upper[i] = mixed ? random_below(2) : 1'b0;
                    lower[i] = !upper[i];
                end
                default: begin upper[i] = 1'b1; lower[i] = 1'b1; end
            endcase
    endtask

    // Run one frame from tick 0 and return the code registered with EOC
    // The frame's mode is the TEST level sampled on the edge into tick 78 of the frame before.
    task automatic run_frame(input logic [1:9] upper, input logic [1:9] lower,
                             input logic final_upper, output logic [9:0] code);
        code = 'x;
        for (int t = 0; t < 80; t++) begin
            #5;
            if (t % 4 == 1 && t <= 33) begin
                qtop = upper[t / 4 + 1];
                qbot = lower[t / 4 + 1];
            end else if (t == 37) begin
                qtop = final_upper;
                qbot = random_below(2);
            end else begin
                qtop = random_below(2);
                qbot = random_below(2);
            end
            if (eoc !== (t == 38))
                fail($sformatf("EOC %b in tick %0d", eoc, t));
            if (t == 38)
                code = dout;
            @(posedge clk);
            if (t == 77)
                mode_next = test;
        end
        mode = mode_next;
        frames++;
    endtask

    // Enumerate every pattern in one mode
    task automatic enumerate(input bit in_test);
        logic [1:9] upper, lower;
        logic [9:0] code;
        int expected;
        int finals = in_test ? 1 : 2;
        string name = mode_name(in_test);

        for (int pattern = 0; pattern < PATTERNS; pattern++) begin
            for (int final_upper = 0; final_upper < finals; final_upper++) begin
                logic driven;
                driven = in_test ? random_below(2) : final_upper;
                decisions(pattern, 1'b0, upper, lower);
                if (mode != in_test)
                    fail($sformatf("%s pattern %0d ran with TEST latched at %b", name, pattern, mode));
                run_frame(upper, lower, driven, code);
                expected = expected_code(pattern, driven, in_test);
                if (code !== expected)
                    fail($sformatf("%s pattern %0d, b %b: code %0d, expected %0d",
                                   name, pattern, driven, code, expected));
                if (!$isunknown(code)) begin
                    hits[in_test][code]++;
                    pattern_of[in_test][code] = pattern;
                    final_of[in_test][code] = driven;
                end
            end
            if ((pattern + 1) % 5000 == 0 || pattern + 1 == PATTERNS)
                $display("%s: %0d of %0d patterns, %0d failures", name, pattern + 1, PATTERNS,
                         failures);
        end
    endtask

    // Tell the one-to-one codes expected, with TEST those of Table 2 of "Indirect testing of
    // digital-correction circuits in ADCs with redundancy"
    function automatic bit table_code(input bit in_test, input int code);
        if (!in_test)
            return code == 0 || code == 1023;
        case (code)
            0, 1, 3, 7, 15, 31, 63, 127, 255, 511, 767, 895, 959, 991, 1007, 1015, 1019, 1021, 1022:
                return 1'b1;
            default:
                return 1'b0;
        endcase
    endfunction

    // List the codes reached by exactly one pattern
    function automatic int unique_count(input bit in_test);
        int count = 0;
        for (int code = 0; code < 1024; code++)
            count += (hits[in_test][code] == 1);
        return count;
    endfunction

    task automatic list_unique(input bit in_test);
        string line = "";

        for (int code = 0; code < 1024; code++) begin
            if (hits[in_test][code] == 1)
                line = {line, $sformatf(" %0d", code)};
            if ((hits[in_test][code] == 1) != table_code(in_test, code))
                fail($sformatf("%s: code %0d reached by %0d patterns", mode_name(in_test), code,
                               hits[in_test][code]));
        end
        $display("one-to-one codes, %s (%0d):%s", mode_name(in_test), unique_count(in_test), line);
    endtask

    // Apply each stuck-at fault to the one-to-one patterns of a mode
    task automatic fault_run(input bit in_test);
        logic [1:9] upper, lower;
        logic [9:0] code;
        for (int net = 0; net < ALL_NETS; net++)
            for (int value = 0; value < 2; value++) begin
                fault_net = net;
                fault_value = value;
                ->fault_change;
                detected[in_test][net][value] = 1'b0;
                for (int good = 0; good < 1024 && !detected[in_test][net][value]; good++)
                    if (hits[in_test][good] == 1) begin
                        decisions(pattern_of[in_test][good], 1'b0, upper, lower);
                        run_frame(upper, lower, final_of[in_test][good], code);
                        detected[in_test][net][value] = (code !== good);
                    end
            end
        fault_net = -1;
        ->fault_change;
    endtask

    function automatic int found_faults(input bit in_test, input int nets);
        int found = 0;
        for (int net = 0; net < nets; net++)
            found += detected[in_test][net][0] + detected[in_test][net][1];
        return found;
    endfunction

    // Print the missed faults of a mode and the coverage of both cell sets
    task automatic report_coverage(input bit in_test, input real paper_cells, input real paper_all);
        real cells, all;
        string key = "normal";

        if (in_test)
            key = "test";
        for (int net = 0; net < ALL_NETS; net++)
            for (int value = 0; value < 2; value++)
                if (!detected[in_test][net][value])
                    $display("missed, %s: %s stuck-at-%0d", mode_name(in_test), net_name(net), value);
        cells = 100.0 * found_faults(in_test, CELL_NETS) / (2 * CELL_NETS);
        all = 100.0 * found_faults(in_test, ALL_NETS) / (2 * ALL_NETS);
        $display("coverage, %s, correction cells: %0d of %0d faults, %.2f %% (paper %.2f %%)",
                 mode_name(in_test), found_faults(in_test, CELL_NETS), 2 * CELL_NETS, cells, paper_cells);
        $display("coverage, %s, correction and decoder cells: %0d of %0d faults, %.2f %% (paper %.2f %%)",
                 mode_name(in_test), found_faults(in_test, ALL_NETS), 2 * ALL_NETS, all, paper_all);
        $display("result coverage_%s_pct %.2f", key, cells);
        $display("result coverage_decoders_%s_pct %.2f", key, all);
    endtask

    // Toggle TEST at a random moment of every tick, and pulse it back in about half of them
    always @(posedge clk)
        if (toggling) begin
            #(1 + random_below(100));
            test = !test;
            if (random_below(2)) begin
                #(1 + random_below(20));
                test = !test;
            end
        end

    int frames_of [2];
    int moved_of [2];

    initial begin
        logic [1:9] upper, lower;
        logic [9:0] code;
        int pattern;
        logic final_upper;
        int expected;

        // Release reset between edges and wait for tick 0
        repeat (2) @(posedge clk);
        #20 rst_n = 1'b1;
        tick = 40;
        mode_next = 1'b0;
        while (tick != 0) begin
            @(posedge clk);
            tick = (tick + 1) % 80;
        end
        mode = mode_next;

        $display("normal mode: every pattern of nine digits, b 0 and 1");
        enumerate(NORMAL);
        list_unique(NORMAL);
        $display("normal mode: stuck-at faults on %0d nets", ALL_NETS);
        fault_run(NORMAL);

        // Latch TEST for the frames after the next
        test = 1'b1;
        run_frame('0, '0, 1'b0, code);

        $display("TEST: every pattern of nine digits");
        enumerate(TESTING);
        list_unique(TESTING);
        $display("TEST: stuck-at faults on %0d nets", ALL_NETS);
        fault_run(TESTING);
        if (unique_count(TESTING) <= unique_count(NORMAL))
            fail("TEST does not enlarge the set of one-to-one codes");

        $display("TEST toggled in every tick: %0d frames of random decisions", TOGGLE_FRAMES);
        toggling = 1'b1;
        for (int frame = 0; frame < TOGGLE_FRAMES; frame++) begin
            bit latched;
            pattern = random_below(PATTERNS);
            final_upper = random_below(2);
            decisions(pattern, 1'b1, upper, lower);
            latched = mode;
            run_frame(upper, lower, final_upper, code);
            expected = expected_code(pattern, final_upper, latched);
            frames_of[latched]++;
            if (expected_code(pattern, final_upper, !latched) != expected)
                moved_of[latched]++;
            if (code !== expected)
                fail($sformatf("toggled frame %0d, TEST latched %b: code %0d, expected %0d (other mode %0d)",
                               frame, latched, code, expected,
                               expected_code(pattern, final_upper, !latched)));
        end
        toggling = 1'b0;
        $display("TEST toggled: %0d frames latched low, %0d of them with a code that the mode sets",
                 frames_of[NORMAL], moved_of[NORMAL]);
        $display("TEST toggled: %0d frames latched high, %0d of them with a code that the mode sets",
                 frames_of[TESTING], moved_of[TESTING]);
        if (moved_of[NORMAL] == 0 || moved_of[TESTING] == 0)
            fail("TEST toggling left a mode unexercised");

        report_coverage(NORMAL, 63.64, 71.51);
        report_coverage(TESTING, 81.82, 84.30);

        $display("result unique_codes_normal %0d", unique_count(NORMAL));
        $display("result unique_codes_test %0d", unique_count(TESTING));
        $display("result frames %0d", frames);
        $display("result failures %0d", failures);
        $finish;
    end

endmodule
