// todtap model code sweep

`timescale 1ps / 1fs

module todtap_model_tb;

    // Clock cycles per code, and the quiet time before each burst, longer
    // than the slowest line so that the first output edge is the first clk edge's
    localparam int  Cycles  = 8;
    localparam real QuietPs = 60000.0;

    logic       clk = 1'b0;
    logic       range_b = 1'b0;
    logic [5:0] sel_tree = '0;
    logic       cal_mode = 1'b0;
    logic       edge_out, early;

    todtap_model dut (
        .clk      (clk),
        .range_b  (range_b),
        .sel_tree (sel_tree),
        .cal_mode (cal_mode),
        .edge_out (edge_out),
        .early    (early)
    );

    // Record the output edges of one burst
    realtime rises [$];
    realtime falls [$];

    always @(posedge edge_out) rises.push_back($realtime);
    always @(negedge edge_out) falls.push_back($realtime);

    initial begin : sweep
        realtime half, start, high, delay;
        real     duty;
        int      pulses;

        for (int range_index = 0; range_index < 2; range_index++) begin
            range_b = range_index[0];
            half = range_index ? 5000.0 : 2500.0;
            for (int code = 0; code < 64; code++) begin
                sel_tree = code[5:0];
                #(QuietPs);
                rises.delete();
                falls.delete();

                // Run one burst of a 50% clock
                start = $realtime;
                repeat (Cycles) begin
                    clk = 1'b1;
                    #(half);
                    clk = 1'b0;
                    #(half);
                end
                #(QuietPs);

                // Check that every clk edge came out once
                if (rises.size() != Cycles || falls.size() != Cycles)
                    $fatal(1, "model_tb: range %s code %0d: %0d rises and %0d falls of edge_out for %0d cycles",
                           range_index ? "b" : "a", code, rises.size(), falls.size(), Cycles);

                // Delay of the first edge, duty of every pulse after the second
                delay = rises[0] - start;
                high = 0.0;
                pulses = 0;
                for (int i = 2; i < Cycles; i++) begin
                    if (falls[i] <= rises[i] || (i + 1 < Cycles && falls[i] >= rises[i + 1]))
                        $fatal(1, "model_tb: range %s code %0d: edge_out pulses out of order",
                               range_index ? "b" : "a", code);
                    high += falls[i] - rises[i];
                    pulses++;
                end
                duty = 100.0 * high / (pulses * 2.0 * half);
                $display("code %s %0d %.3f %.4f", range_index ? "b" : "a", code, delay, duty);
            end
        end
        $display("model_tb done");
        $finish(0);
    end

endmodule
