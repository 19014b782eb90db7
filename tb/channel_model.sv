// Behavioural model of one trim channel, for the sequencer's logic benches

`timescale 1ns / 1ps

module channel_model #(
    // the transistors' figures at tt (DC runs at code 31 in each range): unit current,
    // and the threshold range over 31 codes with SIGN low and with SIGN high
    parameter real LSB_LOW        = 9.30e-9,
    parameter real LSB_HIGH       = 18.65e-9,
    parameter real STEP_LOW       = 24.22e-3 / 31,
    parameter real STEP_HIGH      = 49.79e-3 / 31,
    parameter real STEP_SIGN_LOW  = 24.60e-3 / 31,
    parameter real STEP_SIGN_HIGH = 50.25e-3 / 31,
    parameter real INN            = 0.9
) (
    input  logic [4:0] D,
    input  logic       SIGN,
    input  logic       RANGE,
    input  logic       TEST,
    input  real        INP,
    output real        THRESHOLD,
    output logic       FIRED,
    output real        ILINE
);

    real code, step;

    assign code      = D;
    assign step      = SIGN ? (RANGE ? STEP_SIGN_HIGH : STEP_SIGN_LOW)
                            : (RANGE ? STEP_HIGH : STEP_LOW);
    assign THRESHOLD = SIGN ? INN + code * step : INN - code * step;
    assign FIRED     = !TEST && INP > THRESHOLD;
    assign ILINE     = TEST ? code * (RANGE ? LSB_HIGH : LSB_LOW) : 0.0;

endmodule
