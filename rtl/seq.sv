// Test sequencer of the trim channel, clocked by the tester strobe (STB).
// A START seen on a strobe while idle or done begins a sweep of 128 phases,
// which walks the low range and then the high range, codes 0 to 31 in each,
// with a fire phase (TEST low) and then a read phase (TEST high) for every
// code. The outputs are bits of a 7-bit phase counter, and DONE is set once
// the last read phase has ended.
//
// Strobe by strobe, counting the strobe that samples START as strobe 1:
//   after reset     idle, D = 0, RANGE = 0, TEST = 0, DONE = 0
//   strobe 1        phase 0 (fire, low range, code 0), DONE cleared
//   strobe p + 1    phase p of 0 to 127, RANGE = p[6], D = p[5:1], TEST = p[0]
//   strobe 129      done, DONE = 1 with D = 0, RANGE = 0, TEST = 0
//   later strobes   DONE holds until reset, or until START is sampled again
//                   and a new sweep begins at phase 0
// START is ignored during a sweep. Outputs change only on the rising edge of
// STB or on reset.

`timescale 1ns / 1ps

module seq (
    input  logic       STB,
    input  logic       RST_N,
    input  logic       START,
    output logic [4:0] D,
    output logic       RANGE,
    output logic       TEST,
    output logic       DONE
);

    logic [6:0] phase;
    logic       sweeping;

    always_ff @(posedge STB or negedge RST_N) begin
        if (!RST_N) begin
            phase    <= 7'd0;
            sweeping <= 1'b0;
            DONE     <= 1'b0;
        end else if (sweeping) begin
            // the count wraps to 0 after phase 127, which also clears
            // D, RANGE and TEST for done
            phase <= phase + 7'd1;
            if (phase == 7'd127) begin
                sweeping <= 1'b0;
                DONE     <= 1'b1;
            end
        end else if (START) begin
            sweeping <= 1'b1;
            DONE     <= 1'b0;
        end
    end

    assign RANGE = phase[6];
    assign D     = phase[5:1];
    assign TEST  = phase[0];

endmodule
