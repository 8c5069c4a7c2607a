// YANTOR sequencer: self-checking bench around the real-number model.
//
// yantor_seq (rtl/seq.sv) drives the model's PD and MASK (model/yantor_model.sv)
// from a 40 MHz clock.  Two kinds of checks, each failure counted and printed:
//
// - Rules at every clock edge, from the design document ("Sequencer"), written
//   against the EN that the synchroniser delivers (EN as sampled two edges
//   earlier; E2 below):
//     reset        RST_N low gives PD = 1, MASK = 1, READY = 0 within 1 ns
//     outputs      never unknown after the first reset; change only at a clock
//                  edge or at reset; READY = not MASK; MASK never low with PD high
//     PD falls     only with E2 high, after at least MIN_SLEEP edges of PD high;
//                  and it does fall once E2 is high and the sleep is counted
//     READY rises  exactly N_WAKE edges after PD fell, EN held; and it does
//     EN falls     the first edge that sees it raises MASK and drops READY,
//                  the next raises PD; PD and MASK rise for no other reason
//     settled      at every READY rise the model's bias lines are within 1% and
//                  its 1-pe crossing within 50 ps of settled
// - Scenarios, each with its own timing checks: reset; EN held low; a
//   wake-up with photons masked before READY and seen after it; EN falling
//   mid-run and mid-count; EN toggling faster than the minimum sleep; RST_N
//   during a wake and during READY.
//
// Prints "checks = N" and "failures = N" (row seq_bench) and "seq_tb: done".
// Built and run by tb/seq/run.sh (bench seq_rtl).

`timescale 1ns/1ps

module seq_tb;

    // ---- the specification's sequencer (design document, "Sequencer")
    localparam int  N_WAKE        = 64;     // PD fall to READY, cycles
    localparam int  MIN_SLEEP     = 8;      // shortest PD pulse, cycles (D8)
    localparam real T_CLK         = 25.0;   // 40 MHz
    localparam real BIAS_MAX_PCT  = 1.0;    // wake_bias row
    localparam real TCROSS_MAX_PS = 50.0;   // wake_tcross row
    localparam real WAKE_MAX_NS   = 2000.0; // wake_time row: EN to READY
    localparam real T_OUT         = 1.0;    // outputs sampled this long after an edge

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic en    = 1'b0;
    wire  pd, mask, ready, out;

    yantor_seq u_seq (
        .clk  (clk),
        .rst_n(rst_n),
        .en   (en),
        .pd   (pd),
        .mask (mask),
        .ready(ready)
    );

    yantor_model u_model (
        .pd  (pd),
        .mask(mask),
        .out (out)
    );

    always #(T_CLK / 2) clk = ~clk;  // rising edges at 12.5 ns + k * 25 ns

    int unsigned checks   = 0;
    int unsigned failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40) $display("FAIL  %0.3f ns: %s", $realtime, what);
            if (failures == 40) $display("(further failures counted, not printed)");
        end
    endtask

    // ---------------------------------------------------------------- events
    realtime t_edge = 0;                     // last rising clock edge
    realtime t_pd_fall = -1, t_pd_rise = -1, t_ready_rise = -1, t_ready_fall = -1;
    realtime t_mask_fall = -1, t_mask_rise = -1;
    int unsigned n_ready_rise = 0, n_out_rise = 0;
    bit rst_seen = 1'b0;                     // first reset asserted

    always @(posedge clk) t_edge = $realtime;
    always @(negedge pd)    t_pd_fall    = $realtime;
    always @(posedge pd)    t_pd_rise    = $realtime;
    always @(negedge mask)  t_mask_fall  = $realtime;
    always @(posedge mask)  t_mask_rise  = $realtime;
    always @(posedge ready) begin t_ready_rise = $realtime; n_ready_rise++; end
    always @(negedge ready) t_ready_fall = $realtime;
    always @(posedge out)   n_out_rise++;

    // outputs are flops: a change away from a clock edge is a glitch, unless
    // RST_N has just fallen
    always @(pd or mask or ready) begin
        if (rst_seen && rst_n === 1'b1)
            check($realtime - t_edge <= T_OUT,
                  $sformatf("PD/MASK/READY changed %0.3f ns after the clock edge", $realtime - t_edge));
    end

    // reset: at once (within T_OUT), whatever the clock does
    always @(negedge rst_n) begin
        rst_seen = 1'b1;
        #(T_OUT);
        check(pd === 1'b1 && mask === 1'b1 && ready === 1'b0,
              $sformatf("RST_N low: PD/MASK/READY %b%b%b, not 110", pd, mask, ready));
    end

    // ---------------------------------------------------------------- edge rules
    bit e1 = 0, e2 = 0, e3 = 0;              // EN at the last three edges (0 in reset)
    bit p_prev = 1, m_prev = 1, r_prev = 0;  // outputs after the last edge
    bit pend_pd_rise = 0;                    // an EN fall was seen: PD rises next edge
    int unsigned run = 0;                    // edges of PD high since its rise or reset
    int unsigned since_fall = 0;             // edges since PD fell
    bit en_held = 0;                         // E2 high on every edge since PD fell
    bit in_reset = 1;

    always @(negedge rst_n) in_reset = 1'b1;

    always @(posedge clk) begin : rules
        bit e_now, rst_at_edge;
        e_now = en;
        rst_at_edge = rst_n;
        #(T_OUT);
        if (!rst_seen) begin
            // before the first reset the flops are unknown: nothing to judge
        end else if (in_reset || !rst_at_edge || !rst_n) begin
            check(pd === 1'b1 && mask === 1'b1 && ready === 1'b0,
                  $sformatf("in reset: PD/MASK/READY %b%b%b, not 110", pd, mask, ready));
            if (rst_at_edge && rst_n) in_reset = 1'b0;  // first edge after the release
            {e1, e2, e3} = 3'b000;
            {p_prev, m_prev, r_prev} = 3'b110;
            pend_pd_rise = 0;
            run = rst_at_edge ? 1 : 0;
            since_fall = 0;
            en_held = 0;
        end else begin
            check((^{pd, mask, ready}) !== 1'bx,
                  $sformatf("unknown output: PD/MASK/READY %b%b%b", pd, mask, ready));
            check(ready === !mask, "READY not the complement of MASK");
            check(!(pd && !mask), "MASK low while PD is high");

            // PD falls
            if (p_prev && !pd) begin
                check(e2, "PD fell though the synchronised EN was low");
                check(run >= MIN_SLEEP,
                      $sformatf("PD fell after %0d cycles of power-down (minimum %0d)", run, MIN_SLEEP));
                since_fall = 0;
                en_held = 1;
            end
            if (p_prev && pd && e2 && run >= MIN_SLEEP + 2)
                check(0, $sformatf("PD still high %0d cycles into power-down with EN synchronised high", run));

            // READY rises, and must rise
            if (!p_prev && !pd) begin
                since_fall++;
                en_held &= e2;
            end
            if (!r_prev && ready) begin
                $display("READY at %0.1f ns: model's bias %0.4f%% from settled, 1-pe crossing %0.2f ps late",
                         $realtime, u_model.bias_err_pct, u_model.tcross_shift_ps);
                check(!p_prev && !pd && since_fall == N_WAKE,
                      $sformatf("READY rose %0d cycles after PD fell, not N_WAKE (%0d)", since_fall, N_WAKE));
                check(u_model.bias_err_pct <= BIAS_MAX_PCT,
                      $sformatf("model's bias %0.3f%% from settled when READY rose (limit %0.1f%%)",
                                u_model.bias_err_pct, BIAS_MAX_PCT));
                check(u_model.tcross_shift_ps <= TCROSS_MAX_PS,
                      $sformatf("model's 1-pe crossing %0.1f ps late when READY rose (limit %0.0f ps)",
                                u_model.tcross_shift_ps, TCROSS_MAX_PS));
            end
            if (!pd && en_held && since_fall == N_WAKE)
                check(ready === 1'b1, $sformatf("READY still low %0d cycles after PD fell, EN held", N_WAKE));

            // EN falls: MASK up and READY down at the first edge, PD at the next
            if (pend_pd_rise) begin
                check(pd === 1'b1, "PD did not rise one cycle after MASK");
                pend_pd_rise = 0;
            end else if (!p_prev && !e2) begin
                check(pd === 1'b0 && mask === 1'b1 && ready === 1'b0,
                      $sformatf("EN fell: PD/MASK/READY %b%b%b, not 010", pd, mask, ready));
                pend_pd_rise = 1;
            end else if (!p_prev && pd) begin
                check(0, "PD rose with no EN fall before it");
            end
            if (!m_prev && mask && e2)
                check(0, "MASK rose with the synchronised EN high");

            if (!p_prev && pd) run = 0;
            if (pd) run++;
            {p_prev, m_prev, r_prev} = {pd, mask, ready};
            {e3, e2, e1} = {e2, e1, e_now};
        end
    end

    // ---------------------------------------------------------------- helpers
    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
        #(T_OUT + 0.5);
    endtask

    // EN changes this far after a rising edge (asynchronous to the clock)
    task automatic set_en(input bit v, input real after_edge);
        @(posedge clk);
        #(after_edge);
        en = v;
    endtask

    function automatic bit near(input real a, input real b);
        return (a - b) < 0.01 && (b - a) < 0.01;
    endfunction

    // wait for READY, at most n cycles; 1 if it rose
    task automatic wait_ready(input int n, output bit rose);
        int k;
        rose = 0;
        for (k = 0; k < n && !rose; k++) begin
            @(posedge clk);
            #(T_OUT + 0.5);
            rose = (ready === 1'b1);
        end
    endtask

    // after EN's return: READY came, the power-down before it lasted the
    // minimum sleep at least, and READY rose N_WAKE cycles after PD fell
    task automatic check_rewake(input string label);
        bit rose;
        wait_ready(N_WAKE + MIN_SLEEP + 10, rose);
        check(rose, {label, ": no READY after EN came back"});
        check(t_pd_fall - t_pd_rise >= MIN_SLEEP * T_CLK - 0.01,
              $sformatf("%s: power-down lasted %0.1f ns (minimum %0.1f)", label,
                        t_pd_fall - t_pd_rise, MIN_SLEEP * T_CLK));
        check(near(t_ready_rise - t_pd_fall, N_WAKE * T_CLK),
              {label, ": READY not N_WAKE cycles after PD fell"});
    endtask

    // a photon now; returns the OUT rising edges within 50 ns
    task automatic photon_outs(output int n);
        int n0;
        n0 = n_out_rise;
        u_model.photon(1.0);
        #50;
        n = n_out_rise - n0;
    endtask

    // ---------------------------------------------------------------- scenarios
    realtime t_en, t_fall, t_rel;
    int n0, nouts;
    bit rose;

    initial begin
        // ---- reset, clock running
        #2 rst_n = 1'b0;
        cycles(4);
        #3.7 rst_n = 1'b1;

        // ---- EN held low: PD and MASK high, READY low, photons masked
        $display("scenario: EN held low");
        n0 = n_ready_rise;
        cycles(150);
        check(pd === 1'b1 && mask === 1'b1 && ready === 1'b0 && n_ready_rise == n0,
              "EN low for 150 cycles: the channel left power-down");
        photon_outs(nouts);
        check(nouts == 0, "a photon in power-down reached OUT");

        // ---- wake-up, EN rising 7.3 ns after an edge
        $display("scenario: wake-up");
        set_en(1, 7.3);
        t_en = $realtime;
        cycles(10);
        check(t_pd_fall > t_en && t_pd_fall - t_en > 2 * T_CLK && t_pd_fall - t_en <= 3 * T_CLK,
              $sformatf("PD fell %0.1f ns after EN rose (2-3 cycles of synchroniser)", t_pd_fall - t_en));
        photon_outs(nouts);
        check(nouts == 0, "a photon before READY reached OUT (MASK high)");
        wait_ready(N_WAKE + 10, rose);
        check(rose, "no READY within N_WAKE + 20 cycles of EN");
        check(near(t_ready_rise - t_pd_fall, N_WAKE * T_CLK),
              $sformatf("READY %0.1f ns after PD fell, not %0.1f", t_ready_rise - t_pd_fall, N_WAKE * T_CLK));
        check(near(t_mask_fall, t_ready_rise), "MASK did not fall with READY");
        check(t_ready_rise - t_en <= WAKE_MAX_NS,
              $sformatf("EN to READY %0.1f ns (limit %0.0f)", t_ready_rise - t_en, WAKE_MAX_NS));
        cycles(3);
        photon_outs(nouts);
        check(nouts == 1, $sformatf("a photon after READY gave %0d OUT edges, not 1", nouts));
        cycles(20);

        // ---- EN falling mid-run
        $display("scenario: EN falls mid-run");
        set_en(0, 19.1);
        t_en = $realtime;
        cycles(6);
        check(t_mask_rise > t_en && t_mask_rise - t_en > 2 * T_CLK && t_mask_rise - t_en <= 3 * T_CLK,
              $sformatf("MASK rose %0.1f ns after EN fell (2-3 cycles)", t_mask_rise - t_en));
        check(near(t_ready_fall, t_mask_rise), "READY did not fall with MASK");
        check(near(t_pd_rise - t_mask_rise, T_CLK),
              $sformatf("PD rose %0.1f ns after MASK, not one cycle", t_pd_rise - t_mask_rise));

        // ---- EN back after 3 cycles, faster than the minimum sleep
        $display("scenario: EN back within the minimum sleep");
        set_en(1, 3.0);
        check_rewake("EN back within the minimum sleep");
        cycles(5);

        // ---- EN falling mid-count, back one cycle later
        $display("scenario: EN falls mid-count");
        set_en(0, 11.0);
        cycles(MIN_SLEEP + 6);
        set_en(1, 5.0);
        cycles(3 + 20);
        t_fall = t_pd_fall;
        n0 = n_ready_rise;
        set_en(0, 14.2);
        t_en = $realtime;
        cycles(6);
        check(n_ready_rise == n0 && mask === 1'b1, "READY rose or MASK fell after EN fell mid-count");
        check(t_pd_rise > t_en && t_pd_rise - t_en > 3 * T_CLK && t_pd_rise - t_en <= 4 * T_CLK,
              $sformatf("PD rose %0.1f ns after EN fell mid-count (3-4 cycles)", t_pd_rise - t_en));
        set_en(1, 9.9);
        check_rewake("restart");
        cycles(5);

        // ---- EN toggling faster than the minimum sleep: pulses of 2-3 cycles
        // and of 10 ns, then held high
        $display("scenario: EN toggling");
        n0 = n_ready_rise;
        repeat (12) begin
            set_en(0, 4.0);  cycles(2);
            set_en(1, 17.0); cycles(1);
            set_en(0, 20.0); #10 en = 1'b1;   // 10 ns low across one edge
            cycles(2);
        end
        check(n_ready_rise == n0, "READY rose while EN toggled");
        set_en(1, 1.0);
        wait_ready(N_WAKE + MIN_SLEEP + 10, rose);
        check(rose, "no READY after EN settled high");
        check(near(t_ready_rise - t_pd_fall, N_WAKE * T_CLK), "after toggling: READY not N_WAKE cycles after PD fell");
        cycles(5);

        // ---- RST_N during a wake (mid-count), EN high throughout
        $display("scenario: RST_N during a wake");
        set_en(0, 6.0);
        cycles(MIN_SLEEP + 4);
        set_en(1, 6.0);
        cycles(3 + 30);
        check(pd === 1'b0 && mask === 1'b1, "not mid-count before the reset");
        n0 = n_ready_rise;
        #5.3 rst_n = 1'b0;
        cycles(3);
        #8.8 rst_n = 1'b1;
        t_rel = $realtime;
        wait_ready(N_WAKE + MIN_SLEEP + 12, rose);
        check(rose, "no READY after RST_N during a wake");
        check(t_pd_fall > t_rel && t_pd_fall - t_rel >= MIN_SLEEP * T_CLK,
              $sformatf("after reset PD fell %0.1f ns after RST_N rose (minimum sleep %0.1f)",
                        t_pd_fall - t_rel, MIN_SLEEP * T_CLK));
        check(near(t_ready_rise - t_pd_fall, N_WAKE * T_CLK), "after reset: READY not N_WAKE cycles after PD fell");

        // ---- RST_N with READY high
        $display("scenario: RST_N with READY high");
        cycles(7);
        #16.1 rst_n = 1'b0;
        cycles(2);
        #2.2 rst_n = 1'b1;
        t_rel = $realtime;
        wait_ready(N_WAKE + MIN_SLEEP + 12, rose);
        check(rose, "no READY after RST_N during READY");
        check(t_pd_fall - t_rel >= MIN_SLEEP * T_CLK, "after reset in READY: minimum sleep not kept");
        cycles(10);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("seq_tb: done");
        $finish;
    end

    // a bench that hangs is a failure: no figure is printed
    initial begin
        #100us;
        $display("seq_tb: ERROR, the scenarios did not finish by 100 us");
        $fatal(1);
    end

endmodule
