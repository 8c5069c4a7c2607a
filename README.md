# YANTOR

YANTOR is a hard macro for an automotive LiDAR receiver on SKY130 (1.8 V
devices only, 1.62-1.98 V, -40 to 125 C): one SiPM timing channel. A
regulated common-gate current-mode front end holds the detector's anode at
0.35 V, a low-voltage cascode mirror into a res_high_po load turns the
current into a voltage pulse, a leading-edge discriminator fires on it, and
a CMOS driver drives 0.5 pF. A wake-up sequencer (SystemVerilog) powers the
channel up between laser frames and raises READY. The main figure is the
single-photoelectron (160 fC into 50 pF with 10 nH) timing jitter.

This is the first cut: every block in transistors, a bench for every
transistor row of the specification, measured at every corner. The rows
not met, and the parts not built yet (the real-number model, the drawn
core, the logic's flow and self-checking bench, the planted faults), are
listed with their reasons in `signoff/pending`.

## Block diagram

```
                     +------+  VBN VBP VBC VREF VBL
                     | bias |-------------+-------------------+----------------+
                     +------+             |                   |                |
                                          v                   v                v
 SiPM anode -L-+-->IN +-------+  IOUT +--------+  VOUT  +--------+  HIT  +-----+
 pad 1 pF,     |      |  rcg  |------>|  tia   |------->|  disc  |------>| drv |--> OUT
 ESD           |      | M1,   |  IREP | mirror |  VTH ->| folded |       |latch|   0.5 pF
               |      | OTA,  |------>| x 1/2, |        | casc., |       |VDDD |
               |      | AB    |       | R_L,   |        | hyst.  |       +-----+
               |      | sink  |       | servo  |---> VREP (baseline replica)  ^ MASK
               |      +-------+       +--------+                              |
 EN, CLK 40 MHz, RST_N --> seq (rtl/seq.sv) --PD--> all blocks --MASK----------+
                                                --READY--> READY
```

The bench sets VTH = VREP - dV with its own source: the threshold follows
the baseline (design review D4).

## Results

All figures are from ngspice on the schematic netlists (nothing is drawn
yet), from `signoff run signoff/yantor.toml` as CI runs it (see "Run" at the
foot of the table), at the five corners of the locked limits (tt 1.8 V
27 C; ss 1.62 V -40/125 C; ff 1.98 V -40/125 C); the offset row is the sigma
of 30 fixed-seed mismatch samples at each corner.

| row | limit | unit | tt | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|---|
| fire | = 1 | pulses | 1 | 1 | 1 | 1 | 1 |
| rin | <= 25 | ohm | 19.6 | 25.7 | 33.0 | 12.9 | 25.0 |
| rin_stretch | <= 15 (stretch) | ohm | 19.6 | 25.7 | 33.0 | 12.9 | 25.0 |
| jitter | <= 50 | ps | 44.9 | 34.7 | 60.2 | 37.3 | 65.9 |
| jitter_stretch | <= 30 (stretch) | ps | 44.9 | 34.7 | 60.2 | 37.3 | 65.9 |
| overload | <= 5 | % | 2.69 | 4.07 | 12.1 | 6.41 | 7.74 |
| stability | >= 45 | deg | 49.8 | 53.8 | 55.4 | 45.9 | 59.5 |
| startup | >= 1 | flag | 1 | 1 | 1 | 1 | 1 |
| offset | <= 5 (sigma, 30 samples) | mV | 2.50 | 2.48 | 2.58 | 2.41 | 2.58 |
| wake_time | <= 2 | us | 1.66 | 1.66 | 1.66 | 1.66 | 1.66 |
| wake_bias | <= 1 | % | 0.76 | 2.51 | 1.99 | 0.32 | 0.26 |
| wake_tcross | <= 50 | ps | 167 | no value (no OUT pulse at READY) | 767 | no value (no OUT pulse at READY) | no value (no OUT pulse at READY) |
| pd_current | <= 5 | uA | 1.0e-03 | 1.2e-04 | 0.04 | 3.9e-04 | 0.91 |
| active_power | <= 8 (tt only) | mW | 4.47 | - | - | - | - |
| fire_fixed_dv | = 1 (own row, D4) | pulses | 1 | 0 | 1 | 1 | 0 |
| fire_noise | = 0 (own row, case 2) | pulses | 0 | 1 | 1 | 0 | 0 |
| fire_noise_missed | = 0 (own row, case 2) | photons | 0 | 0 | 0 | 0 | 0 |
| overload_threshold | <= 5 (own row, case 1) | % | 12.6 | 5.28 | 3.59 | 9.66 | 30.8 |
| wake_false_edges | = 0 (own row, D9) | edges | 0 | 1 | 0 | 0 | 0 |

Met at every corner: fire, stability, startup, offset, wake_time, pd_current,
active_power (tt). Not met, each with its cause in `signoff/pending`: rin
(ss -40 C, ss 125 C), jitter (ss 125 C, ff 125 C), overload (ss 125 C,
ff -40 C, ff 125 C), wake_bias (ss -40 C, ss 125 C), wake_tcross (every
corner), and the project's own rows fire_fixed_dv, fire_noise (ss -40 C,
ss 125 C), overload_threshold and wake_false_edges (ss -40 C); the project's
row fire_noise_missed is met. The stretch
rows are printed and gate nothing. Not built yet: model_tcross and the six
seq_ rows.

Run: `bash .ci/run` on a clean clone of this project, 2026-12-21 (the
commit before this table was written in), `signoff run
signoff/yantor.toml`, verdict SIGNOFF OPEN; its table is
`build/signoff/yantor/spec/table.md`. The typical corner's estimate from
`make estimate` at the same commit: Rin(10 MHz) 19.6 ohm, |Zin(300 MHz)|
127 ohm, slope 21.0 mV/ns, output noise 944 uV rms (VOUT - VTH, 10 kHz-
10 GHz), jitter 44.9 ps rms.


## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
(SKY130 under `$PDK_ROOT`, ngspice, Icarus Verilog and `signoff` on the
path):

```
make estimate     # the main job: Rin, slope, .noise output noise and jitter at tt, as an estimate
make check        # the tests: pytest, then `signoff run` on each configuration in signoff/
```

`make check` is the test command that CI (`.ci/run`) calls after installing
what the project uses. CI's whole run took 12 minutes on this machine (8 cores), most of it
the startup bench (about 8-11 minutes a corner, in parallel).

**signoff** is a tool this project needs: it is the project's sign-off
(`signoff help`). It runs the benches at the five corners, with a fixed-seed
mismatch run where a row asks for one, and holds each figure to the locked
limits (`signoff/yantor.limits.toml`, an equal copy of the locked file).
Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

While designing, one bench at one corner:
`signoff sim signoff/yantor.toml jitter --corner tt`.

## Blocks

One block a file in `ip/`, hand-written SPICE with the reason for each size
beside the device; `ip/yantor.sp` is the analog top
(`.subckt yantor VDD VDDD VSS IN VTH VREP PD MASK OUT`).

| block | ports | job | lines beyond the plan's list, and why |
|---|---|---|---|
| bias | VDD VSS PD VBN VBP VBC VREF VBL | beta multiplier (res_high_po), start-up re-armed by every PD pulse, one-shot wake boosts, VREF = 0.35 V, VBC from a replica of the tia's mirror device | VBL = 0.8 VREF, a tap of VREF's divider: the tia's baseline target |
| rcg | VDD VSS PD IN IOUT VBN VBP VBC VREF IREP | M1 (nfet_01v8_lvt, 9.8 mS), I_B sink, PMOS-input symmetrical OTA with C_G at M1's gate, class-AB sink driven from M1's gate, M1-gate clamp, local filters | IREP: a dummy input branch (two fingers of the I_B sink at IN's level) that carries no signal, the baseline replica's input (second review, case 1) |
| tia | VDD VSS PD IIN VOUT VREP VBN VBP VBC VBL IREP | low-voltage cascode PMOS mirror x 1/2, I_SUB, R_L = 2.1 k, 1/10 baseline replica, baseline servo | VBP (servo OTA's tail), VBL (its target), IREP (the replica's input) |
| disc | VDD VSS PD INP INN VBN VBP HIT | folded-cascode preamplifier, two gain stages, about 1 mV of hysteresis after HIT rises | none |
| drv | VDDD VSS MASK IN OUT | release latch (D9), NAND3 and tapered inverters into 0.5 pF | none |
| seq | clk rst_n en -> pd mask ready | two-flop synchroniser, 8-cycle minimum sleep, 64-cycle wake count, gated counter clock | (SystemVerilog, `rtl/seq.sv`) |

## Repository

- `ip/` blocks; `rtl/` sequencer; `benches/` ngspice decks (`lib/` the
  Corsi SiPM model, the channel harness and the sequencer's d_cosim
  subcircuit; `post/` the benches' post-processing; `cosim/` the Verilog
  shell for d_cosim)
- `tools/yantor_meas.py`: the slope, maximum-slope level, crossing, noise
  and jitter measurement (product code); `tools/estimate.py`: `make estimate`
- `tests/`: pytest of the measurement code (`cases/` its inputs, made by
  `cases/make_cases.py`)
- `signoff/`: `yantor.toml` (the configuration), `yantor.limits.toml` (the
  locked limits' copy), `pending` (what is not met or not built, with reasons)
- `docs/`: `review.md` (the review table), `failures.md` (design failures)
