// Sign-off bench of the trim search around the real-number comparator model.

`timescale 1ns / 1ps

module luzar_trim_model_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       load = 1'b0;
    logic [5:0] code = 6'd0;
    logic [2:0] tap = 3'd0;
    logic [1:0] hyst = 2'd0;
    logic       out;
    logic [7:0] sel;
    logic       cal;
    logic [5:0] trim;
    logic       half;
    logic [2:0] hys;
    logic       done;

    logic [2:0] hys_lines [4] = '{3'b000, 3'b001, 3'b011, 3'b111};   // of each HYST setting

    real vin;
    real vtap;
    real vtest = 0.2;   // VIN while no pass runs

    int failures = 0;
    int unknowns = 0;
    int passes = 0;
    int seed = 20240611;

    luzar_trim dut (.*);
    luzar_comp comparator (.vin(vin), .vtap(vtap), .trim(trim), .half(half), .hys(hys), .out(out));

    always #500 clk = ~clk;

    // ANALOG INPUTS
    // The ladder gives the tap that SEL selects, and CAL puts VIN on it.
    always @* begin
        vtap = 0.0;
        for (int t = 0; t < 8; t++) begin
            if (sel[t]) vtap = 0.2 + t * 28.57e-3;
        end
        vin = cal ? vtap : vtest;
    end

    // A hung pass must still end the run, without figures.
    initial begin
        #50ms;
        $display("FAIL watchdog: the bench did not finish");
        $finish;
    end

    // CHECKS
    task automatic fail(input string name, input string message);
        failures++;
        $display("FAIL %s: %s", name, message);
    endtask

    task automatic check_known(input string name);
        if ((^{sel, cal, trim, half, hys, done, out}) === 1'bx) begin
            unknowns++;
            $display("FAIL %s: unknown output sel=%b cal=%b trim=%b half=%b hys=%b done=%b out=%b",
                     name, sel, cal, trim, half, hys, done, out);
        end
    endtask

    // HYS follows HYST while idle, through every setting back to the one given.
    task automatic check_idle_hys(input string name);
        if (hys !== hys_lines[hyst]) fail(name, $sformatf("HYS %b at HYST %0d while idle", hys, hyst));
    endtask

    task automatic step_hyst_idle(input string name, input logic [1:0] last);
        for (int k = 1; k <= 4; k++) begin
            hyst = last + 2'(k);
            #1 check_idle_hys(name);
        end
    endtask

    function automatic int signed_code(input logic [5:0] value);
        return value[5] ? int'(value[4:0]) : -int'(value[4:0]);
    endfunction

    function automatic logic [5:0] code_bits(input int value);
        return value > 0 ? {1'b1, 5'(value)} : {1'b0, 5'(-value)};
    endfunction

    // Code of least offset: the residual is offset + code x step.
    function automatic int best_code(input real offset_steps);
        int best = $rtoi(-offset_steps + (offset_steps < 0.0 ? 0.5 : -0.5));
        if (best > 31) best = 31;
        if (best < -31) best = -31;
        return best;
    endfunction

    // Within a tenth of a step of a half step, either neighbour is taken.
    function automatic bit near_half(input real offset_steps);
        real fraction = offset_steps < 0.0 ? -offset_steps : offset_steps;
        fraction = fraction - $floor(fraction);
        return fraction > 0.4 && fraction < 0.6 && offset_steps > -31.6 && offset_steps < 31.6;
    endfunction

    task automatic check_code(input string name, input real offset_steps, input int found);
        int expected = best_code(offset_steps);
        int error = found - expected;
        string also = "";
        if (near_half(offset_steps)) also = " or a neighbour";
        if (error < 0) error = -error;
        if (error > (near_half(offset_steps) ? 1 : 0)) begin
            fail(name, $sformatf("offset %0.3f steps: code %0d, expected %0d%s", offset_steps,
                                 found, expected, also));
        end
    endtask

    // ONE PASS
    // Disturbances at clock 20 of the pass, in the third decision. HYST is
    // held at the setting given, or stepped at every clock of the pass.
    localparam int QUIET = 0, START_AGAIN = 1, LOAD_IN_PASS = 2, TAP_IN_PASS = 3, LOAD_WITH_START = 4;

    task automatic run_pass(input string name, input real offset_steps, input int disturbance,
                            output int found, input logic [1:0] setting = 2'd0, input bit stepped = 1'b0);
        int clocks = 0;
        logic [7:0] held_sel;

        comparator.offset = offset_steps * comparator.step;
        @(negedge clk);
        step_hyst_idle(name, setting);
        start = 1'b1;
        if (disturbance == LOAD_WITH_START) begin
            load = 1'b1;
            code = 6'b111111;
        end
        @(negedge clk);
        start = 1'b0;
        load = 1'b0;
        if (cal !== 1'b1) fail(name, "START did not begin a pass");
        held_sel = sel;

        while (done !== 1'b1 && clocks < 60) begin
            if (cal !== 1'b1) fail(name, $sformatf("CAL low at clock %0d", clocks));
            if (sel !== held_sel) fail(name, $sformatf("SEL moved to %b at clock %0d", sel, clocks));
            if (stepped) begin
                hyst = hyst + 2'd1;
                #1;
            end
            if (hys !== 3'b000) fail(name, $sformatf("HYS %b at HYST %0d with CAL high, clock %0d",
                                                     hys, hyst, clocks));
            if (clocks == 20) begin
                case (disturbance)
                    START_AGAIN: start = 1'b1;
                    LOAD_IN_PASS: begin
                        load = 1'b1;
                        code = 6'b111111;
                    end
                    TAP_IN_PASS: tap = tap + 3'd3;
                    default: ;
                endcase
            end else begin
                start = 1'b0;
                load = 1'b0;
            end
            @(negedge clk);
            clocks++;
        end

        if (clocks != 50) fail(name, $sformatf("the pass took %0d clocks", clocks));
        if (cal !== 1'b0 || half !== 1'b0) fail(name, $sformatf("after DONE CAL=%b HALF=%b", cal, half));
        found = signed_code(trim);
        passes++;
        check_idle_hys(name);

        // The code stays while idle, and SEL and HYS follow TAP and HYST again.
        repeat (4) @(negedge clk);
        if (signed_code(trim) != found || done !== 1'b1) fail(name, "code not held after DONE");
        if (sel !== (8'b1 << tap)) fail(name, $sformatf("SEL %b does not follow TAP %0d", sel, tap));
        step_hyst_idle(name, 2'd0);
    endtask

    task automatic check_pass(input string name, input real offset_steps, input int disturbance = QUIET);
        int found;
        run_pass(name, offset_steps, disturbance, found);
        check_code(name, offset_steps, found);
    endtask

    // The pass finds the same code with HYST 3 held at the pins, or stepped
    // at every clock, as the pass at HYST 0 found before.
    task automatic check_hyst_pass(input string name, input real offset_steps, input int plain);
        int held, stepped;
        run_pass(name, offset_steps, QUIET, held, 2'd3, 1'b0);
        run_pass(name, offset_steps, QUIET, stepped, 2'd3, 1'b1);
        if (held != plain || stepped != plain) begin
            fail(name, $sformatf("offset %0.3f steps: code %0d at HYST 0, %0d at HYST 3, %0d with HYST stepped",
                                 offset_steps, plain, held, stepped));
        end
    endtask

    // OUT AGAINST THE THRESHOLD
    // VIN two thirds of a step either side of the trip point of the code in use.
    task automatic check_threshold(input string name, input real offset_steps);
        real trip = vtap + (offset_steps + signed_code(trim)) * comparator.step;
        vtest = trip + 0.67 * comparator.step;
        repeat (3) @(negedge clk);
        if (out !== 1'b1) fail(name, $sformatf("OUT low above the trip point at tap %0d", tap));
        vtest = trip - 0.67 * comparator.step;
        repeat (3) @(negedge clk);
        if (out !== 1'b0) fail(name, $sformatf("OUT high below the trip point at tap %0d", tap));
        vtest = vtap;
    endtask

    // HYSTERESIS AFTER THE PASS
    // At HYST 3 the model holds OUT for 8 units past the trimmed threshold
    // on either side, the units being of one trim step here.
    task automatic check_hysteresis(input string name, input real offset_steps);
        real trip = vtap + (offset_steps + signed_code(trim)) * comparator.step;
        real held = 8.0 * comparator.hys_step;
        hyst = 2'd3;
        vtest = trip - held - 2.0 * comparator.step;
        repeat (3) @(negedge clk);
        vtest = trip + held - 0.67 * comparator.step;
        repeat (3) @(negedge clk);
        if (out !== 1'b0) fail(name, "OUT not held low below the rising trip point");
        vtest = trip + held + 0.67 * comparator.step;
        repeat (3) @(negedge clk);
        if (out !== 1'b1) fail(name, "OUT low above the rising trip point");
        vtest = trip - held + 0.67 * comparator.step;
        repeat (3) @(negedge clk);
        if (out !== 1'b1) fail(name, "OUT not held high above the falling trip point");
        vtest = trip - held - 0.67 * comparator.step;
        repeat (3) @(negedge clk);
        if (out !== 1'b0) fail(name, "OUT high below the falling trip point");
        vtest = vtap;
        hyst = 2'd0;
    endtask

    task automatic reset_pulse(input string name);
        #130 rst_n = 1'b0;
        #1 check_known(name);
        if (cal !== 1'b0 || done !== 1'b0 || half !== 1'b0 || trim !== 6'd0 || sel !== (8'b1 << tap)
                || hys !== hys_lines[hyst]) begin
            fail(name, $sformatf("reset state sel=%b cal=%b trim=%b half=%b hys=%b done=%b",
                                 sel, cal, trim, half, hys, done));
        end
        repeat (2) @(posedge clk);
        #270 rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check_known(name);
    endtask

    real rounding [] = '{10.7, -10.7, 0.7, -0.7, 0.3, -0.3, 3.35, -3.65, 5.62, -5.38,
                         12.8, -12.2, 20.75, -21.25, 27.3, -27.7, 0.0, 0.05, -0.05};
    real carry [] = '{15.2, 15.35, 15.65, 15.8, 16.2, 16.35, 16.65, 16.8,
                      -15.2, -15.35, -15.65, -15.8, -16.2, -16.35, -16.65, -16.8};
    real beyond [] = '{31.7, 32.5, 36.0, 45.0, -31.7, -32.5, -36.0, -45.0};
    int rounding_codes [19];
    int held [] = '{0, 5, 11, 15};   // of the rounding offsets

    initial begin
        int found;
        real offset_steps;

        void'($value$plusargs("seed=%d", seed));
        tap = 3'd2;
        #1200 rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check_known("reset_at_start");

        // ROUNDING
        foreach (rounding[i]) begin
            run_pass($sformatf("rounding_%0d", i), rounding[i], QUIET, found);
            check_code($sformatf("rounding_%0d", i), rounding[i], found);
            rounding_codes[i] = found;
        end

        // SEEDED OVER THE RANGE
        for (int i = 0; i < 24; i++) begin
            offset_steps = -33.0 + 66.0 * ($random(seed) & 32'h7fffffff) / 2147483648.0;
            tap = 3'(i);
            check_pass($sformatf("range_%0d", i), offset_steps);
        end

        // EVERY HALF STEP
        // Within a tenth of a step, where the model's decision may go either way.
        for (int k = -32; k < 32; k++) begin
            offset_steps = k + 0.5 + 0.2 * (($random(seed) & 32'h7fffffff) / 2147483648.0 - 0.5);
            check_pass($sformatf("half_step_%0d", k), offset_steps);
        end

        // MAJOR CARRY AND PAST THE RANGE
        foreach (carry[i]) check_pass($sformatf("carry_%0d", i), carry[i]);
        foreach (beyond[i]) check_pass($sformatf("beyond_%0d", i), beyond[i]);

        // START, LOAD AND TAP IN A PASS
        tap = 3'd1;
        check_pass("start_in_pass", 12.3, START_AGAIN);
        check_pass("load_in_pass", -6.8, LOAD_IN_PASS);
        check_pass("load_with_start", 9.7, LOAD_WITH_START);
        check_pass("tap_in_pass", -3.6, TAP_IN_PASS);
        check_threshold("tap_in_pass", -3.6);

        // HYSTERESIS HELD OR STEPPED IN A PASS, THEN IN USE
        foreach (held[i]) begin
            check_hyst_pass($sformatf("hyst_pass_%0d", i), rounding[held[i]], rounding_codes[held[i]]);
        end
        check_hysteresis("hyst_after_pass", rounding[held[held.size() - 1]]);

        // RESET IN A PASS
        // HYST 2 is held, so HYS must go from off to its setting.
        comparator.offset = -19.3 * comparator.step;
        hyst = 2'd2;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (25) @(negedge clk);
        if (cal !== 1'b1 || trim === 6'd0) fail("reset_in_pass", "the pass was not under way");
        reset_pulse("reset_in_pass");
        hyst = 2'd0;
        check_pass("pass_after_reset", -19.3);

        // CODE LOADED AFTER RESET, THEN TAP
        reset_pulse("reset_before_load");
        comparator.offset = -4.2 * comparator.step;
        @(negedge clk);
        code = code_bits(4);
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        code = 6'd0;
        if (signed_code(trim) != 4) fail("load_after_reset", $sformatf("LOAD gave %b", trim));
        check_threshold("load_after_reset", -4.2);
        for (int t = 7; t >= 0; t -= 3) begin
            tap = 3'(t);
            @(negedge clk);
            if (sel !== (8'b1 << t)) fail("tap_after_load", $sformatf("TAP %0d gave SEL %b", t, sel));
            if (signed_code(trim) != 4) fail("tap_after_load", $sformatf("code %b at TAP %0d", trim, t));
            check_threshold("tap_after_load", -4.2);
        end
        check_known("tap_after_load");

        $display("passes = %0d", passes);
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
