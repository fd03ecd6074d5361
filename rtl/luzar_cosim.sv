// Vector ports around luzar_trim for ngspice's d_cosim.

`timescale 1ns / 1ns

module luzar_cosim (
    input  wire [13:0] digital_in,   // CLK RST_N START LOAD CODE5..0 TAP2..0 OUT
    output wire [16:0] digital_out   // SEL7..0 CAL TRIM5..0 HALF DONE
);

    // The simulator maps the first node of each vector to its MSB.
    luzar_trim trim_logic (
        .clk   (digital_in[13]),
        .rst_n (digital_in[12]),
        .start (digital_in[11]),
        .load  (digital_in[10]),
        .code  (digital_in[9:4]),
        .tap   (digital_in[3:1]),
        .out   (digital_in[0]),
        .sel   (digital_out[16:9]),
        .cal   (digital_out[8]),
        .trim  (digital_out[7:2]),
        .half  (digital_out[1]),
        .done  (digital_out[0])
    );

endmodule
