# Review table

The design review of the architecture (13 findings, D1-D13) and the second
review of the plan (cases 1 and 2), each with the bench, figure or test that
shows it closed and its status from the latest run. Figures come from the
run named at the foot of this page; "tt" is the typical corner (1.8 V,
27 C), the other corners are those of the locked limits.

| finding | what shows it closed | status (latest run) |
|---|---|---|
| D1: the slope is set by Zin near 300 MHz | `rin` prints `zin300_ohm`; `jitter` takes the slope from the transient with the front end's real Zin(s), not from Rin(10 MHz); M1 gives 9.8 mS at I_B = 450 uA | open: gm1 = 9.8 mS (tt, operating point); \|Zin(300 MHz)\| = 127 ohm at tt; jitter 44.9 ps at tt, 34.7-65.9 ps over the corners, missed at ss 125 C and ff 125 C |
| D2: the input node is the loop's second pole; the amplifier's unity gain is a window | `stab` (Tian's loop gain at M1's gate, 0 and 10 nH): `pm_deg`, `fu_mhz`; `rin` at ss 125 C | open: phase margin 45.9 deg (ff -40 C) to 59.5 deg, met at every corner; Rin(10 MHz) 12.9-33.0 ohm, missed at ss -40 C (25.7) and ss 125 C (33.0): the window is not yet wide enough |
| D3: bias-line noise, local RC filters | local filters on VREF (with the bias divider, 100 ns), on the sink gates and on VBL; `jitter` prints `share_bias_pct` | open: bias lines 5.5% of the output noise power at tt, 4.9-6.1% over the corners (budget 5%); the baseline replica, whose noise reaches VTH through VREP, adds 11% at tt |
| D4: a PTAT baseline against an absolute threshold | VREP, a baseline replica, is a pin; every bench sets VTH = VREP - dV; `fire` prints `pulses_fixed_dv` (row `fire_fixed_dv`, the project's own); a baseline servo now holds the baseline at 0.8 VREF | open: fires once at tt, ss 125 C and ff -40 C with the typical corner's dV; misses at ss -40 C and ff 125 C, where VREP sits -11 and +7 mV from the baseline |
| D5: sleep current of the clocked sequencer | `rtl/seq.sv` gates the counter's clock in sleep; `pd` runs with CLK at 40 MHz | open: the analog channel draws 0.0001-0.91 uA in power-down (pd row met); the logic's sleep current is not counted: the flow's gate-level netlist is not built yet |
| D6: overload recovery | `overload`: `baseline_err_pct` (row), `in_dev_mv`; class-AB sink driven from M1's gate, M1-gate clamp | open: baseline error 2.7% at tt, 12.1% at ss 125 C (limit 5); IN moves 200-440 mV during the 3.2 mA pulse (budget +-50 mV) |
| D7: the class-A input saturated at a few photoelectrons | `overload` prints `in_dev_100pe_mv` and `err_100pe_pct`, `err_1000pe_pct` | open: IN moves 200 mV at 100 pe (tt); the baseline is back within 0.1% of A1 150 ns after a 100-pe pulse |
| D8: a short power-down must re-arm the start-up | `startup`: the whole channel, supply ramps of 10 ns and 10 us, an 8-cycle (200 ns) PD pulse; `rtl/seq.sv` holds PD for 8 cycles | closed: started = 1 at all five corners |
| D9: MASK gating made false edges | `drv`'s release latch; `wake` places a photon across READY: `false_edges` (row `wake_false_edges`) | open: 0 false edges at four corners; 1 at ss -40 C, where the channel has not settled when MASK falls at READY |
| D10: the amplifier's noise share | `jitter` prints `share_amp_pct`; 700 uA of the amplifier's current in the input pair | closed for the share: 34% at tt, 29-37% over the corners (budget 40%); the jitter row itself is missed at the hot corners (D1) |
| D11: baseline allocations at low-gain corners | `wake`: `tcross_shift_ps` (row wake_tcross), `bias_err_pct`; `overload` in % of the measured 1-pe amplitude | open: 167 ps at tt, 767 ps at ss 125 C (limit 50 ps), no OUT pulse at READY at three corners; bias error 2.5% at ss -40 C (limit 1%) |
| D12: low-Vt devices leak in power-down | standard-Vt headers and switches in every VDD-VSS path; `pd` at ff 125 C, 1.98 V | closed: 0.91 uA at ff 125 C (limit 5 uA, analog budget 3 uA) |
| D13: VOUT's baseline between the two preamplifier windows | I_SUB and a baseline servo (the replica held at 0.8 VREF); `fire` prints `baseline_mv` | closed: baseline 251-288 mV over the five corners (at or below 350 mV) |
| second review, case 1: the threshold's reference droops after an overload | VREP from a dummy input branch (no signal) in the rcg; `overload` prints `thr_err_pct` (row `overload_threshold`, the project's own) | open: VOUT - VREP is 12.6% of A1 off 150 ns after the pulse at tt, 3.6-30.8% over the corners (limit 5%) |
| second review, case 2: noise on the trailing edge gives extra pulses | about 1 mV of hysteresis in `disc` after HIT rises; `fire_noise`: ten photons with 1 mV rms of seeded noise at the discriminator (rows `fire_noise`, `fire_noise_missed`) | open: 1 extra pulse at ss -40 C and at ss 125 C, 0 at tt and the fast corners; no photon missed at any corner |

Run: the figures above come from `signoff run signoff/yantor.toml` (schematic
netlists, all five corners, 30 mismatch samples for the offset row) on a
clean clone of this page's commit, 2026-12-21, as `.ci/run` runs it; the
wake bench's figures from `signoff sim signoff/yantor.toml wake` at the five
corners after its post last changed. The run's own table is
`build/signoff/yantor/spec/table.md` after `make check`.
