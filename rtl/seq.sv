// Test sequencer of the trim channel, clocked by the tester strobe (STB).
// A START sampled while idle or done latches the pixel address and begins a sweep
// of 128 phases: low range then high range, codes 0 to 31, a fire and a read
// phase for each code. TEST is registered and one-hot, so only the addressed
// pixel ever sees it, and DONE rises on the strobe after the last read phase.

`timescale 1ns / 1ps

module seq (
    input  logic              STB,
    input  logic              RST_N,
    input  logic              START,
    input  logic [7:0]        ADDR,
    output logic [4:0]        D,
    output logic              RANGE,
    output logic [255:0]      TEST,
    output logic              DONE
);

    logic [6:0] phase;
    logic       sweeping;
    logic [7:0] pixel;

    always_ff @(posedge STB or negedge RST_N) begin
        if (!RST_N) begin
            phase    <= 7'd0;
            sweeping <= 1'b0;
            pixel    <= 8'd0;
            TEST     <= '0;
            DONE     <= 1'b0;
        end else if (sweeping) begin
            // the count wraps to 0 after phase 127, which clears D and RANGE for done
            phase <= phase + 7'd1;

            // the next phase is a read phase when this one is a fire phase
            TEST <= '0;
            if (!phase[0])
                TEST[pixel] <= 1'b1;

            if (phase == 7'd127) begin
                sweeping <= 1'b0;
                DONE     <= 1'b1;
            end
        end else if (START) begin
            sweeping <= 1'b1;
            pixel    <= ADDR;
            DONE     <= 1'b0;
        end
    end

    assign RANGE = phase[6];
    assign D     = phase[5:1];

endmodule
