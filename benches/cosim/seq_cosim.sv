// d_cosim shell around the sequencer, for ngspice's Icarus co-simulation
// (d_cosim simulation="ivlng"; built by `make rtl` into build/seq_cosim.vvp).
//
// d_cosim with Icarus takes the top module's ports in order and each vector
// MSB first, so the instance lists are
//   inputs  [en rst_n clk]        = din[2:0]
//   outputs [ready mask_n pd_n]   = dout[2:0]
// (benches/lib/seq_cosim.sp wires them).  One input and one output vector
// keep the bit order independent of the simulator.
//
// PD and MASK leave this shell active low: d_cosim holds every output bit at
// 0 from its start, through the operating point, until the Verilog's first
// change, so 0 has to be the reset state (PD = 1, MASK = 1, READY = 0).  The
// subcircuit's output bridge turns them back to active high.
//
// Simulation only.  The timescale sets the Verilog tick that d_cosim maps
// to SPICE time (1 ps resolution against a 25 ns clock).

`timescale 1ns/1ps

module seq_cosim (
    input  wire [2:0] din,   // {en, rst_n, clk}
    output wire [2:0] dout   // {ready, ~mask, ~pd}
);
    // d_cosim sets every input to 0 before time 0, so a deck that starts
    // with RST_N low gives the sequencer no falling edge, and RTL flops with
    // an asynchronous reset would stay unknown until the first clock.  A
    // 1 ps low pulse at time 0 stands in for the level-sensitive reset of
    // the real flops; after it, din[1] alone drives the reset.
    logic por_n = 1'b1;
    initial begin
        #0.001 por_n = 1'b0;
        #0.001 por_n = 1'b1;
    end

    wire pd, mask, ready;

    yantor_seq #(
        .N_WAKE   (64),
        .MIN_SLEEP(8)
    ) u_seq (
        .clk  (din[0]),
        .rst_n(din[1] & por_n),
        .en   (din[2]),
        .pd   (pd),
        .mask (mask),
        .ready(ready)
    );

    assign dout = {ready, ~mask, ~pd};
endmodule
