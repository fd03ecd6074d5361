// Delay of the comparator model for steps either side of the tap, as in the transistor delay deck.

`timescale 1ns / 1ps

module luzar_comp_delay_tb;

    real vin;
    real vtap = 0.2;
    real overdrive = 0.01;   // V
    logic out;

    real rise_at = -1.0;
    real fall_at = -1.0;
    logic before_rise, before_fall, at_end;

    luzar_comp dut (.vin(vin), .vtap(vtap), .trim(6'd0), .half(1'b0), .hys(3'b000), .out(out));

    // STIMULUS
    // Edges of 5 ns at 2 us and 5 us, each crossing the tap at its middle.
    function automatic real source(input real t);
        real low, high;
        low = vtap - overdrive;
        high = vtap + overdrive;
        if (t < 2000.0) return low;
        if (t < 2005.0) return low + (high - low) * (t - 2000.0) / 5.0;
        if (t < 5000.0) return high;
        if (t < 5005.0) return high + (low - high) * (t - 5000.0) / 5.0;
        return low;
    endfunction

    initial begin
        void'($value$plusargs("vtap=%f", vtap));
        void'($value$plusargs("overdrive=%f", overdrive));
        vin = source(0.0);
        forever begin
            #0.05;
            vin = source($realtime);
        end
    end

    always @(out) begin
        if (out === 1'b1 && rise_at < 0.0 && $realtime > 2000.0) rise_at = $realtime;
        if (out === 1'b0 && fall_at < 0.0 && $realtime > 5000.0) fall_at = $realtime;
    end

    // MEASURES
    initial begin
        #1900 before_rise = out;
        #3000 before_fall = out;
        #3000 at_end = out;
        if (before_rise !== 1'b0 || before_fall !== 1'b1 || at_end !== 1'b0) begin
            $display("error: OUT does not follow VIN about the tap (%b %b %b)",
                     before_rise, before_fall, at_end);
        end else if (rise_at < 0.0 || fall_at < 0.0) begin
            $display("error: OUT edge missing");
        end else begin
            $display("tpd_rise_ns = %.4f", rise_at - 2002.5);
            $display("tpd_fall_ns = %.4f", fall_at - 5002.5);
        end
        $finish;
    end

endmodule
