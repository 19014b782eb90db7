// The sequencer as the whole-circuit bench sees it: one pixel's TEST, and the
// other 255 pixels' TEST bits folded into one line that drives their off gates.

`timescale 1ns / 1ps

module seq_pixel (
    input  logic       STB,
    input  logic       RST_N,
    input  logic       START,
    input  logic [7:0] ADDR,
    output logic [4:0] D,
    output logic       RANGE,
    output logic       TEST,
    output logic       OTHERS,
    output logic       DONE
);

    // the bench pixel's address, 1010 0101
    localparam int PIXEL = 165;

    logic [255:0] test_all;

    seq sequencer (
        .STB   (STB),
        .RST_N (RST_N),
        .START (START),
        .ADDR  (ADDR),
        .D     (D),
        .RANGE (RANGE),
        .TEST  (test_all),
        .DONE  (DONE)
    );

    assign TEST   = test_all[PIXEL];
    assign OTHERS = |(test_all & ~(256'd1 << PIXEL));

endmodule
