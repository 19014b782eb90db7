// Behavioural model of one trim channel, for the sequencer's logic benches

`timescale 1ns / 1ps

module channel_model #(
    // the Python model's figures at tt (model bench, no mismatch): unit current, and
    // the threshold range over 31 codes
    parameter real LSB_LOW   = 9.30e-9,
    parameter real LSB_HIGH  = 18.65e-9,
    parameter real STEP_LOW  = 24.46e-3 / 31,
    parameter real STEP_HIGH = 50.29e-3 / 31,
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
