// Behavioural comparator with its inputs shorted, for the trim logic benches.

`timescale 1ns / 1ns

module luzar_comparator_model (
    input  logic [5:0] trim,
    input  logic       half,
    input  logic [2:0] hys,
    output logic       out
);

    real offset_lsb = 0.0;   // trip point less tap, in trim steps
    real delay_ns = 1000.0;

    real trip;
    real units;              // hysteresis units of one trim step each

    // Positive codes raise the trip point, and the half unit works against
    // the magnitude units. The hysteresis units move the trip point away
    // from the state that OUT holds.
    always @* begin
        trip = offset_lsb + (trim[5] ? 1.0 : -1.0) * trim[4:0];
        if (half) begin
            trip = trip + (trim[5] ? -0.5 : 0.5);
        end
        units = 2.0 * hys[0] + 2.0 * hys[1] + 4.0 * hys[2];
        trip = trip + (out === 1'b1 ? -units : units);
        out <= #(delay_ns) (trip < 0.0);
    end

endmodule
