// A code restored by LOAD stays in use while TAP and HYST alone move the threshold.

`timescale 1ns / 1ns

module luzar_trim_load_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       load = 1'b0;
    logic [5:0] code = 6'd0;
    logic [2:0] tap = 3'd0;
    logic [1:0] hyst = 2'd0;
    logic       out = 1'b0;
    logic [7:0] sel;
    logic       cal;
    logic [5:0] trim;
    logic       half;
    logic [2:0] hys;
    logic       done;

    logic [2:0] hys_lines [4] = '{3'b000, 3'b001, 3'b011, 3'b111};   // of each HYST setting

    int failures = 0;

    luzar_trim dut (.*);

    always #500 clk = ~clk;

    task automatic load_code(input logic [5:0] value);
        @(negedge clk);
        code = value;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        code = ~value;
        if (trim !== value) begin
            failures++;
            $display("LOAD gave %b, expected %b", trim, value);
        end
    endtask

    task automatic sweep_tap(input logic [5:0] value);
        for (int t = 7; t >= 0; t--) begin
            tap = t[2:0];
            hyst = t[1:0];
            #10;
            if (sel !== (8'b1 << t)) begin
                failures++;
                $display("TAP %0d gave SEL %b", t, sel);
            end
            if (hys !== hys_lines[t % 4]) begin
                failures++;
                $display("HYST %0d gave HYS %b", t % 4, hys);
            end
            repeat (3) @(negedge clk);
            if (trim !== value || cal !== 1'b0 || half !== 1'b0 || done !== 1'b0) begin
                failures++;
                $display("TAP %0d: trim=%b cal=%b half=%b done=%b", t, trim, cal, half, done);
            end
        end
    endtask

    initial begin
        #1200 rst_n = 1'b1;

        load_code(6'b100101);   // +5
        sweep_tap(6'b100101);
        load_code(6'b011010);   // -26
        sweep_tap(6'b011010);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
