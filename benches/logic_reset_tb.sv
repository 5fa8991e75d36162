// Reset test of the calibration FSM with the macro model

`timescale 1ps / 1fs

module logic_reset_tb;

    localparam real PeriodPs    = 5000.0;
    localparam int  ResetCycles = 4;
    localparam int  CheckCycles = 60;
    localparam int  StartCycle  = 10;

    int         unknowns = 0;
    int         checks   = 0;

    // Inputs start unknown, the FSM's registers too
    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_start;
    logic [5:0] sel;
    logic       range_b = 1'b0;
    logic       early;
    logic       edge_out;
    logic [5:0] sel_tree;
    logic       cal_mode;
    logic [5:0] taps;
    logic       cal_busy;

    todtap_cal fsm (
        .clk      (clk),
        .rst_n    (rst_n),
        .cal_start(cal_start),
        .sel      (sel),
        .early    (early),
        .sel_tree (sel_tree),
        .cal_mode (cal_mode),
        .taps     (taps),
        .cal_busy (cal_busy)
    );

    todtap_model #(.Table("model_table.txt")) macro (
        .clk     (clk),
        .range_b (range_b),
        .sel_tree(sel_tree),
        .cal_mode(cal_mode),
        .edge_out(edge_out),
        .early   (early)
    );

    initial forever #(PeriodPs / 2.0) clk = ~clk;

    // Count one unknown output
    task automatic check(input string name, input logic [5:0] value);
        checks++;
        if ($isunknown(value)) begin
            unknowns++;
            $display("UNKNOWN at %t: %s is %b", $realtime, name, value);
        end
    endtask

    // Apply and release reset, then check every half cycle
    // sel and cal_start are known from the assertion of reset on. One
    // calibration runs in the window, so the arbiter and taps are exercised.
    initial begin
        $timeformat(-12, 1, " ps", 0);
        repeat (3) @(posedge clk);
        #(PeriodPs / 4.0);
        rst_n = 1'b0;
        sel = 6'd21;
        cal_start = 1'b0;
        repeat (ResetCycles) @(posedge clk);
        #(PeriodPs / 4.0);
        rst_n = 1'b1;
        $display("reset released at %t", $realtime);

        for (int half = 0; half < 2 * CheckCycles; half++) begin
            @(clk);
            #1;
            check("sel_tree", sel_tree);
            check("cal_mode", 6'(cal_mode));
            check("taps", taps);
            check("cal_busy", 6'(cal_busy));
            check("edge_out", 6'(edge_out));
            check("early", 6'(early));
            if (!clk) begin
                cal_start = (half == 2 * StartCycle);
                if (half % 8 == 0) sel = sel + 6'd13;
            end
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
