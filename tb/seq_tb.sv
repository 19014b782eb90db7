// Self-checking testbench of the test sequencer around a 16 x 16 matrix of channel models

`timescale 1ns / 1ps

module seq_tb;

    // tester timing, in ns and V
    localparam real PERIOD      = 10000.0;
    localparam real SETUP       = 500.0;
    localparam real RAMP_DELAY  = 500.0;
    localparam real RAMP_TICK   = 10.0;
    localparam int  RAMP_TICKS  = 900;
    localparam real RAMP_START  = 0.80;
    localparam real RAMP_SLOPE  = 15.9e-6;
    localparam real READ_AT     = 9000.0;
    localparam real RESET_HOLD  = 1000.0;
    localparam real TIMEOUT     = 20.0e6;

    localparam int IDLE = -1;
    localparam int DONE_STATE = 128;

    logic         STB, RST_N, START;
    logic [7:0]   ADDR;
    logic [4:0]   D;
    logic         RANGE;
    logic [255:0] TEST;
    logic         DONE;

    real          INP;
    real          threshold [256];
    real          line_current [256];
    logic [255:0] fired;
    real          line_sum [257];
    real          TLINE;

    seq dut (.*);

    // matrix on the shared test line
    assign line_sum[0] = 0.0;

    for (genvar i = 0; i < 256; i++) begin : pixel
        channel_model model (
            .D(D), .RANGE(RANGE), .TEST(TEST[i]), .INP(INP),
            .THRESHOLD(threshold[i]), .FIRED(fired[i]), .ILINE(line_current[i])
        );
        assign line_sum[i + 1] = line_sum[i] + line_current[i];
    end

    assign TLINE = line_sum[256];

    // the tester's own record of the sweep
    int         state = IDLE;
    logic [7:0] address = 8'd0;
    int         sweep = 0;
    int         strobe_count = 0;
    int         failures = 0;

    real lsb_low, lsb_high, step_low, step_high, inn;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f us, sweep %0d (pixel %0d), strobe %0d: %s",
                 $realtime / 1000.0, sweep, address, strobe_count, what);
    endtask

    function automatic logic in_sweep();
        return state >= 0 && state < DONE_STATE;
    endfunction

    function automatic logic [4:0] expected_code();
        return in_sweep() ? state[5:1] : 5'd0;
    endfunction

    function automatic logic expected_range();
        return in_sweep() ? state[6] : 1'b0;
    endfunction

    function automatic logic [255:0] expected_test();
        return (in_sweep() && state[0]) ? 256'd1 << address : 256'd0;
    endfunction

    function automatic int first_high(input logic [255:0] bits);
        for (int n = 0; n < 256; n++)
            if (bits[n] === 1'b1)
                return n;
        return -1;
    endfunction

    function automatic string phase_name();
        if (state == IDLE)
            return "idle";
        if (state == DONE_STATE)
            return "done";
        return $sformatf("phase %0d", state);
    endfunction

    // outputs against the phase table
    task automatic check_outputs();
        if (D !== expected_code())
            fail($sformatf("%s: D is %b, expected %0d", phase_name(), D, expected_code()));
        if (RANGE !== expected_range())
            fail($sformatf("%s: RANGE is %b, expected %b", phase_name(), RANGE, expected_range()));
        if (TEST !== expected_test() && expected_test())
            fail($sformatf("%s: TEST has %0d bits high (first %0d), expected bit %0d alone",
                           phase_name(), $countones(TEST), first_high(TEST), address));
        else if (TEST !== expected_test())
            fail($sformatf("%s: TEST has %0d bits high (first %0d), expected none",
                           phase_name(), $countones(TEST), first_high(TEST)));
        if (DONE !== (state == DONE_STATE))
            fail($sformatf("%s: DONE is %b", phase_name(), DONE));
    endtask

    // every output change must come from a strobe or a reset
    realtime last_strobe = -1.0;
    realtime last_reset = -1.0;

    always @(posedge STB) last_strobe = $realtime;
    always @(negedge RST_N) last_reset = $realtime;

    always @(D, RANGE, TEST, DONE)
        if ($realtime != last_strobe && $realtime != last_reset)
            fail("an output changed between strobes");

    // at most one TEST bit, and only the addressed pixel's
    always @(TEST)
        if ($countones(TEST) > 1)
            fail($sformatf("%0d TEST bits high at once", $countones(TEST)));
        else if ($countones(TEST) == 1 && TEST[address] !== 1'b1)
            fail($sformatf("TEST high at pixel %0d", first_high(TEST)));

    // fire phase: ramp INP and take the level at which the pixel fires
    task automatic ramp_and_fire();
        real expected, level;
        logic seen;

        expected = inn - expected_code() * (expected_range() ? step_high : step_low);
        seen = 1'b0;
        level = 0.0;
        if (threshold[address] - expected > 1e-9 || expected - threshold[address] > 1e-9)
            fail($sformatf("%s: threshold %0.5f V, expected %0.5f V", phase_name(),
                           threshold[address], expected));
        if (fired[address] !== 1'b0)
            fail($sformatf("%s: pixel fired before the ramp", phase_name()));

        for (int tick = 1; tick <= RAMP_TICKS; tick++) begin
            INP = RAMP_START + tick * RAMP_TICK * RAMP_SLOPE;
            #(RAMP_TICK);
            if (!seen && fired[address] === 1'b1) begin
                seen = 1'b1;
                level = INP;
            end
        end
        INP = RAMP_START;

        // the level may lie up to one ramp tick above the threshold
        if (!seen)
            fail($sformatf("%s: pixel never fired on the ramp", phase_name()));
        else if (level - expected < -1e-9 || level - expected > RAMP_TICK * RAMP_SLOPE + 1e-9)
            fail($sformatf("%s: fired at %0.5f V, threshold %0.5f V", phase_name(), level, expected));
    endtask

    // read phase, late in the period: the line carries the addressed pixel's code
    task automatic read_line();
        real expected;

        expected = 0.0;
        if (in_sweep() && state[0])
            expected = expected_code() * (expected_range() ? lsb_high : lsb_low);
        if (TLINE - expected > 0.01 * expected + 1e-15 || expected - TLINE > 0.01 * expected + 1e-15)
            fail($sformatf("%s: line carries %0.3f nA, expected %0.3f nA", phase_name(),
                           TLINE * 1e9, expected * 1e9));
    endtask

    task automatic apply_reset();
        RST_N = 1'b0;
        state = IDLE;
        #1;
        check_outputs();
        #(RESET_HOLD - 1.0);
        RST_N = 1'b1;
    endtask

    // one tester period, with RST_N asserted reset_at ns after the strobe when above zero
    task automatic strobe(input logic start, input logic [7:0] start_address,
                          input real reset_at = 0.0);
        START = start;
        ADDR = start_address;
        #(SETUP);

        STB = 1'b1;
        strobe_count++;
        if (in_sweep()) begin
            state++;
        end else if (start) begin
            state = 0;
            address = start_address;
            sweep++;
            strobe_count = 1;
        end

        fork
            begin
                #(PERIOD / 2);
                STB = 1'b0;
                START = 1'b0;
            end
            begin
                #100;
                check_outputs();
            end
            begin
                #(RAMP_DELAY);
                if (in_sweep() && !state[0])
                    ramp_and_fire();
                else
                    #(RAMP_TICKS * RAMP_TICK);
            end
            begin
                #(READ_AT);
                read_line();
            end
            if (reset_at > 0.0) begin
                #(reset_at);
                apply_reset();
            end
        join
    endtask

    initial begin : watchdog
        #(TIMEOUT);
        $fatal(1, "seq_tb: no end after %0.1f ms", TIMEOUT / 1e6);
    end

    initial begin
        STB = 1'b0;
        RST_N = 1'b1;
        START = 1'b0;
        ADDR = 8'd0;
        INP = RAMP_START;

        lsb_low = pixel[0].model.LSB_LOW;
        lsb_high = pixel[0].model.LSB_HIGH;
        step_low = pixel[0].model.STEP_LOW;
        step_high = pixel[0].model.STEP_HIGH;
        inn = pixel[0].model.INN;

        // power-on reset, then idle strobes with START low
        #1000;
        apply_reset();
        repeat (2) strobe(1'b0, 8'd0);

        // pixel 0, with START for pixel 77 on strobe 41 and on strobe 129
        strobe(1'b1, 8'd0);
        repeat (39) strobe(1'b0, 8'd0);
        strobe(1'b1, 8'd77);
        repeat (87) strobe(1'b0, 8'd77);
        strobe(1'b1, 8'd77);
        repeat (3) strobe(1'b0, 8'd77);

        // pixel 255 from done, reset 3 us into phase 91 (a read phase)
        strobe(1'b1, 8'd255);
        repeat (90) strobe(1'b0, 8'd0);
        strobe(1'b0, 8'd0, 3000.0);
        repeat (2) strobe(1'b0, 8'd0);

        // pixel 165 after the reset, then pixel 255 from done
        strobe(1'b1, 8'd165);
        repeat (130) strobe(1'b0, 8'd0);
        strobe(1'b1, 8'd255);
        repeat (130) strobe(1'b0, 8'd0);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
