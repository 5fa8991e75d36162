// todtap analog macro model

`timescale 1ps / 1fs

module todtap_model #(
    parameter string Table = "model_table.txt"
) (
    input  logic       clk,
    input  logic       range_b,
    input  logic [5:0] sel_tree,
    input  logic       cal_mode,
    output logic       edge_out,
    output logic       early
);

    // Delays in ps, index 0 for range A and 1 for range B
    real launch_rise [2];
    real launch_fall [2];
    real tap_rise    [2][64];
    real tap_fall    [2][64];
    real tree_rise   [2][64];
    real tree_fall   [2][64];
    real buffer_rise [2];
    real buffer_fall [2];

    // Read the table
    // Every record is "kind range index rise fall", with the range a or b.
    // A missing, repeated or unreadable record stops the simulation, so a
    // broken table never runs with zero delays.
    initial begin : read_table
        int    fd, count, index, slot, kind_index, line, records;
        string kind, range_name;
        real   rise, fall;
        bit    seen [4][2][64];

        fd = $fopen(Table, "r");
        if (fd == 0) $fatal(1, "model: cannot open table %s", Table);
        line = 0;
        records = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %s %d %f %f\n", kind, range_name, index, rise, fall);
            line++;
            if (count == -1) break;
            if (count != 5)
                $fatal(1, "model: %s line %0d: expected five fields", Table, line);

            if (range_name == "a") slot = 0;
            else if (range_name == "b") slot = 1;
            else $fatal(1, "model: %s line %0d: range %s", Table, line, range_name);

            if (kind == "launch") kind_index = 0;
            else if (kind == "tap") kind_index = 1;
            else if (kind == "tree") kind_index = 2;
            else if (kind == "buffer") kind_index = 3;
            else $fatal(1, "model: %s line %0d: kind %s", Table, line, kind);
            if ((kind_index == 0 || kind_index == 3) ? index != 0 : (index < 0 || index > 63))
                $fatal(1, "model: %s line %0d: %s index %0d", Table, line, kind, index);
            if (!(rise > 0.0 && fall > 0.0))
                $fatal(1, "model: %s line %0d: delay not positive", Table, line);
            if (seen[kind_index][slot][index])
                $fatal(1, "model: %s line %0d: %s %s %0d repeated", Table, line, kind, range_name, index);
            seen[kind_index][slot][index] = 1'b1;
            records++;

            case (kind_index)
                0: begin launch_rise[slot] = rise;        launch_fall[slot] = fall;        end
                1: begin tap_rise[slot][index] = rise;    tap_fall[slot][index] = fall;    end
                2: begin tree_rise[slot][index] = rise;   tree_fall[slot][index] = fall;   end
                3: begin buffer_rise[slot] = rise;        buffer_fall[slot] = fall;        end
            endcase
        end
        $fclose(fd);

        if (records != 2 * (2 + 2 * 64))
            $fatal(1, "model: %s has %0d of %0d records", Table, records, 2 * (2 + 2 * 64));
    end

    int r;
    assign r = range_b ? 1 : 0;

    // Launch block
    // cal_mode passes a latch that is open while clk and the launch rail are
    // low. The divider is a ring of three flops on rising clk edges: c, then a
    // (launch) one cycle later, then b (launch_ref) one cycle after that.
    logic mode, div_a, div_b, div_c, launch_src, launch, launch_ref;

    // Start from the divider's reset state, as the circuit's operating point
    // does with cal_mode low
    initial begin mode = 1'b0; div_a = 1'b0; div_b = 1'b0; div_c = 1'b0; end

    always @*
        if (!clk && !div_a) mode = cal_mode;

    // Clear the divider unless cal_mode is known to be high, so that an FSM
    // still in its unknown state before reset launches no reference edge
    always @(posedge clk) begin
        if (mode !== 1'b1) begin
            div_a <= 1'b0;
            div_b <= 1'b0;
            div_c <= 1'b0;
        end else begin
            div_a <= div_c;
            div_b <= div_a;
            div_c <= !div_a && !div_c;
        end
    end

    assign launch_src = mode ? div_a : clk;

    // Both launch rails pass equal devices, so they share one delay
    initial begin launch = 1'b0; launch_ref = 1'b0; end
    always @(launch_src)
        launch <= #(launch_src ? launch_rise[r] : launch_fall[r]) launch_src;
    always @(div_b)
        launch_ref <= #(div_b ? launch_rise[r] : launch_fall[r]) div_b;

    // Chain and tree
    // Every code has its own path from the chain input to the tree's root.
    // Transport delays keep every edge in flight along the line.
    logic [63:0] tap, path;
    logic        mux_out;

    initial begin tap = '0; path = '0; end
    for (genvar k = 0; k < 64; k++) begin : g_code
        always @(launch)
            tap[k] <= #(launch ? tap_rise[r][k] : tap_fall[r][k]) launch;
        always @(tap[k])
            path[k] <= #(tap[k] ? tree_rise[r][k] : tree_fall[r][k]) tap[k];
    end

    assign mux_out = path[sel_tree];

    // Output buffer
    initial edge_out = 1'b0;
    always @(mux_out)
        edge_out <= #(mux_out ? buffer_rise[r] : buffer_fall[r]) mux_out;

    // Arbiter
    // The replica head and tree copy the chain head and one tree path, so the
    // reference arrives with tap 0's delay through code 0's path. early is the
    // level of mux_out when the reference rises: high when the data came first.
    logic reference;

    initial begin reference = 1'b0; early = 1'b0; end
    always @(launch_ref)
        reference <= #(launch_ref ? tap_rise[r][0] + tree_rise[r][0]
                                  : tap_fall[r][0] + tree_fall[r][0]) launch_ref;
    always @(posedge reference)
        early <= mux_out;

endmodule
