// Test bench of the model's wake-up and release latch (tests/test_model_bench.py):
// pd high from time 0, a photon in power-down, pd falls at 100 ns, a photon
// 2.5 ns before mask falls at 1760 ns (its HIT is high then: no OUT edge,
// D9), one at 1800 ns (OUT), pd high again at 2400 ns. Prints one line a
// check: `name value`.
`timescale 1ns/1ps
module wake_tb;
  reg pd = 1'b1;
  reg mask = 1'b1;
  wire out;
  integer rises = 0;
  always @(posedge out) rises = rises + 1;
  yantor_model u_model (.pd(pd), .mask(mask), .out(out));
  initial begin
    #50;
    $display("err_pd %g", u_model.bias_err_pct);
    $display("shift_pd %g", u_model.tcross_shift_ps);
    u_model.photon(1.0);
    #50 pd = 1'b0;
    #1;
    $display("err_start %g", u_model.bias_err_pct);
    #1000;
    $display("err_1us %g", u_model.bias_err_pct);
    $display("shift_1us %g", u_model.tcross_shift_ps);
    $display("rises_before %0d", rises);
    #607.5 u_model.photon(1.0);
    #2.5 mask = 1'b0;
    #37.5 $display("rises_across_mask %0d", rises);
    #2.5 u_model.photon(1.0);
    #100 $display("rises_after %0d", rises);
    #497.5 pd = 1'b1;
    #10;
    $display("err_off %g", u_model.bias_err_pct);
    $display("out_off %0d", out);
    $finish;
  end
endmodule
