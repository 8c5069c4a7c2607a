===========================
YANTOR design review table
===========================

Each finding of the design reviews (D1-D13 on the plan, the second review's
cases 1 and 2, R1-R11 on the first cut, R12-R18 on the drawn channel) with its failing case, its
severity, the fix or the reason for none, the bench or test that covers it,
and its status from the latest run named at the foot of this page.
Severity: *high* breaks a binding row of the specification; *medium* breaks
a row of the project's own or a budget; *low* a measurement or process gap.
Figures are from the drawn and extracted rcg and tia (bias, disc and drv as
schematics) at the five corners of the locked limits unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 26 16 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - status (latest run)
   * - D1
     - the slope is set by Zin near 300 MHz, not Rin(10 MHz)
     - high
     - gm1 of 14 mS (I_B 675 uA); the slope taken from the transient with the
       front end's real Zin(s)
     - rin (zin100_ohm, zin300_ohm); jitter
     - open: ``|Zin|`` 72-91 ohm at 300 MHz and 76-113 ohm at 100 MHz (drawn core); jitter 27.8-51.2 ps, missed at ss 125 C (pending)
   * - D2
     - the input node is the loop's second pole
     - high
     - the amplifier's unity gain kept inside a window, 33-57 MHz
     - stab (pm_deg, fu_mhz); rin at ss 125 C
     - closed: phase margin 46.7 deg (ff -40 C) to 57.3 deg, unity gain 33-57 MHz; Rin(10 MHz) 9.9-24.0 ohm, met at every corner; 35.3 ohm at the crossing of fast silicon with high resistors and capacitors, 125 C (``make crossings`` on earlier netlists, pending crossing-rin)
   * - D3
     - bias-line noise unfiltered
     - medium
     - local RC filters of 100 ns or less on VREF, the sink gates and VBL; the
       output's high-pass removes the rest below 30 MHz
     - jitter (share_bias_pct, schematic run)
     - closed: bias lines 2.6-3.7% of the noise power at the preamplifier output (drawn core, five corners)
   * - D4
     - a PTAT baseline against an absolute threshold
     - high
     - the discriminator's input rests at VREP (a pin) through R_C; the
       bench's DAC sets VTH = VREP - dV
     - fire (pulses_fixed_dv, row fire_fixed_dv)
     - closed: fire_fixed_dv = 1 at every corner with the typical corner's 3.9 mV
   * - D5
     - sleep current of the clocked sequencer left out
     - medium
     - the counter's clock gated in sleep, the clock tree on the gated clock
       only; the flow's routed netlist in the kit's cells in the pd bench
     - pd (idd_d_ua)
     - open: the logic draws 1.40 uA asleep at ff 125 C, 1.98 V (idd_d_ua less the driver's 0.014 uA) against its 1 uA budget (pending seq-sleep); the pd row is met, 0.90-2.35 uA
   * - D6
     - overload recovery
     - high
     - continuous class-AB sink from M1's gate, released at 100 uA; gate
       clamp; the coupled output and the 120 uA VREP buffer
     - overload (baseline_err_pct, in_dev_mv)
     - closed for the row: overload 0.34-2.90%; IN still moves 269-834 mV (pending in-dev)
   * - D7
     - the class-A input saturated at a few pe
     - medium
     - class-AB sink sized for the 100-pe peak
     - overload (in_dev_100pe_mv, err_100pe_pct, err_1000pe_pct)
     - open: IN moves 170-197 mV at 100 pe (budget 50 mV, pending in-dev); 150 ns after 100 and 1000 pe the baseline is within 0.03-5.6% of A1
   * - D8
     - a short power-down must re-arm the start-up
     - high
     - start-up re-armed by every PD pulse and whenever the core carries no
       current; the sequencer holds PD 8 cycles
     - startup (started, restarted); fault startup_gate_tied
     - closed: started = 1 at every corner; the planted start-up fault fails the row (caught in CI)
   * - D9
     - MASK gating made false edges
     - medium
     - the driver's release latch
     - wake (false_edges, row wake_false_edges)
     - closed: 0 false edges at every corner
   * - D10
     - the amplifier's noise share on 800 uA
     - high
     - 700 uA in the pair; bleed sinks cut the loads' and outputs' current
       to about 110 uA
     - jitter (share_amp_pct, schematic run)
     - open for the jitter row: the rcg is 66% of the noise power at the preamplifier output at tt (drawn core, no split inside it); 27% for the amplifier at tt on the schematic (failure notes 41-47)
   * - D11
     - 1 mV allocations at the low-gain corners
     - high
     - VBN and VBP lines at 50 uA, so the sinks' line settles with 0.15 us;
       the wake row's threshold is the corner's own, and its settled photon
       has a photon before it as the woken one has
     - wake (tcross_shift_ps, bias_err_pct)
     - open: bias error at READY 0.03-0.37%; crossing shift 0.5-34.2 ps, 59.5 ps at ss -40 C (pending wake_tcross)
   * - D12
     - low-Vt devices leak in power-down
     - high
     - a standard-Vt device off in power-down in every VDD-VSS path
     - pd at ff 125 C, 1.98 V
     - closed: 2.35 uA at ff 125 C, 1.98 V (limit 5)
   * - D13
     - VOUT's baseline between the preamplifier's windows
     - medium
     - the discriminator's input rests at VREP (0.90-0.93 V); VL's own level
       no longer reaches it
     - fire (baseline_mv)
     - closed: the discriminator's input rests at VREP, 897-934 mV at the five corners
   * - case 1
     - the threshold's reference droops after an overload
     - medium
     - VOUT rests on VREP; the VREP buffer absorbs the overload's kick
     - overload (thr_err_pct, row overload_threshold)
     - closed: VOUT - VREP within 0.31-2.79% of A1 150 ns after the rectangle
   * - case 2
     - noise on the trailing edge gives extra pulses
     - medium
     - about 1 mV of hysteresis while HIT is high; the high-pass's overshoot
       after a pulse moves VOUT away from the threshold
     - fire_noise (rows fire_noise, fire_noise_missed)
     - open: no extra pulse in 100 photons at any corner; 3 of 100 photons missed at ff -40 C (pending fire_noise_missed)
   * - VDD dip
     - running channel's VDD interrupted, PD low: bias dead, READY high
     - high
     - start-up re-armed whenever the core stops (failure notes, "Start-up
       after an interruption of VDD")
     - startup (restarted, row startup_supply_dip)
     - closed: restarted = 1 at every corner
   * - R1
     - the threshold reference does not survive mismatch (21.5 mV sigma)
     - high
     - the replica and servo replaced by the high-pass returned to VREP: no
       pair's offset enters VOUT - VREP
     - fire (baseline_mv, vrep_mv); trip (trip_drift)
     - closed: VOUT rests within 0.05-0.37 mV of VREP at the five corners (fire's baseline against VREP); the trip point's drift is R15's
   * - R2
     - the servo copies the replica's noise onto VOUT
     - medium
     - the replica and servo are gone (R1)
     - jitter (noise shares, schematic run)
     - closed: no replica or servo in the channel
   * - R3
     - the edge sees the bare common gate
     - high
     - third jitter attempt from an analysis by band and device (failure notes
       41-47): I_B 675 uA, output high-pass, bleed sinks
     - rin (zin100_ohm, zin300_ohm); jitter
     - open: ``|Zin(300 MHz)|`` 82 ohm at tt (127 before); jitter from VOUT alone 30.4 ps at tt and 41.8-42.8 ps at the hot corners, over the whole chain 27.8-51.2 ps (pending)
   * - R4
     - Rin rises as 1/T squared
     - high
     - the unity-gain window widened with gm1 (I_B, the input node's pole);
       the bias stays near PTAT
     - rin at ss 125 C
     - closed for the row: Rin(10 MHz) 24.0 ohm at ss 125 C (33.0 before); the stretch row (15 ohm) is missed at three corners
   * - R5
     - wake-up set by the servo's start and a bias line's slewing
     - high
     - the servo is gone; the dead VBN filter in the tia removed; the sinks'
       line (VBN at 50 uA, 6 k and about 20 pF) settles with 0.15 us; the
       wake current's peak printed, budget six times the settled current
     - wake (bias_err_pct, isup_peak_ma, isup_peak_ratio)
     - closed: bias error at READY 0.37% at most (ss 125 C); the supply current peaks at 1.9-4.3 times its settled value (9.4-14.2 mA)
   * - R6
     - the wake row measured D4's fault
     - medium
     - the wake row's threshold is the corner's own maximum-slope level from a
       settled photon in the same deck; the fixed-dV shift printed beside it
     - wake (tcross_shift_ps, tcross_shift_fixed_ps)
     - open: the row uses the corner's own level and reads 0.5-34.2 ps, 59.5 ps at ss -40 C (pending wake_tcross); the fixed-dV shift beside it 0.2-11.7 ps
   * - R7
     - the overload kicks the amplifier's reference
     - high
     - VOUT no longer follows VREF's kick: the high-pass removes the slow
       recovery, the VREP buffer absorbs the kick through C_C
     - overload (baseline_err_pct, thr_err_pct)
     - closed: overload 0.34-2.90%, overload_threshold 0.31-2.79%
   * - R8
     - no parasitics at IN and VOUT
     - high
     - junction areas on every device; rcg and tia drawn and extracted
     - every bench (rcg and tia extracted)
     - closed: the rows run on the extracted cells
   * - R9
     - the jitter estimate left out the discriminator; no stability figure
       for other loops; make estimate named a kit path
     - medium
     - noise and slope at the preamplifier's output; the baseline servo, the
       only other loop, is gone; make estimate through signoff sim
     - jitter (jitter_ps); make estimate
     - closed: jitter_ps at the preamplifier's output (the discriminator adds 6.2-9.4% of the noise power there); make estimate through signoff sim
   * - R10
     - CI failed under load (startup bench over its time-out)
     - high
     - a short startup bench; time steps sized to what each bench measures;
       CI prints its CPU time
     - .ci/run (CPU time printed)
     - open: every bench far inside its time-out (fire_noise 7.5-10 minutes a corner against 40, wake 3-4 against 45); CI took 31 minutes wall and 163 CPU-minutes on 8 cores, over its target of about 100 (pending ci-time)
   * - R11
     - the threshold comes from an ideal source
     - medium
     - every bench drives VTH through a resistor-string DAC's 10 kohm and
       4 pF (design document, "Threshold source in the benches")
     - every bench that drives VTH
     - closed: benches/lib/vthdac.sp in every such deck
   * - R12
     - the discriminator's fold sinks and cascodes are most of its noise
       (48% of the noise power at ff 125 C)
     - high
     - an NMOS-pair preamplifier with cascodes and resistor loads, no fold;
       VREP moved to 0.93 V for it (design document, "Discriminator",
       "VREP")
     - jitter (share_disc_pct, gain_edge_ratio); offset; power
     - closed for the noise: the discriminator adds 6.2-9.4% of the noise power at the preamplifier output (budget 10%, was 28-48%); gain_edge_ratio 1.07-1.24; the edge-gain budget is missed (pending disc-edge-gain)
   * - R13
     - the front end loses slope at 125 C; the amplifier's noise across C_d
       is its largest source
     - high
     - the regulation amplifier 1.5 times at the same densities with C_G
       9.6 pF (e_n squared as 1/I at a fixed crossover, 0.4 mA); three
       cheaper routes failed on the pair's headroom (failure notes 92-95);
       AC deck from the photon's current to IOUT, VL and VOUT
     - jitter; rin; stab; ``benches/plots/acpath.sp``
     - open: jitter 51.2 ps at ss 125 C and 46.7 ps at ff 125 C (pending); Rin 9.9-24.0 ohm and phase margin 46.7-57.3 deg, met
   * - R14
     - a photon can fire twice: hysteresis smaller than the noise
     - high
     - a hold-off in drv from VBN and 26 fF, restarted by every HIT; about
       2 mV of hysteresis; 100 photons over three noise realizations; the
       noise trigger rate by Rice's formula; a dark run as its cross-check
     - holdoff (fault holdoff_short); fire_noise, fire_noise_missed;
       noise_rate; ``make dark``
     - closed: holdoff met at every corner and holdoff_short caught; no extra pulse in fire_noise at any corner; noise_rate at most 0.024 Hz (ff 125 C); ``make dark`` not rerun this session
   * - R15
     - the threshold rows cannot fail; the trip point's drift goes unchecked
     - medium
     - vref rows replaced by the trip bench: 30 seeds, trip at -40, 27 and
       125 C in one deck, drift against the 27 C trim at most 0.5 mV
     - trip (trip_drift)
     - closed for the row: trip_drift at most 0.45 mV over 30 seeds at every corner, with this draw of the seeds; the loads drawn wider, the finding's own fix, not done (failure note 126)
   * - R16
     - the overload row reads one instant; benches lean on a fragile
       operating point
     - medium
     - the overload figure as the worst distance over 400-450 ns; a row on a
       photon 150 ns after the rectangle; the operating-point settings are
       not removed (pending op-harness)
     - overload (baseline_err_pct, photon_shift_ps, photon_fired)
     - open: the overload figure over 400-450 ns reads 0.34-2.90%; the photon 150 ns after the rectangle crosses 61.6-118.5 ps early at tt and both ss corners (pending overload_photon); the operating-point settings stay (pending op-harness)
   * - R17
     - the drawn core costs a fifth of the slope
     - high
     - the tia redrawn (C_C beside the resistors on a plate of its own,
       jumpers in place of spines, drains in local interconnect); IOUT
       without a spine in the rcg
     - jitter extracted against ``--schematic``
     - open: not rerun this session; the layout helper's runs kept 0.886 of the schematic's VOUT slope at tt and 0.911 at ff 125 C (pending slope-drawn)
   * - R18
     - R_C loads R_L on the edge
     - medium
     - R_C 21 k (ten times R_L), C_C 0.4 pF from the coupling sweep
       (``make coupling-sweep``)
     - jitter; overload; coupling sweep record
     - closed: R_C 21 k, C_C 0.4 pF from the coupling sweep (record not rerun this session); the jitter and overload rows as above

Run: the CI run of commit 40f928e (`bash .ci/run` on a clean clone, 2026-12-23; `signoff run` of signoff/yantor.toml and signoff/core.toml), drawn and extracted rcg and tia; the figures marked "schematic" and those said not rerun come from the runs named in the failure notes; the crossing corners from `make crossings` on earlier netlists.
