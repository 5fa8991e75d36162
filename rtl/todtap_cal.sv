// Tap calibration FSM

`timescale 1ps / 1ps

module todtap_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic [5:0] sel,
    input  logic       early,
    output logic [5:0] sel_tree,
    output logic       cal_mode,
    output logic [5:0] taps,
    output logic       cal_busy
);

    localparam logic [4:0] LastBusyCycle = 5'd15;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [4:0] cycle;
    logic [5:0] trial;
    logic [5:0] probe;
    logic [5:0] decided;

    // Synchronise reset release
    // The release comes on a rising edge, half a cycle before the next edge
    // of the falling-edge registers.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Count cycles from the start pulse
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cal_busy <= 1'b0;
            cycle    <= 5'd0;
        end else if (!cal_busy) begin
            cal_busy <= cal_start;
            cycle    <= 5'd0;
        end else begin
            cal_busy <= (cycle != LastBusyCycle);
            cycle    <= cycle + 5'd1;
        end
    end

    // Resolve the bit under test
    assign decided = (early ? trial : (trial & ~probe)) | (probe >> 1);

    // Search on falling edges
    // The counter and cal_busy change on rising edges, so they are half a
    // cycle old here. Even counts after the start are the sampling edges.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cal_mode <= 1'b0;
            trial    <= 6'd0;
            probe    <= 6'd0;
            taps     <= 6'd0;
        end else if (cal_busy && cycle == 5'd0) begin
            cal_mode <= 1'b1;
            trial    <= 6'b100000;
            probe    <= 6'b100000;
        end else if (cal_mode && !cycle[0]) begin
            trial <= decided;
            probe <= probe >> 1;
            if (probe[0]) begin
                cal_mode <= 1'b0;
                taps     <= decided;
            end
        end
    end

    // Drive the tree
    assign sel_tree = cal_mode ? trial : sel;

endmodule
