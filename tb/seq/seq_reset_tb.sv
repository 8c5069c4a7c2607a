// YANTOR sequencer: reset test in Icarus.
//
// Every input starts unknown (power-up: no flop holds a value).  From 1 ns
// after the first fall of RST_N on, PD, MASK and READY must never be unknown
// (x or z): each output is watched at every change and every 0.5 ns.  The
// cases:
//   1. RST_N falls with the clock stopped and EN unknown; the clock starts
//      during reset; EN becomes known (low) before the release
//   2. EN low, then a wake-up to READY
//   3. RST_N falls with READY high and the clock stopped high; released
//      with EN high and the clock running again, through a second wake-up
//   4. a 2 ns RST_N pulse between two clock edges, in the wake count
//
// Prints "unknown_outputs = N" (row seq_reset): how many of the three outputs
// were ever unknown after the first reset, and "seq_reset_tb: done".
// Built and run by tb/seq/run.sh (bench seq_rtl).

`timescale 1ns/1ps

module seq_reset_tb;

    localparam real T_CLK = 25.0;

    logic clk_run = 1'b0;    // the clock generator's enable
    logic clk_x   = 1'b1;    // the clock is unknown until it first starts
    logic clk_q   = 1'b0;
    logic rst_n;             // unknown until driven
    logic en;                // unknown until driven
    wire  clk = clk_x ? 1'bx : clk_q;
    wire  pd, mask, ready;

    yantor_seq u_seq (
        .clk  (clk),
        .rst_n(rst_n),
        .en   (en),
        .pd   (pd),
        .mask (mask),
        .ready(ready)
    );

    always #(T_CLK / 2) if (clk_run) clk_q = ~clk_q;

    // ---- watch: from the first fall of RST_N on
    bit armed = 1'b0;
    bit [2:0] seen_unknown = 3'b000;   // {pd, mask, ready}
    int unsigned samples = 0;

    task automatic look();
        if (armed) begin
            samples++;
            if ((^pd) === 1'bx && !seen_unknown[2]) begin
                seen_unknown[2] = 1'b1; $display("UNKNOWN %0.3f ns: PD is %b", $realtime, pd);
            end
            if ((^mask) === 1'bx && !seen_unknown[1]) begin
                seen_unknown[1] = 1'b1; $display("UNKNOWN %0.3f ns: MASK is %b", $realtime, mask);
            end
            if ((^ready) === 1'bx && !seen_unknown[0]) begin
                seen_unknown[0] = 1'b1; $display("UNKNOWN %0.3f ns: READY is %b", $realtime, ready);
            end
        end
    endtask

    always @(negedge rst_n) if (!armed) begin
        #1 armed = 1'b1;      // the reset's way through the cells: within 1 ns
        look();
    end
    always @(pd or mask or ready) #0.001 look();
    always #0.5 look();

    task automatic wait_ready(input int n);
        int k;
        for (k = 0; k < n && ready !== 1'b1; k++) @(posedge clk);
        #1;
        if (ready !== 1'b1) $display("NOTE %0.3f ns: READY not reached in %0d cycles", $realtime, n);
    endtask

    initial begin
        // 1. power-up: all unknown; RST_N falls, clock stopped, EN unknown
        #5   rst_n = 1'b0;
        #20  clk_x = 1'b0;            // the clock starts during reset
             clk_run = 1'b1;
        #100 en = 1'b0;               // EN known before the release
        #37.3 rst_n = 1'b1;

        // 2. EN low, then a wake-up
        repeat (20) @(posedge clk);
        #7 en = 1'b1;
        wait_ready(100);

        // 3. reset with READY high and the clock stopped high
        @(posedge clk);
        #3 clk_run = 1'b0;            // the clock stops high
        #4 rst_n = 1'b0;
        #40 clk_run = 1'b1;
        #60 rst_n = 1'b1;
        wait_ready(100);

        // 4. a 2 ns reset pulse mid-count
        #3 en = 1'b0;
        repeat (15) @(posedge clk);
        #9 en = 1'b1;
        @(negedge pd);
        repeat (10) @(posedge clk);
        #5 rst_n = 1'b0;
        #2 rst_n = 1'b1;
        wait_ready(100);
        repeat (5) @(posedge clk);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $display("seq_reset_tb: done");
        $finish;
    end

    initial begin
        #50us;
        $display("seq_reset_tb: ERROR, the cases did not finish by 50 us");
        $fatal(1);
    end

endmodule
