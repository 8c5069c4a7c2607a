# YANTOR

YANTOR is a hard macro for an automotive LiDAR receiver on SKY130 (1.8 V
devices only, 1.62-1.98 V, -40 to 125 C): one SiPM timing channel. A
regulated common-gate current-mode front end holds the detector's anode at
0.35 V, a low-voltage cascode mirror into a res_high_po load turns the
current into a voltage pulse, a 5 ns high-pass couples that pulse to a
leading-edge discriminator whose input rests at VREP, and a CMOS driver
drives 0.5 pF. A wake-up sequencer (SystemVerilog) powers the channel up
between laser frames and raises READY. The main figure is the
single-photoelectron (160 fC into 50 pF with 10 nH) timing jitter.

The current buffer (rcg) and the transimpedance stage (tia) are drawn
(`layout/core.py`) and every row runs on their extracted netlists; bias,
discriminator and driver are schematics. The rows not met, and the parts not
built yet (the real-number model, the logic's flow and self-checking bench,
the datasheet), are listed with their reasons in `signoff/pending`. The
design document is `doc/design.rst`, the review table
`doc/design_review.rst`, the design failures `doc/failures.md`.

## Block diagram

```
                     +------+  VBN VBP VBC VREF VBL
                     | bias |-------------+-------------------+----------------+
                     +------+             |                   |                |
                                          v                   v                v
 SiPM anode -L-+-->IN +-------+  IOUT +--------+  VOUT  +--------+  HIT  +-----+
 pad 1 pF,     |      |  rcg  |------>|  tia   |------->|  disc  |------>| drv |--> OUT
 ESD           |      | M1,   |       | mirror |  VTH ->| folded |       |latch|   0.5 pF
               |      | OTA,  |       | x 1/2, |        | casc., |       |VDDD |
               |      | AB    |       | R_L,   |        | hyst.  |       +-----+
               |      | sink  |       | C_C R_C|---> VREP (buffered)            ^ MASK
               |      +-------+       +--------+                              |
 EN, CLK 40 MHz, RST_N --> seq (rtl/seq.sv) --PD--> all blocks --MASK----------+
                                                --READY--> READY
```

The system's threshold DAC sets VTH = VREP - dV; the benches model it with
10 kohm and 4 pF at the pin (design review D4, R11).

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
(SKY130 under `$PDK_ROOT`, ngspice, Icarus Verilog, KLayout with its Python
module in `$PYTHON_EXE`, Magic, Netgen and `signoff` on the path):

```
make estimate     # the main job: Rin, slope, .noise output noise and jitter at tt, as an estimate
make check        # the tests: pytest, then `signoff run` on each configuration in signoff/
```

`make estimate` runs the rin and jitter benches at the typical corner
through `signoff sim` (drawn rcg and tia) and prints the four figures,
labelled as an estimate. `make check` is the test command that CI
(`.ci/run`) calls after installing what the project uses and building the
sequencer's image and the drawn core (`make all`); CI prints its wall and
CPU time.

**signoff** is a tool this project needs: it is the project's sign-off
(`signoff help`). It runs the benches at the five corners, with a fixed-seed
mismatch run where a row asks for one, checks the drawn core's DRC, LVS and
extraction, plants the project's faults, and holds each figure to the
locked limits (`signoff/yantor.limits.toml` and `signoff/core.limits.toml`,
equal copies of the locked files). Only a last line of `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

While designing, one bench at one corner:
`signoff sim signoff/yantor.toml jitter --corner tt` (add `--schematic` for
the schematic rcg and tia). Other targets: `make layout` (the GDS in
`build/layout/`), `make layout-plots` (the two PNGs in `doc/plots/`),
`make crossings` (each block's shortest bench at the crossing corners:
slow silicon cold at 1.98 V, fast silicon hot at 1.62 V, and the resistor
and capacitor corners against the transistors'; record in
`build/crossings/record.md`).

## Blocks

One block a file in `ip/`, hand-written SPICE with the reason for each size
beside the device; `ip/yantor.sp` is the analog top
(`.subckt yantor VDD VDDD VSS IN VTH VREP PD MASK OUT`). Reasons for the
topology and the budgets: `doc/design.rst`.

| block | ports | job | drawn |
|---|---|---|---|
| bias | VDD VSS PD VBN VBP VBC VREF VBL | beta multiplier (res_high_po), start-up re-armed by every PD pulse, one-shot wake boosts, VREF = 0.35 V, VBL = 0.8 VREF | schematic |
| rcg | VDD VSS PD IN IOUT VBN VBP VBC VREF | M1 (nfet_01v8_lvt, 675 uA), I_B sink, symmetrical OTA with bleed sinks and C_G at M1's gate, class-AB sink, M1-gate clamp, local filters | drawn, 44,335 um2 |
| tia | VDD VSS PD IIN VOUT VREP VBP VBC VBL | low-voltage cascode PMOS mirror x 1/2, R_L = 2.1 k, 5 ns high-pass (C_C, R_C) to VOUT, VREP buffer | drawn, 24,047 um2 |
| disc | VDD VSS PD INP INN VBN VBP HIT | folded-cascode preamplifier, two gain stages, about 1 mV of hysteresis after HIT rises | schematic |
| drv | VDDD VSS MASK IN OUT | release latch (D9), NAND3 and tapered inverters into 0.5 pF | schematic |
| seq | clk rst_n en -> pd mask ready | two-flop synchroniser, 8-cycle minimum sleep, 64-cycle wake count, gated counter clock | SystemVerilog, `rtl/seq.sv` |

## Repository

- `ip/` blocks; `rtl/` sequencer; `layout/` the drawn core (`core.py`,
  klayout.db; `plot.py` its pictures)
- `benches/` ngspice decks (`lib/` the Corsi SiPM model, the channel
  harness, the threshold DAC and the sequencer's d_cosim subcircuit;
  `post/` the benches' post-processing; `cosim/` the Verilog shell)
- `tools/yantor_meas.py`: the slope, maximum-slope level, crossing, noise
  and jitter measurement (product code); `tools/estimate.py`: `make
  estimate`; `tools/crossings.toml`, `tools/crossings_record.py`: `make
  crossings`
- `tests/`: pytest of the measurement code (`cases/` its inputs, made by
  `cases/make_cases.py`); `tests/faults/` the planted faults' patches
- `signoff/`: `yantor.toml` (the channel), `core.toml` (the drawn core),
  the locked limits' copies, `pending` (what is not met or not built)
- `doc/`: `design.rst`, `design_review.rst`, `failures.md`, `plots/`
