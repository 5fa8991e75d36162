// Calibration FSM testbench

`timescale 1ps / 1ps

module todtap_cal_tb;

    // Calibration timing, counted in cycles from R0
    localparam int TrialCycles = 3;
    localparam int BusyTail    = 4;
    localparam int Trials      = 6;
    localparam int FirstLaunch = 2;
    localparam int FirstRead   = FirstLaunch + 2;
    localparam int LastRead    = FirstRead + (Trials - 1) * TrialCycles;
    localparam int BusyFall    = LastRead + BusyTail;
    localparam int CheckCycles = BusyFall + 3;

    // Start pulses while busy, bit n raises cal_start for R(n)
    // R1, R3, R12, R15, R16, R22 and R23 are all inside the calibration.
    localparam logic [31:0] NoPulses   = 32'd0;
    localparam logic [31:0] BusyPulses = 32'h00c1_900a;

    // Arbiter model timing, in fractions of a period after the launch_ref
    // edge. early carries the wrong answer outside this window, so a read on
    // any edge other than R(4+3n) corrupts the result.
    localparam int WindowOpenTenths  = 6;
    localparam int WindowCloseTenths = 12;

    int period_ps = 5000;
    int step_ps   = 100;
    int failures  = 0;
    int unknowns  = 0;
    int checks    = 0;

    logic       clk       = 1'b0;
    logic       rst_n     = 1'b0;
    logic       cal_start = 1'b0;
    logic [5:0] sel       = 6'd0;
    logic       early     = 1'b0;
    logic [5:0] sel_tree;
    logic       cal_mode;
    logic [5:0] taps;
    logic       cal_busy;

    int         seed          = 20241;
    logic       mode_retimed  = 1'b0;
    logic       start_flop    = 1'b0;
    logic       launch_flop   = 1'b0;
    logic       ref_flop      = 1'b0;
    logic [5:0] launch_code   = 6'd0;
    logic       launch_answer = 1'b0;
    logic       in_flight     = 1'b0;
    int         launches      = 0;
    logic [5:0] launched [0:7];
    time        launch_time [0:7];
    event       reference;

    todtap_cal dut (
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

    // Generate the clock
    initial forever #(period_ps / 2) clk = ~clk;

    // Model the launch block
    // cal_mode passes to the divider only while clk and the launch rail are
    // low, and the divider is a ring of start, launch and reference flops.
    always @(posedge clk) begin
        logic next_start, next_launch, next_ref;

        if (!launch_flop) mode_retimed = cal_mode;
        next_start  = mode_retimed && !launch_flop && !start_flop;
        next_launch = mode_retimed && start_flop;
        next_ref    = mode_retimed && launch_flop;

        if (next_launch) begin
            launch_code   = sel_tree;
            launch_answer = (int'(launch_code) * step_ps <= period_ps);
            if (launches < 8) begin
                launched[launches]    = launch_code;
                launch_time[launches] = $time;
            end
            launches++;
            in_flight = 1'b1;

            // Hold the wrong answer from shortly after the launch edge
            early <= #(period_ps / 5) !launch_answer;
        end
        if (next_ref) -> reference;

        start_flop  = next_start;
        launch_flop = next_launch;
        ref_flop    = next_ref;
    end

    // Model the arbiter
    always @(reference) begin
        logic answer;
        answer = launch_answer;
        #(period_ps * WindowOpenTenths / 10) early = answer;
        #(period_ps * (10 - WindowOpenTenths) / 10) in_flight = 1'b0;
        #(period_ps * (WindowCloseTenths - 10) / 10) early = !answer;
    end

    // Record a failure
    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // Compare one value
    task automatic expect_value(input string name, input logic [5:0] got, input logic [5:0] want);
        checks++;
        if (got !== want) fail($sformatf("%s is %b, expected %b", name, got, want));
    endtask

    // Check for unknown outputs
    initial begin
        #1;
        forever begin
            @(clk or sel or rst_n);
            #1;
            checks++;
            if ((^{sel_tree, cal_mode, taps, cal_busy}) === 1'bx) begin
                unknowns++;
                fail($sformatf("unknown output: sel_tree %b cal_mode %b taps %b cal_busy %b",
                               sel_tree, cal_mode, taps, cal_busy));
            end
        end
    end

    // Check the pass-through
    initial begin
        #1;
        forever begin
            @(clk or sel or cal_mode);
            #1;
            if (cal_mode === 1'b0) expect_value("idle sel_tree", sel_tree, sel);
        end
    end

    // Check that the tree code holds while an edge is in flight
    always @(sel_tree) begin
        if (in_flight && cal_mode === 1'b1) fail($sformatf("sel_tree changed to %b with the edge of code %b in flight",
                                      sel_tree, launch_code));
    end

    // Change sel on falling edges
    always @(negedge clk) sel <= 6'($random(seed));

    // Expected result of the search
    function automatic logic [5:0] expected_taps(input int step, input int period);
        int count = period / step;
        return (count > 63) ? 6'd63 : 6'(count);
    endfunction

    // Expected code of trial index, counted from 1
    function automatic logic [5:0] expected_trial(input int index, input int step, input int period);
        logic [5:0] code = 6'd0;
        for (int bit_index = 5; bit_index > 6 - index; bit_index--) begin
            code[bit_index] = 1'b1;
            if (int'(code) * step > period) code[bit_index] = 1'b0;
        end
        code[6 - index] = 1'b1;
        return code;
    endfunction

    // Wait a number of cycles
    task automatic idle_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Pulse cal_start for the rising edge that follows
    task automatic pulse_start();
        @(negedge clk);
        cal_start <= 1'b1;
        @(negedge clk);
        cal_start <= 1'b0;
    endtask

    // Assert reset mid-cycle and release it mid-cycle
    task automatic reset_pulse(input int hold_cycles);
        @(posedge clk);
        #1300 rst_n = 1'b0;
        idle_cycles(hold_cycles);
        #1200 rst_n = 1'b1;
    endtask

    // Run one calibration and check every half cycle
    // Half cycle h follows R(h/2) for even h and F(h/2) for odd h. With
    // after_reset set, reset is pulsed first and cal_start is sampled on the
    // first rising edge after the release synchroniser lets go.
    task automatic calibrate(input string name, input int step, input int period,
                             input logic [31:0] busy_pulses, input bit after_reset);
        logic [5:0] previous_taps;
        logic [5:0] result = expected_taps(step, period);
        logic [5:0] want_tree;
        logic       want_mode;
        int         trial_index;
        time        start_time;

        step_ps = step;
        period_ps = period;

        if (after_reset) begin
            reset_pulse(3);
            @(posedge clk);
            expect_value("cal_busy in the synchroniser delay", 6'(cal_busy), 6'd0);
            @(posedge clk);
        end else begin
            idle_cycles(2);
        end

        previous_taps = taps;
        expect_value("cal_busy before start", 6'(cal_busy), 6'd0);
        @(negedge clk);
        launches = 0;
        cal_start <= 1'b1;

        for (int half = 0; half < 2 * CheckCycles; half++) begin
            if (half % 2 == 0) @(posedge clk);
            else               @(negedge clk);
            if (half == 0) start_time = $time;

            // Drive start pulses while busy
            if (half % 2 == 1) cal_start <= busy_pulses[half / 2 + 1];

            #1;
            want_mode = (half >= 1 && half < 2 * LastRead + 1);
            trial_index = (half < 2 * FirstRead + 1) ? 1
                        : (half - 2 * FirstRead - 1) / (2 * TrialCycles) + 2;
            want_tree = want_mode ? expected_trial(trial_index, step, period) : sel;
            expect_value($sformatf("cal_busy after half cycle %0d", half), 6'(cal_busy),
                         6'(half < 2 * BusyFall));
            expect_value($sformatf("cal_mode after half cycle %0d", half), 6'(cal_mode),
                         6'(want_mode));
            expect_value($sformatf("sel_tree after half cycle %0d", half), sel_tree, want_tree);
            expect_value($sformatf("taps after half cycle %0d", half), taps,
                         (half < 2 * LastRead + 1) ? previous_taps : result);
        end

        // Check the launched codes and their edges
        checks++;
        if (launches != Trials) fail($sformatf("%0d launches, expected %0d", launches, Trials));
        for (int index = 0; index < Trials && index < launches; index++) begin
            expect_value($sformatf("code of launch %0d", index + 1), launched[index],
                         expected_trial(index + 1, step, period));
            checks++;
            if (launch_time[index] != start_time + (FirstLaunch + index * TrialCycles) * period)
                fail($sformatf("launch %0d at %0t ps, expected R%0d", index + 1,
                               launch_time[index], FirstLaunch + index * TrialCycles));
        end

        $display("case %-30s step %4d ps  period %5d ps  taps %2d  expected %2d  failures so far %0d",
                 name, step, period, taps, result, failures);
    endtask

    // Reset in the middle of a calibration
    // Reset is asserted after R(cycles) plus offset_ps, counted from R0.
    task automatic reset_during_search(input int cycles, input int offset_ps);
        step_ps = 100;
        period_ps = 5000;
        idle_cycles(2);
        pulse_start();
        repeat (cycles) @(posedge clk);
        #(offset_ps);
        expect_value("cal_busy before reset", 6'(cal_busy), 6'd1);
        rst_n = 1'b0;
        #1;
        expect_value("cal_mode in reset", 6'(cal_mode), 6'd0);
        expect_value("cal_busy in reset", 6'(cal_busy), 6'd0);
        expect_value("taps in reset", taps, 6'd0);
        expect_value("sel_tree in reset", sel_tree, sel);

        // Hold reset over a few edges
        repeat (6) begin
            @(clk);
            #1;
            expect_value("cal_mode in reset", 6'(cal_mode), 6'd0);
            expect_value("cal_busy in reset", 6'(cal_busy), 6'd0);
            expect_value("taps in reset", taps, 6'd0);
            expect_value("sel_tree in reset", sel_tree, sel);
        end

        // Release reset mid-cycle and pulse start during the synchroniser delay
        @(posedge clk);
        #1200 rst_n = 1'b1;
        @(negedge clk);
        cal_start <= 1'b1;
        repeat (2) @(negedge clk);
        cal_start <= 1'b0;
        repeat (6) begin
            @(clk);
            #1;
            expect_value("cal_busy after release", 6'(cal_busy), 6'd0);
            expect_value("cal_mode after release", 6'(cal_mode), 6'd0);
            expect_value("sel_tree after release", sel_tree, sel);
        end
        $display("case %-30s R%0d + %4d ps, idle in reset and during release, failures so far %0d",
                 "reset during search", cycles, offset_ps, failures);
    endtask

    // Run the cases
    initial begin
        // Hold reset
        repeat (4) begin
            @(clk);
            #1;
            expect_value("cal_busy in reset", 6'(cal_busy), 6'd0);
            expect_value("cal_mode in reset", 6'(cal_mode), 6'd0);
            expect_value("taps in reset", taps, 6'd0);
        end
        rst_n = 1'b1;
        idle_cycles(4);
        expect_value("taps after reset", taps, 6'd0);
        $display("case %-30s outputs idle, failures so far %0d", "power-on reset", failures);

        calibrate("start after reset release", 100, 5000, NoPulses, 1'b1);
        calibrate("span below one period", 70, 5000, NoPulses, 1'b0);
        calibrate("answer 0", 6000, 5000, NoPulses, 1'b0);
        calibrate("exact fit 32", 156, 5000, NoPulses, 1'b0);
        calibrate("just short of 32", 157, 5000, NoPulses, 1'b0);
        calibrate("answer 1", 2600, 5000, NoPulses, 1'b0);
        calibrate("answer 21", 235, 5000, NoPulses, 1'b0);
        calibrate("answer 42", 118, 5000, NoPulses, 1'b0);
        calibrate("start ignored while busy", 80, 5000, BusyPulses, 1'b0);
        calibrate("range B answer 50", 200, 10000, NoPulses, 1'b0);
        calibrate("range B span below period", 100, 10000, NoPulses, 1'b0);
        reset_during_search(1, 1300);
        reset_during_search(2, 3700);
        reset_during_search(4, 1300);
        reset_during_search(9, 3700);
        reset_during_search(19, 3700);
        reset_during_search(21, 1300);
        calibrate("after mid-search reset", 100, 5000, NoPulses, 1'b0);
        calibrate("taps from 50 to 0", 6000, 5000, NoPulses, 1'b0);
        calibrate("taps from 0 to 63", 70, 5000, NoPulses, 1'b0);
        calibrate("range B start after reset", 180, 10000, NoPulses, 1'b1);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "todtap_cal_tb failed");
        $display("todtap_cal_tb passed");
        $finish;
    end

    // Stop a hung run
    initial begin
        #100000000;
        $fatal(1, "todtap_cal_tb timed out");
    end

endmodule
