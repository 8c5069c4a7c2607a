* disc: leading-edge discriminator of YANTOR.
* HIT is high (VDD) while INP (the TIA's VOUT, 0.15-0.40 V) is below INN (VTH).
* Folded cascode preamplifier with resistor loads, nfet differential stage with
* an lvt pmos mirror, a pmos common-source stage matched to that mirror (its
* trip tracks the mirror, so no inverter threshold enters the offset), one
* inverter. About 360 uA at tt (tail 190, cascode branches 2 x 40, stage 2
* 40, stage 3 20, VCN and VSN replicas 2 x 10; the channel's 3.0 mA
* ceiling at tt leaves about 0.4 mA more). Hysteresis about 1 mV, on only
* while HIT is high. The jitter bench reads noise and slope at G1 - G2: stage 1 is sized
* for that figure (gm of the pair up, gm of the fold sinks down, loads and
* fold node faster), stage 2 and 3 decide.
* Power-down (PD high): local copies of VBN/VBP are cut and parked, every
* VDD-VSS path has an off standard-Vt device; HIT held low.
* Sizes in um. Bias convention: VBN/VBP users are L=2, 5 um per 10 uA, drawn as
* 5 um fingers.
.subckt disc VDD VSS PD INP INN VBN VBP HIT

* ---- power-down -------------------------------------------------------------
* PD complement; pfets off in power-down use L>=0.2 (L=0.15 pfets leak
* ~0.2 uA/um at ff, 1.98 V, 125 C)
XIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* local bias lines: pass nfets (their Ron with the mirror gates, 1.5 and
* 2.3 pF, is a few-ns filter), parked at VDD / VSS in power-down. VBN sits at
* ~0.77 V: a standard-Vt pass (Vgs 0.85 V, body effect) is nearly off at ss
* -40 C and wake took 1.4 us, so that one is lvt (wake 120-150 ns)
XPSP VBPL PDB VBP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPUP VBPL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPSN VBNL PDB VBN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDN VBNL PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- stage 1: folded cascode, pmos lvt input pair ---------------------------
* tail 190 uA (19 x 10 uA); Vsd >= 0.36 V at ss -40 C with INP = 0.40 V
XMT TS VBPL VDD VDD sky130_fd_pr__pfet_01v8 w=95 l=2 nf=19 ad=14.5 as=14.5 pd=106 ps=106
* input pair: 30 um2 each for ~2.8 mV sigma (Avt 10.9 mV.um, pfet lvt);
* L=0.35 (the lvt minimum) for gm/Id ~13 at 95 uA (1.2 mS at tt; L=0.6 gave
* 8.4). Body at VDD: the body effect lifts TS, so F stays below TS - Vdsat
* at ff 125 C. Cin 63 fF at tt (INP alone, 100 MHz; 122 fF before).
XM1 F1 INP TS VDD sky130_fd_pr__pfet_01v8_lvt w=86 l=0.35 nf=8 ad=12.5 as=15.6 pd=88.3 ps=110
XM2 F2 INN TS VDD sky130_fd_pr__pfet_01v8_lvt w=86 l=0.35 nf=8 ad=12.5 as=15.6 pd=88.3 ps=110
* fold sinks 135 uA (95 of pair + 40 of cascode branch) from their own line
* VSN: W/L 1 per 10 uA, strong inversion, so gm/Id ~6 (0.9 mS; on VBN's
* 2.5 per 10 uA they ran at gm/Id ~11 and were the largest noise source);
* Vdsat 0.26 V at tt, 0.37 V at ss 125 C, under F. Less drain area on F.
XS1 F1 VSN VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=2 nf=6 ad=3.92 as=5.22 pd=28.7 ps=38.3
XS2 F2 VSN VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=2 nf=6 ad=3.92 as=5.22 pd=28.7 ps=38.3
* VSN: 10 uA from VBPL into a sink replica; off with VBPL in power-down
XSB VSN VBPL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
XS0 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* parks VSN in power-down
XPDS VSN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* cascodes 40 uA (4 x replica), short for low C at G and F (F pole ~1.4 GHz)
XC1 G1 VCN F1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XC2 G2 VCN F2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* VCN: 10 uA into a cascode replica over ~31 kohm: F at 0.35 V at tt (0.26 at
* ss -40 C, 0.48 at ff 125 C), above the sinks' Vdsat and 0.2 V or more
* under TS at INP = 0.28 V
XCB VCN VBPL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
XC0 VCN VCN FR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC FR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=33
* loads ~12.5 kohm to VDD: gain ~10 to G, 0.85-1.2 GHz to G, no Vt mismatch;
* G at VDD-0.5 V (0.99 V at ss 125 C, 1.62 V: stage 2 keeps its tail)
XRG1 G1 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=9.2
XRG2 G2 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=9.2

* ---- stage 2: nfet pair, lvt pmos mirror; B high while G1 > G2 -------------
* tail 40 uA (4 x 10 uA); small pair: its offset is divided by stage 1's gain
XT2 T2 VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
XN1 E G1 T2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 B G2 T2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt mirror: E stays above T2 at ss -40 C (a pfet_01v8 diode would not)
XP1 E E VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35 ad=0.304 as=0.304 pd=2.68 ps=2.68
XP2 B E VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35 ad=0.304 as=0.304 pd=2.68 ps=2.68

* ---- stage 3: pmos CS matched to XP1 (trips at B = E), 20 uA sink ----------
XP3 C B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35 ad=0.304 as=0.304 pd=2.68 ps=2.68
XN8 C VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
* C high in power-down, so HIT is low
XCU C PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output inverter: strong pfet, weak nfet, so HIT rises early on C's fall
XI2P HIT C VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N HIT C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- hysteresis --------------------------------------------------------------
* while HIT is high, ~1.3 uA leaves F2 (0.65/2 from VBNL): INP must rise
* ~1.3 uA/gm1 = about 1 mV above INN to release HIT; the switch sits at the
* source so HIT's edge does not kick F2
XHS F2 VBNL HN VSS sky130_fd_pr__nfet_01v8 w=0.65 l=2 ad=0.189 as=0.189 pd=1.88 ps=1.88
XHW HN HIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends disc
