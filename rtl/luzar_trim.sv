// Offset trim search and trim register of the LUZAR comparator.

`timescale 1ns / 1ns

module luzar_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       load,
    input  logic [5:0] code,
    input  logic [2:0] tap,
    input  logic [1:0] hyst,
    input  logic       out,
    output logic [7:0] sel,
    output logic       cal,
    output logic [5:0] trim,
    output logic       half,
    output logic [2:0] hys,
    output logic       done
);

    localparam int unsigned LAST_COUNT = 49;  // the pass takes 50 clocks

    logic [5:0] count;
    logic [2:0] held_tap;
    logic [1:0] sync;
    logic       decision;
    logic       decide;
    logic [2:0] step;

    // TAP DECODER
    assign sel = 8'b1 << (cal ? held_tap : tap);

    // HYSTERESIS
    // HYST selects 0, 2, 4 or 8 units, in groups of 2, 2 and 4 on thermometer
    // lines. They are forced off while CAL is high, so a pass measures the
    // offset alone, and follow HYST again from DONE.
    assign hys = cal ? 3'b000 : {hyst == 2'd3, hyst[1], hyst != 2'd0};

    // DECISION TIMING
    // A decision is taken every eight clocks, at counts 7, 15 ... 47. OUT is
    // sampled by the first synchroniser flop six clocks after the code changed.
    assign decision = sync[1];
    assign decide = (count[2:0] == 3'd7);
    assign step = count[5:3];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync <= 2'b00;
        end else begin
            sync <= {sync[0], out};
        end
    end

    // PASS AND TRIM REGISTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal      <= 1'b0;
            done     <= 1'b0;
            half     <= 1'b0;
            trim     <= 6'd0;
            count    <= 6'd0;
            held_tap <= 3'd0;
        end else if (!cal) begin
            if (start) begin
                cal      <= 1'b1;
                done     <= 1'b0;
                half     <= 1'b0;
                trim     <= 6'd0;
                count    <= 6'd0;
                held_tap <= tap;
            end else if (load) begin
                trim <= code;
            end
        end else begin
            count <= count + 6'd1;

            if (decide && step == 3'd0) begin
                trim[5] <= decision;
                trim[4] <= 1'b1;
                half    <= 1'b1;
            end else if (decide && step <= 3'd5) begin
                trim[5 - step] <= (decision == trim[5]);
                if (step == 3'd5) begin
                    half <= 1'b0;
                end else begin
                    trim[4 - step] <= 1'b1;
                end
            end

            if (count == LAST_COUNT[5:0]) begin
                cal  <= 1'b0;
                done <= 1'b1;
            end
        end
    end

endmodule
