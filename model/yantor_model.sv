// ---------------------------------------------------------------------------
// yantor_model.sv - real-number model of the YANTOR SiPM timing channel
// ---------------------------------------------------------------------------
// The channel's small-signal equations (the Calo reference, "Analytical Study
// of Front-End Circuits Coupled to Silicon Photomultipliers", eqs. 2-9),
// integrated at a fixed step, with the threshold, the discriminator, the
// driver's release latch and the bias's wake-up:
//
//   detector   Corsi model (N, Cd, Cq, Rq, Cg), as the bench's detector.
//              Norton form (eqs. 2-3): the fired cell's charge enters node A
//              as I_N = Q (1 + s tau_q) / (1 + s tau_r), beside
//              Y_det = s C_A + 1 / (R_B + 1 / (s C_B)) with
//              C_A = Cg + N Cd Cq / (Cd + Cq), C_B = N Cd^2 / (Cd + Cq),
//              R_B = tau_r / C_B, tau_q = Rq Cq, tau_r = Rq (Cd + Cq)
//   L, pad     A -- L_SER -- IN, C_PAD at IN
//   front end  Y_in(s) = G_HF + s C_IN + 1 / (R_LF + s L_LOOP (1 + s TAU_L2)
//              (1 + s TAU_L3)): M1's gm + gmb above the loop's unity gain,
//              the input node's capacitance, and the regulation loop's
//              branch 1 / (gm1 A(s)), whose R_LF + s L_LOOP gives Rin at low
//              frequency and the rise above the loop's unity gain, and whose
//              TAU_L2, TAU_L3 are the loop's further poles (the peak of
//              |Zin| near 130 MHz). M1 carries i_m = G_HF v_in + i_loop.
//   tia        v_L = -K_R (1 + s TAU_Z) / (1 + s TAU_P) / (1 + s TAU_O)^3
//              / (1 + s TAU_O4) i_m: the mirror K and R_L (K_R, as fitted to
//              the band above the high-pass, with the lead-lag), the output
//              pole and the mirror's poles (TAU_O, three alike, and TAU_O4;
//              together they also stand for the stage's delay above 1 GHz),
//              the return of R_C through VREP's buffer (TAU_Z, TAU_P);
//              M1's current cannot go below zero, so
//              i_m is clipped at I_B = VL0 / K_R (VL0: VL's baseline K I_B R_L)
//   coupling   v_out = s TAU_HP / (1 + s TAU_HP) v_L (C_C, R_C to VREP);
//              v_out is VOUT - VREP
//   threshold  VTH = VREP - dv (dv from the parameter DV; a bench may set
//              the variable dv). The threshold DAC is not modelled.
//   disc       its preamplifier as one pole: TAU_PRE y' = (VTH - VOUT) - y;
//              HIT rises when y > V_X, falls when y < V_X - V_HYS
//   drv        OUT = HIT delayed by T_DD, through the release latch (design
//              review D9): after mask falls, OUT follows HIT only once HIT has
//              been low; mask or pd high holds OUT low
//   bias       pd high: everything off, bias_err_pct = 100. After pd falls,
//              bias_err_pct = 100 until T_START, then 100 exp(-(t - T_START)
//              / TAU_BIAS). The channel's gm (G_HF and the loop's branch)
//              scale as f^N_GM with the bias fraction f = 1 - bias_err/100,
//              I_B and VL's baseline as f (the baseline's movement reaches
//              v_out through the high-pass), the discriminator's T_DD as 1/f
//              and TAU_PRE as f^-N_GM. pd low at time 0: the channel starts
//              settled, as an operating point.
//
// Units: SI (s, V, A, F, H, ohm) in the equations; the module runs at
// `timescale 1ns/1ps. Parameters carry the typical corner's values (the
// model bench's fit at tt, drawn rcg and tia, commit 0b21a93's netlists);
// the model bench (tools/model_bench.py) writes each corner's fit into a
// generated include that defines YANTOR_MODEL_PARAMS as a parameter list:
//   `include "yantor_model_params.svh"
//   yantor_model `YANTOR_MODEL_PARAMS u_model (.pd(pd), .mask(mask), .out(out));
//
// Steps: H_FINE (1 ps) for T_FINE1 (10 ns) after each photon, H_MID (10 ps)
// until T_QUIET (150 ns) after it, then H_COARSE (1 ns): there the signal
// states are set to zero (their slowest time constant, 18 ns, has decayed by
// e^-8) and only the bias and VL's baseline through the high-pass move.
//
// Outputs beside out (read hierarchically):
//   bias_err_pct     the bias's distance from settled (%): the bias block's
//                    supply current against settled, as the model bench
//                    fits it (the channel's own slower settling is not in it)
//   tcross_shift_ps  how much later a 1-pe photon fired now would make OUT
//                    rise than in the settled channel (ps), from a shadow run
//                    of the same equations (5 ps step) at the present bias
//                    state and baseline; 1e6 while the channel is off or a
//                    photon would not cross. Renewed on the coarse steps,
//                    at most every 5 ns, once the bias has moved by a tenth
//                    of its error or v_out by 50 uV; it keeps its value
//                    through the 150 ns after a photon.
//   vout, vin        v_out (VOUT - VREP) and IN's deviation (V)
//   t_photon, t_hit, t_out   the last photon, HIT's and OUT's first rises
//                    after it (s; -1 before one)
//   n_out            OUT's rises since the last photon
//   edge_slope, edge_level   the steepest falling slope of v_out since the
//                    last photon (V/s) and v_out there (V)
//   vout_min         v_out's lowest since the last photon (V)
// Task: photon(npe) injects npe photoelectrons now.
`timescale 1ns/1ps
module yantor_model (input wire pd, input wire mask, output wire out);

  // ---- detector (benches/lib/sipm.sp) and interconnect ----
  parameter real N_CELL   = 667;        // microcells
  parameter real CD       = 50e-15;     // a cell's diode
  parameter real CQ       = 10e-15;     // across the quench resistor
  parameter real RQ       = 300e3;      // quench resistor
  parameter real CG       = 16.65e-12;  // grid
  parameter real QPE      = 160e-15;    // charge of one photoelectron
  parameter real TPULSE   = 50e-12;     // the avalanche's current pulse
  parameter real L_SER    = 10e-9;      // bond and trace
  parameter real C_PAD    = 1e-12;      // pad at IN
  // ---- front end: input admittance ----
  parameter real G_HF     = 0.01283;    // M1's gm + gmb
  parameter real C_IN     = 2.134e-12;  // the input node
  parameter real R_LF     = 0.6264;     // 1/(gm1 A) at low frequency
  parameter real L_LOOP   = 2.252e-07;  // its rise: 1/(gm1 w_u)
  parameter real TAU_L2   = 4.656e-10;  // the loop's further poles
  parameter real TAU_L3   = 4.656e-10;
  // ---- transimpedance and coupling ----
  parameter real K_R      = 1379;       // K R_L, as fitted
  parameter real TAU_Z    = 6.253e-09;  // R_C's return through VREP
  parameter real TAU_P    = 1.251e-08;
  parameter real TAU_O    = 8.231e-11;  // output pole, mirror poles
  parameter real TAU_O4   = 3.498e-10;
  parameter real TAU_HP   = 5.418e-09;  // C_C with R_C
  parameter real VL0      = 0.7553;     // VL's baseline, K I_B R_L
  // ---- threshold, discriminator, driver ----
  parameter real DV       = 0.004066;   // threshold depth below VREP
  parameter real TAU_PRE  = 5.289e-10;  // preamplifier's pole
  parameter real V_X      = 0.000677;   // its deciding level
  parameter real V_HYS    = 1.0e-3;     // hysteresis (disc block)
  parameter real T_DD     = 1.002e-09;  // gain stages and driver
  // ---- bias ----
  parameter real T_START  = 1.081e-07;  // start delay after pd falls
  parameter real TAU_BIAS = 1.612e-08;  // settling
  parameter real N_GM     = 0.75;       // gm against current, moderate inversion
  // ---- integration ----
  parameter real H_FINE   = 1e-12;      // photon's first 10 ns
  parameter real H_MID    = 10e-12;     // to 150 ns after it
  parameter real H_COARSE = 1e-9;       // elsewhere
  parameter real T_SH_MIN = 5e-9;       // least time between shadow runs
  parameter real T_FINE1  = 10e-9;
  parameter real T_QUIET  = 150e-9;
  parameter real T_SHADOW = 6e-9;       // the shadow run's length
  parameter real H_SHADOW = 5e-12;      // and its step

  // detector's Norton form
  localparam real TAU_Q = RQ * CQ;
  localparam real TAU_R = RQ * (CD + CQ);
  localparam real C_A   = CG + N_CELL * CD * CQ / (CD + CQ);
  localparam real C_B   = N_CELL * CD * CD / (CD + CQ);
  localparam real R_B   = TAU_R / C_B;
  localparam real I_B0  = VL0 / K_R;    // M1's bias current as the model sees it

  // ---- state: two copies, 0 live, 1 the shadow run for tcross_shift_ps ----
  // index: 0 w (I_N's slow part), 1 v_A, 2 v_B, 3 i_L, 4 v_in, 5 j1, 6 j2,
  // 7 i_loop, 8 x1, 9 x2, 10 x3, 11 y_ll, 12 v_out, 13 v_L (last), 14 y_pre,
  // 15 x4
  localparam integer NS = 16;
  real s [0:2*NS-1];

  real dv;                     // threshold depth (V): VTH = VREP - dv
  real bias_err_pct;
  real tcross_shift_ps;
  real vout, vin;
  real t_photon, t_hit, t_out;
  integer n_out;               // OUT's rises since the last photon
  real edge_slope, edge_level;
  real vout_min;               // v_out's lowest since the last photon (V)

  event ev_photon;             // wakes a coarse step
  real t_now;                  // model time (s)
  real t_pd_fall;              // when pd last fell (s)
  real ipe_amp, ipe_end;       // the live photon's current and its end (s)
  real fb;                     // bias fraction 0..1
  real vbase;                  // VL's baseline, f VL0 (V)
  real tc_settled;             // settled photon-to-OUT time of the shadow (s)
  real fb_sh, vo_sh, t_sh;     // state and time at the last shadow run
  integer n_shadow;            // shadow runs so far
  reg  on;                     // channel powered and biased
  reg  hit, hit_d, q;

  integer k;

  // bias fraction at time t after pd fell
  function automatic real bias_frac(input real t_since);
    if (t_since < T_START) bias_frac = 0.0;
    else bias_frac = 1.0 - $exp(-(t_since - T_START) / TAU_BIAS);
  endfunction

  // one step h (s) of copy c with the avalanche current ipe (A) and bias
  // fraction f; the equations in the order of the signal path
  function automatic void step(input integer c, input real ipe, input real f, input real h);
    integer o;
    real g, iN, ib, im, imc, vl, od, fgm;
    begin
      o = c * NS;
      fgm = f ** N_GM;
      // detector: I_N = Q (tau_q/tau_r) delta + slow part w
      iN = (TAU_Q / TAU_R) * ipe + s[o+0];
      s[o+0] = s[o+0] + h * ((1.0 - TAU_Q / TAU_R) * ipe - s[o+0]) / TAU_R;
      ib = (s[o+1] - s[o+2]) / R_B;
      s[o+2] = s[o+2] + h * ib / C_B;
      s[o+1] = s[o+1] + h * (iN - ib - s[o+3]) / C_A;
      // series inductance into IN
      s[o+3] = s[o+3] + h * (s[o+1] - s[o+4]) / L_SER;
      // front end: M1's current, the node IN
      im = G_HF * fgm * s[o+4] + s[o+7];
      s[o+4] = s[o+4] + h * (s[o+3] - im) / (C_PAD + C_IN);
      // regulation loop's branch: v = (R_LF + s L_LOOP (1+s TAU_L2)(1+s TAU_L3)) i / fgm
      if (fgm > 0.0) begin
        s[o+5] = s[o+5] + h * (fgm * s[o+4] - R_LF * s[o+7] - L_LOOP * s[o+5]) / (L_LOOP * TAU_L2);
        s[o+6] = s[o+6] + h * (s[o+5] - s[o+6]) / TAU_L3;
        s[o+7] = s[o+7] + h * s[o+6];
      end
      // mirror: M1's current stays above zero, i_m <= I_B
      imc = (im > I_B0 * f) ? I_B0 * f : im;
      s[o+8]  = s[o+8]  + h * (imc - s[o+8])  / TAU_O;
      s[o+9]  = s[o+9]  + h * (s[o+8] - s[o+9])  / TAU_O;
      s[o+10] = s[o+10] + h * (s[o+9] - s[o+10]) / TAU_O;
      // the fourth pole: exact for any TAU_O4 against the step
      s[o+15] = s[o+15] + (s[o+10] - s[o+15]) * (1.0 - $exp(-h / TAU_O4));
      s[o+11] = s[o+11] + h * (s[o+15] - s[o+11]) / TAU_P;
      vl = -K_R * (s[o+11] + (TAU_Z / TAU_P) * (s[o+15] - s[o+11]));
      // high-pass C_C, R_C to VREP
      s[o+12] = s[o+12] + (vl - s[o+13]) - h * s[o+12] / TAU_HP;
      s[o+13] = vl;
      // discriminator's preamplifier
      od = -dv - s[o+12];
      s[o+14] = s[o+14] + h * (od - s[o+14]) / (TAU_PRE / ((f > 0.05) ? fgm : 1.0));
    end
  endfunction

  function automatic void clear(input integer c);
    integer i;
    begin
      for (i = 0; i < NS; i = i + 1) s[c*NS+i] = 0.0;
      s[c*NS+14] = -dv;          // the preamplifier at rest: VOUT dv above VTH
    end
  endfunction

  // photon-to-OUT time (s) of a 1-pe photon in the shadow copy at bias
  // fraction f, v_out starting at vo0; -1 when it does not cross
  function automatic real shadow_tcross(input real f, input real vo0);
    real t, h, ipe;
    integer n;
    begin
      clear(1);
      s[NS+12] = vo0;
      s[NS+14] = -dv - vo0;
      shadow_tcross = -1.0;
      t = 0.0;
      h = H_SHADOW;
      // the photon's charge in the first step, spread over TPULSE's steps
      ipe = QPE / (h * $ceil(TPULSE / h - 1e-6));
      for (n = 0; n < $rtoi(T_SHADOW / h); n = n + 1) begin
        step(1, (t < TPULSE - 1e-15) ? ipe : 0.0, f, h);
        t = t + h;
        if (s[NS+14] > V_X) begin
          shadow_tcross = t + T_DD / f;
          n = $rtoi(T_SHADOW / h);
        end
      end
    end
  endfunction

  task update_shadow;
    real tc;
    begin
      if (!on || fb < 0.05) tcross_shift_ps = 1e6;
      else begin
        tc = shadow_tcross(fb, vout);
        tcross_shift_ps = (tc < 0.0) ? 1e6 : (tc - tc_settled) * 1e12;
      end
      fb_sh = fb;
      t_sh = t_now;
      n_shadow = n_shadow + 1;
      vo_sh = vout;
    end
  endtask

  function automatic real absr(input real x);
    absr = (x < 0.0) ? -x : x;
  endfunction

  task photon(input real npe);
    begin
      t_photon = $realtime * 1e-9;
      -> ev_photon;
      ipe_amp = npe * QPE / TPULSE;
      ipe_end = t_photon + TPULSE;
      edge_slope = 0.0;
      edge_level = vout;
      vout_min = vout;
      n_out = 0;
      t_out = -1.0;
      t_hit = -1.0;
    end
  endtask

  // ---- the time loop ----
  real h, ha, t_last, vo_prev, tsp;
  reg  coarse;
  initial begin
    dv = DV;
    for (k = 0; k < 2*NS; k = k + 1) s[k] = 0.0;
    clear(0);
    t_now = 0.0;
    t_last = 0.0;
    t_photon = -1.0; t_hit = -1.0; t_out = -1.0; n_out = 0;
    ipe_amp = 0.0; ipe_end = -1.0;
    edge_slope = 0.0; edge_level = 0.0; vout_min = 0.0;
    n_shadow = 0; t_sh = -1.0;
    hit = 1'b0; hit_d = 1'b0; q = 1'b0;
    #0;
    // pd low at time 0: settled, as an operating point
    on = (pd !== 1'b1);
    t_pd_fall = on ? -1.0 : 0.0;
    fb = on ? 1.0 : 0.0;
    bias_err_pct = on ? 0.0 : 100.0;
    vbase = fb * VL0;
    vout = 0.0; vin = 0.0;
    tc_settled = shadow_tcross(1.0, 0.0);
    clear(0);
    update_shadow();
    forever begin
      tsp = t_now - t_photon;
      coarse = !(t_photon >= 0.0 && tsp < T_QUIET);
      h = coarse ? H_COARSE : ((tsp < T_FINE1) ? H_FINE : H_MID);
      if (coarse)
        fork
          #(h * 1e9);
          @(ev_photon);
        join_any
      else
        #(h * 1e9);
      disable fork;
      t_now = $realtime * 1e-9;
      ha = t_now - t_last;
      t_last = t_now;
      // bias
      if (pd === 1'b1) begin
        on = 1'b0; fb = 0.0;
      end else begin
        if (!on) begin on = 1'b1; t_pd_fall = t_now; end
        fb = (t_pd_fall < 0.0) ? 1.0 : bias_frac(t_now - t_pd_fall);
      end
      bias_err_pct = 100.0 * (1.0 - fb);
      // VL's baseline, f VL0, through the high-pass
      s[12] = s[12] + (fb * VL0 - vbase);
      vbase = fb * VL0;
      if (coarse) begin
        // signal states decayed: v_out keeps the baseline's movement
        s[12] = s[12] * $exp(-ha / TAU_HP);
        for (k = 0; k < 12; k = k + 1) s[k] = 0.0;
        s[13] = 0.0;
        s[15] = 0.0;
        s[14] = -dv - s[12];
      end else begin
        vo_prev = s[12];
        step(0, (t_now > t_photon + 0.5e-12 && t_now < ipe_end + 0.5e-12 && fb > 0.05) ? ipe_amp : 0.0,
             fb, ha);
        if (s[12] < vout_min) vout_min = s[12];
        if ((s[12] - vo_prev) / ha < edge_slope) begin
          edge_slope = (s[12] - vo_prev) / ha;
          edge_level = s[12];
        end
      end
      vout = s[12];
      vin = s[4];
      // discriminator with hysteresis
      if (!on || fb < 0.05) hit = 1'b0;
      else if (!hit && s[14] > V_X) begin
        hit = 1'b1;
        if (t_hit < t_photon) t_hit = t_now;
      end
      else if (hit && s[14] < V_X - V_HYS) hit = 1'b0;
      // tcross_shift_ps: a new shadow run once the state has moved
      if (coarse && t_now - t_sh >= T_SH_MIN &&
          ((fb_sh < 0.05) != (fb < 0.05) ||
           absr(fb - fb_sh) > 0.1 * (1.0 - fb_sh) + 2e-5 ||
           absr(vout - vo_sh) > 50e-6))
        update_shadow();
    end
  end

  // driver: HIT delayed by T_DD (longer at a low bias), release latch
  always @(hit) hit_d <= #((T_DD / ((fb > 0.05) ? fb : 1.0)) * 1e9) hit;
  always @(posedge out) begin
    if (n_out == 0) t_out = $realtime * 1e-9;
    n_out = n_out + 1;
  end
  always @(*) begin
    if (mask === 1'b1 || pd === 1'b1) q = 1'b0;
    else if (!hit_d) q = 1'b1;
  end
  assign out = hit_d & q & ~mask & ~pd;

endmodule
