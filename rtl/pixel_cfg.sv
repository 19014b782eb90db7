// Configuration register of one pixel: the trim code D, SIGN and MASK, clocked by the
// tester strobe (STB). The pixel takes DATA at a strobe when the sequencer has raised
// both its select (SEL) and WR. Reset gives code 0, SIGN low and MASK high, so a pixel
// stays silent until it is written. HIT is the discriminator's OUT, inverted and held
// low while MASK is high.

`timescale 1ns / 1ps

module pixel_cfg (
    input  logic       STB,
    input  logic       RST_N,
    input  logic       SEL,
    input  logic       WR,
    input  logic [6:0] DATA,
    input  logic       OUT,
    output logic [4:0] D,
    output logic       SIGN,
    output logic       MASK,
    output logic       HIT
);

    always_ff @(posedge STB or negedge RST_N) begin
        if (!RST_N) begin
            D    <= 5'd0;
            SIGN <= 1'b0;
            MASK <= 1'b1;
        end else if (SEL && WR) begin
            D    <= DATA[4:0];
            SIGN <= DATA[5];
            MASK <= DATA[6];
        end
    end

    // one NOR after OUT, so a hit reaches HIT through a single gate
    assign HIT = ~(OUT | MASK);

endmodule
