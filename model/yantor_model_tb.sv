// ---------------------------------------------------------------------------
// yantor_model_tb.sv - photon runs of the real-number model
// ---------------------------------------------------------------------------
// The model bench (tools/model_bench.py) and the model's records run this
// with the corner's fitted parameters (the generated include
// yantor_model_params.svh, found through iverilog -I). The channel is
// settled (pd and mask low from time 0). Plusargs:
//   +dv=V         threshold depth, VTH = VREP - dv (default: the parameter DV)
//   +n=N          photons, one every 400 ns from 100 ns (default 1)
//   +npeK=X       photoelectrons of photon K, K = 0 .. N-1 (default 1)
//   +trace=FILE   v_out of photon 0 every 1 ps over its first 10 ns (s, V)
// Prints, a line a photon:
//   photon K npe X tout_ns T thit_ns T edge_slope_v_ns S edge_level_mv L peak_mv P pulses M
// (OUT's and HIT's first rise after the photon, -1 where there is none; the
// steepest falling slope of v_out and its level, and v_out's lowest within
// 300 ns, v_out = VOUT - VREP; OUT's rises within 300 ns).
`timescale 1ns/1ps
`include "yantor_model_params.svh"
module yantor_model_tb;
  reg pd = 1'b0;
  reg mask = 1'b0;
  wire out;
  yantor_model `YANTOR_MODEL_PARAMS u_model (.pd(pd), .mask(mask), .out(out));

  real dv, npe, tout, thit;
  integer n, k, fd, j;
  reg [8*256-1:0] trace;
  reg tracing;

  initial begin
    n = 1;
    tracing = 1'b0;
    if (!$value$plusargs("n=%d", n)) n = 1;
    #0.001;
    if ($value$plusargs("dv=%f", dv)) u_model.dv = dv;
    if ($value$plusargs("trace=%s", trace)) tracing = 1'b1;
    for (k = 0; k < n; k = k + 1) begin
      #(100.0 + 400.0 * k - $realtime);
      npe = 1.0;
      if (!$value$plusargs($sformatf("npe%0d=%%f", k), npe)) npe = 1.0;
      u_model.photon(npe);
      if (k == 0 && tracing) begin
        fd = $fopen(trace, "w");
        for (j = 0; j < 10000; j = j + 1) begin
          #0.001;
          $fdisplay(fd, "%.12e %.12e", $realtime * 1e-9 - u_model.t_photon, u_model.vout);
        end
        $fclose(fd);
      end
      #(300.0 - ((k == 0 && tracing) ? 10.0 : 0.0));
      tout = (u_model.t_out >= u_model.t_photon) ? (u_model.t_out - u_model.t_photon) * 1e9 : -1.0;
      thit = (u_model.t_hit >= u_model.t_photon) ? (u_model.t_hit - u_model.t_photon) * 1e9 : -1.0;
      $display("photon %0d npe %g tout_ns %.6f thit_ns %.6f edge_slope_v_ns %.6e edge_level_mv %.6f peak_mv %.6f pulses %0d",
               k, npe, tout, thit, u_model.edge_slope * 1e-9, u_model.edge_level * 1e3,
               u_model.vout_min * 1e3, u_model.n_out);
    end
    $finish;
  end
endmodule
