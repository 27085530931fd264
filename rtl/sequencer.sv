// Conversion sequencer
`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       qtop,
    input  logic       qbot,
    output logic       amp,
    output logic       samp,
    output logic       s1,
    output logic       trk,
    output logic       strobe,
    output logic [9:0] dout,
    output logic       eoc
);

    localparam int FRAME_TICKS = 80;
    localparam int IDLE_START  = 40;
    localparam int LAST_DIGIT  = 34;
    localparam int OUTPUT_TICK = 38;

    logic [6:0] tick;
    logic [6:0] next_tick;
    logic [1:9] top;
    logic [1:9] bot;
    logic       test_meta;
    logic       test_sync;
    logic       test_frame;
    logic       final_bit;
    logic [9:0] code;
    logic       strobe_tick;
    logic       strobe_done;

    // Count ticks of the frame
    assign next_tick = (tick == FRAME_TICKS - 1) ? 7'd0 : tick + 7'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            tick <= 7'(IDLE_START);
        else
            tick <= next_tick;

    // Decode phases for the coming tick
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            amp         <= 1'b0;
            samp        <= 1'b0;
            s1          <= 1'b1;
            strobe_tick <= 1'b0;
            trk         <= 1'b1;
            eoc         <= 1'b0;
        end else begin
            amp         <= (next_tick >= 2) && (next_tick <= 35) && next_tick[1];
            samp        <= (next_tick >= 4) && (next_tick <= 37) && !next_tick[1];
            s1          <= (next_tick >= OUTPUT_TICK) || (next_tick <= 1);
            strobe_tick <= (next_tick <= 37) && (next_tick[1:0] == 2'd1);
            trk         <= (next_tick >= 40) || (next_tick[1:0] == 2'd0);
            eoc         <= (next_tick == OUTPUT_TICK);
        end

    // End the strobe in mid-tick
    // The strobe ends 62.5 ns before a sampling edge, to keep comparator edges out of the 50 ns
    // before it. Tracking resumes with the next sampling phase, so amplification stays quiet.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            strobe_done <= 1'b0;
        else
            strobe_done <= strobe_tick;

    assign strobe = strobe_tick && !strobe_done;

    // Synchronise TEST and hold it for the frame
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            test_meta  <= 1'b0;
            test_sync  <= 1'b0;
            test_frame <= 1'b0;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
            if (next_tick == 0)
                test_frame <= test_sync;
        end

    // Capture the digits at the end of S1 to S9
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            top <= '0;
            bot <= '0;
        end else if ((next_tick[1:0] == 2'd2) && (next_tick <= LAST_DIGIT)) begin
            top[next_tick[5:2] + 1] <= qtop;
            bot[next_tick[5:2] + 1] <= qbot;
        end

    // Correct and register the code
    assign final_bit = qtop && !test_frame;

    correction correct (
        .top (top),
        .bot (bot),
        .b   (final_bit),
        .code(code)
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            dout <= '0;
        else if (next_tick == OUTPUT_TICK)
            dout <= code;

endmodule
