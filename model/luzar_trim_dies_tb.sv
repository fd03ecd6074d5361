// Trim pass of many model dies side by side, each with its own offset, for the long records.

`timescale 1ns / 1ps

module luzar_trim_dies_tb #(parameter int DIES = 100);

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    real vtap = 0.2;
    string offsets_file = "offsets.txt";

    logic [5:0] trim [DIES];
    logic       half [DIES];
    logic       done [DIES];
    logic       out  [DIES];
    real        offsets [DIES];

    always #500 clk = ~clk;

    // DIES
    // The inputs are shorted at the tap during the pass, so both sit at vtap.
    for (genvar k = 0; k < DIES; k++) begin : die
        logic [7:0] sel;
        logic       cal;
        logic [2:0] hys;

        luzar_comp comparator (.vin(vtap), .vtap(vtap), .trim(trim[k]), .half(half[k]), .hys(hys),
                               .out(out[k]));
        luzar_trim logic_block (
            .clk(clk), .rst_n(rst_n), .start(start), .load(1'b0), .code(6'd0), .tap(3'd0),
            .hyst(2'd0), .out(out[k]), .sel(sel), .cal(cal), .trim(trim[k]), .half(half[k]),
            .hys(hys), .done(done[k]));

        initial begin
            #1;
            comparator.offset = offsets[k];
        end
    end

    // PASS
    initial begin
        int channel;
        int count;
        void'($value$plusargs("vtap=%f", vtap));
        void'($value$plusargs("offsets=%s", offsets_file));
        channel = $fopen(offsets_file, "r");
        if (channel == 0) begin
            $display("error: no offsets file %s", offsets_file);
            $finish;
        end
        for (int k = 0; k < DIES; k++) begin
            count = $fscanf(channel, "%f", offsets[k]);
            if (count != 1) begin
                $display("error: offsets file %s ends at die %0d", offsets_file, k);
                $finish;
            end
        end
        $fclose(channel);

        #2000 rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (52) @(negedge clk);
        for (int k = 0; k < DIES; k++) begin
            if (done[k] !== 1'b1) begin
                $display("error: die %0d has no DONE", k);
            end
            $display("die %0d code %0d", k, trim[k][5] ? int'(trim[k][4:0]) : -int'(trim[k][4:0]));
        end
        $finish;
    end

endmodule
