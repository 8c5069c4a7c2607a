=====================================
YANTOR design document
=====================================

YANTOR is a hard macro for an automotive LiDAR receiver on SKY130, with
1.8 V devices only, from 1.62 to 1.98 V and from -40 to 125 C: one SiPM
timing channel with a regulated common-gate current-mode front end, a
leading-edge discriminator, a CMOS driver and a wake-up sequencer. Its main
figure is the single-photoelectron (1 pe, 160 fC) timing jitter. This is
the project's own design document: the blocks, their ports, the budgets
that share out the specification's limits, and the reasons for the
topology. Comments in the netlists cite it by section title. The limits
themselves are the specification's; the figures quoted here name the run
that made them (section "Figures and runs").

.. contents::
   :depth: 1

Signal path
===========

::

                     +------+  VBN VBP VBC VREF VREP
                     | bias |-----+--------------+--------------+
                     +------+     |              |              |
                                  v              v              v
 SiPM anode -L-+-> IN +-----+ IOUT +---------+ VOUT +------+ HIT +-----+
 pad 1 pF, ESD |      | rcg |----->|   tia   |----->| disc |---->| drv |--> OUT
               |      | M1, |      | mirror  |  VTH>| pre- |     |latch|  0.5 pF
               |      | OTA,|      | K = 1/2,|      | amp, |     |VDDD |
               |      | AB  |      | R_L, CR |      | inv. |     +-----+
               |      +-----+      | coupling|            ^ MASK     |
               |                   +----+----+            |          |
               |                        +--> VREP (pin) ---+ DAC     |
 EN, CLK, RST_N --> seq (rtl/seq.sv) --PD--> all blocks --MASK------+
                                     --READY--> READY

The SiPM's anode current flows into IN, the source of the common-gate device
M1. The sink MB pulls I_B out of IN, so M1 carries I_B - I_in, and the
regulation amplifier holds IN at VREF (0.35 V). M1's drain feeds the
low-voltage cascode PMOS mirror, whose output K (I_B - I_in) flows into R_L:
the node VL falls with the signal. VL reaches the discriminator through a
high-pass coupling (C_C, R_C to VREP): the discriminator's input VOUT rests
at VREP exactly and follows VL's fast edges. HIT rises while VOUT < VTH; the
system's threshold DAC sets VTH = VREP - dV. OUT follows HIT once MASK has
been released with HIT low.

Pins and block ports
====================

Macro pins: VDD (analog), VDDD (driver and logic), VSS, IN, VTH, VREP, EN,
CLK, RST_N, OUT, READY. The analog top is ``ip/yantor.sp``,
``.subckt yantor VDD VDDD VSS IN VTH VREP PD MASK OUT``; the bench wires the
sequencer to PD and MASK. One block a file in ``ip/``:

======  =========================================  =========================================
block   ports                                      job
======  =========================================  =========================================
bias    VDD VSS PD VBN VBP VBC VREF VREP           beta multiplier, start-up re-armed
                                                   whenever the core stops or PD pulses,
                                                   one-shot wake boosts; VREF 0.35 V;
                                                   VREP, the threshold's level (0.93 V)
rcg     VDD VSS PD IN IOUT VBN VBP VBC VREF        M1, I_B sink, regulation amplifier,
                                                   M1-gate clamp, class-AB sink, filters
tia     VDD VSS PD IIN VOUT VREP VBP VBC           mirror K = 1/2, R_L, high-pass coupling
                                                   returned to VREP
disc    VDD VSS PD INP INN VBN VBP HIT             nfet-pair preamplifier with cascodes and
                                                   resistor loads, two gain stages, ~2 mV
                                                   of hysteresis while HIT is high
drv     VDDD VSS MASK IN OUT VBN                   release latch (D9), hold-off (R14),
                                                   driver into 0.5 pF
seq     clk rst_n en -> pd mask ready              synchroniser, minimum sleep, wake count
======  =========================================  =========================================

VBC is listed on the rcg for symmetry with the plan and is not used there.
Each block derives its own PD complement. Every VDD-VSS path keeps a
standard-Vt device that is off in power-down (D12).

Bias (bias)
===========

A beta multiplier (K = 4) with a res_high_po resistor sets I0 = 5 uA at tt.
VBN and VBP are diode lines at 50 uA (25/2 diodes in five fingers of the
5/2 unit, so every user's ratio to the line is that of the shared
convention, 5 um per 10 uA at L = 2); VBC is a replica of the mirror device
at 20 uA over 17.5 k, so the mirror's low-Vt cascodes keep about 0.35 V of
Vsd at every corner. The lines run at ten and four times I0 for their
speed, not their accuracy: VBN feeds the rcg's sinks through a 6 k,
about 20 pF filter (section "Local filters"), and at 10 uA the diode's
1/gm of about 10 k made that line settle with 0.3 us, which left the supply
current 1.7-2% low at READY at ss -40 C (failure notes, "Wake-up"). At
50 uA the diode's 1/gm is about 2 k and the line settles with about
0.15 us; VREF is 0.475 of an nfet diode's Vgs at the core's
density (0.35 V), and VREP is made from a tap of its divider (section
"VREP"). The start-up device injects into the core while its gate node is
low. That node is a current comparator: a copy of four times the core
current pulls it up and a weak sink (one 0.5/20 nfet, gate on the PD
complement, so on whenever PD is low; 1.7-6.7 uA over the corners) pulls it
down, so it is high only while the core runs (the copy wins by 3 to 12
times) and falls whenever the core
carries no current: after a power-on, a PD pulse (which also discharges it
at once, D8) or an interruption of VDD with PD low. With PD low the running
state is the core's only DC state; the sink costs 2-7 uA while the core
runs and nothing in power-down. One-shot
boosts pull VBP and VBN towards their values after PD falls and switch off
once a detector passes 0.7 of the final current. The core current is about
PTAT at 0.8 power (3.4 uA at ss -40 C, 5.1 uA at ss 125 C, 7.9 uA at
ff 125 C), so the channel's currents rise with temperature and the
transconductances hold roughly still.

Current buffer (rcg)
====================

Input device and sink
---------------------
M1 (nfet_01v8_lvt, 300/0.15 in 30 fingers) carries I_B = 675 uA at tt at
2.3 uA/um, moderate inversion: gm1 near 14 mS. Above the loop's unity gain
the input is 1/(gm1 + gmb1), about 80-95 ohm from 100 to 300 MHz (the rin
bench's zin100_ohm and zin300_ohm), and this sets the slope of the leading
edge (D1). The loop's gain is read by the stab bench from the closed-loop
follower response, T = H/(1 - H) with H = v(IN)/v(vreff), because no probe
can sit inside the drawn cell. The sink MB is 67.5 units of VBN in 30 fingers of 11.25 um;
six more units take out the 60 uA that the clamp replica and the class-AB
sense branch feed into IN. I_B went from 450 to 675 uA in the third jitter
and input-resistance attempt (failure notes, "Third attempt"): gm1 and the
input node's pole rise by 1.35, and with them the loop's usable unity gain,
so Rin(10 MHz) at ss 125 C fell from 33 to 23 ohm.

Regulation amplifier and loop
-----------------------------
A PMOS-input symmetrical OTA (B = 1) drives M1's gate G, the only
high-impedance node, which carries C_G = 9.6 pF to ground: the dominant
pole. The pair (pfet_01v8_lvt, 440/0.35, about 520 uA a side at tt) takes
the tail's 1.04 mA (D10). Bleed sinks (32 units of VBN on each side, 320 uA
at tt) take most of each side's current before the diode loads, so the
loads and the output devices run near 170 uA: their gm, and so their noise
current at G, is about a third of the pair's, while the pair's whole
signal current still reaches the diodes (the bleeds' output resistance is
far above 1/gm of a diode). The loads are low-Vt at about 2 uA/um so that
X and Y sit near 0.55 V and the pair stays saturated at ff 125 C, where
its sources sit lowest. The input node is the loop's second pole,
(gm1 + G_det)/(2 pi C_IN) with C_IN about 25 pF at high frequency (D2).
The unity gain is a window: low enough for 45 deg at ff -40 C and high
enough for Rin(10 MHz) at ss 125 C. Phase margin and unity gain are the
stab bench's pm_deg and fu_mhz, with 0 and 10 nH.

The amplifier's input noise e_n, across the detector's 50 pF, is the
front end's largest noise current (design review R13): e_n omega C_d, up
to the loop's unity gain, where the loop stops impressing it on IN. At a
fixed unity gain (so a fixed Rin(10 MHz) and phase margin) e_n squared
goes as the sum of the noise gms over the pair's gm squared, that is as
1/I when the whole amplifier is scaled at its densities. The amplifier is
1.5 times the first cut's (tail 52 fingers, pair 44, bleeds 16; loads,
output devices and turn-round mirror 1.33 times) and C_G 1.5 times, for
0.4 mA: VOUT's own jitter fell from 45.0 to 40.7 ps at ff 125 C and from
43.2 to 40.0 ps at ss 125 C on the schematic (about 10 ps a milliamp at
VOUT), with Rin(10 MHz) 23.8 ohm at ss 125 C and 46.6 deg at ff -40 C on
the drawn core. The cheaper routes failed on the pair's headroom, which
sets this window: narrower loads lift X and Y and put the low-Vt pair in
triode at ff 125 C; a standard-Vt pair keeps its headroom hot but leaves
the tail in triode at ss -40 C and spreads the gain-bandwidth from 29 to
70 MHz over the corners; a wider low-Vt pair is in triode at both hot
corners (failure notes 92-95).

Where the slope goes at 125 C (``benches/plots/acpath.sp``, run through
``tools/plots.toml`` on the drawn core with C_C 0.5 pF, before the
amplifier was scaled): the photon's current reaches IOUT with a gain of
0.040 at 300 MHz at tt, 0.043 at ff 125 C and 0.034 at ss 125 C (|Zin| 85,
77 and 94 ohm there); the tia's own VL over IOUT is 796 ohm at 300 MHz at
tt, 632 at ff 125 C and 766 at ss 125 C. Hot, fast silicon loses its slope
in the tia (R_L at its low resistor corner and its temperature
coefficient); hot, slow silicon loses it in the front end's current gain.

Clamp and class-AB sink
-----------------------
A replica stack (MR1 at 1/13 of M1's density, MR2) fed from VBP sets the
clamp MCL, which holds G no lower than about 150 mV under M1's operating
gate voltage, so that the amplifier never saturates in an overload. The
class-AB sink (D6, D7): the sense device MF, M1/1.25 on G, is fed only
50 uA, so at rest it sits in triode with its drain F a few mV above IN;
a large input current lifts IN or pulls G down, MF's current falls, F rises,
and a standard-Vt follower lifts the gate FS of the sink MAB (400/0.15),
sized for the 100-pe peak (about 6 mA). The follower's own sink, 10 units
of VBN (100 uA), releases FS within a few ns once F falls; at rest the
follower is off and FS sits at VSS, so it draws nothing. With 20 uA there
the sink kept pulling after each of the overload's edges, IN fell to
0.09 V, and MB's channel charge, as it left saturation, kicked the sinks'
gate line (failure notes, "Overload, second pass").

Local filters
-------------
VREF reaches the pair through 16 k and 1.8 pF (100 ns with the divider's
38 k, D3). The sinks' gate line (MB, the bleeds, the class-AB follower's
sink) is VBN through 6 k into 10.8 pF of MIM and the sinks' own 9.6 pF of
gate, 0.13 us, and about 0.15 us with the bias line's own 2 k: settled
to 0.1% by READY, and the 10.8 pF divides down
the charge that IN's overload swing couples through the sinks' drains into
their gates (without it the overload row read 6.4% at tt on the drawn
core; failure notes 50 and 60).

Power-down
----------
IN and the amplifier's nodes go to their off rails; G goes to VDD, so that
at wake-up G comes down from above with MF on and the sink off. The tail and
current sources are off through VBP; the clamp sits behind a standard-Vt
header.

Transimpedance stage (tia)
==========================

Mirror and load
---------------
The low-voltage cascode mirror is pfet_01v8_lvt (the mirror input sits at
VDD - Vsg, and M1 needs 0.25 V at ss -40 C, 1.62 V), input 150/0.5 in 30
fingers at 4.5 uA/um, output 75/0.5 (K = 1/2) at the same density, both
under cascodes biased by VBC. R_L = 2.1 k res_high_po: VL's baseline is
K I_B R_L, 0.5-1.0 V over the corners, which the output cascode tolerates.
The output pole R_L C_VL is about 0.3 ns. A standard-Vt header cuts the
mirror from VDD in power-down (D12).

Output coupling: the reason for the change
------------------------------------------
The first cut held VL's baseline near 0.28 V with a DC subtraction I_SUB
and a servo around a 1/10 replica; VREP was the replica's output. Review
finding R1 measured VL's baseline minus VREP at 21.5 mV sigma over
mismatch seeds, against a 4-5 mV threshold depth; R2 showed the servo
copying the replica's noise onto VL; and the noise run of the third jitter
attempt put I_SUB and the replica at 36% of the output noise power at tt
(failure notes, "Third attempt"). The channel now couples VL to the
discriminator through C_C and R_C (res_high_po) returned to VREP (their
values: the paragraph after this list):

* The discriminator's input rests at VREP itself: R_C carries no DC
  current, so no pair's offset enters the threshold's reference. What is
  left of the threshold's error is the discriminator's own trip point:
  trimmed once at 27 C, its drift over temperature is the trip bench's row
  (trip_drift, design review R15).
* The high-pass shortens the SiPM's 18 ns recovery tail and the
  front end's low-frequency noise (the regulation loop's band, 10-100 MHz):
  the leading edge keeps most of its slope.
* VL's DC level no longer matters to the discriminator, so I_SUB, its
  servo and the replica are gone, with their noise and their wake-up
  transient (R5).
* An overload's long, large swing at VL reaches the discriminator only
  through the high-pass, so its input is back at VREP within tens of ns.

R_C and C_C (design review R18). R_C is 21 k, ten times R_L: at the edge
C_C is a short, so R_C in parallel with R_L took a third of the edge's
current at 5 k and takes a tenth now. C_C is 0.4 pF (a 14 x 14 um MIM), a
high-pass of about 8 ns, chosen by the coupling sweep
(``tools/coupling_sweep.py``, ``make coupling-sweep``: C_C of 11, 14, 17
and 20 um sides at tt and both hot corners, jitter and overload benches,
drawn core, this session): a larger C_C keeps more of VL's edge against the
discriminator's input capacitance (VOUT's slope 17.6, 18.9, 19.6 and 20.1
mV/ns at tt) but lets the front end's low-frequency noise and the
overload's slow tail through (the overload row 3.5% at ss 125 C at 14 um,
10.1% at 17 um); jitter at ss 125 C reads 51.9, 50.7, 50.6 and 50.5 ps.
The first raise of R_C with C_C kept at 1 pF raised the slope but more
of the loop's 10-100 MHz noise passed (failure note 91).

VREP
----
VREP is made in the bias block (section "Bias"), beside VREF's divider,
since it is a reference: a tap in the middle of the divider's upper
resistor (half of it from the diode's gate, which settles soon after
wake-up), filtered (16 k, 1.8 pF) and amplified 7/4 times by a
current-mirror OTA (PMOS pair at the tap's level, mirror ratio B = 2, its
only pole VREP's 5 pF, unity gain near 30 MHz; gain set by seven like
res_high_po, so the resistor corner cancels), about 250 uA at tt: VREP is
0.90-0.93 V over the corners. VREP is a pin level: the discriminator's
NMOS pair needs its input near 0.9 V (at 0.84 V its tail kept 0.155 V
against 0.11 V of Vdsat at ss -40 C); the old level, 0.28 V, was set for
the first cut's DC coupling and had forced the folded preamplifier. Three
VREP amplifiers failed first: three times a 0.9 VREF tap followed VREF's
180 ns recovery after power-down and missed the wake row (98 ps at ss
-40 C); a Miller two-stage rang for 100 ns after the overload's kick
(overload 9.7% at ss 125 C); an NMOS-input buffer does not fit a reference
at 0.3-0.5 V. The amplifier must be stiff, or VOUT's low-frequency swing
reaches VREF through the bias divider, and an overload drives charge
through C_C and R_C into VREP, which it must absorb within 150 ns
(overload and overload_photon rows). Its own offset does not matter: VREP
is its output, VOUT rests on it, and VTH is VREP - dV from the system's
DAC.

Discriminator (disc) and driver (drv)
=====================================

Discriminator (design review R12). The preamplifier has no fold: a low-Vt
NMOS pair (80/0.15 a side, minimum length for a low input capacitance of
about 82 fF; at L = 0.25 it was 110 fF and cost 9% of VOUT's slope) on a
560 uA tail (12.8% of the noise power at ff 125 C with 300 uA, 10.9% with
450 uA), low-Vt NMOS cascodes biased from a replica so the pair keeps
0.1 V of Vds at every corner, and res_high_po loads of about 1.9 k to
VDD; about 10 fF across G1 and G2 sets 0.8-1.3 GHz (at 1.9 GHz the share
was 17% for no slope). The pair's gm (about 4.8 mS a side at tt, gm/Id near 17) dominates
its noise: the discriminator's share of the noise power at its output is
6-9% at the five corners (the jitter bench's share_disc_pct, budget 10%),
against 28-48% for the folded cascode, whose fold sinks had about the
pair's gm. The jitter bench prints the preamplifier's gain on the edge against its
DC gain as gain_edge_ratio, read at the preamplifier's zero crossing,
where VOUT's slope has already passed its peak: 1.04-1.29. Read as design
review R12 reads it (the preamplifier's slope over VOUT's maximum slope,
over the DC gain) it is 0.79-0.87, under R12's 0.9 (pending
disc-edge-gain): a faster preamplifier raised it to 0.87 only at the cost
of its noise share. Then the first cut's NMOS second stage with a
low-Vt mirror, a third stage matched to that mirror and an inverter.
Hysteresis: while HIT is high 13 uA leave one side, 1.5-2.2 mV at the
input over the corners (the total noise at the decision, referred to VOUT,
is about 0.64 mV rms at ff 125 C, so about 3.5 sigma; dV, the threshold
depth, is 3.2-4 mV); keepers of 0.25 uA hold the switch's nodes when it is
open (a floating node stalled the operating point at -40 C), and a matched
copy on the other side is never switched, so it adds no offset. It draws
607 uA at tt (406-960 uA over the corners), 0.25 mA more than the folded
cascode.

Driver (design review R14). The release latch lets OUT follow HIT only
after MASK has fallen with HIT low (D9); three tapered inverters drive 0.5
pF. A hold-off makes one OUT pulse a photon: a timing node T is charged to
VDDD while HIT is high and ramps down with 2 uA from VBN into about 26 fF
after HIT falls; while T is above an inverter's trip, HIT's fall resets
the latch and OUT cannot rise again, so OUT rises only once HIT has stayed
low for the hold-off time. A 1000-pe pulse breaks HIT into 3-5 pulses
about 2 ns apart over 40 ns; each restarts the timer, so it still gives one
OUT pulse. The hold-off is 8-24 ns over the corners and the dead time (OUT's
rise to re-arm) 13-30 ns (holdoff bench, before the discriminator's
rework), several times the trailing edge's stay near the threshold (2.5-3.6
ns from the crossing to 3 mV past it). VBN, referred to VSS, which drv
shares, sets the current, so the hold-off tracks no supply edge; in
power-down VBN is at VSS and T is held at VSS by MASK.

Sequencer (seq)
===============

``rtl/seq.sv``: reset gives PD = 1, MASK = 1, READY = 0; EN passes a
two-flop synchroniser; after at least 8 cycles of power-down (D8) EN's rise
clears PD, 64 cycles later MASK falls and READY rises (about 1.66 us from
EN at 40 MHz); EN falling raises MASK and drops READY at once and PD one
cycle later. The counter's clock is gated in sleep (D5). The wake bench
co-simulates it through ngspice's d_cosim.

A self-checking bench (``tb/seq/``, bench seq_rtl) runs it around the
real-number model in Icarus: rules at every clock edge against the
synchronised EN; EN held low, a wake-up, EN falling mid-count and mid-run,
EN toggling faster than the minimum sleep and RST_N during a wake; and at
every READY the model's bias within 1% and 1-pe crossing within 50 ps of
settled. A reset test from unknown inputs counts the outputs still unknown
after reset. Both also pass on the routed netlist (``make seq-gl``).

The kit's stock OpenROAD flow (``flow/seq/``, ``make seq-flow``) places
and routes 73 cells on a 50 x 50 um die. The clock gate is the kit's
integrated clock-gate cell, and the clock tree is built on the gated clock
only, so that asleep the free-running clock reaches just the gate and the
two synchroniser flops; hold is repaired without dlygate4sd3_1, whose
high-Vt pfet leaks 0.64 uA at ss 125 C in the kit's models (failure notes,
"Sequencer: flow, sleep current and benches"). Timed at ss -40 C, 1.60 V
and ff 100 C, 1.95 V with the routed parasitics and a 5% derate, with no
violation. Its routed netlist in the kit's cells is the pd bench's
sequencer: asleep it draws 1.39 uA at ff 125 C, 1.98 V (0.36 uA the clock
gate, 0.47 uA each synchroniser flop, 0.1 uA leakage), over D5's 1 uA.

Real-number model
=================

``model/yantor_model.sv`` (module yantor_model, ports pd, mask, out;
timescale 1ns/1ps) is the channel's small-signal equations, integrated by
forward Euler at a fixed step: 1 ps for 10 ns after a photon, 10 ps to
150 ns after it, 1 ns elsewhere. Detector: the Corsi model in the Norton
form of the Calo reference (section 2), 10 nH and the 1 pF pad. Front end:
Y_in(s) = G_HF + s C_IN + 1/(R_LF + s L_LOOP (1 + s TAU_L2)(1 + s TAU_L3)),
M1's gm above the loop's unity gain and the regulation loop's branch, whose
inductive rise the edge sees. Transimpedance: -K_R (1 + s TAU_Z)/(1 + s
TAU_P)/(1 + s TAU_O)^3/(1 + s TAU_O4) on M1's current (clipped at I_B), then
the 5 ns high-pass. Threshold VREP - dV; the preamplifier as one pole
deciding at V_X with 1 mV of hysteresis, T_DD to OUT through the release
latch (D9). Wake-up: bias error 100% until T_START after PD falls, then
exponential with TAU_BIAS; the gm scale with the bias fraction.

Every parameter comes from the corner's own block runs in the model bench
(``tools/model_bench.py``, ``benches/model/``): one AC run of the channel
with the detector, fitted together with the whole response from the
detector to VOUT over 3 MHz-1.5 GHz; the bias block's start-up; bias, disc
and drv under five input ramps, one at the model's own 1-pe slope. The
bench then runs the transistor channel and the model at the model's
maximum-slope level and prints the difference of their photon-to-OUT times
(row model_tcross) and the model's R_in at 10 MHz (the project's row
model_rin, held to the rin limit; the swapped-inputs fault moves it),
with every fitted parameter. Left out: the front end's large-signal
behaviour (walk above about 100 pe is the model's), the threshold DAC,
noise (the records take it from the jitter bench), and the channel's own
settling after wake-up beyond the bias block's (failure notes, "Real-number
model"). ``make model-records`` writes, from the model with each corner's
fitted parameters, the crossing time and walk from 1 to 1000 pe and the
jitter against the threshold level (``build/model_records/record.md``).

Threshold source in the benches
===============================

The threshold reaches VTH through a model of the system's resistor-string
DAC: its output resistance (10 kohm) and decoupling at the pin (4 pF),
``benches/lib/vthdac.sp``, from a source at VREP - dV (R11). The
discriminator's kickback and the threshold's settling are therefore in every
figure. The DAC's 40 ns corner also sets how fast VTH follows VREP.

Budgets
=======

Supply current at tt, 1.8 V (the power bench's active_mw is the measured
total), by block: bias 150 uA (the VBN and VBP lines at 50 uA each, for
wake-up's settling: section "Bias") and the VREP amplifier 250 uA; I_B
675 uA; regulation amplifier 1.04 mA tail, 2 x 170 uA output branches,
clamp and sense 60 uA; mirror output 340 uA; discriminator 607 uA;
driver and logic static, the hold-off's 2 uA only while its timer runs.
About 3.3 mA, 6 mW against the 8 mW limit. Design review R13 allowed 3.3
mA at tt where the noise analysis shows that current buys the jitter row;
what each milliamp bought (this session's runs, failure notes 95 and the
coupling sweep): the amplifier's 0.4 mA took VOUT's own jitter from 45.0 to
40.7 ps at ff 125 C (about 11 ps a milliamp at VOUT, schematic); the
discriminator's 0.3 mA took its share of the noise power from 40-48% to
6-10% at the hot corners, the whole chain from 60.0 to 47.7 ps at ff 125 C
on the drawn core (about 40 ps a milliamp). At ff 125 C, 1.98 V the channel
draws more (the bias is near-PTAT), which no row limits.

Jitter (limit 50 ps; stretch 30 ps): slope and noise both at the
discriminator's preamplifier output from the jitter bench. Noise shares of
the output noise power (jitter bench, share_* figures), plan: regulation
amplifier 40% or less; M1, sinks and mirror 45% or less; R_L and R_C 10% or
less; bias lines 5% or less (D3, local RC filters of 100 ns or less on
VREF, the sink gate and VREP's tap); discriminator 10% or less (6-10% now,
was 28-48%).

Input resistance (limit 25 ohm, stretch 15 ohm): worst at ss 125 C, where
the bias current and both gm are lowest relative to the capacitances.

Overload (limit 5% of the 1-pe amplitude, read as the worst distance from
the baseline over 400-450 ns, R16): the high-pass, the VREP amplifier and
the class-AB sink's release set it (section "Clamp and
class-AB sink"); IN itself still moves a few hundred mV during the 3.2 mA
rectangle (D6's +-50 mV budget is not met; pending row in-dev).

Power-down (limit 5 uA at ff 125 C, 1.98 V): analog and driver 3 uA or less;
the sequencer 1 uA or less (D5), measured 1.39 uA with its routed netlist in
the pd bench (pending seq-sleep).

Wake-up (limits 2 us, 1% bias error, 50 ps crossing shift): READY 64
cycles after PD falls (1.6 us); the bias lines and their local filters
settle with about 0.15 us (section "Local filters"), so the bias error at
READY is a few tenths of a percent at most. Supply current's peak at
wake-up (the wake bench's isup_peak_ma and isup_peak_ratio): at most six
times the settled current. It comes within a few ns of PD's fall, while
the lines and filters charge, and is drawn from the supply's decoupling;
the settled current is reached well before READY.

Crossing corners
================

Besides the five locked corners, each block's shortest bench runs once
where the specification's ranges cross them (``make crossings``, outside
CI: rin, startup and fire with one run a corner, offset with five seeded
samples; rcg and tia drawn and extracted; record in
``build/crossings/record.md``): slow silicon at -40 C and 1.98 V,
fast silicon at 125 C and 1.62 V, and slow silicon with the resistor and
capacitor corners low, fast with them high, at both temperatures. The run
on the netlists of commit 81c232c: fire, startup and
offset (2.2-2.6 mV) hold everywhere; Rin(10 MHz) reads 15.3 ohm at ss
-40 C, 1.98 V, 24.4 ohm at ff 125 C, 1.62 V, 8.5-23.0 ohm on three of the
resistor and capacitor crossings, and 35.3 ohm at fast silicon with high
resistors and capacitors at 125 C, over the 25 ohm limit (failure notes,
"Crossing corners"; pending row crossing-rin).

Benches and rows
================

Every locked row of the specification is a [[spec]] in
``signoff/yantor.toml`` with its bench; the project's own rows stand beside
them (fire_fixed_dv for D4, wake_false_edges for D9, fire_noise and
overload_threshold for the second review's cases, vref_offset and
vref_drift for R1). ``signoff/pending`` lists every row, cell and fault not
met or not built, with its best figure and cause.

Figures and runs
================

Figures quoted as "extracted" or "drawn core" come from the CI run of
commit 555acd1 (``bash .ci/run`` on a clean clone, 2026-12-22:
``signoff run`` of ``signoff/yantor.toml`` and ``signoff/core.toml``, rcg
and tia drawn and extracted, bias, disc and drv schematics) or, where a
paragraph names it, from a ``signoff sim`` run of this session on the same
netlists; figures quoted as "schematic" come from ``signoff sim
--schematic`` runs named in the failure notes. The README's results table
is that CI run's.
