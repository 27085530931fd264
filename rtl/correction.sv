// Add-only digital correction
`timescale 1ns/1ps

module correction (
    input  wire [1:9] top,
    input  wire [1:9] bot,
    input  wire       b,
    output wire [9:0] code
);

    wire [1:9] msb;
    wire [1:9] lsb;
    wire [1:10] carry;

    assign carry[10] = b;
    assign code[9] = carry[1];

    genvar i;
    generate
        for (i = 1; i <= 9; i = i + 1) begin : stage
            thermometer_decoder thermometer (
                .qtop(top[i]),
                .qbot(bot[i]),
                .msb (msb[i]),
                .lsb (lsb[i])
            );

            correction_cell adder (
                .c (carry[i + 1]),
                .i1(msb[i]),
                .i2(lsb[i]),
                .o1(carry[i]),
                .o2(code[9 - i])
            );
        end
    endgenerate

endmodule
