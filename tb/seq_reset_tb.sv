// Reset test of the test sequencer: no output bit may stay unknown after reset

`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD = 10000.0;

    logic         STB, RST_N, START;
    logic [7:0]   ADDR;
    logic [4:0]   D;
    logic         RANGE;
    logic [255:0] TEST;
    logic         DONE;

    int unknown_outputs = 0;

    seq dut (.*);

    task automatic count_unknown();
        logic [262:0] outputs;

        outputs = {D, RANGE, TEST, DONE};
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
        ADDR = 8'bzzzz_xxxx;
        repeat (3) strobe();

        // reset between strobes, inputs still unknown
        START = 1'bx;
        #(PERIOD / 4);
        RST_N = 1'b0;
        #(PERIOD / 4);
        count_unknown();
        RST_N = 1'b1;

        // a few strobes with START low and the address left unknown
        START = 1'b0;
        repeat (4) begin
            strobe();
            count_unknown();
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
