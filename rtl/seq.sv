// Test sequencer of the trim matrix, clocked by the tester strobe (STB). A START sampled
// while idle or done latches the pixel address and the sweep kind, and after one load
// phase the sequencer walks the default sweep (low then high range, codes 0 to 31) or the
// SIGN sweep (low range, levels -31 to +31), with a fire and a read phase per setting.
// Because a pixel_cfg takes at each strobe what was presented in the period before it,
// every phase writes the next phase's setting, and the last one writes the reset state.
// Outside a sweep, a strobe that samples WRITE writes WDATA to the addressed pixel.

`timescale 1ns / 1ps

module seq (
    input  logic              STB,
    input  logic              RST_N,
    input  logic              START,
    input  logic [7:0]        ADDR,
    input  logic              SWEEP_SIGN,
    input  logic              WRITE,
    input  logic [6:0]        WDATA,
    output logic              RANGE,
    output logic [255:0]      TEST,
    output logic              DONE,
    output logic [6:0]        DATA,
    output logic              WR,
    output logic [255:0]      SEL
);

    // MASK high, SIGN low, code 0
    localparam logic [6:0] SILENT = 7'b100_0000;

    logic [6:0] phase;
    logic       loading;
    logic       sweeping;
    logic       sign_sweep;
    logic [7:0] target;

    logic [6:0] last_phase;
    logic [6:0] next_phase;

    // pixel setting of a sweep phase: MASK low, SIGN, code
    function automatic logic [6:0] setting(input logic [6:0] p, input logic signed_levels);
        logic [5:0] step;

        step = p[6:1];
        if (!signed_levels)
            return {2'b00, p[5:1]};
        if (step > 6'd31)
            return {2'b01, 5'(step - 6'd31)};
        return {2'b00, 5'(6'd31 - step)};
    endfunction

    assign last_phase = sign_sweep ? 7'd125 : 7'd127;
    assign next_phase = phase + 7'd1;

    always_ff @(posedge STB or negedge RST_N) begin
        if (!RST_N) begin
            phase      <= 7'd0;
            loading    <= 1'b0;
            sweeping   <= 1'b0;
            sign_sweep <= 1'b0;
            target     <= 8'd0;
            RANGE      <= 1'b0;
            TEST       <= '0;
            DONE       <= 1'b0;
            DATA       <= 7'd0;
            WR         <= 1'b0;
        end else if (loading) begin
            // into phase 0, a fire phase
            loading  <= 1'b0;
            sweeping <= 1'b1;
            DATA     <= setting(7'd1, sign_sweep);
        end else if (sweeping) begin
            TEST <= '0;
            if (phase == last_phase) begin
                phase    <= 7'd0;
                sweeping <= 1'b0;
                RANGE    <= 1'b0;
                DONE     <= 1'b1;
                WR       <= 1'b0;
            end else begin
                phase <= next_phase;
                RANGE <= next_phase[6] && !sign_sweep;
                if (!phase[0])
                    TEST[target] <= 1'b1;
                DATA <= (next_phase == last_phase) ? SILENT : setting(next_phase + 7'd1, sign_sweep);
            end
        end else if (START) begin
            loading    <= 1'b1;
            sign_sweep <= SWEEP_SIGN;
            target     <= ADDR;
            DONE       <= 1'b0;
            DATA       <= setting(7'd0, SWEEP_SIGN);
            WR         <= 1'b1;
        end else if (WRITE) begin
            target <= ADDR;
            DATA   <= WDATA;
            WR     <= 1'b1;
        end else begin
            WR <= 1'b0;
        end
    end

    assign SEL = 256'd1 << target;

endmodule
