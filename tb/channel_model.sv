// Behavioural model of one trim channel, for the sequencer's logic benches

`timescale 1ns / 1ps

module channel_model #(
    // typical (tt) figures of the channel, to be kept equal to the Python model's
    parameter real LSB_LOW   = 9.375e-9,
    parameter real LSB_HIGH  = 18.75e-9,
    parameter real STEP_LOW  = 0.76e-3,
    parameter real STEP_HIGH = 1.58e-3,
    parameter real INN       = 0.9
) (
    input  logic [4:0] D,
    input  logic       RANGE,
    input  logic       TEST,
    input  real        INP,
    output real        THRESHOLD,
    output logic       FIRED,
    output real        ILINE
);

    real code;

    assign code      = D;
    assign THRESHOLD = INN - code * (RANGE ? STEP_HIGH : STEP_LOW);
    assign FIRED     = !TEST && INP > THRESHOLD;
    assign ILINE     = TEST ? code * (RANGE ? LSB_HIGH : LSB_LOW) : 0.0;

endmodule
