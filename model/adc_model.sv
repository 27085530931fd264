// Converter model for chip simulations
`timescale 1ns/1ps

module adc_model #(
    parameter string PARAMS = "adc_model.params",
    parameter integer SEED = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  real        vinp,
    input  real        vinn,
    input  logic [5:0] trim,
    output logic [9:0] dout,
    output logic       eoc
);

    logic amp;
    logic samp;
    logic s1;
    logic trk;
    logic strobe;
    logic qtop;
    logic qbot;
    real  vin;

    assign vin = vinp - vinn;

    // Sequencer, the logic of the macro itself
    sequencer logic_core (
        .clk   (clk),
        .rst_n (rst_n),
        .test  (test),
        .qtop  (qtop),
        .qbot  (qbot),
        .amp   (amp),
        .samp  (samp),
        .s1    (s1),
        .trk   (trk),
        .strobe(strobe),
        .dout  (dout),
        .eoc   (eoc)
    );

    mdac_model stage (
        .amp   (amp),
        .s1    (s1),
        .trk   (trk),
        .strobe(strobe),
        .vin   (vin),
        .trim  (trim),
        .qtop  (qtop),
        .qbot  (qbot)
    );

    // Load the parameters; +params= and +seed= override PARAMS and SEED
    initial begin
        string  path;
        integer seed;
        if (!$value$plusargs("params=%s", path))
            path = PARAMS;
        if (!$value$plusargs("seed=%d", seed))
            seed = SEED;
        stage.set_seed(seed);
        stage.load(path);
    end

endmodule
