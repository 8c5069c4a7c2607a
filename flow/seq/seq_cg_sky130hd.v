// The sequencer's clock gate as the kit's integrated clock-gate cell, for the
// flow only (rtl/seq.sv leaves out its own latch-and-AND model when
// YANTOR_SEQ_CG_CELL is defined).  dlclkp latches GATE while CLK is low and
// gives GCLK = CLK & latch: the RTL model's function in one cell, which the
// clock-tree builder and the timer know as a clock gate.
module yantor_seq_cg (
    input  clk,
    input  en,
    output gclk
);
    sky130_fd_sc_hd__dlclkp_1 u_icg (
        .CLK (clk),
        .GATE(en),
        .GCLK(gclk)
    );
endmodule
