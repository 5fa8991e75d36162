// Calibration FSM testbench

`timescale 1ps / 1ps

module todtap_cal_tb;

    // Cycles checked after the start pulse
    localparam int CheckCycles = 20;

    // Start pulses sampled at R1, R3, R12, R15 and R16
    localparam logic [31:0] NoPulses = 32'd0;
    localparam logic [31:0] BusyPulses = 32'h0001_900a;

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
    logic       divider       = 1'b0;
    logic [5:0] launch_code   = 6'd0;
    logic       launch_answer = 1'b0;
    int         launches      = 0;
    logic [5:0] launched [0:7];
    event       launch;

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

    // Model the launch divider and arbiter
    // Outside the window in which the arbiter has settled, early carries the
    // wrong answer, so a sample taken on any other edge corrupts the result.
    always @(posedge clk) begin
        if (!cal_mode) begin
            divider = 1'b0;
        end else begin
            if (!divider) begin
                launch_code = sel_tree;
                launch_answer = (launch_code * step_ps <= period_ps);
                if (launches < 8) launched[launches] = launch_code;
                launches++;
                early = !launch_answer;
                -> launch;
            end
            divider = !divider;
        end
    end

    always @(launch) begin
        #(period_ps + 100) early = launch_answer;
        #(period_ps / 2) early = !launch_answer;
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

    // Change sel on falling edges
    always @(negedge clk) sel <= 6'($random(seed));

    // Expected result of the search
    function automatic logic [5:0] expected_taps(input int step, input int period);
        int count = period / step;
        return (count > 63) ? 6'd63 : 6'(count);
    endfunction

    // Expected trial code of one trial
    function automatic logic [5:0] expected_trial(input int index, input int step, input int period);
        logic [5:0] code = 6'd0;
        for (int bit_index = 5; bit_index > 6 - index; bit_index--) begin
            code[bit_index] = 1'b1;
            if (code * step > period) code[bit_index] = 1'b0;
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

    // Run one calibration and check every half cycle
    // Half cycle h follows R(h/2) for even h and F(h/2) for odd h.
    task automatic calibrate(input string name, input int step, input int period,
                             input logic [31:0] busy_pulses);
        logic [5:0] previous_taps = taps;
        logic [5:0] result = expected_taps(step, period);
        logic [5:0] want_tree;
        logic       want_mode;
        int         trial_index;

        step_ps = step;
        period_ps = period;
        launches = 0;
        idle_cycles(2);

        expect_value("cal_busy before start", 6'(cal_busy), 6'd0);
        @(negedge clk);
        cal_start <= 1'b1;

        for (int half = 0; half < 2 * CheckCycles; half++) begin
            if (half % 2 == 0) @(posedge clk);
            else               @(negedge clk);

            // Drive start pulses while busy
            // Bit n of busy_pulses raises cal_start for R(n).
            if (half % 2 == 1) cal_start <= busy_pulses[half / 2 + 1];

            #1;
            want_mode = (half >= 1 && half < 25);
            trial_index = (half + 3) / 4;
            want_tree = want_mode ? expected_trial(trial_index, step, period) : sel;
            expect_value($sformatf("cal_busy after half cycle %0d", half), 6'(cal_busy), 6'(half < 32));
            expect_value($sformatf("cal_mode after half cycle %0d", half), 6'(cal_mode), 6'(want_mode));
            expect_value($sformatf("sel_tree after half cycle %0d", half), sel_tree, want_tree);
            expect_value($sformatf("taps after half cycle %0d", half), taps,
                         (half < 25) ? previous_taps : result);
        end

        // Check the launched codes
        checks++;
        if (launches != 6) fail($sformatf("%0d launches, expected 6", launches));
        for (int index = 0; index < 6 && index < launches; index++)
            expect_value($sformatf("code of launch %0d", index + 1), launched[index],
                         expected_trial(index + 1, step, period));

        $display("case %-28s step %4d ps  period %5d ps  taps %2d  expected %2d  failures so far %0d",
                 name, step, period, taps, result, failures);
    endtask

    // Reset in the middle of a calibration
    task automatic reset_during_search();
        step_ps = 100;
        period_ps = 5000;
        idle_cycles(2);
        pulse_start();
        repeat (4) @(posedge clk);
        #1300;
        expect_value("cal_mode before reset", 6'(cal_mode), 6'd1);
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
        end

        // Release reset mid-cycle and pulse start during the synchroniser delay
        @(posedge clk);
        #1200 rst_n = 1'b1;
        @(negedge clk);
        cal_start <= 1'b1;
        repeat (2) @(negedge clk);
        cal_start <= 1'b0;
        repeat (4) begin
            @(clk);
            #1;
            expect_value("cal_busy after release", 6'(cal_busy), 6'd0);
            expect_value("cal_mode after release", 6'(cal_mode), 6'd0);
        end
        $display("case %-28s outputs idle in reset and during release, failures so far %0d",
                 "reset during search", failures);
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
        $display("case %-28s outputs idle, failures so far %0d", "power-on reset", failures);

        calibrate("answer 50", 100, 5000, NoPulses);
        calibrate("span below one period", 70, 5000, NoPulses);
        calibrate("answer 0", 6000, 5000, NoPulses);
        calibrate("exact fit 32", 156, 5000, NoPulses);
        calibrate("just short of 32", 157, 5000, NoPulses);
        calibrate("answer 1", 2600, 5000, NoPulses);
        calibrate("start ignored while busy", 80, 5000, BusyPulses);
        calibrate("range B answer 50", 200, 10000, NoPulses);
        calibrate("range B span below period", 100, 10000, NoPulses);
        reset_during_search();
        calibrate("after mid-search reset", 100, 5000, NoPulses);
        calibrate("taps from 50 to 0", 6000, 5000, NoPulses);
        calibrate("taps from 0 to 63", 70, 5000, NoPulses);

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
