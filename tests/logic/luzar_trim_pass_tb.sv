// Self-checking bench of the trim pass around a behavioural comparator.

`timescale 1ns / 1ns

module luzar_trim_pass_tb;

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

    int failures = 0;
    int passes = 0;

    luzar_trim dut (.*);
    luzar_comparator_model comparator (.trim(trim), .half(half), .hys(hys), .out(out));

    always #500 clk = ~clk;

    function automatic int signed_code(input logic [5:0] value);
        return value[5] ? int'(value[4:0]) : -int'(value[4:0]);
    endfunction

    // Code of least residual offset among the 63, by exhaustive search.
    function automatic int best_code(input real offset_lsb);
        real residual;
        real least = 1.0e9;
        int  best = 0;
        for (int c = -31; c <= 31; c++) begin
            residual = offset_lsb + c;
            if (residual < 0.0) residual = -residual;
            if (residual < least) begin
                least = residual;
                best = c;
            end
        end
        return best;
    endfunction

    // HYS follows HYST while idle.
    task automatic check_idle_hys(input string where);
        if (hys !== hys_lines[hyst]) begin
            failures++;
            $display("HYS=%b at HYST %0d %s", hys, hyst, where);
        end
    endtask

    task automatic step_hyst_idle(input string where, input logic [1:0] last);
        for (int k = 1; k <= 4; k++) begin
            hyst = last + 2'(k);
            #1 check_idle_hys(where);
        end
    endtask

    // One pass from START to DONE, with optional disturbances on START,
    // LOAD and TAP while it runs, at a HYST setting that is held or stepped
    // at every clock. Returns the signed code found.
    task automatic run_pass(input real offset_lsb, input real delay_ns,
                            input int disturb, output int found,
                            input logic [1:0] setting = 2'd0, input bit stepped = 1'b0);
        int clocks;
        logic [7:0] held_sel;

        comparator.offset_lsb = offset_lsb;
        comparator.delay_ns = delay_ns;
        @(negedge clk);
        step_hyst_idle("before START", setting);
        tap = 3'd2;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        held_sel = sel;
        clocks = 0;

        while (done !== 1'b1 && clocks < 80) begin
            if (cal !== 1'b1) begin
                failures++;
                $display("CAL low before DONE at clock %0d", clocks);
            end
            if (stepped) begin
                hyst = hyst + 2'd1;
                #1;
            end
            if (hys !== 3'b000) begin
                failures++;
                $display("HYS=%b at HYST %0d with CAL high, clock %0d", hys, hyst, clocks);
            end
            if (half !== (clocks >= 8 && clocks < 48)) begin
                failures++;
                $display("HALF=%b at clock %0d", half, clocks);
            end
            if (sel !== held_sel) begin
                failures++;
                $display("SEL moved in a pass: %b", sel);
            end
            if (disturb != 0 && clocks == 20) begin
                start = 1'b1;
                load = 1'b1;
                code = 6'b111111;
                tap = 3'd6;
            end else begin
                start = 1'b0;
                load = 1'b0;
            end
            @(negedge clk);
            clocks++;
        end

        if (clocks != 50) begin
            failures++;
            $display("pass took %0d clocks", clocks);
        end
        if (cal !== 1'b0 || half !== 1'b0) begin
            failures++;
            $display("after the pass CAL=%b HALF=%b", cal, half);
        end
        found = signed_code(trim);
        check_idle_hys("at DONE");

        // The register must hold its code while idle.
        repeat (5) @(negedge clk);
        if (signed_code(trim) != found || done !== 1'b1) begin
            failures++;
            $display("code not held after DONE");
        end
        step_hyst_idle("after DONE", hyst);
        tap = 3'd0;
    endtask

    task automatic check_pass(input real offset_lsb, input real delay_ns,
                              input int disturb);
        int found;
        int expected;
        run_pass(offset_lsb, delay_ns, disturb, found);
        expected = best_code(offset_lsb);
        passes++;
        if (found != expected) begin
            failures++;
            $display("offset %0.2f LSB, delay %0.0f ns: code %0d, expected %0d",
                     offset_lsb, delay_ns, found, expected);
        end
    endtask

    // The pass must find the same code with HYST 3 held at the pins, or
    // stepped at every clock, as with HYST 0.
    task automatic check_hyst_pass(input real offset_lsb);
        int plain, held, stepped;
        run_pass(offset_lsb, 1000.0, 0, plain, 2'd0, 1'b0);
        run_pass(offset_lsb, 1000.0, 0, held, 2'd3, 1'b0);
        run_pass(offset_lsb, 1000.0, 0, stepped, 2'd3, 1'b1);
        passes += 3;
        if (held != plain || stepped != plain || plain != best_code(offset_lsb)) begin
            failures++;
            $display("offset %0.2f LSB: code %0d at HYST 0, %0d at HYST 3, %0d with HYST stepped",
                     offset_lsb, plain, held, stepped);
        end
    endtask

    real offsets [] = '{10.7, -10.7, 0.3, -0.3, 0.7, -0.7, 0.45, -0.45,
                        0.55, -0.55, 7.48, 7.52, -7.48, -7.52, 15.51, -16.49,
                        23.2, -19.9, 30.6, -30.4, 31.4, -36.0, 0.05, -0.05};
    real hyst_offsets [] = '{10.7, -0.3, 0.45, -7.52, 23.2, -30.4};
    int late_misses = 0;
    int found;

    initial begin
        #1200 rst_n = 1'b1;

        // ROUNDED PASS
        foreach (offsets[i]) begin
            check_pass(offsets[i], 1000.0, 0);
        end

        // SLOW COMPARATOR
        // A comparator that answers within the 6 us window still gives the
        // rounded code, one that needs 7 us must not.
        check_pass(10.7, 5500.0, 0);
        check_pass(-5.45, 5500.0, 0);
        foreach (offsets[i]) begin
            run_pass(offsets[i], 7000.0, 0, found);
            if (found != best_code(offsets[i])) late_misses++;
        end
        if (late_misses == 0) begin
            failures++;
            $display("decisions wait longer than 7 us");
        end
        comparator.delay_ns = 1000.0;

        // START, LOAD AND TAP IGNORED IN A PASS
        check_pass(12.3, 1000.0, 1);
        check_pass(-3.6, 1000.0, 1);

        // HYSTERESIS OFF IN A PASS
        foreach (hyst_offsets[i]) begin
            check_hyst_pass(hyst_offsets[i]);
        end

        $display("passes = %0d", passes);
        $display("late_misses = %0d", late_misses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
