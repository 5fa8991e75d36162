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

    // Trial and exit timing
    // The launch block sets its start flop one cycle after cal_mode rises,
    // launches on the next edge and raises launch_ref one cycle later. early
    // is read on the rising edge after launch_ref, because a falling-edge
    // read would move with the clock's duty. cal_busy stays high for
    // BusyTail cycles after the last read, so the line is empty when it falls.
    localparam int TrialCycles = 3;
    localparam int BusyTail    = 4;
    localparam int Trials      = 6;
    localparam int FirstRead   = 4;
    localparam int LastRead    = FirstRead + (Trials - 1) * TrialCycles;
    localparam int LastCycle   = LastRead + BusyTail;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [4:0] cycle;
    logic       read_due;
    logic       early_read;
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
    // cycle holds k between Rk and R(k+1), where R0 samples cal_start.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cal_busy <= 1'b0;
            cycle    <= 5'd0;
        end else if (!cal_busy) begin
            cal_busy <= cal_start;
            cycle    <= 5'd0;
        end else begin
            cal_busy <= (cycle != 5'(LastCycle - 1));
            cycle    <= cycle + 5'd1;
        end
    end

    // Sample the arbiter on rising edges
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) early_read <= 1'b0;
        else          early_read <= early;
    end

    // Flag the cycles that follow a read
    always_comb begin
        read_due = 1'b0;
        for (int index = 0; index < Trials; index++)
            if (cycle == 5'(FirstRead + index * TrialCycles)) read_due = 1'b1;
    end

    // Resolve the bit under test
    assign decided = (early_read ? trial : (trial & ~probe)) | (probe >> 1);

    // Search on falling edges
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
        end else if (cal_mode && read_due) begin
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
