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
foot of the table); "worst" is the worst of the five corners of the locked
limits (tt 1.8 V 27 C; ss 1.62 V -40/125 C; ff 1.98 V -40/125 C).

RESULTS_TABLE

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
(SKY130 under `$PDK_ROOT`, ngspice, Icarus Verilog and `signoff` on the
path):

```
make estimate     # the main job: Rin, slope, .noise output noise and jitter at tt, as an estimate
make check        # the tests: pytest, then `signoff run` on each configuration in signoff/
```

`make check` is the test command that CI (`.ci/run`) calls after installing
what the project uses. CI's whole run took CI_TIME on this machine
(8 cores).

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
