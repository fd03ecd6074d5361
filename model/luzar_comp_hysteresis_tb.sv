// Trip points of the comparator model on a slow ramp up and down, for the hysteresis width.

`timescale 1ns / 1ps

module luzar_comp_hysteresis_tb;

    real vin;
    real vtap = 0.2;
    real low = 0.19;           // V, start and end of the ramp
    real high = 0.21;          // V, top of the ramp
    real rate = 5.0;           // V/s
    real hold_ns = 20000.0;
    real update_ns = 200.0;
    int hyst = 3;
    logic [2:0] hys;
    logic out;

    real ramp_ns;
    real rise_v, fall_v;
    int rises = 0;
    int falls = 0;
    logic before_rise, at_top, at_end;

    luzar_comp dut (.vin(vin), .vtap(vtap), .trim(6'd0), .half(1'b0), .hys(hys), .out(out));

    // STIMULUS
    // A hold at the low end, a ramp to the top, a hold there, and the same ramp back.
    function automatic real source(input real t);
        if (t < hold_ns) return low;
        t = t - hold_ns;
        if (t < ramp_ns) return low + (high - low) * t / ramp_ns;
        t = t - ramp_ns;
        if (t < hold_ns) return high;
        t = t - hold_ns;
        if (t < ramp_ns) return high - (high - low) * t / ramp_ns;
        return low;
    endfunction

    initial begin
        void'($value$plusargs("vtap=%f", vtap));
        void'($value$plusargs("low=%f", low));
        void'($value$plusargs("high=%f", high));
        void'($value$plusargs("rate=%f", rate));
        void'($value$plusargs("hyst=%d", hyst));
        hys = {hyst >= 3, hyst >= 2, hyst >= 1};
        ramp_ns = 1.0e9 * (high - low) / rate;
        vin = source(0.0);
        forever begin
            #(update_ns);
            vin = source($realtime);
        end
    end

    always @(out) begin
        if (out === 1'b1) begin
            rises++;
            rise_v = vin;
        end else if (out === 1'b0 && $realtime > 0.0) begin
            falls++;
            fall_v = vin;
        end
    end

    // MEASURES
    // OUT must be low at the end of the first hold, high at the end of the
    // top hold and low again at the end, with one edge on each ramp.
    initial begin
        #1;
        #(hold_ns - 1.0) before_rise = out;
        #(ramp_ns + hold_ns) at_top = out;
        #(ramp_ns + hold_ns) at_end = out;
        if (high <= low || rate <= 0.0 || hyst < 1 || hyst > 3) begin
            $display("error: ramp from %g V to %g V at %g V/s, HYST %0d", low, high, rate, hyst);
        end else if (before_rise !== 1'b0 || at_top !== 1'b1 || at_end !== 1'b0) begin
            $display("error: OUT is not low, high, low at the ends of the holds (%b %b %b)",
                     before_rise, at_top, at_end);
        end else if (rises != 1 || falls != 1) begin
            $display("error: %0d rising and %0d falling OUT edges, not one each", rises, falls);
        end else begin
            $display("trip_rise_mv = %.4f", 1.0e3 * (rise_v - vtap));
            $display("trip_fall_mv = %.4f", 1.0e3 * (fall_v - vtap));
            $display("width_mv = %.4f", 1.0e3 * (rise_v - fall_v));
        end
        $finish;
    end

endmodule
