// Calibration FSM around the macro model

`timescale 1ps / 1fs

module logic_tb;

    // Calibration timing, counted in cycles from R0, the edge that samples
    // cal_start
    localparam int FirstLaunch = 2;
    localparam int TrialCycles = 3;
    localparam int Trials      = 6;
    localparam int BusyCycles  = 23;
    localparam int Timeout     = 40;

    // Start pulses while busy, bit n raises cal_start for R(n)
    localparam logic [31:0] BusyPulses = 32'h00e4_9252;

    real        period_a_ps;
    real        period_b_ps;
    int         expect_a;
    int         expect_b;
    real        period_ps;
    int         seed     = 7;
    int         failures = 0;
    int         checks   = 0;

    logic       clk       = 1'b0;
    logic       rst_n     = 1'b0;
    logic       cal_start = 1'b0;
    logic [5:0] sel       = 6'd0;
    logic       range_b   = 1'b0;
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

    // Read the periods and the expected codes
    initial begin
        if (!$value$plusargs("period_a_ps=%f", period_a_ps)
                || !$value$plusargs("period_b_ps=%f", period_b_ps)
                || !$value$plusargs("expect_a=%d", expect_a)
                || !$value$plusargs("expect_b=%d", expect_b))
            $fatal(1, "logic_tb: needs +period_a_ps, +period_b_ps, +expect_a and +expect_b");
        period_ps = period_a_ps;
    end

    // Generate the clock
    // The period is read at every half cycle, so a range change takes
    // effect at the next edge.
    initial begin
        #1;
        forever #(period_ps / 2.0) clk = ~clk;
    end

    // Record a failure
    task automatic fail(input string message);
        failures++;
        $display("FAIL at %t: %s", $realtime, message);
    endtask

    task automatic expect_bits(input string name, input logic [5:0] got, input logic [5:0] want);
        checks++;
        if (got !== want) fail($sformatf("%s is %0d (%b), expected %0d", name, got, got, want));
    endtask

    task automatic expect_bit(input string name, input logic got, input logic want);
        checks++;
        if (got !== want) fail($sformatf("%s is %b, expected %b", name, got, want));
    endtask

    // Code under test in trial index (0 for bit 5), from the final code
    // The line is monotonic, so every kept bit is a bit of the result.
    function automatic logic [5:0] trial_code(input logic [5:0] result, input int index);
        int bit_index = 5 - index;
        return (result & (6'h3f << (bit_index + 1))) | (6'd1 << bit_index);
    endfunction

    // Change sel on a falling edge and check the tree while idle
    task automatic idle_sel_changes(input int count);
        repeat (count) begin
            @(negedge clk);
            sel = 6'($random(seed));
            #1;
            expect_bits("idle sel_tree", sel_tree, sel);
            expect_bit("idle cal_mode", cal_mode, 1'b0);
            expect_bit("idle cal_busy", cal_busy, 1'b0);
        end
    endtask

    // Run one calibration and check it cycle by cycle
    // cal_start is pulsed again on R(n) for each bit n of busy_pulses; those
    // pulses must be ignored. sel changes on every falling edge meanwhile.
    task automatic calibrate(input string name, input logic range, input int want,
                             input logic [31:0] busy_pulses);
        logic [5:0] previous_taps;
        int         busy_cycles;
        int         cycle;

        // Set the range and its period in the low phase
        @(negedge clk);
        range_b = range;
        period_ps = range ? period_b_ps : period_a_ps;
        repeat (3) @(negedge clk);
        previous_taps = taps;
        expect_bit("cal_busy before start", cal_busy, 1'b0);

        // Pulse cal_start for R0
        cal_start = 1'b1;
        @(posedge clk);
        #1;
        expect_bit("cal_busy after R0", cal_busy, 1'b1);

        // Follow the calibration
        busy_cycles = 0;
        for (cycle = 1; cycle <= Timeout && cal_busy === 1'b1; cycle++) begin
            @(negedge clk);
            cal_start = (cycle < 32) ? busy_pulses[cycle] : 1'b0;
            sel = 6'($random(seed));
            #1;
            if (cycle <= FirstLaunch + Trials * TrialCycles - 1)
                expect_bit($sformatf("cal_mode after F%0d", cycle - 1), cal_mode, 1'b1);
            @(posedge clk);
            busy_cycles++;
            #1;

            // The code under test holds from its launch to its read
            for (int index = 0; index < Trials; index++) begin
                int launch = FirstLaunch + index * TrialCycles;
                if (cycle >= launch && cycle <= launch + 2)
                    expect_bits($sformatf("sel_tree at R%0d, trial %0d", cycle, index + 1),
                                sel_tree, trial_code(6'(want), index));
            end
            if (cycle <= FirstLaunch + Trials * TrialCycles - 1)
                expect_bits($sformatf("taps during calibration at R%0d", cycle), taps, previous_taps);
        end
        @(negedge clk);
        cal_start = 1'b0;

        // Check the result against the model's table
        checks++;
        if (busy_cycles != BusyCycles)
            fail($sformatf("%s: cal_busy high for %0d cycles, expected %0d", name, busy_cycles, BusyCycles));
        expect_bit($sformatf("%s: cal_busy after the calibration", name), cal_busy, 1'b0);
        expect_bit($sformatf("%s: cal_mode after the calibration", name), cal_mode, 1'b0);
        expect_bits($sformatf("%s: taps", name), taps, 6'(want));
        expect_bits($sformatf("%s: sel_tree after the calibration", name), sel_tree, sel);
        $display("case %-28s range %s  period %8.1f ps  taps %2d  expected %2d  busy %0d cycles  failures so far %0d",
                 name, range ? "b" : "a", period_ps, taps, want, busy_cycles, failures);
        idle_sel_changes(4);
    endtask

    // Assert reset in the middle of a calibration
    task automatic reset_during_calibration(input int cycles, input real offset_ps);
        @(negedge clk);
        range_b = 1'b0;
        period_ps = period_a_ps;
        repeat (3) @(negedge clk);
        cal_start = 1'b1;
        @(negedge clk);
        cal_start = 1'b0;
        repeat (cycles) @(posedge clk);
        #(offset_ps);
        expect_bit("cal_busy before reset", cal_busy, 1'b1);
        rst_n = 1'b0;
        #1;
        expect_bit("cal_mode in reset", cal_mode, 1'b0);
        expect_bit("cal_busy in reset", cal_busy, 1'b0);
        expect_bits("sel_tree in reset", sel_tree, sel);

        // Release mid-cycle and stay idle
        repeat (3) @(posedge clk);
        #(period_ps / 4.0);
        rst_n = 1'b1;
        repeat (Timeout) begin
            @(negedge clk);
            sel = 6'($random(seed));
            #1;
            expect_bit("cal_mode after release", cal_mode, 1'b0);
            expect_bit("cal_busy after release", cal_busy, 1'b0);
            expect_bits("sel_tree after release", sel_tree, sel);
        end
        $display("case %-28s R%0d + %6.1f ps, idle in reset and after release, failures so far %0d",
                 "reset during calibration", cycles, offset_ps, failures);
    endtask

    // Run the cases
    initial begin
        $timeformat(-12, 1, " ps", 0);
        #2;
        repeat (4) @(posedge clk);
        #(period_ps / 4.0);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        idle_sel_changes(8);
        $display("case %-28s sel_tree follows sel, failures so far %0d", "idle after reset", failures);

        calibrate("range a", 1'b0, expect_a, 32'd0);
        calibrate("range b", 1'b1, expect_b, 32'd0);
        calibrate("range a, start while busy", 1'b0, expect_a, BusyPulses);
        reset_during_calibration(3, period_a_ps * 0.3);
        calibrate("range a after reset", 1'b0, expect_a, 32'd0);
        reset_during_calibration(14, period_a_ps * 0.7);
        calibrate("range b, start while busy", 1'b1, expect_b, BusyPulses);
        calibrate("range a after range b", 1'b0, expect_a, 32'd0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run
    initial begin
        #10000000;
        $fatal(1, "logic_tb: timed out");
    end

endmodule
