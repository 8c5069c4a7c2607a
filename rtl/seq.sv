// YANTOR wake-up sequencer.
//
// Drives the analog channel's PD (power-down, active high) and the driver's
// MASK, and raises READY once the front end has had N_WAKE clock cycles to
// settle.  Clock: the 40 MHz bench/system clock (25 ns).
//
// Behaviour (architecture.md, "Logic"; design review D5, D8):
// - rst_n low (asynchronous assert): PD = 1, MASK = 1, READY = 0.  Release is
//   synchronised to the clock.
// - EN passes a two-flop synchroniser (en_sync).
// - SLEEP: PD = 1.  PD is held for at least MIN_SLEEP cycles (D8: every
//   start-up gets a full power-down, so the bias start-up re-arms).  After
//   that, the first clock edge that sees en_sync = 1 clears PD.
// - WAKE: PD = 0, MASK = 1; counts N_WAKE cycles; on the N_WAKE-th edge after
//   PD fell, MASK clears and READY rises (READY - PD fall = N_WAKE cycles).
// - en_sync = 0 in WAKE or READY: on the first edge that sees it, MASK rises
//   and READY falls (DOWN state); PD rises one edge later (SLEEP), so OUT is
//   masked before the front end collapses.  EN toggling mid-count thus
//   restarts from SLEEP with the full minimum sleep.
// - D5 (sleep current): all state, counter and output flops run on a gated
//   clock.  Once the minimum sleep is counted and while en_sync is low, the
//   gate is closed: only the two synchroniser flops and the gate's latch see
//   the clock.  (In reset the gate is open: the reset release runs on the
//   gated clock.  Sleep current is taken with RST_N high.)
//
// Outputs are flop outputs (no decode glitches on PD/MASK into the analog
// blocks).  Latency from an asynchronous EN rise to PD falling: 2-3 cycles
// (50-75 ns); EN rise to READY: N_WAKE + 2..3 cycles (about 1.65-1.68 us).

module yantor_seq #(
    parameter int N_WAKE    = 64,  // wake-up count, cycles of CLK (1.6 us at 40 MHz)
    parameter int MIN_SLEEP = 8    // minimum PD pulse, cycles of CLK (D8)
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic pd,
    output logic mask,
    output logic ready
);

    // One counter serves the minimum sleep and the wake-up count.
    localparam int CMAX = (N_WAKE > MIN_SLEEP) ? N_WAKE : MIN_SLEEP;
    localparam int CW   = (CMAX > 2) ? $clog2(CMAX) : 1;
    localparam logic [CW-1:0] WAKE_LAST  = CW'(N_WAKE - 1);
    localparam logic [CW-1:0] SLEEP_LAST = CW'(MIN_SLEEP - 1);

    typedef enum logic [1:0] {
        S_SLEEP = 2'd0,  // PD = 1, MASK = 1, READY = 0; counting the minimum sleep
        S_WAKE  = 2'd1,  // PD = 0, MASK = 1, READY = 0; counting N_WAKE
        S_READY = 2'd2,  // PD = 0, MASK = 0, READY = 1
        S_DOWN  = 2'd3   // PD = 0, MASK = 1, READY = 0; one cycle, then SLEEP
    } state_t;

    // ---------------------------------------------------------------- EN synchroniser
    // Free-running clock: the only flops clocked in deep sleep.
    logic en_meta, en_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // ---------------------------------------------------------------- clock gate
    state_t        state, state_d;
    logic [CW-1:0] cnt, cnt_d;
    logic          gclk, gate_en;

    // Closed only in SLEEP with the minimum sleep counted and EN low; it
    // opens the cycle en_sync rises, so waking costs no extra cycle.
    assign gate_en = (state != S_SLEEP) || (cnt != SLEEP_LAST) || en_sync;

    yantor_seq_cg u_cg (
        .clk (clk),
        .en  (gate_en),
        .gclk(gclk)
    );

    // ---------------------------------------------------------------- reset release
    // Asynchronous assert, release on the gated clock (it runs in reset,
    // since reset forces SLEEP with cnt = 0, which opens the gate).
    logic [1:0] rst_pipe;
    logic       rst_sync_n;
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) rst_pipe <= 2'b00;
        else        rst_pipe <= {rst_pipe[0], 1'b1};
    end
    assign rst_sync_n = rst_pipe[1];

    // ---------------------------------------------------------------- next state
    always_comb begin
        state_d = state;
        cnt_d   = cnt;
        case (state)
            S_SLEEP: begin
                if (cnt != SLEEP_LAST) begin
                    cnt_d = cnt + 1'b1;             // minimum sleep still running
                end else if (en_sync) begin
                    state_d = S_WAKE;               // PD falls on this edge
                    cnt_d   = '0;
                end
            end
            S_WAKE: begin
                if (!en_sync) begin
                    state_d = S_DOWN;               // EN dropped mid-count
                end else if (cnt == WAKE_LAST) begin
                    state_d = S_READY;              // N_WAKE edges after PD fell
                end else begin
                    cnt_d = cnt + 1'b1;
                end
            end
            S_READY: begin
                if (!en_sync) state_d = S_DOWN;     // MASK up, READY down now
            end
            S_DOWN: begin
                state_d = S_SLEEP;                  // PD up one cycle after MASK
                cnt_d   = '0;
            end
            default: begin
                state_d = S_SLEEP;
                cnt_d   = '0;
            end
        endcase
    end

    // ---------------------------------------------------------------- state and outputs
    always_ff @(posedge gclk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state <= S_SLEEP;
            cnt   <= '0;
            pd    <= 1'b1;
            mask  <= 1'b1;
            ready <= 1'b0;
        end else begin
            state <= state_d;
            cnt   <= cnt_d;
            pd    <= (state_d == S_SLEEP);
            mask  <= (state_d != S_READY);
            ready <= (state_d == S_READY);
        end
    end

endmodule

// Latch-based clock gate: the enable is latched while CLK is low, so GCLK
// has no glitch whatever EN does during the high phase.  The flow puts the
// kit's integrated clock-gate cell in its place (flow/seq/, which defines
// YANTOR_SEQ_CG_CELL and its own yantor_seq_cg).
`ifndef YANTOR_SEQ_CG_CELL
module yantor_seq_cg (
    input  logic clk,
    input  logic en,
    output logic gclk
);
    logic en_l;
    always_latch begin
        if (!clk) en_l = en;
    end
    assign gclk = clk & en_l;
endmodule
`endif
