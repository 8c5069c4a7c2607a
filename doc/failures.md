# Design failures

Each failure met while designing, with its cause and its fix. Figures name the
deck and corner that showed them (ngspice, schematic netlists).

## Regulated common-gate input (rcg)

1. **First-stage gain of 2.5 in the first two-stage amplifier.** A low-Vt PMOS
   pair with its sources at 0.93 V over standard-Vt NMOS loads at 0.82 V left
   the pair 0.19 V of Vsd, in triode (tt, open-loop deck). Fix: low-Vt diode
   loads, so X and Y sit near 0.6 V.
2. **The M1-gate clamp loaded the second stage.** The clamp device carried
   11 uA at rest, a 0.25 mS load on G that cut the second stage's gain to 4
   (tt). Fix: a larger margin from the replica stack (MR1 at 1/15 of M1's
   density) and a smaller clamp; it now carries about 1 uA.
3. **A Miller two-stage amplifier gave 99 ps of jitter.** Above 30 MHz the
   Miller capacitor and nulling resistor left the amplifier a gain of about
   1.5 up to 1 GHz (the feed-forward plateau gm_pair/gm5); the second stage
   then behaved as a diode at M1's gate, and its own noise and the load
   mirror's reached M1: 1.49 mV rms at VOUT (jitter deck, tt, ideal bias).
   Fix: a symmetrical current-mirror OTA whose only high-impedance node is
   M1's gate, with the compensation capacitor to ground; the gain falls as
   1/f past its unity gain and the output devices' noise meets C_G. Noise fell
   to 0.86 mV rms.
4. **The class-AB sense device saturated.** MF, M1/20 fed 10 uA, was meant to
   rest in triode; at its small Vds it carried only 10 uA (M1's 2.3 uA/um
   comes with 0.8 V of Vds and the short channel's DIBL), so its drain F sat
   0.16 V above IN and the low-Vt sink idled at 115 uA (tt). Fix: MF 16 times
   wider.
5. **The class-AB sink turned on too slowly.** 10 uA charged the sink's gate;
   the 3.2 mA rectangle lifted IN by 0.45 V before the sink took over
   (overload deck, tt). Fix: 50 uA. IN still rises about 0.22 V and rings;
   the overload row is open (`signoff/pending`).
6. **A low-Vt sink on F idled at 84 uA at ff -40 C.** F rests a few mV above
   IN, and a low-Vt device at 0.35 V of Vgs conducts at fast, cold silicon.
   Fix: a standard-Vt follower puts the sink's gate a threshold below F.
7. **VBP-fed branches in triode at ss -40 C.** VBP sits at 0.22 V there
   (VDD - VBP = 1.4 V), so a VBP source whose drain sits above 1.4 V loses
   its current: the clamp's replica stack (1.56 V) carried 3 uA of its
   10 uA. Fix: a wider, lower-Vgs MR2.
8. **Rin(10 MHz) of 27 ohm at tt with 5.4 pF at M1's gate** (rin deck): the
   amplifier's unity gain was 31 MHz. Fix: 3.6 pF, unity gain 42 MHz, phase
   margin 53 degrees at tt (stab deck).
8a. **Jitter 49 ps at tt and 62-67 ps at the hot corners with the OTA at
   B = 1/2** (jitter bench, signoff sim, all corners): the OTA's output
   devices were the largest noise sources (MN5 and MN6, 23-26% of the output
   noise power at every corner), then M1 (7-11%). Their noise current meets
   C_G at M1's gate: it grows as sqrt(B) while C_G, for the same unity gain,
   grows as B. Fix (attempt 2 on the jitter row): B = 1 and C_G 7.3 pF, 350 uA
   more: 44.3 ps at tt (from 48.9). The supply rises to about 2.5 mA at tt,
   under the 3.0 mA that the architecture allows once recorded attempts
   show 2.2 mA short. The hot corners still miss (open, `signoff/pending`).
8b. **Wake-up: the class-AB sink fought the loop for 0.5 us.** In
   power-down G was pulled to VSS; at wake-up MF started off, F and FS rose
   and the sink held IN near 0 V while M1 ran at 2.4 mA (tt). Fix: G is
   pulled to VDD in power-down (M1 has no current path then), so MF starts
   on and the sink off; IN reaches VREF 0.4 us after PD falls.

## Third attempt on the jitter and input-resistance rows

The first two attempts on the jitter row are notes 3 and 8a. This is the
third, on the schematic netlists, started from an analysis of where the
output noise lies and what sets the slope.

41. **Analysis: where the noise lay.** A `.noise` run of VOUT - VTH at tt
    and ff 125 C, split into bands and summed by device group (scratch
    deck, `signoff sim` at each corner; 930 uV rms at tt): 15% of the power
    below 10 MHz (the replica, the servo and the bias lines), 37% in
    10-100 MHz (the regulation amplifier's loads and outputs, MN3-MN6, 19%,
    and its pair and turn-round mirror, 7%: the loop's own band), 36% above
    100 MHz. By group: I_SUB 20-25%, the amplifier's NMOS loads and outputs
    23-26%, M1 8-11%, the replica and its input branch 9-10%, the mirror's
    output 6%, R_L 3%. The slope, by an AC run from the photon current to
    M1's drain and to VOUT: the input current's transfer is the same at
    every corner (0.70 at 10 MHz); the slope falls at ff 125 C because
    K R_L is 28% lower there (755 against 1054 ohm), while the input-referred
    noise current is 44% higher (the amplifier's en grows with T).
42. **Fix, part 1: AC coupling instead of I_SUB and the replica.** VOUT's
    baseline no longer needs to sit in the discriminator's window if the
    discriminator sees VL through a high-pass returned to VREP: I_SUB, the
    servo and the replica go, with 36% of the noise power at tt, and the
    5 ns high-pass cuts the 10-100 MHz band and the detector's 18 ns tail.
    Sweeping R_C from 2.5 k to 20 k (C_C about 1 pF): jitter 29.5-32.8 ps at
    tt and 43.2-47.6 ps at ff 125 C; 5 k keeps a 3.4-4.6 mV threshold depth.
    Jitter 44.9 -> 30.4 ps at tt and 65.9 -> 44.1 ps at ff 125 C.
43. **R_C's return on the VBL filter broke the input resistance.** With R_C
    returned to VBL's filtered node, Rin(10 MHz) rose from 19.6 to 63 ohm
    and |Zin(1 MHz)| to 119 ohm (tt): VOUT's low-frequency swing went
    through C_C and R_C into the VBL tap, which shares the bias divider with
    VREF, and IN followed VREF inside the loop. Fix: a unity-gain buffer
    drives VREP and R_C's return; VBL's filter feeds only the buffer's gate.
44. **I_B from 450 to 675 uA for Rin.** The loop's unity gain is held by the
    input node's pole; gm1 and that pole both rise by about 1.35 with I_B,
    so the unity gain can rise with them at the same margin: Rin(10 MHz) at
    ss 125 C from 33 to 23 ohm. Jitter barely moves (gm1's gain in slope is
    spent on M1's and the mirror's larger noise): 30.4 -> 30.7 ps at tt.
45. **Long-channel amplifier loads starved the pair.** Loads and outputs at
    L = 2 (half the width, stronger inversion, less gm) raised X and Y to
    0.75 V; the pair went into triode at the hot corners and the loop lost
    its gain (Rin 9 ohm at ss 125 C read as the bare 1/gm path: no
    regulation). Fix: bleed sinks instead (next note).
46. **Bleed sinks in the amplifier.** 20 units of VBN on each side take most
    of the pair's current, so the loads and outputs run at about 110 uA with
    a third of the gm and of the noise current. With standard-Vt loads, X
    rose to 0.73 V at ff 125 C against the pair's sources at 0.83 V: the pair
    in triode, the unity gain 11 MHz. With low-Vt loads at 27 um, 0.62 V
    and still too close; at 60 um (1.8 uA/um), 0.57 V and the pair
    saturated. With C_G cut by 10% to restore the unity gain: jitter 43.4 ps
    at ff 125 C (from 48.7 without the bleeds), Rin 23.1 ohm at ss 125 C,
    phase margin 48.8 deg at ff -40 C. The load current then varies with the
    tail-to-bleed ratio: 55 uA at ss -40 C, 210 uA at ff 125 C.
47. **Junction areas and wire loads cost 10% of the slope.** On the
    schematic with junction areas in rcg and tia and estimated wire loads
    (30 fF at VL, 15 fF at VOUT, 200 fF at IN), jitter at tt went from 30.7
    to 34.6 ps; the wire loads alone 30.8 -> 32.4 ps. The drawn core's
    extraction replaced the estimates (next section).
48. **The overload kicked VREP.** The 3.2 mA rectangle swings VL by
    0.7-0.9 V and pushes about 0.7 pC through C_C and R_C into VREP. A 40 uA
    buffer recovered with about 50 ns of time constant: VOUT 30% of the
    1-pe amplitude off 150 ns after the rectangle at ss 125 C, 8.7% at tt.
    Fix: a 120 uA buffer, 2.4% at ss 125 C and 0.6% at tt (overload bench,
    scratch copy).

Attempt records for the signoff's out_of_reach key, should a row stay
open: jitter, attempts 1 (note 3), 2 (note 8a) and 3 (notes 41-47); rin,
attempts 1 (note 8), 2 (the stability window of the first cut) and 3
(note 44).

## Transimpedance stage and baseline (tia)

9. **Replica ratios off by 4 to 12%.** A device drawn as nf = 20 fingers and
   a replica drawn as one finger of the same width differ in the kit's models
   (12% at 3 um fingers; 4% in the PMOS mirror). Fix: the matched devices are
   separate identical instances, and each replica device is one of them.
10. **A 240 um I_SUB halved the slope.** Its drain put VOUT's pole near
    150 MHz (transimpedance deck, tt). Fix: twenty 3.4/1 devices.
11. **A low-density I_SUB was the largest noise source,** and a degenerated
    one in its place slowed VOUT (the same capacitance). Fix: moderate
    inversion, twenty small devices.
12. **The baseline spread 0.26-0.55 V over the corners**, against D13's
    0.35 V: K I_B R_L of a constant-gm bias moves about 2:1 with mobility and
    the resistor corner, and the difference K I_B - I_SUB moves as much.
    Fix: a servo sets I_SUB's gate so that the 1/10 replica's output equals
    VBL = 0.8 VREF; the baseline is now 0.25-0.30 V at the five corners.
13. **The first VBL divider loaded VREF** (0.35 V fell to 0.30 V). Fix: VBL
    is a tap of the bias block's own divider.
14. **The replica's sink saw 1.2 V of Vds against M1's sink's 0.35 V** (11%
    more current), and a cascode gated from the replica's mirror left it in
    triode at ss -40 C. Fix: the replica's input branch moved into the rcg as
    a dummy input branch: two fingers of the I_B sink under a low-Vt cascode
    gated from MR1's node, whose source sits at IN's level at every corner
    (second review, case 1).
15. **K 12% high at ff 125 C.** The low-voltage cascode's input branch has
    only the mirror's Vsg (0.54 V there) for the mirror device and the
    cascode; the input cascode went into triode while the output one did not.
    Fix: cascodes three times wider (lower Vdsat), the output cascode at the
    input's density, and the replica at 1/10 scale so that its devices run at
    the main mirror's density. VREP now follows VOUT's baseline within
    -8 to +14 mV over the corners (open, `signoff/pending`).
16. **I_SUB in triode under a 0.21 V baseline** cut the transimpedance.
    Fix: VBL = 0.8 VREF, a 0.28 V baseline.
16a. **The baseline servo rang for 1 us at every wake-up**: an RC filter
    after the servo OTA's output put a second pole inside its loop, and
    VOUT and VREP swung 0.2 V until 1.4 us after PD fell (tt). Fix: the
    servo's capacitor straight at its output, the only pole; VOUT - VREP is
    within about 1 mV of its final value 1.5 us after PD falls. A long,
    narrow servo pair with a larger tail (to slew faster at a low unity
    gain) was worse: VOUT drifted for 3 us. The remaining slow part is the
    bias lines' settling into their large filter capacitors; the wake_tcross
    row is open (`signoff/pending`).
17. **VREF settled in 0.5 us.** The rcg's 5.4 pF filter on VREF charged
    through the bias divider's 75 kohm. Fix: a 38 kohm divider and a 1.8 pF
    filter: 100 ns (D3).

## Bias (bias)

18. **VBP took 1.8-2.6 us to settle to 0.1%**: 8 pF slewing 1.2-1.4 V at
    10 uA. Fix: one-shot boosts armed by PD, switched off by a detector
    against a 0.7 reference.
19. **The boost oscillated and VBN never settled**: the detector-to-reference
    ratio, set with unequal widths and lengths, came near 1 at some corners.
    Fix: the ratio set by width only, at L = 2, aiming at 0.7, with a
    one-shot latch.
20. **The one-shot's enable node floated above VDD**, held by capacitance
    only. Fix: static inverters; after the trip the detector holds its input
    at a rail.
21. **VREF moved 30 mV on one mismatch sample**: the diode under the
    divider carried 2.6 of its 10 uA. Fix: a higher-impedance divider then;
    the divider has since been lowered again (item 17) with four units
    feeding the diode.
22. **The startup bench's supply current drifted 2.7 uA for 40 us after a
    ramp** while no node moved: ringing of the trapezoidal rule. Fix:
    `.option method=gear` in that bench.
23. **VBN took 0.36 us to reach 1% after a 10 ns ramp at ss -40 C**: the
    ramp coupled the start-up device's gate to 0.38 V. Fix: a 2/0.5
    start-up device and boost switches.
24. **VBP reached only 0.84 V within a 200 ns PD pulse at ss -40 C** (a
    1/0.5 pull-up on 8 pF). Fix: a 4/0.5 pull-up.
25. **VBC from two stacked low-Vt diodes spread 0.50-1.38 V below VDD**, and
    left the tia's mirror or cascode in triode at the extremes. Fix: a
    replica of the mirror's device over a resistor.

## Discriminator and driver (disc, drv)

31. **The plan's offset estimate was low.** 3 um2 per pair device gives
    about 8.9 mV of pair sigma with the kit's pfet_01v8_lvt mismatch
    (10.9 mV um a device), not 3 mV. Fix: 30 um2 a device (2.8 mV), input
    capacitance still 82 fF or less.
32. **A first topology with diode loads, mirrors and an inverter output** had
    +-5 mV of systematic offset over the corners and 3.5-4 ns of delay (low
    gain; the resting overdrive pushed high-impedance nodes to the rails).
    Fix: a folded cascode.
33. **Low-Vt PMOS diode loads with a x4 mirror after the fold** added 3.4 mV
    of offset; standard-Vt diodes reached 1.27-1.45 V of Vsg at ss -40 C and
    put the cascodes and sinks in triode. Fix: resistor loads, which have no
    threshold mismatch.
34. **Fold sinks near triode**: with the fold nodes at 0.25 V their
    gate-drain capacitance grew to 80 fF, the slowest node. Fix: the pair's
    body at VDD and the fold nodes near 0.33 V.
35. **The hysteresis switch on a fold node** coupled HIT's edge back against
    the hysteresis, and the output chattered at ff -40 C. Fix: the switch on
    the source side of the hysteresis sink.
36. **A lowered inverter threshold fired HIT at rest** at ff 125 C (-4.8 mV
    offset). Fix: a third stage matched to the second stage's mirror
    (systematic offset 0.4 mV or less).
37. **A power-down clamp on the second stage's output** turned on its pair
    and drew 160 uA in power-down. Fix: a PMOS holding the next node high.
38. **Minimum-length PMOS devices leak**: about 0.2 uA/um at ff, 1.98 V,
    125 C at L = 0.15, which put the discriminator at 0.52 uA in power-down.
    Fix: L = 0.2 (1 nA/um) in both blocks.
39. **A standard-Vt pass switch on the bias line was too weak at ss -40 C**
    (0.85 V of drive with body effect): wake-up took 1.43 us and HIT rose
    falsely. Fix: a low-Vt switch, W = 2 (wake-up 118-153 ns).
40. **The offset bench's expected-to-fail measure printed an error**, which
    voids a sign-off run, and a +-10 mV ramp missed a +12 mV sample of an
    earlier design. Fix: a minimum measurement for HIT falling, and a
    +-25 mV ramp.

## Sequencer and co-simulation

26. **d_cosim holds its outputs at 0 through the operating point**, so with
    active-high outputs PD and MASK started low (the channel powered and
    unmasked for 150 ps). Fix: PD and MASK leave the Verilog shell active
    low and are inverted back in the co-simulation subcircuit.
27. **A dac_bridge with out_low above out_high steps without its ramp** (48
    ps of skew against READY). Fix: 1 ps digital inverters and buffers, then
    ordinary dac_bridges.
28. **A reset held low from time 0 gives the RTL no edge**, so the outputs
    stayed unknown until the first clock. Fix: a 1 ps reset pulse in the
    co-simulation shell.

## Benches

40a. **The jitter bench hung under sign-off.** With ngspice's HSPICE
    compatibility (`ngbehavior=hsa`, which sign-off sets for SKY130), the
    noise deck's sparse solver and a 5 ps step took more than 10 minutes for
    a 60 ns transient; without it, 13 s. Fix: a 20 ps step (6 s); the slope
    is unchanged to 1%.
40b. **Simulations stopped with "timestep too small" on the 2 ns grid of
    the seeded noise source** (trrandom) when a photon's 1 ps edge or the
    end of the run fell on one of its steps. Fix: photons at 31.3 ns and
    101.3 ns + k 100 ns, and runs that end off the grid. At ss -40 C the
    first photon's 1 ps edge still stopped ngspice; the bench now uses gear
    integration, with which that run completes.
40c. **fire_noise's threshold came out 6-14 mV deep** (against fire's 5.9 mV
    at tt): the noise source's instantaneous steps coupled into VOUT
    through the discriminator's input, and the search for the steepest
    point of VOUT found a step. Fix: the seeded sequence smoothed by a
    0.3 ns RC; dV is then 5.88 mV at tt, as in the fire bench. With 1 mV rms
    of noise the discriminator still gives one photon a second pulse at
    ss -40 C and at ss 125 C (second review, case 2, open).
40d. **The wake bench lost every figure at three corners** when the photon
    at READY gave no OUT pulse (its post stopped with an error). Fix: the
    post prints ready_us, bias_err_pct and false_edges whatever the photons
    did, and leaves out only tcross_shift_ps where a photon did not fire;
    tcross_shift_cmp_ps, from VOUT - VREP, is printed beside it.
40e. **The pd bench stalled at ss -40 C** (more than 30 minutes, killed):
    with the co-simulated clock and a 1 ns print step ngspice crawled; with
    0.5 ns the same 5 us takes seconds. Fix: 0.5 ns.

## Measurement code (tools)

29. **A boxcar average followed by differences gave a slope 9% high** on the
    noisy ramp: the derivative of a moving average is the difference of two
    single samples. Fix: a least-squares line over the window.
30. **The first pulse test of the slope failed** (60.9 against 71.5 mV/ns):
    the double-exponential test pulse has a kink at its onset, where its
    steepest slope sits, which 5-45 ps samples cannot resolve. The code was
    right and the input case wrong: the case became a double-pole rise with
    zero initial slope; the analytic reference and the 1% tolerance stayed.

## Stability bench

49. **The loop-break probe could not be drawn.** Tian's method needed a 0 V
    source and a 0 A source between M1's gate and the amplifier's output
    inside the rcg; LVS refuses ideal elements, so the drawn rcg could not
    keep them. Fix: the stab bench drives an AC source in VREF's line and
    reads T = H/(1 - H) from H = v(IN)/v(vreff), the closed-loop follower
    response of the loop. On the schematic, with the probe put back in a
    scratch copy, Tian's method gave 52.3, 49.1 and 57.3 deg at tt, ff -40 C
    and ss 125 C; the follower method 51.1, 47.7 and 55.9 deg (it reads low
    by 1.2-1.5 deg: the pair's common-mode response at the tail node enters
    H).

## Wake-up

50. **The sinks' gate filter set the wake-up's bias error.** VBN's filter in
    the rcg (16 k into 5.4 pF of MIM plus about 9 pF of the sinks' gates)
    settled with about 0.3 us of time constant: the supply current was 1.4%
    low 1.6 us after PD fell at tt and 3.3% low at ss -40 C (wake bench of
    the previous revision; scratch transient). Fix: 6 k and no MIM, the
    sinks' own gates as the capacitor (85 ns): within 0.1% by 1.0 us at
    ss -40 C and ff 125 C (scratch transient with PD falling at 100 ns).
    The output's 5 ns high-pass removes VBN's noise below the filter's
    corner, so the bias lines' share of the output noise stays under 1%.

## Drawn core (layout)

51. **nsdm.1 / psdm.1** (KLayout deck): each unit had its own implant,
    0.35 um from the next at 0.6 um spacing. Fix: one implant a row; the
    resistors' p+ implant also covers their guard ring.
52. **li.5**: source and drain contacts 0.06 um inside the diffusion left
    0.075 um of local interconnect over the end contacts on 1 um strips.
    Fix: contacts 0.1 um inside.
53. **m2.2**: via2 pads 0.37 um tall on 0.33 um tracks, three at 0.5 um pitch
    on the rail spines, left 0.13 um notches. Fix: pads flush with the track.
54. **licon.7** (Magic only): contacts at the guard rings' corners had
    0.085 um of tap on both sides. Fix: contacts start 0.2 um from a corner.
55. **LVS: a MIM short of its bottom plate.** The VSS plate's right edge
    came from a loop variable holding the last cap's left edge. Fix: the
    edge from the caps' right edges.
56. **LVS: ideal elements.** The stab bench's probe and the estimated wire
    loads (vlb, ilb, cwin, cwg, cwvl, cwvo) cannot be drawn. Fix: note 49;
    the wire loads go with the drawing.
57. **Parasitics of the first drawing** (on the first cut's netlists): VOUT
    carried 83.5 fF of wiring and the extracted jitter at tt was 57.3 ps
    (44.9 on the schematic). Fix: rows reordered, tracks shortened, the
    signal nets on the tracks nearest the devices: 68.7 fF, 55.5 ps.
58. **Magic counts part of every MIM twice.** Its extraction adds a
    capacitance between the two plates (72 fF for a 30 x 27 um cap, 49 fF
    for 22 x 22 um) from metal 4 over metal 3 under the cap, where the cap's
    own top plate shields it (a single MIM cell, extracted alone). It makes
    the extracted C_G about 4.4% high, which reads Rin(10 MHz) at ss 125 C
    about 0.75 ohm high. Not mended: the extraction is the sign-off's.
59. **Tool traps.** A klayout.db Region built from a Layout read inside a
    helper function came back empty once that Layout was freed (keep the
    Layout alive); the kit's Magic device generators exist only under the
    binned names (sky130_fd_pr__res_high_po_0p69_...).

## Overload on the drawn core

60. **The sinks' bare gate line carried the overload into I_B.** With VBN's
    filter cut to 6 k and the sinks' own gate capacitance (note 50), the
    overload's swing at IN (up to 0.5-0.8 V) coupled through the 337 um
    sink's drain-gate capacitance into its gate line, and I_B recovered over
    about 100 ns: VL drifted back at 76 uV/ns 150 ns after the rectangle,
    which the 5 ns high-pass turns into 0.4 mV at VOUT (6.4% of the 1-pe
    amplitude at tt, 10.9% at ss 125 C, drawn core). Fix: 10.8 pF of MIM on
    the line behind the same 6 k (0.13 us): 0.5% at tt, 4.0% at ss 125 C
    (overload bench, drawn core, 0.1 ns step limit).
61. **The overload bench took 18 CPU-minutes a corner on the drawn core.**
    Its 20 ps print step limited every step to 20 ps over 1.4 us of
    transients, and the extracted cells have about eight times the
    schematic's devices (every finger a device). Fix: a 0.1 ns limit; the
    figures moved by less than 2% of themselves (6.35 against 6.46% at tt on
    the netlists of that time), 2.5 CPU-minutes.
62. **The wake bench takes 16-17 CPU-minutes a corner on the drawn core**
    with a 0.2 ns step limit, and about as long with 0.5 ns: ngspice's own
    steps, not the limit, set its cost there. Not mended this issue: the
    time-out is 45 minutes, and the CI's CPU time is a pending item.

## Discriminator and the whole-chain jitter

63. **The discriminator doubled the jitter once it was measured.** With noise
    and slope taken at the preamplifier's output (R9), jitter at tt read
    51.6 ps against 31.3 ps from VOUT alone (schematic; 58.8 ps with the
    drawn core): the fold sinks XS1/XS2 (110 uA on VBN at 2.5 um per 10 uA,
    gm/Id about 11) were 19% of the noise power there, and the 15 k loads
    held the preamplifier to about 0.4 GHz, so its output's slope was 7.8
    times VOUT's against a gain of 12.8. Fix: the pair at L = 0.35 (gm/Id
    about 13), fold sinks on their own line at W/L 1 per 10 uA (gm/Id about
    6), cascodes at 40 uA, loads of about 12.5 k: 40.2 ps at tt, 57.4 and
    61.2 ps at ss 125 C and ff 125 C (schematic), 46.4 / 67.6 / 70.5 ps with
    the drawn core. Still open (pending): the hot corners.
64. **More fold current raised the sinks' share to 31%** while they stayed
    on VBN's density. Fix: their own line (note 63).
65. **Sinks at W/L 0.5, L = 3 sat at the edge of triode** (Vdsat 0.36 V
    against 0.38 V) and their gate-drain capacitance rose to 65 fF. Fix:
    W/L 1 at L = 2.
66. **A fold node at 0.52 V put the pair in triode at ff 125 C** (0.09 V
    across it: gain 2.2, 117 ps). Fix: a 31 k replica resistor, 0.48 V there.
67. **The jitter bench stopped with "timestep too small"** at the photon's
    1 ps edge at ss 125 C for two variants of the sinks; drawing them as
    nf = 6 with their true junctions ran at every corner. The bench has no
    gear integration, unlike fire and fire_noise.

## Threshold reference bench

68. **The vref bench lost 35 of 150 samples in CI** ("the tia is not at its
    operating point": VL at 72 mV, ss -40 C and ff -40 C): an ideal 675 uA
    sink at the mirror's input asked for more than the mirror carries at the
    cold corners, where I_B is near 470 uA, and the operating point found a
    starved mirror. Fix: the sink is a copy of the rcg's I_B sink on VBN, so
    it follows the corner; 60 of 60 samples at ss -40 C and ff -40 C then
    ran (signoff sim, 30 samples each).

## Wake-up, second pass

69. **The sinks' gate line settled with 0.3 us after wake-up.** Probes of
    the bias lines in the wake bench (schematic, ss -40 C) showed VBN
    itself, not only the rcg's filtered copy, 59 mV low 0.6 us after PD
    fell and 17 mV low at 1.0 us, decaying with 0.31 us; VBP, VBC and VREF
    were within 1 mV by then. The line's source was a 5/2 diode at 10 uA:
    its 1/gm of about 10 k in series with the filter's 6 k, into the
    filter's 10.8 pF and the sinks' 9.6 pF of gate, is 0.3 us, so I_B and
    the supply current were 1.7% low at READY (1.97% on the drawn core, CI
    run of b424356). Note 50 had shortened only the filter's part. Fix: VBN
    and VBP at 50 uA (25/2 diodes), VBC at 20 uA over 17.5 k; 95 uA more at
    tt. wake_bias on the schematic: 0.06% at tt, 0.09% at ss -40 C, 0.42%
    at ss 125 C (scratch wake decks with the fix of note 71).
70. **Wide single fingers moved the bias lines.** The first try drew the
    50 uA diodes and their sources as single 25 um fingers: VBP moved by
    40 mV and VL's baseline by 134 mV at tt, because the kit's models are
    binned by width and a 25 um device takes another bin than the 5 um
    unit. Fix: five fingers of the unit's width (nf = 5), as every other
    multiple of the convention's unit.
71. **The wake row compared a photon after a photon with one after
    none.** P4 sits 40 ns after P3 (the hit across READY, D9); the settled
    reference P1 had no photon before it. P3's 18 ns recovery tail through
    the 5 ns high-pass held VOUT 0.5 mV above VREP at P4, and the threshold
    DAC was still recovering from the discriminator's kickback (0.18 mV):
    0.7 mV less overdrive at P4, 26 ps later at VOUT and 84 ps later at the
    preamplifier's output (tt, schematic, with the fix of note 69). Fix: a
    photon P2 40 ns before P1, so that both crossings have the same
    history; the row then reads what wake-up moves. With notes 69 and 71,
    tcross_shift_ps on the schematic: 28.9 ps at tt, 19.8 at ss -40 C, 23.9
    at ss 125 C.
72. **The wake bench stepped at its 0.05 ns limit for 2.55 us.** d_cosim,
    an XSPICE device, sets ngspice's trtol to 1 ("Reducing trtol to 1 for
    xspice 'A' devices"), and with it the error control asked for steps
    near the limit everywhere: 53,000 steps, 11-15 CPU-minutes a corner on
    the drawn core. A 0.2 ns limit alone ran no faster (the error control
    then rejected steps), and forcing fine steps with breakpoint sources
    near the photons ran slower (ngspice cuts the step after each
    breakpoint). Fix: `set xtrtol=7` (the default trtol) and a 0.1 ns
    limit: 27,000 steps. On the drawn core, tt and ss 125 C, tcross_shift_ps
    read 2.6 and 12.1 ps against 13.6 and 1.5 ps at the old settings,
    bias_err_pct within 0.005%, and dv_own_mv within 0.3 mV; a 0.2 ns limit
    with xtrtol moved dv_own by up to 0.64 mV and the shift by 35-48 ps.

## Overload, second pass

73. **The faster VBN line brought the overload back.** With the wake-up fix
    (note 69) the overload row read 6.54% at ss 125 C on the drawn core
    (limit 5; 3.92% before) and 1.73% at tt. Probes of the overload deck
    (schematic, ss 125 C, 10 nH and 0 nH) showed why: the class-AB sink's
    gate FS rose to 0.70 V on the rectangle's leading edge and was released
    by only 20 uA (xmfos), so the 400/0.15 sink kept pulling after the
    regulation loop had caught up, and IN fell to 0.09 V during the
    rectangle and to 0.21 V after its end. There the 337 um sink MB left
    saturation, and its channel charge pulled the filtered sinks' line 11.7
    mV down; the line overshot by 0.3 mV on release and was still 0.23 mV
    high 150 ns later, which the 5 ns high-pass turns into VOUT error as
    I_B settles. The faster line (0.15 us against about 0.3 us) is nearer
    the 150 ns of the reading, so more of that tail reached it. Tried on the
    schematic at ss 125 C (3.45% with the new lines): filter resistor 1 k,
    4.83%; 2.4 k into 27 pF, 2.60% (wake-up error 0.18% at ss -40 C);
    3.5 k into 18 pF, 3.04%; the bleed sinks on the unfiltered VBN, 3.07%;
    they and the follower's sink on VBN, 4.65%; the follower's sink at
    50 uA, 2.72%. Fix at the cause: the follower's sink at 100 uA (10 units;
    it draws nothing at rest, where the follower is off and FS sits at VSS):
    IN's low point at ss 125 C rose to 0.19 V, and the row read 0.51% there
    on the schematic and 0.83-1.67% on the drawn core over the five corners
    (signoff sim, overload bench; worst ff -40 C).
74. **An operating point failed after the fix.** On the schematic netlists
    at ss -40 C the overload deck's operating point failed (gmin and source
    stepping) for every width of the follower's sink tried except the old
    one, and ngspice's transient fallback landed in the bias's zero-current
    state, with IN at 2.35 V; the deck then ran for minutes on that state.
    The start-up bench, which ramps the supply and releases PD, started at
    all five corners with the same netlists: the fault is the operating
    point's, whose bias has a zero-current state. An initial guess on the
    bias core's gate alone mended the schematic and broke the drawn core
    (the whole run's overload deck at ss -40 C ran 8 CPU-minutes on the
    zero state). Guesses on IN and M1's gate as well converged everywhere,
    but hid the planted fault of the swapped amplifier inputs: Newton then
    found the positive-feedback loop's unstable balance, where the AC
    analysis read Rin = 18 ohm, and the fault went uncaught in the whole
    run. Guesses on the bias core's gate and VBN only, with 1000 Newton
    iterations before the fallbacks (itl1; ngspice's default is 100),
    converged the overload deck's operating point at all five corners on
    both netlists (IN 0.339-0.354 V), but the fire deck's later passes at
    ss -40 C and ff -40 C still failed and ran 14 CPU-minutes on the
    transient fallback. Fix: those guesses and itl1, and 1 Tohm from every
    node to ground (rshunt), in the channel harness and the wake and
    fire_noise decks: the fire deck's three operating points at ss -40 C
    then converged at once. The fire_noise deck's second operating point
    (the threshold at its maximum-slope level, the discriminator and the
    driver's latch near their trip points) still failed at ss -40 C from
    pass 1's last state, and the fallback ran past the 10-minute time-out
    in the whole run; a `reset` before pass 2 starts its Newton afresh, and
    the fallback then found the running state in seconds (0 extra pulses
    at ss -40 C, tt and ff -40 C). The startup bench sets no guess.

## Crossing corners

75. **Rin at fast silicon with high resistors, 125 C: 35.3 ohm** (limit 25;
    `make crossings`, drawn core, ff with res and cap high, 1.98 V). The
    locked ff corner pairs fast transistors with low resistors and
    capacitors (16.5 ohm at 125 C); with high resistors the beta
    multiplier's current, which goes as 1/R squared, falls, and so do I_B,
    gm1 and the amplifier's gm, while high capacitors lower the loop's
    unity gain through C_G and the input node. The other crossings hold
    (fire, startup, offset; Rin 8.5-24.4 ohm). Not mended in this issue:
    it stays open (pending row crossing-rin) until the bias's dependence on
    the resistor corner is taken out, for example with a resistor-corner
    compensated reference or an amplifier whose gm does not follow I0.

## Noise at the trailing edge

76. **One photon fired twice at ff 125 C** (fire_noise row, CI run of commit
    81c232c): once the bench's second pass started from a
    reset (note 74), its seeded threshold noise took another realization,
    and the photon at 401.3 ns fired again 0.7 ns after its 7.7 ns pulse
    ended. The bench's noise is 1.0 mV rms (about twice the channel's own
    at VOUT - VTH), the discriminator's hysteresis about 1 mV while HIT is
    high, and ff 125 C has the smallest dV (3.1 mV), so the trailing edge
    is slowest there relative to the noise. Attempt 1: hysteresis of about
    2 mV (the sink on F2 at 2.6 uA): 0 extra pulses and 0 missed photons at
    tt, ss 125 C, ff -40 C and ff 125 C (signoff sim, drawn core), but the
    fire_noise deck's first operating point at ss -40 C then failed, and
    ngspice's transient fallback was still running after 7.5 CPU-minutes;
    not adopted, since the row would have had no value there. Attempt 2:
    the same 2 mV, with the fire_noise deck's shunt from every node at
    10 Gohm: the operating points at ss -40 C then converged (0 extra
    pulses there), but in the whole CI run the photon at 251.3 ns at
    ff 125 C gave a 0.4 ns pulse and fired again at once, on its leading
    edge, where the hysteresis does not act yet; and the model's bench,
    with the model's hysteresis set to match, stopped at ss 125 C under the
    swapped-inputs fault, so that fault went uncaught. Reverted. Open
    (pending row): the leading edge's own noise margin at ff 125 C, where
    dV is smallest.

## Real-number model

77. **The |Zin| fit missed its peak near 130 MHz** (9% rms over
    3 MHz-1.5 GHz, tt) with one loop branch R_LF + s L_LOOP. Fix: two
    further poles in that branch, and the fit held also on the whole
    response from the detector to VOUT: 4.7-7.2% rms over the corners.
78. **One high-pass and three poles left the transimpedance 9% off** (rms).
    Fix: a lead-lag and a fourth pole of its own (the stage's delay above
    1 GHz): 1.9-4.1% rms; the 1-pe crossing at tt went from 78 to 52 ps off
    the transistors'.
79. **A discriminator fitted to ramps alone made the model 83-121 ps
    early.** Fix: a fifth ramp at the model's own 1-pe slope, weighted 3;
    the discriminator model is then within 3 ps on the transistors' own
    VOUT.
80. **The bias settling read a time constant of 0.5 ns** when fitted from
    its 50% and 1% points, because the wake boost overshoots. Fix: the 10%
    and 0.1% points.
81. **tcross_shift_ps made a wake-up take 8 s in Icarus** (239 shadow runs
    of the pulse equations). Fix: a 5 ps shadow step and at most one run
    every 5 ns: 55 runs, 1.7 s.
82. **The discriminator's block run gave a delay of -33 ns** at 8 mV/ns: its
    first ramp overlapped the second's slot. Fix: the first ramp held to
    35 ns.
83. **The transistor channel's VOUT drifts 0.7 mV in the first 10 ns** after
    the operating point, so a photon at 10 ns crossed early. Fix: the
    photon at 20 ns.
84. **The model's 1-pe pulse is about 4% high and 25 ps early** (open, within
    the row): 8.15 against 7.81 mV at tt. The discriminator model is within
    3 ps on the transistors' VOUT, and the fit matches the AC run's own
    response; most of the gap lies between ngspice's AC and transient runs
    of the same channel (a sine at the anode reads 2.1, 1.1 and 0.7% under
    the AC response at 50, 100 and 200 MHz). model_tcross is met (41-69 ps
    against 150 ps), all of it the model early.
85. **The model's wake-up is the bias block's start-up alone** (open): it
    settles within about 0.3 us, so the model's bias_err_pct and
    tcross_shift_ps read near zero at READY; the transistor channel reads
    0.06-0.42% and 4-33 ps there (wake bench). The sequencer's bench around
    the model therefore checks the sequence, not the channel's settling,
    which is the wake bench's.

## Sequencer: flow, sleep current and benches

86. **The stock clock tree cost 20 uA in sleep.** The free-running clock
    went through eight clkbuf_8 (root, two latency-balancing buffers,
    leaves to the clock gate and the synchroniser): the routed logic drew
    20.7 uA asleep at ff 125 C, 1.98 V in ngspice. Cause: the tree builder
    buffers every clock net and balances the gate's branch against the
    registers'. Fix: the tree on the gated clock only (CTS_ARGS -clk_nets
    gclk, clkbuf_2 and clkbuf_4): 1.39 uA.
87. **Hold buffers leaked 0.64 uA each at ss 125 C.** Eight dlygate4sd3_1
    from the hold repair put the pd bench at 6.10 uA at ss 125 C, 1.62 V
    (limit 5): in the kit's ngspice models the cell's W 0.42 / L 0.5
    pfet_01v8_hvt leaks 0.64 uA there (1 nA at ff 125 C; the kit's Liberty
    gives 3.6 nA at ss 100 C); other buffers leak 10-20 pA. Fix:
    dlygate4sd3_1 not used; clkdlybuf4s50_1 takes its place: 0.97 uA.
88. **The bench's first run failed every cycle.** Icarus 13.0 returned 1
    from $isunknown of a known concatenation ({1,1,0}): 835 false failures;
    and the reset test's sum of three 1-bit flags wrapped (three unknown
    outputs printed 1). Fix: a reduction XOR compared with x, and
    $countones. Found with planted RTL mutants, each of which then failed a
    bench.
89. **Reset checks at 0.1 ns failed on the routed netlist.** RST_N reaches
    the outputs through the input buffer, the reset synchroniser, a hold
    buffer, the state flop and the output buffer (about 0.6 ns). Fix: both
    benches allow 1 ns, as after a clock edge.
90. **The sequencer draws 1.39 uA asleep** at ff 125 C, 1.98 V against D5's
    1 uA (open, pending seq-sleep): the clock gate (0.36 uA) and the two
    synchroniser flops (0.47 uA each) still see the 40 MHz clock while EN is
    awaited; leakage is 0.1 uA. The pd row is met (2.53 uA).

## Design review of the drawn channel (R13, R16, R17, R18)

Figures in this section come from `signoff sim signoff/yantor.toml` runs of
this session, one bench at one corner (schematic where the note says so,
otherwise rcg and tia drawn and extracted); the attempts on the front end
ran on copies of the project with the netlist edits named.

91. **Ten times R_L in R_C passed more of the front end's low-frequency
    noise (R18).** With C_C kept at 1 pF, R_C at 21 k raised VOUT's slope
    from 20.4 to 23.7 mV/ns at tt (schematic) but its noise from 632 to
    772 uV rms: the high-pass's corner fell from 32 to 8 MHz and let more
    of the regulation loop's 10-100 MHz band through, so VOUT's own jitter
    rose from 31.0 to 32.5 ps (43.5 to 45.4 at ff 125 C) and only the
    discriminator's relative share fell. With C_C at 0.5 pF (10 ns) the
    overload row stayed met (3.0% at ss 125 C on one sample) and VOUT's
    jitter read 32.2 ps at tt and 45.0 at ff 125 C; with C_C 1 pF at 21 k
    or 30 k the overload row failed (5.8-497%). Fix: R_C = 21 k with C_C
    chosen for a corner near the old one by the coupling sweep
    (`make coupling-sweep`, section "Output coupling" of the design
    document); the overload photon (note 96) decided between 0.25 and
    0.5 pF.
92. **Narrow loads starved the regulation amplifier's pair of headroom
    (R13, first attempt).** Loads and output devices at 20/1 in place of
    60/1 (a third of their gm, so a third of their noise current) lifted X
    and Y from 0.58 to 0.72 V at ff 125 C; the low-Vt pair, whose sources
    sit at 0.83 V there, fell into triode (Vsd 0.10 V against Vdsat 0.26
    V), the loop's unity gain fell to 14 MHz and Rin(10 MHz) rose to 46.8
    ohm (schematic). VOUT's jitter fell from 45.0 to 36.5 ps only because
    the loop had given up.
93. **A standard-Vt pair put the tail out of saturation at ss -40 C, and
    spread the loop's unity gain over the corners (R13, second attempt).**
    With pfet_01v8 for the pair (its sources 0.45-0.65 V higher), the pair
    stayed saturated at ff 125 C (Rin 8.8-14.4 ohm), but at ss -40 C, 1.62
    V the tail kept 0.14 V of Vsd against 0.21 V of Vdsat (Rin 28.2 ohm with
    narrow standard-Vt loads), and the gain-bandwidth went from 29 MHz at
    ss 125 C to 70 MHz at ff -40 C: with C_G at 8 pF Rin(10 MHz) read 30.8
    ohm at ss 125 C, with 6.4 pF the noise at ff 125 C came back (46.4 ps at
    VOUT) and the phase margin fell to 40-44 deg (schematic, six variants
    of pair width, bleed current, load width and C_G).
94. **A wider low-Vt pair went into triode at the hot corners (R13, third
    attempt).** 600/0.35 in place of 300/0.35 (weak inversion, gm/Id up),
    with the bleeds at half their current, left the pair 0.09-0.15 V of Vsd
    against 0.13-0.19 V of Vdsat at ss and ff 125 C: Rin(10 MHz) 22-43 ohm
    there, and 126 ohm with no bleeds (schematic).
95. **What worked (R13): the amplifier scaled at the same densities.** At a
    fixed unity gain the amplifier's input noise power goes as 1/I: every
    noise current (pair, loads, bleeds, output devices) grows as the
    current, the pair's gm squared as its square. The tail (52 fingers,
    1.04 mA at tt), the pair (440/0.35), the bleeds, the loads and output
    devices and the turn-round mirror went to 1.5 (loads and mirror 1.33)
    times the first cut's, and C_G from 6.4 to 9.6 pF: VOUT's own jitter
    fell from 45.0 to 40.7 ps at ff 125 C and from 43.2 to 40.0 ps at ss
    125 C (schematic), 41.2 and 41.5 ps on the drawn core; Rin(10 MHz) 23.8
    ohm at ss 125 C and the phase margin 46.6 deg at ff -40 C on the drawn
    core; the channel draws 3.0 mA at tt (5.39 mW), 0.4 mA more.
96. **A photon 150 ns after the overload crossed 82-97 ps early at tt
    (R16's new row).** The rectangle kicks the sinks' filtered gate line
    (vbnf +0.5 mV at 400 ns, recovering with its 0.13 us), so I_B and VL
    (+4.2 mV at 400 ns) are still moving; through a 10 ns high-pass VOUT
    sits 0.45 mV nearer the threshold, and the photon's foot, where the
    slope is small, reaches it about 80 ps sooner. Fix: the high-pass at
    about 5 ns (C_C 0.25 pF with R_C 21 k): 7.8 ps at tt, 41.9 ps at ss
    125 C (drawn core).
97. **The stab bench lost its operating point at ss -40 C** once the VREP
    buffer had moved into the bias block: Newton failed, gmin and source
    stepping failed, and ngspice's transient fallback landed at IN = 2.4
    V with the loop open (fu not found). The circuit is unchanged; the
    bias's zero-current state and the loop make Newton's path fragile.
    Fix: the channel harness's settings in the stab deck too (guesses on
    the bias core and VBN, 1000 iterations, 1 Tohm to ground). Design
    review R16 asks for benches without them; that needs a DC-unique
    start-up and stays open (pending op-harness).
98. **The drawn core cost a fifth of VOUT's slope (R17)** (16.2 against
    20.4 mV/ns at tt). Cause: spines and full-length tracks on vl, VOUT and
    IIN, supply tracks under C_C's bottom plate, first-metal straps along
    the cascode drains. Fix: the tia redrawn (C_C beside the resistor row
    with a plate of its own, the cascode row flipped towards R_L and C_C,
    the mirror A A B A B A B A A, local third-metal jumpers in place of
    spines, the mirror's and M1's drains in local interconnect): 18.1
    against 20.4 mV/ns at tt (0.886), 13.1 against 14.4 at ff 125 C
    (0.911). What is left is mostly C_C's bottom plate (about 11 fF on
    VOUT a pF) and the strips' fringe onto the cascode gates.

## Discriminator without a fold and VREP at 0.9 V (R12)

Figures from the discriminator's helper's `signoff sim` runs of this session
on the drawn core (front end of the commit before the amplifier's scaling).

99. **The new preamplifier's operating point stalled at ss -40 C.** The
    jitter bench fell to ngspice's transient fallback and ran past 6
    minutes. Cause: the hysteresis switch at the sink's source left its node
    floating when open, and a drain node of the pair was held only by
    leakage while its device was off. Fix: 0.25 uA keepers on both nodes
    and a matched, never-switched copy on the other side (no offset); all
    eight threshold depths from 3 mV to 0.2 V then converge at ss and ff
    -40 C.
100. **A 1.9 GHz preamplifier took 17% of the noise power** for no slope.
     Fix: about 10 fF across G1 and G2 (0.8-1.3 GHz).
101. **The pair at L = 0.25 put 110 fF on VOUT** and cost 9% of its slope
     against C_C. Fix: L = 0.15 (82 fF).
102. **The discriminator's share was 12.8% at ff 125 C with a 300 uA tail**
     (10.9% at 450 uA). Fix: 560 uA.
103. **VREP buffers that did not fit 0.9 V:** a unity five-transistor buffer
     cannot put out 0.84 V from its low-Vt pair's side; a standard-Vt PMOS
     pair left its tail in triode at ss -40 C; a symmetrical OTA with
     standard-Vt diodes at a 0.28 V reference put its pair in triode. Fix:
     a PMOS pair at the reference's level with the gain in the feedback.
104. **VREP = 3 x 0.9 VREF missed the wake row (97.8 ps at ss -40 C).**
     VREF recovers with about 180 ns after power-down; three times that
     left VREP 1.1 mV low at READY. Fix: the reference tapped in the middle
     of the divider's upper resistor, half of it from the diode's gate,
     gain 7/4 (36.6 ps in the helper's run, 52.1 ps on this session's last
     netlist: still open, pending).
105. **Splitting the divider's upper resistor added a pair of heads** and
     moved VREF by 2 mV. Fix: each half 39.14 um; VREF within 0.2 mV.
106. **A Miller two-stage VREP amplifier rang after the overload's kick**
     (+56 mV, then -27 mV): overload 9.7% at ss 125 C; its earlier 2.3% had
     passed only because the ring crossed zero near the old 400 ns reading
     (what design review R16 warned of). Fix: a one-pole current-mirror OTA
     (B = 2): 0.55%.

## Hold-off and one pulse a photon (R14)

From the driver's helper's runs of this session (extracted core).

107. **A single 1/2 sink for the hold-off read 20% low** and spread 3.3x
     over the corners (hold-off 7.5-29.6 ns). Fix: two 2.5/2 devices in
     series (8-24 ns).
108. **A precharge NAND on HIT delayed the 1-pe edge by 35 ps.** Fix: a
     single minimum inverter (HITB) as HIT's only new load: 14-18 ps.
109. **The hold-off bench at a fixed 3.9 mV threshold left its photons
     under the threshold at ff 125 C.** Fix: the corner's maximum-slope
     level, and a check that the photon inside the hold-off does fire HIT.
110. **fire_noise's noisy level search set dV 0.4 mV too deep** and a photon
     was missed. Fix: the search pass without noise.
111. **Three resets in fire_noise gave three identical noise runs:** every
     `reset` re-seeds from the sign-off's fixed seed, and a deck may not set
     its own. Fix: three trrandom sources spliced in one 5.1 us run (34, 33
     and 33 photons); one reset, whose operating point at ss -40 C had
     fallen back to a 9-minute transient solve with three.
112. **A 10 ps hand-over between noise sequences, and a ramp ending on the
     2 ns grid, stopped runs** ("timestep too small"). Fix: a 1 ns
     hand-over off the grid. The model bench's discriminator deck stopped
     the same way at ss -40 C once the hold-off timer ran (its ramps also
     fell inside the hold-off): 80 ns slots and a 10 ps step limit.
113. **The first whole CI run of this issue failed two planted faults'
     patches:** rin_inputs_swapped no longer applied to the redrawn core
     and the scaled amplifier. Fix: the patch regenerated against both.

## Start-up after an interruption of VDD

From this session's `signoff sim ... startup` runs (drawn rcg and tia) and
bias-only scratch decks at the five corners.

114. **A VDD interruption with PD low left the channel dead with READY
     high** at ss -40 C, 1.62 V: VDD to 0 V for 0.5 us or to 0.5 V for 2 us
     (0.1 us edges), VDDD steady. 2 us after VDD returned the bias lines
     were 481% and 285% off settled and a 1-pe photon gave no OUT edge (the
     startup bench's new cases d and e, row startup_supply_dip; tt, ss
     125 C and both ff corners recovered). Cause: the start-up's gate node
     su was discharged only by PD. During the interruption it fell to
     0.66 V through the sense device's drain junction and coupled back to
     0.90 V when VDD returned, under the slow cold pfet's threshold, so the
     start-up stayed off; with PD low the zero-current state was a DC state
     of the bias (a bias-only transient from that state with su at VDD
     stayed dead at every corner). The startup bench had ramped VDD only
     from 0 V with every node at 0 V. Fix: su made a current comparator, a
     sense copy of four times the core current (20/2) against a single
     0.5/20 nfet sink, on while PD is low (1.7-6.7 uA), so the start-up
     re-arms whenever the core stops. Both cases restart at the five corners
     and at the four resistor-and-capacitor crossings and the two supply
     crossings of `make crossings`'s corners (startup bench alone); the same
     bias-only transient restarts at every corner; the planted fault
     startup_gate_tied still fails the startup row (ss -40 C and ff 125 C).
115. **The first sink, 0.42/20, gave no operating point at ss**: the kit's
     ss models for that bin read a false 3.2 mA at 125 C, 1.62 V and NaN at
     Vds = 0. Fix: w = 0.5 (a sane bin, 1.7 uA at ss 125 C).
116. **A single 0.42/20 sink against a one-unit (5/2) sense device pulled
     su to 0.99 V at ff -40 C, 1.98 V** with the core running (the sink's
     current rises with VDD and falls with I0's ratio to it). Fix: two
     sink devices in series and a two-unit sense device: su 12-40 mV under
     VDD at the five corners.
117. **The dip cases' photon did not fire at ff 125 C, 1.62 V** (a supply
     crossing) at VTH = VREP - 5 mV, although the bias had restarted
     (lines within 0.0001%): the 1-pe pulse is smallest there. Fix: the
     failing case's own VREP - 4 mV, which fires there and at the five
     corners.
118. **Without their operating-point settings the benches still lose
     Newton at the cold corners**, though the bias's zero-current state is
     gone. Each deck's `.control` replaced by one `op`, with and without
     the guesses, 1000 iterations and 1 Tohm, at the five corners: with PD
     low every deck lands in the running state, but at ss and ff -40 C
     Newton, gmin and source stepping failed in the fire, rin, jitter,
     overload, stab, fire_noise, holdoff and wake decks (in one or both),
     and ngspice's transient fallback returned points that had not settled:
     supply current 1.4% off at ss -40 C in the overload deck, HIT 10-22 mV
     off its rail at ff -40 C in the overload and stab decks. The settings
     stay (pending op-harness); they now guide Newton only, as no false
     state is left for it to find.
119. **wake_tcross at ss -40 C moved from 52.1 to 58.8 ps with the mend** (68.2 ps once the sink moved to the PD complement, note 120)
     (`signoff sim ... wake --corner ss_cold`, the old and the new bias on
     the same netlists). The bias lines at READY are no further from
     settled (VREP 0.133 against 0.141 mV off, supply current 0.037
     against 0.040%, the startup deck's PD release at ss -40 C); the
     ideal-comparator shift is 11.2 against 11.3 ps (11.8 with the final
     sink). The change is in the discriminator's and driver's delay at a
     few mV of overdrive: at READY it reads 2.934, 2.938 and 2.942 ns on the
     old bias, the first sink and the final one, and the settled photon's,
     long before the power-down, 2.882, 2.880 and 2.873 ns, though the
     settled channel differs only by the sink's few uA. The wake deck's own
     comparison of step settings gives the shift as settled to about 10 ps.
     The row was already missed there (pending wake_tcross); the other
     corners read 3.3-20.7 ps with the first sink.
120. **With the sink's gates on VDD, the first whole CI run lost the
     operating point at ss -40 C** in the fire deck's second pass and the
     overload deck (Newton, gmin and source stepping failed; the transient
     fallback stopped, "timestep too small"), and CI took 142 CPU-minutes.
     One `op` of the fire deck at that corner: with the old start-up,
     dynamic gmin stepping converged (7 s); with the sink on VDD, gmin
     stepping failed and source stepping converged (20 s); with the same
     sink's gates on the PD complement, plain Newton converged (3 s), and
     the whole fire deck ran in 25 s with no fallback. Fix: the gates on the
     PD complement (the same node as VDD while PD is low). The fire, rin,
     jitter, overload, offset, stab, holdoff, fire_noise, startup and trip
     benches then ran at ss and ff -40 C with no operating-point failure.
121. **The planted fault rin_inputs_swapped_model crashed the model bench
     instead of failing model_rin** (that CI run): at ff -40 C the
     transimpedance fit's first pass drove TAU_Z to zero and the second
     refused a zero start, and at ss 125 C the ramp shaped as the model's
     1-pe pulse (3.6 mV deep) gave no OUT edge, an error. Fix: the fit's
     zero restarts from a tiny positive value, as the Zin fit's already
     did, and a pulse-shaped ramp that does not fire is "no figure" (the
     model_tcross row then fails as not measured) rather than an error; a
     fixed ramp that does not fire is still an error.
122. **The pd bench took 22 minutes at ss 125 C in that CI run** (60-110 s
     at the other corners; the old bias's run 2 minutes): with PD high both
     sink devices are off and the node between them was held by leakage
     alone. Fix: a small PD clamp on that node (the block's other PD clamps
     are alike); the pd bench's deck at ss 125 C then ran in 48 s, and
     pd_current is unchanged (0.90-2.35 uA over the corners).
123. **The PD clamp of note 122 moved other benches' numerics** (CI run of
     ce42d13): the jitter deck at tt stopped at the photon's edge
     ("timestep too small"), fire_noise at ss -40 C ran past its time-out,
     and the added device shifted every later mismatch draw, so trip_drift
     read another set of seeds (0.70 mV, 14 of 150 over 0.5 mV). Fix: no
     middle node at all, a single 0.5/20 sink on the PD complement against
     a four-unit sense device (the same 3-12 times margin and the same
     0.08-0.32 I0 threshold); the jitter deck at tt, fire_noise at ss
     -40 C, fire and overload at ss -40 C and the pd bench at the five
     corners then ran without a stop, the startup rows hold at the five and
     the crossing corners, and startup_gate_tied is caught.
124. **fire_noise ran past its 10-minute time-out** at three corners in the
     CI run of 0301a75 (the two that finished took 9.3-9.8 minutes), and so
     did the bench at tt with the bias before the start-up's mend and with
     it, side by side beside five other runs. The bench had sat near its
     time-out before (7.3-9.4 minutes in the CI run of deb1aba). Fix: its
     time-out at 40 minutes, as the wake bench's, so that a machine of two
     cores has room; its CPU time stays in the pending ci-time row.
125. **The swapped-inputs fault still stopped the model bench at ss
     125 C** in the same run: the discriminator's first ramp fired, and at
     the fault's dV of 1.83 mV, under the hysteresis, HIT stayed high, so
     the second ramp had no OUT edge. Fix: any ramp without an edge is "no
     figure" (model_tcross then fails as not measured); under the fault
     model_rin reads 2.0-275 ohm over the five corners, two over its limit.
126. **trip_drift is met in the CI run of 40f928e (0.45 mV at worst, every
     one of the 30 seeds at the five corners) where it was missed before
     (0.57-0.62 mV at ss -40 C).** Nothing in the discriminator changed: the
     start-up's sink added a device to the bias, and ngspice's fixed seeds
     then give every later device another mismatch draw, so the row read
     another set of 30 samples (with the PD clamp of note 122, one more
     device, it read 0.70 mV). Design review R15's own fix, the
     preamplifier's loads drawn wider, is still not done; the row's margin
     is a matter of the draw.
