// Vector ports around luzar_trim for ngspice's d_cosim.

`timescale 1ns / 1ns

module luzar_cosim (
    input  wire [15:0] digital_in,   // CLK RST_N START LOAD CODE5..0 TAP2..0 HYST1..0 OUT
    output wire [19:0] digital_out   // SEL7..0 CAL TRIM5..0 HALF HYS2..0 DONE
);

    // The simulator maps the first node of each vector to its MSB.
    luzar_trim trim_logic (
        .clk   (digital_in[15]),
        .rst_n (digital_in[14]),
        .start (digital_in[13]),
        .load  (digital_in[12]),
        .code  (digital_in[11:6]),
        .tap   (digital_in[5:3]),
        .hyst  (digital_in[2:1]),
        .out   (digital_in[0]),
        .sel   (digital_out[19:12]),
        .cal   (digital_out[11]),
        .trim  (digital_out[10:5]),
        .half  (digital_out[4]),
        .hys   (digital_out[3:1]),
        .done  (digital_out[0])
    );

endmodule
