// Real-number model of the LUZAR comparator with its trim DAC and output inverter.

`timescale 1ns / 1ps

module luzar_comp (
    input  real        vin,    // VIN at the pair, V
    input  real        vtap,   // selected tap, V
    input  logic [5:0] trim,
    input  logic       half,
    input  logic [2:0] hys,    // hysteresis groups of 2, 2 and 4 units
    output logic       out
);

    // PARAMETERS
    // Defaults are the typical corner at tap 0.2 V. The model bench sets them
    // from the transistor runs of its corner and tap with plusargs of the same names.
    real vdd        = 1.2;        // V
    real itail      = 2.0e-6;     // A, pair tail
    real gm1        = 20.0e-6;    // S, pair into n2 at the trip point
    real gout1      = 0.37e-6;    // S, n2 to ground, mirror and pair together
    real c1         = 150.0e-15;  // F, on n2 with the coupling into the tap
    real tau_mirror = 40.0e-9;    // s, n1 pole of the mirror
    real n2_trip    = 0.30;       // V, n2 where o2 sits at the inverter's trip
    real n2_low     = 0.01;       // V
    real n2_top     = 0.45;       // V, n2's high limit less the tap, as it follows the common source
    real knee_current = 0.1e-6;   // A, drawn at the knee levels below
    real knee_low   = 0.105;      // V, n2 where M4 leaving saturation draws knee_current
    real knee_low_v = 0.025;      // V, e-fold of that current
    real knee_top   = 0.29;       // V, the same for M2, less the tap
    real knee_top_v = 0.026;      // V
    real cgd4_slope = 1.4e-12;    // F/V, M4's gate-drain capacitance below saturation
    real n2_sat     = 0.16;       // V, n2 where M4 enters saturation
    real gm6        = 40.0e-6;    // S
    real i7         = 1.5e-6;     // A, second-stage source
    real i6_max     = 10.0e-6;    // A, M6 with n2 at its high limit
    real c2         = 30.0e-15;   // F, on o2 with the inverter's gate
    real inv_trip   = 0.6;        // V
    real rise_delay = 10.0;       // ns, OUT rising after o2 crosses the trip on a step
    real rise_slope = 0.2;        // OUT rising delay per ns of o2 transition, rail to rail
    real fall_delay = 3.0;        // ns
    real fall_slope = 0.05;
    real offset     = 0.0;        // V, trip point less tap at code 0
    real step       = 0.75e-3;    // V, one trim unit
    real hys_step   = 0.75e-3;    // V, one hysteresis unit
    real dt_ns      = 1.0;        // integration step

    initial begin
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("itail=%f", itail));
        void'($value$plusargs("gm1=%f", gm1));
        void'($value$plusargs("gout1=%f", gout1));
        void'($value$plusargs("c1=%f", c1));
        void'($value$plusargs("tau_mirror=%f", tau_mirror));
        void'($value$plusargs("n2_trip=%f", n2_trip));
        void'($value$plusargs("n2_low=%f", n2_low));
        void'($value$plusargs("n2_top=%f", n2_top));
        void'($value$plusargs("knee_current=%f", knee_current));
        void'($value$plusargs("knee_low=%f", knee_low));
        void'($value$plusargs("knee_low_v=%f", knee_low_v));
        void'($value$plusargs("knee_top=%f", knee_top));
        void'($value$plusargs("knee_top_v=%f", knee_top_v));
        void'($value$plusargs("cgd4_slope=%f", cgd4_slope));
        void'($value$plusargs("n2_sat=%f", n2_sat));
        void'($value$plusargs("gm6=%f", gm6));
        void'($value$plusargs("i7=%f", i7));
        void'($value$plusargs("i6_max=%f", i6_max));
        void'($value$plusargs("c2=%f", c2));
        void'($value$plusargs("inv_trip=%f", inv_trip));
        void'($value$plusargs("rise_delay=%f", rise_delay));
        void'($value$plusargs("rise_slope=%f", rise_slope));
        void'($value$plusargs("fall_delay=%f", fall_delay));
        void'($value$plusargs("fall_slope=%f", fall_slope));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("step=%f", step));
        void'($value$plusargs("hys_step=%f", hys_step));
        void'($value$plusargs("dt_ns=%f", dt_ns));
    end

    // STATE
    real vtrim;          // trim correction of the trip point
    real units;          // hysteresis units switched in
    real vhys;           // hysteresis shift of the trip point
    real idiff;          // current that M2 carries above M1
    real i1, i2;         // pair drains
    real i4;             // mirror output
    real n2;
    real n2_high;
    real i_low, i_high;  // M4 and M2 leaving saturation
    real i_low_trip, i_high_trip;
    real ig, dig;        // n2's conductance current and its slope
    real cgd4;           // M4's gate-drain capacitance below saturation
    real n2_before;
    real io2;            // net current into o2
    real o2;
    real o2_before;
    real transition;     // o2 rail to rail at its slope at the crossing, ns
    real crossing;       // time o2 crossed the trip, ns
    real due;            // time OUT follows, ns
    logic below;         // o2 under the inverter's trip

    function automatic real clamp(input real x, input real low, input real high);
        return x < low ? low : (x > high ? high : x);
    endfunction

    // Starts from the balanced state, with OUT low.
    initial begin
        i4 = 0.5 * itail;
        n2 = n2_trip;
        o2 = vdd;
        below = 1'b0;
        due = 0.0;
        out = 1'b0;
    end

    // TIME STEP
    always begin
        #(dt_ns);

        // Trim DAC: positive codes raise the trip point, and the half unit
        // works against the magnitude units.
        vtrim = (trim[5] ? 1.0 : -1.0) * (real'(trim[4:0]) - (half ? 0.5 : 0.0)) * step;

        // Hysteresis: OUT high lowers the trip point by the units switched
        // in, OUT low raises it.
        units = 2.0 * hys[0] + 2.0 * hys[1] + 4.0 * hys[2];
        vhys = (out ? -1.0 : 1.0) * units * hys_step;

        // First stage: slew-limited pair into the mirror, n2 between its limits.
        idiff = itail * $tanh(gm1 * (vin - vtap - offset - vtrim - vhys) / itail);
        i1 = 0.5 * (itail - idiff);
        i2 = 0.5 * (itail + idiff);
        i4 = i4 + (i1 - i4) * (1.0 - $exp(-dt_ns * 1.0e-9 / tau_mirror));

        // n2's load: the output conductance, and knees where M4 or M2 leaves
        // saturation, each at most the tail current. The knees are stiff, so
        // n2 takes an implicit step. Their tails are taken off at the trip
        // level, where at fast they would otherwise move the trip point by
        // 30 to 80 uV.
        n2_high = vtap + n2_top;
        i_low = clamp(knee_current * $exp((knee_low - n2) / knee_low_v), 0.0, itail);
        i_high = clamp(knee_current * $exp((n2 - vtap - knee_top) / knee_top_v), 0.0, itail);
        i_low_trip = clamp(knee_current * $exp((knee_low - n2_trip) / knee_low_v), 0.0, itail);
        i_high_trip = clamp(knee_current * $exp((n2_trip - vtap - knee_top) / knee_top_v), 0.0, itail);
        ig = gout1 * (n2 - n2_trip) + (i_high - i_high_trip) - (i_low - i_low_trip);
        dig = gout1 + (i_high < itail ? i_high / knee_top_v : 0.0)
                    + (i_low < itail ? i_low / knee_low_v : 0.0);
        // Below saturation M4's gate-drain capacitance loads n2, and the
        // charge that n2 moves through it shifts n1, so the mirror follows.
        cgd4 = n2 < n2_sat ? cgd4_slope * (n2_sat - n2) : 0.0;
        n2_before = n2;
        n2 = n2 + (i2 - i4 - ig) * dt_ns * 1.0e-9 / (c1 + cgd4 + dig * dt_ns * 1.0e-9);
        n2 = clamp(n2, n2_low, n2_high);
        i4 = i4 + cgd4 * (n2 - n2_before) / tau_mirror;

        // Second stage: M6 against M7's current, o2 between the rails.
        io2 = clamp(-gm6 * (n2 - n2_trip), i7 - i6_max, i7);
        o2_before = o2;
        o2 = clamp(o2 + io2 * dt_ns * 1.0e-9 / c2, 0.0, vdd);

        // Output inverter
        // Its delay grows with the transition of o2, so it is taken from o2's
        // slope where it crosses the trip, and a crossing back cancels it.
        if ((o2 < inv_trip) != below) begin
            below = (o2 < inv_trip);
            crossing = $realtime - dt_ns * (o2 - inv_trip) / (o2 - o2_before);
            transition = vdd * dt_ns / (o2 > o2_before ? o2 - o2_before : o2_before - o2);
            due = crossing + (below ? rise_delay + rise_slope * transition
                                    : fall_delay + fall_slope * transition);
        end
        if (out != below && $realtime >= due) begin
            out = below;
        end
    end

endmodule
