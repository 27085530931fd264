// Thermometer-to-binary decoder
`timescale 1ns/1ps

module thermometer_decoder (
    input  wire qtop,
    input  wire qbot,
    output wire msb,
    output wire lsb
);

    and g_msb (msb, qtop, qbot);
    xor g_lsb (lsb, qtop, qbot);

endmodule
