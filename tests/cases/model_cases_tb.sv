// Short known cases of the comparator model: trim correction, OUT polarity, hysteresis and n2's limits.

`timescale 1ns / 1ps

module model_cases_tb;

    real vin;
    real vtap = 0.2;
    logic [5:0] trim = 6'd0;
    logic half = 1'b0;
    logic [2:0] hys = 3'b000;
    logic out;

    real n2_min, n2_max;
    real vtap_list[2] = '{0.2, 0.4};
    logic watching = 1'b0;
    logic knee_below, knee_above;

    luzar_comp dut (.vin(vin), .vtap(vtap), .trim(trim), .half(half), .hys(hys), .out(out));

    always @(dut.n2) begin
        if (watching) begin
            if (dut.n2 < n2_min) n2_min = dut.n2;
            if (dut.n2 > n2_max) n2_max = dut.n2;
        end
    end

    // OUT after holding VIN this many mV from the tap for 20 us.
    task automatic hold(input real millivolts, output logic level);
        vin = vtap + 1.0e-3 * millivolts;
        #20000;
        level = out;
    endtask

    // OUT just below and just above an expected trip point, in mV from the tap.
    task automatic straddle(input string name, input real trip_mv);
        logic below, above;
        hold(trip_mv - 0.2, below);
        hold(trip_mv + 0.2, above);
        $display("%s_below = %0d", name, below);
        $display("%s_above = %0d", name, above);
        $display("%s_vtrim_mv = %.4f", name, 1.0e3 * dut.vtrim);
    endtask

    // OUT held on either side of both trip points, from the far low side.
    // The unit is half a trim step, so a model using the trim step fails.
    // The holds take steps of 10 ns to keep the run short.
    task automatic hysteresis(input string name, input logic [2:0] lines, input real units);
        logic held_low, rose, held_high, fell;
        dut.dt_ns = 10.0;
        hys = lines;
        vin = vtap - 0.05;
        #3000;
        hold(2.0 + 0.5 * units - 0.2, held_low);
        hold(2.0 + 0.5 * units + 0.2, rose);
        hold(2.0 - 0.5 * units + 0.2, held_high);
        hold(2.0 - 0.5 * units - 0.2, fell);
        $display("%s_held_low = %0d", name, held_low);
        $display("%s_rose = %0d", name, rose);
        $display("%s_held_high = %0d", name, held_high);
        $display("%s_fell = %0d", name, fell);
        hys = 3'b000;
        dut.dt_ns = 1.0;
    endtask

    initial begin
        dut.offset = 2.0e-3;
        dut.step = 1.0e-3;
        dut.hys_step = 0.5e-3;
        vin = vtap - 0.05;

        // TRIM CORRECTION
        trim = 6'b100101;
        half = 1'b0;
        straddle("plus5", 7.0);
        half = 1'b1;
        straddle("plus5_half", 6.5);
        trim = 6'b000101;
        straddle("minus5_half", -2.5);
        half = 1'b0;
        straddle("minus5", -3.0);

        // HYSTERESIS
        // 2, 4 and 8 units on the thermometer lines, at trim code 0.
        trim = 6'd0;
        hysteresis("hys1", 3'b001, 2.0);
        hysteresis("hys2", 3'b011, 4.0);
        hysteresis("hys3", 3'b111, 8.0);

        // N2 LIMITS
        // A 2 us hold from the far side of the tap, at taps 0.2 and 0.4 V.
        trim = 6'd0;
        foreach (vtap_list[k]) begin
            vtap = vtap_list[k];
            vin = vtap + 0.05;
            #3000;
            n2_min = 1.0e9;
            n2_max = -1.0e9;
            watching = 1'b1;
            vin = vtap - 0.01;
            #2000;
            watching = 1'b0;
            $display("hold%0d_n2_min = %.6f", k, n2_min);
            $display("hold%0d_n2_max = %.6f", k, n2_max);
            $display("hold%0d_n2_end = %.6f", k, dut.n2);
            $display("hold%0d_n2_high = %.6f", k, vtap + dut.n2_top);
            $display("hold%0d_out = %0d", k, out);
        end

        // KNEE TAILS
        // A low knee 0.1 V under the trip level carries about 2 nA there.
        vtap = 0.2;
        dut.knee_low = dut.n2_trip - 0.1;
        hold(1.98, knee_below);
        hold(2.02, knee_above);
        $display("knee_below = %0d", knee_below);
        $display("knee_above = %0d", knee_above);
        $finish;
    end

endmodule
