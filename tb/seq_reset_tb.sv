// Reset test of the test sequencer and a pixel register: no output bit may stay unknown
// after reset

`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD = 10000.0;
    localparam int  PIXEL = 165;

    logic         STB, RST_N, START, SWEEP_SIGN, WRITE;
    logic [7:0]   ADDR;
    logic [6:0]   WDATA;
    logic         RANGE;
    logic [255:0] TEST;
    logic         DONE;
    logic [6:0]   DATA;
    logic         WR;
    logic [255:0] SEL;

    logic         OUT;
    logic [4:0]   D;
    logic         SIGN, MASK, HIT;

    int unknown_outputs = 0;

    seq dut (.*);

    pixel_cfg cfg (
        .STB(STB), .RST_N(RST_N), .SEL(SEL[PIXEL]), .WR(WR), .DATA(DATA), .OUT(OUT),
        .D(D), .SIGN(SIGN), .MASK(MASK), .HIT(HIT)
    );

    task automatic count_unknown();
        logic [529:0] outputs;

        outputs = {RANGE, TEST, DONE, DATA, WR, SEL, D, SIGN, MASK, HIT};
        for (int n = 0; n < $bits(outputs); n++)
            if ($isunknown(outputs[n]))
                unknown_outputs++;
    endtask

    task automatic strobe();
        #(PERIOD / 2);
        STB = 1'b1;
        #(PERIOD / 2);
        STB = 1'b0;
    endtask

    initial begin : watchdog
        #(1.0e6);
        $fatal(1, "seq_reset_tb: no end after 1 ms");
    end

    initial begin
        // unknown and floating inputs, strobed, before any reset
        STB = 1'b0;
        RST_N = 1'bx;
        START = 1'bx;
        SWEEP_SIGN = 1'bx;
        WRITE = 1'bx;
        ADDR = 8'bzzzz_xxxx;
        WDATA = 7'bzzz_xxxx;
        OUT = 1'bx;
        repeat (3) strobe();

        // reset between strobes, inputs still unknown
        #(PERIOD / 4);
        RST_N = 1'b0;
        #(PERIOD / 4);
        OUT = 1'b1;
        #1;
        count_unknown();
        RST_N = 1'b1;

        // a few strobes with START and WRITE low, the address and data left unknown
        START = 1'b0;
        WRITE = 1'b0;
        repeat (4) begin
            strobe();
            count_unknown();
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
