// Reset test of the trim logic: no output may be unknown once reset is asserted.

`timescale 1ns / 1ns

module luzar_trim_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       load = 1'b0;
    logic [5:0] code = 6'd0;
    logic [2:0] tap = 3'd3;
    logic [1:0] hyst = 2'd3;
    logic       out = 1'b0;
    logic [7:0] sel;
    logic       cal;
    logic [5:0] trim;
    logic       half;
    logic [2:0] hys;
    logic       done;

    logic [2:0] hys_lines [4] = '{3'b000, 3'b001, 3'b011, 3'b111};   // of each HYST setting

    int unknowns = 0;
    int failures = 0;

    luzar_trim dut (.*);

    always #500 clk = ~clk;

    task automatic check_known(input string where);
        // Reduction XOR is x when any bit is x or z. Icarus 13 misreads
        // $isunknown of a concatenation inside an if.
        if ((^{sel, cal, trim, half, hys, done}) === 1'bx) begin
            unknowns++;
            $display("unknown output %s: sel=%b cal=%b trim=%b half=%b hys=%b done=%b",
                     where, sel, cal, trim, half, hys, done);
        end
    endtask

    // HYS follows HYST in reset, through every setting back to the first.
    task automatic check_reset_state(input string where);
        check_known(where);
        if (cal !== 1'b0 || done !== 1'b0 || half !== 1'b0 || trim !== 6'd0
                || sel !== (8'b1 << tap) || hys !== hys_lines[hyst]) begin
            failures++;
            $display("wrong reset state %s: sel=%b cal=%b trim=%b half=%b hys=%b done=%b",
                     where, sel, cal, trim, half, hys, done);
        end
        for (int k = 1; k <= 4; k++) begin
            hyst = hyst + 2'd1;
            #1 if (hys !== hys_lines[hyst]) begin
                failures++;
                $display("HYS=%b at HYST %0d %s", hys, hyst, where);
            end
        end
    endtask

    initial begin
        // RESET FROM POWER-UP
        #5 rst_n = 1'b0;
        #1;
        check_reset_state("at reset");
        repeat (3) @(posedge clk);
        #1 check_reset_state("after clocks in reset");
        #200 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 check_reset_state("after release");

        // RESET DURING A PASS
        // OUT stays high, so the sign bit and the upper magnitude bits are set.
        out = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (20) @(posedge clk);
        #1 if (trim == 6'd0 || cal !== 1'b1 || hys !== 3'b000) begin
            failures++;
            $display("pass did not run: trim=%b cal=%b hys=%b", trim, cal, hys);
        end
        #100 rst_n = 1'b0;
        #1 check_reset_state("asynchronously in a pass");
        repeat (2) @(posedge clk);
        #200 rst_n = 1'b1;
        repeat (60) @(posedge clk);
        #1 check_reset_state("after a reset in a pass");

        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
