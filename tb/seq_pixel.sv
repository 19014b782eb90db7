// The sequencer and the bench pixel's register as the whole-circuit benches see them.
//
// d_cosim gives the first node of a deck's list to the most significant bit of the
// port, so the bits below are in the order of the deck's node lists:
//   INPUTS[19:0]  = STB RST_N START SWEEP_SIGN WRITE ADDR7..ADDR0 WDATA6..WDATA0
//   OUTPUTS[10:0] = D4 D3 D2 D1 D0 SIGN MASK RANGE TEST OTHERS DONE
// TEST is pixel 165's bit, and OTHERS is the OR of the other 255, which drive their off
// gates. The bench draws OUT to HIT with a kit gate of its own, so OUT is tied high here.

`timescale 1ns / 1ps

module seq_pixel (
    input  logic [19:0] INPUTS,
    output logic [10:0] OUTPUTS
);

    // the bench pixel's address, 1010 0101
    localparam int PIXEL = 165;

    logic         strobe, reset_n, start, sweep_sign, write;
    logic [7:0]   address;
    logic [6:0]   write_data;
    logic         range, done, wr;
    logic [6:0]   data;
    logic [255:0] test, select;
    logic [4:0]   code;
    logic         sign, mask, hit;

    assign {strobe, reset_n, start, sweep_sign, write, address, write_data} = INPUTS;

    seq sequencer (
        .STB        (strobe),
        .RST_N      (reset_n),
        .START      (start),
        .ADDR       (address),
        .SWEEP_SIGN (sweep_sign),
        .WRITE      (write),
        .WDATA      (write_data),
        .RANGE      (range),
        .TEST       (test),
        .DONE       (done),
        .DATA       (data),
        .WR         (wr),
        .SEL        (select)
    );

    pixel_cfg bench_pixel (
        .STB   (strobe),
        .RST_N (reset_n),
        .SEL   (select[PIXEL]),
        .WR    (wr),
        .DATA  (data),
        .OUT   (1'b1),
        .D     (code),
        .SIGN  (sign),
        .MASK  (mask),
        .HIT   (hit)
    );

    assign OUTPUTS = {code, sign, mask, range, test[PIXEL], |(test & ~(256'd1 << PIXEL)), done};

endmodule
