// Self-checking testbench of the test sequencer around a 16 x 16 matrix of pixel_cfg and
// channel models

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
    localparam real TIMEOUT     = 30.0e6;

    localparam logic [6:0] SILENT = 7'b100_0000;

    // tester states besides the sweep phases 0 to 127
    localparam int IDLE = -2;
    localparam int LOAD = -1;
    localparam int DONE_STATE = 128;

    logic         STB, RST_N, START, SWEEP_SIGN, WRITE;
    logic [7:0]   ADDR;
    logic [6:0]   WDATA;
    logic         RANGE;
    logic [255:0] TEST;
    logic         DONE;
    logic [6:0]   DATA;
    logic         WR;
    logic [255:0] SEL;

    real          INP;
    real          threshold [256];
    real          line_current [256];
    logic [4:0]   code [256];
    logic [255:0] sign, mask, hit, fired;
    logic [1791:0] registers;
    real          line_sum [257];
    real          TLINE;

    seq dut (.*);

    // matrix on the shared test line
    assign line_sum[0] = 0.0;

    for (genvar i = 0; i < 256; i++) begin : pixel
        pixel_cfg cfg (
            .STB(STB), .RST_N(RST_N), .SEL(SEL[i]), .WR(WR), .DATA(DATA), .OUT(!fired[i]),
            .D(code[i]), .SIGN(sign[i]), .MASK(mask[i]), .HIT(hit[i])
        );
        channel_model model (
            .D(code[i]), .SIGN(sign[i]), .RANGE(RANGE), .TEST(TEST[i]), .INP(INP),
            .THRESHOLD(threshold[i]), .FIRED(fired[i]), .ILINE(line_current[i])
        );
        assign line_sum[i + 1] = line_sum[i] + line_current[i];
        assign registers[7 * i +: 7] = {mask[i], sign[i], code[i]};
    end

    assign TLINE = line_sum[256];

    // the tester's own record: sweep state, what seq presents, every pixel's register
    int         state = IDLE;
    logic       sign_sweep = 1'b0;
    logic [7:0] target = 8'd0;
    logic [6:0] data = 7'd0;
    logic       write = 1'b0;
    logic [6:0] record [256];
    int         sweep = 0;
    int         strobe_count = 0;
    int         failures = 0;

    real lsb_low, lsb_high, step_low, step_high, step_sign_low, step_sign_high, inn;

    // A broken register fails 256 checks a strobe, so only the first 200 failures are printed.
    task automatic fail(input string what);
        failures++;
        if (failures <= 200)
            $display("FAIL at %0.3f us, sweep %0d (pixel %0d), strobe %0d: %s",
                     $realtime / 1000.0, sweep, target, strobe_count, what);
        if (failures == 200)
            $display("further failures are counted, not printed");
    endtask

    function automatic int last_phase();
        return sign_sweep ? 125 : 127;
    endfunction

    function automatic logic in_sweep();
        return state >= 0 && state < DONE_STATE;
    endfunction

    // signed level of a phase: the code, negative where the threshold falls
    function automatic int level(input int phase);
        if (sign_sweep)
            return phase / 2 - 31;
        return -(phase % 64) / 2;
    endfunction

    // register setting of a phase: MASK low, SIGN high for a level above zero
    function automatic logic [6:0] setting(input int phase);
        int value;

        value = level(phase);
        if (value > 0)
            return {2'b01, 5'(value)};
        return {2'b00, 5'(-value)};
    endfunction

    function automatic logic expected_range();
        return in_sweep() && !sign_sweep && state >= 64;
    endfunction

    function automatic logic [255:0] expected_test();
        return (in_sweep() && state % 2 == 1) ? 256'd1 << target : 256'd0;
    endfunction

    function automatic real expected_threshold(input logic [6:0] bits, input logic high_range);
        real magnitude;

        magnitude = bits[4:0];
        if (bits[5])
            return inn + magnitude * (high_range ? step_sign_high : step_sign_low);
        return inn - magnitude * (high_range ? step_high : step_low);
    endfunction

    function automatic int first_high(input logic [255:0] bits);
        for (int n = 0; n < 256; n++)
            if (bits[n] === 1'b1)
                return n;
        return -1;
    endfunction

    function automatic string phase_name();
        case (state)
            IDLE: return "idle";
            LOAD: return "load";
            DONE_STATE: return "done";
            default: return $sformatf("phase %0d", state);
        endcase
    endfunction

    // outputs against the phase table, registers against the record
    task automatic check_outputs();
        if (RANGE !== expected_range())
            fail($sformatf("%s: RANGE is %b, expected %b", phase_name(), RANGE, expected_range()));
        if (TEST !== expected_test() && expected_test())
            fail($sformatf("%s: TEST has %0d bits high (first %0d), expected bit %0d alone",
                           phase_name(), $countones(TEST), first_high(TEST), target));
        else if (TEST !== expected_test())
            fail($sformatf("%s: TEST has %0d bits high (first %0d), expected none",
                           phase_name(), $countones(TEST), first_high(TEST)));
        if (DONE !== (state == DONE_STATE))
            fail($sformatf("%s: DONE is %b", phase_name(), DONE));
        if (WR !== write)
            fail($sformatf("%s: WR is %b, expected %b", phase_name(), WR, write));
        if (write && DATA !== data)
            fail($sformatf("%s: DATA is %b, expected %b", phase_name(), DATA, data));
        if (SEL !== 256'd1 << target)
            fail($sformatf("%s: SEL has %0d bits high (first %0d), expected bit %0d alone",
                           phase_name(), $countones(SEL), first_high(SEL), target));

        for (int n = 0; n < 256; n++)
            if (registers[7 * n +: 7] !== record[n])
                fail($sformatf("%s: pixel %0d holds MASK, SIGN, D = %b, expected %b",
                               phase_name(), n, registers[7 * n +: 7], record[n]));

        // the table itself, apart from the record
        if (in_sweep() && registers[7 * target +: 7] !== setting(state))
            fail($sformatf("%s: the addressed pixel holds %b, the phase's setting is %b",
                           phase_name(), registers[7 * target +: 7], setting(state)));
        if (state == DONE_STATE && strobe_count == (sign_sweep ? 128 : 130)
                && registers[7 * target +: 7] !== SILENT)
            fail($sformatf("done: the swept pixel holds %b, not the reset state",
                           registers[7 * target +: 7]));
    endtask

    // every output and register change must come from a strobe or a reset
    realtime last_strobe = -1.0;
    realtime last_reset = -1.0;

    always @(posedge STB) last_strobe = $realtime;
    always @(negedge RST_N) last_reset = $realtime;

    always @(RANGE, TEST, DONE, DATA, WR, SEL, registers)
        if ($realtime != last_strobe && $realtime != last_reset)
            fail("an output or a register changed between strobes");

    // at most one TEST bit, and only the addressed pixel's
    always @(TEST)
        if ($countones(TEST) > 1)
            fail($sformatf("%0d TEST bits high at once", $countones(TEST)));
        else if ($countones(TEST) == 1 && TEST[target] !== 1'b1)
            fail($sformatf("TEST high at pixel %0d", first_high(TEST)));

    always @(posedge DONE)
        if (strobe_count != (sign_sweep ? 128 : 130))
            fail($sformatf("DONE rose on strobe %0d of a %s sweep", strobe_count,
                           sign_sweep ? "SIGN" : "default"));

    // first level at which each pixel's HIT and model fire on a ramp
    logic          ramping = 1'b0;
    logic          powered = 1'b0;
    logic [255:0]  hit_seen, fired_seen;
    real           hit_level [256];

    for (genvar i = 0; i < 256; i++) begin : watch
        // before the first reset the registers are unknown, and so is HIT
        always @(posedge hit[i])
            if (powered && hit[i] === 1'b1) begin
                if (!ramping)
                    fail($sformatf("pixel %0d raised HIT outside a ramp", i));
                else if (!hit_seen[i]) begin
                    hit_seen[i] = 1'b1;
                    hit_level[i] = INP;
                end
            end

        always @(posedge fired[i])
            fired_seen[i] = 1'b1;
    end

    // TEST low: ramp INP, then hold each pixel's HIT to its recorded register
    task automatic ramp();
        real ramp_top, expected;
        int masked_fired;

        ramp_top = RAMP_START + RAMP_TICKS * RAMP_TICK * RAMP_SLOPE;
        if (hit !== '0)
            fail($sformatf("%s: HIT high at pixel %0d before the ramp", phase_name(), first_high(hit)));
        if (in_sweep()) begin
            expected = expected_threshold(setting(state), expected_range());
            if (threshold[target] - expected > 1e-9 || expected - threshold[target] > 1e-9)
                fail($sformatf("%s: threshold %0.5f V, expected %0.5f V", phase_name(),
                               threshold[target], expected));
        end

        hit_seen = '0;
        fired_seen = '0;
        ramping = 1'b1;
        for (int tick = 1; tick <= RAMP_TICKS; tick++) begin
            INP = RAMP_START + tick * RAMP_TICK * RAMP_SLOPE;
            #(RAMP_TICK);
        end
        ramping = 1'b0;
        INP = RAMP_START;

        // a level may lie up to one ramp tick above the threshold
        masked_fired = 0;
        for (int n = 0; n < 256; n++) begin
            expected = expected_threshold(record[n], expected_range());
            if (record[n][6]) begin
                if (hit_seen[n])
                    fail($sformatf("%s: masked pixel %0d raised HIT at %0.5f V", phase_name(), n,
                                   hit_level[n]));
                if (fired_seen[n])
                    masked_fired++;
            end else if (expected >= ramp_top) begin
                if (hit_seen[n])
                    fail($sformatf("%s: pixel %0d raised HIT at %0.5f V, above its threshold %0.5f V",
                                   phase_name(), n, hit_level[n], expected));
            end else if (!hit_seen[n]) begin
                fail($sformatf("%s: pixel %0d never raised HIT on the ramp, threshold %0.5f V",
                               phase_name(), n, expected));
            end else if (hit_level[n] - expected < -1e-9
                         || hit_level[n] - expected > RAMP_TICK * RAMP_SLOPE + 1e-9) begin
                fail($sformatf("%s: pixel %0d raised HIT at %0.5f V, threshold %0.5f V",
                               phase_name(), n, hit_level[n], expected));
            end
        end

        // the mask check means something only where masked models fired
        if (masked_fired == 0 && $countones(~mask) < 256)
            fail($sformatf("%s: no masked pixel's model fired on the ramp", phase_name()));
    endtask

    // late in the period: the line carries the read pixel's level, otherwise nothing
    task automatic read_line();
        real expected;
        int magnitude;

        expected = 0.0;
        if (in_sweep() && state % 2 == 1) begin
            magnitude = level(state) < 0 ? -level(state) : level(state);
            expected = magnitude * (expected_range() ? lsb_high : lsb_low);
        end
        if (TLINE - expected > 0.01 * expected + 1e-15 || expected - TLINE > 0.01 * expected + 1e-15)
            fail($sformatf("%s: line carries %0.3f nA, expected %0.3f nA", phase_name(),
                           TLINE * 1e9, expected * 1e9));
    endtask

    task automatic apply_reset();
        RST_N = 1'b0;
        powered = 1'b1;
        state = IDLE;
        sign_sweep = 1'b0;
        target = 8'd0;
        data = 7'd0;
        write = 1'b0;
        for (int n = 0; n < 256; n++)
            record[n] = SILENT;
        #1;
        check_outputs();
        if (DATA !== 7'd0)
            fail($sformatf("reset: DATA is %b", DATA));
        #(RESET_HOLD - 1.0);
        RST_N = 1'b1;
    endtask

    // tester record across one strobe
    task automatic advance(input logic start, input logic [7:0] address, input logic signed_levels,
                           input logic write_request, input logic [6:0] write_data);
        if (write)
            record[target] = data;

        if (state == LOAD) begin
            state = 0;
            data = setting(1);
        end else if (in_sweep() && state == last_phase()) begin
            state = DONE_STATE;
            write = 1'b0;
        end else if (in_sweep()) begin
            state++;
            data = (state == last_phase()) ? SILENT : setting(state + 1);
        end else if (start) begin
            state = LOAD;
            sign_sweep = signed_levels;
            target = address;
            data = setting(0);
            write = 1'b1;
            sweep++;
            strobe_count = 1;
        end else if (write_request) begin
            target = address;
            data = write_data;
            write = 1'b1;
        end else begin
            write = 1'b0;
        end
    endtask

    // one tester period, with RST_N asserted reset_at ns after the strobe when above zero
    task automatic strobe(input logic start, input logic [7:0] address,
                          input logic signed_levels = 1'b0, input logic write_request = 1'b0,
                          input logic [6:0] write_data = 7'd0, input real reset_at = 0.0);
        START = start;
        ADDR = address;
        SWEEP_SIGN = signed_levels;
        WRITE = write_request;
        WDATA = write_data;
        #(SETUP);

        STB = 1'b1;
        strobe_count++;
        advance(start, address, signed_levels, write_request, write_data);

        fork
            begin
                #(PERIOD / 2);
                STB = 1'b0;
                START = 1'b0;
                WRITE = 1'b0;
            end
            begin
                #100;
                check_outputs();
            end
            begin
                #(RAMP_DELAY);
                if (expected_test() == '0)
                    ramp();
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

    task automatic idle(input int count);
        repeat (count) strobe(1'b0, 8'd0);
    endtask

    task automatic write_pixel(input logic [7:0] address, input logic [6:0] value);
        strobe(1'b0, address, 1'b0, 1'b1, value);
    endtask

    initial begin : watchdog
        #(TIMEOUT);
        $fatal(1, "seq_tb: no end after %0.1f ms", TIMEOUT / 1e6);
    end

    initial begin
        STB = 1'b0;
        RST_N = 1'b1;
        START = 1'b0;
        SWEEP_SIGN = 1'b0;
        WRITE = 1'b0;
        ADDR = 8'd0;
        WDATA = 7'd0;
        INP = RAMP_START;

        lsb_low = pixel[0].model.LSB_LOW;
        lsb_high = pixel[0].model.LSB_HIGH;
        step_low = pixel[0].model.STEP_LOW;
        step_high = pixel[0].model.STEP_HIGH;
        step_sign_low = pixel[0].model.STEP_SIGN_LOW;
        step_sign_high = pixel[0].model.STEP_SIGN_HIGH;
        inn = pixel[0].model.INN;

        // power-on reset: every pixel masked at code 0, silent on the ramp
        #1000;
        apply_reset();
        idle(2);

        // run-mode writes, back to back, then read back on the ramp
        write_pixel(8'd3, {1'b0, 1'b1, 5'd17});
        write_pixel(8'd200, {1'b0, 1'b0, 5'd15});
        write_pixel(8'd77, {1'b1, 1'b0, 5'd9});
        write_pixel(8'd128, {1'b0, 1'b1, 5'd0});
        idle(1);
        if (threshold[3] <= inn)
            fail("SIGN high did not raise pixel 3's threshold");
        if (threshold[200] >= inn)
            fail("SIGN low did not lower pixel 200's threshold");

        // START wins over WRITE; WRITE ignored in the load phase and mid-sweep
        strobe(1'b1, 8'd0, 1'b0, 1'b1, {1'b0, 1'b1, 5'd31});
        strobe(1'b1, 8'd9, 1'b1, 1'b1, {1'b0, 1'b0, 5'd5});
        repeat (38) strobe(1'b0, 8'd0);
        strobe(1'b1, 8'd77, 1'b1);
        strobe(1'b0, 8'd12, 1'b0, 1'b1, {1'b0, 1'b0, 5'd7});
        repeat (88) strobe(1'b0, 8'd77);

        // default sweep of pixel 77 from done, then writes in done
        strobe(1'b1, 8'd77);
        repeat (130) strobe(1'b0, 8'd0);
        write_pixel(8'd77, {1'b0, 1'b1, 5'd31});
        write_pixel(8'd9, {1'b0, 1'b0, 5'd6});
        idle(2);

        // SIGN sweep of pixel 165 from done, reset 3 us into phase 91 (a read phase)
        strobe(1'b1, 8'd165, 1'b1);
        repeat (91) strobe(1'b0, 8'd0);
        strobe(1'b0, 8'd0, 1'b0, 1'b0, 7'd0, 3000.0);
        idle(2);

        // full SIGN sweep of pixel 255, a write, then a default sweep of pixel 165
        write_pixel(8'd254, {1'b0, 1'b1, 5'd3});
        strobe(1'b1, 8'd255, 1'b1);
        repeat (128) strobe(1'b0, 8'd0);
        strobe(1'b1, 8'd165, 1'b0);
        repeat (130) strobe(1'b0, 8'd0);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
