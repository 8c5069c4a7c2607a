* bias: YANTOR bias block, first cut.
*
* Beta-multiplier (constant-gm) reference, resistor in res_high_po, 1.8 V
* devices only. Core branch current I0 = 5.0 uA at tt (3.4 uA ss -40, 5.1 uA
* ss 125, 5.2 uA ff -40, 7.9 uA ff 125; moderate inversion, constant gm*R).
* Lines, at the shared bias conventions' density (5 um per 10 uA at L = 2):
*   VBN   diode nfet_01v8 W/L = 25/2 carrying 10*I0 = 50 uA
*   VBP   diode pfet_01v8 W/L = 25/2 carrying 10*I0 = 50 uA
*   VBC   a replica of the tia mirror's device over 17.5 k, 4*I0 = 20 uA: VDD - VBC ~ 1.0 V at tt
*   VREF  0.475 x Vgs of an nfet diode at the core's density: 0.346-0.358 V
*         over the five corners (the diode's Vth falls as I0 rises)
*   VBL   (gr + VREF)/2, a tap of the same divider; VREP = 1.75 VBL, buffered
* Start-up: xmsu injects into VN while node su is low. su is a current
* comparator: a copy of four times the core current (xmsc) pulls it up, a
* weak sink (xmsk, 1.7-6.7 uA over the corners, on while PD is low) pulls it
* down. While the core runs (3.4-7.9 uA), xmsc wins by 3-12 times, su sits
* 12-40 mV under VDD and xmsu is off; whenever the core carries no current
* (after a power-on, a PD pulse or an interruption of VDD) the sink pulls su
* low and xmsu starts the core again. With PD low the running state is the core's only state.
* Every PD pulse also pulls su to VSS at once (xmsr, D8).
* Wake boost: after each PD release, VBP is pulled down and VBN up by a
* one-shot switch path until a detector (a tenth of the line's diode, gate on the
* line) outruns a reference set to 0.7 of its final current; the reference is
* then switched off, so the one-shot draws no static current either. Armed
* by PD, like the start-up.
* Power-down (PD = 1): VBN, VREF to VSS; VBP, VBC to VDD; core VN to VSS,
* VP to VDD; every VDD-VSS path has a standard-Vt device that is off.
* Supply current at tt: about 0.39 mA (core 10 uA, VBN 50, VBP 50, VBC 20, VREF
* 20, the VREP amplifier 250, the start-up's sink 3).
*
* Ports: VDD VSS PD VBN VBP VBC VREF VREP (VREP, more than the plan's list:
* the discriminator's rest level, buffered)
.subckt bias VDD VSS PD VBN VBP VBC VREF VREP

* ---- local PD complement (small; L = 0.5 keeps its leakage low at ff 125)
xmip pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- core: beta multiplier, K = 4
* unit nfet 2.5/2 at I0 = 5 uA: same density as the VBN diode (25/2 at 50 uA)
xmn1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* four units of xmn1 (K = 4): I0*R = Vgs1 - Vgs2 = 81 mV at tt
xmn2a vp vn ns VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2b vp vn ns VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2c vp vn ns VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2d vp vn ns VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* R = 16 kohm (48 squares): sets I0 = 5.0 uA at tt, so VBN and VBP carry 50 uA
xrs ns VSS VSS sky130_fd_pr__res_high_po w=0.69 l=33
* pfet mirror 5/2 at 1 uA/um: wide, so VP keeps xmn2 saturated at ss -40, 1.62 V
xmp1 vn vp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2 vp vp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* PD clamps of the core (small: they only hold nodes at a rail)
xmpd1 vn PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd2 vp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- start-up
* standard-Vt switch: the start-up path is open in PD
xmsw sw PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start-up device: 12-40 uA into VN while su is low (a quick start at ss -40); off once su reaches VDD
xmsu vn su sw VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sense: four units of xmp2 (13.6-31.6 uA available at the core's current),
* at L = 2 so it tracks the core; su rises once the core passes 0.08-0.32 of I0
xmsc su vp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=3.63 pd=21.2 ps=26.5
* weak sink, gate on pdb (VDD while PD is low, so it follows VDD through an
* interruption): one 0.5/20, 1.7 uA at ss 125 C to 6.7 uA at ff -40 C, 1.98 V;
* it discharges su's ~0.1 pF in well under 0.1 us when the core stops.
* Static cost only while the core runs (through xmsc); none in PD. (The
* 0.42/20 bin of the kit's ss models gives a false mA at 125 C and no
* operating point at Vds = 0: hence w = 0.5. With the gate on VDD, Newton
* failed at ss -40 C in the fire and overload decks; two devices in series
* left a node floating in PD, which slowed the pd bench twentyfold.)
xmsk su pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* re-arm: su to VSS within a few ns of every PD pulse (200 ns is ample)
xmsr su PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10-30 fF MOS capacitor on su: keeps xmsu on through a 10 ns VDD ramp
xcsu VSS su VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- VBN: 10*I0 into a diode at the convention's density
* ten units of xmp1: 50 uA
xmbns1 VBN vp VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7
xmbns2 VBN vp VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7
* VBN diode 25/2 at 50 uA (1/gm ~ 2 k): the rcg's sink-gate filter (6 k)
* and its 19 pF of MIM and gates settle in ~0.15 us after wake-up; a 5/2
* diode at 10 uA left 0.3 us and 1.7% of bias error at READY, ss -40 C
xmbn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7
* PD: VBN to VSS (6 pF of users' gates in a few tens of ns)
xmbnpd VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- VBP: 10*I0 out of a diode at the convention's density
* ten units of xmn1: 50 uA
xmbps1 VBP vn VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=2 nf=5 ad=2.18 as=2.18 pd=16.7 ps=16.7
xmbps2 VBP vn VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=2 nf=5 ad=2.18 as=2.18 pd=16.7 ps=16.7
* VBP diode 25/2 at 50 uA: about 9 pF of users' gates settle in tens of ns
xmbp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7
* PD: VBP to VDD; wide, so 8 pF reaches VDD within a 200 ns PD pulse
xmbppd VBP pdb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- VBC: replica of the tia's mirror device over a resistor
*   I_BC = 4*I0 = 20 uA (xmbcs, four units of xmn1). xmbc1 is a pfet_01v8_lvt
*   at the tia mirror's density (4.4/0.5 at 20 uA: 4.6 uA/um), so its Vsg
*   follows the mirror's over corners; the 17.5 k res_high_po adds about
*   0.35 V, so VDD - VBC = Vsg(mirror) + 0.35 V and the mirror devices
*   under the low-Vt cascodes keep about 0.35 V of Vsd at every corner.
*   20 uA: the line slews its ~3 pF of cascode gates from VDD in ~0.1 us
* standard-Vt sink: the VDD-VSS path is off in PD although xmbc1 is low-Vt (D12)
xmbcs VBC vn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=4 ad=1.45 as=2.18 pd=11.2 ps=16.7
xmbc1 bcm bcm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 nf=4 ad=0.638 as=0.957 pd=5.56 ps=8.34
xrbc  bcm VBC VSS sky130_fd_pr__res_high_po w=0.69 l=20
* PD: VBC to VDD
xmbcpd VBC pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- VREF: divided Vgs of a diode at the core's density
* four units of xmp1: 20 uA into gr
xmrs1 gr vp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrs2 gr vp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrs3 gr vp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrs4 gr vp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 3 units of xmn1 for the 15 uA left after the divider: gr ~ VN, whose
* Vth drop and I0 rise cancel over temperature and process (0.73-0.75 V)
xmr gr gr VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.175 as=2.175 pd=16.08 ps=16.08
* divider 0.475 (79 k + 72 k, 5 uA): ratio of like resistors, so the
* sheet-resistance corner cancels; its 38 kohm source and the rcg's local
* filter (16 k, 1.8 pF) give VREF's line a 100 ns time constant (D3)
* the upper leg is tapped at its middle for VBL, (gr + VREF)/2 = 0.54 V,
* VREP's reference: half of it comes from gr, which settles after wake-up
* much sooner than VREF's filtered line; the ratio holds over the corner.
* Each half is 0.49 um short of 79.25/2, for the second pair of heads: VREF
* is as before (the rcg's gain at ff 125 C moved with a 2 mV shift)
xra1 gr vbl VSS sky130_fd_pr__res_high_po w=0.35 l=39.14
xra2 vbl VREF VSS sky130_fd_pr__res_high_po w=0.35 l=39.14
xrb1 VREF vb0 VSS sky130_fd_pr__res_high_po w=0.35 l=14.35
xrb2 vb0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=57.4
* PD: VREF to VSS (gr follows through xra and the diode)
xmrpd VREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- VBP wake boost (one shot; 8 pF would otherwise slew at 50 uA for ~0.2 us)
* detector: a tenth of the VBP diode, 5 uA when VBP is settled
xmdp dp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* its reference, 0.7 of the detector at VBP's final value (0.8 unit of xmn1, 3.5-4 uA),
* switched off by ep once tripped; 0.7 leaves margin for mismatch, so it always trips
xmdprs dp ep dpr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdpr dpr vn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* arm: dp to VSS in PD
xmdppd dp PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ep = not dp: high while VBP is far above its value
xmepp ep dp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmepn ep dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* boost sink, 35-115 uA peak over corners; pdb opens it in PD (no path from VBP's PD pull-up)
xmbpbs VBP ep bpb VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbpbc bpb pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- VBN wake boost (one shot; 19 pF behind 6 k at 50 uA would take ~0.3 us)
* detector: a tenth of the VBN diode, 5 uA when VBN is settled
xmdn dn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* its reference, 0.7 of the detector (0.6 unit of xmp1, 3.5 uA), switched off by enb once tripped
xmdnrs dn enb dnr VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdnr dnr vp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* arm: dn to VDD in PD
xmdnpd dn pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enb = not dn: low while VBN is far below its value
xmenp enb dn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenn enb dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* boost source, 20-65 uA peak over corners; PD opens it in PD
xmbnbs VBN enb bnb VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbnbc bnb PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- VREP: vbl filtered, amplified by 1.75 ---------------------------------------
* filter: 16 k x 1.8 pF keeps the bias lines' noise off the threshold
xrt1   vbl   vtgt VSS      sky130_fd_pr__res_high_po  w=0.69 l=32
xct    vtgt  VSS           sky130_fd_pr__cap_mim_m3_1 w=30  l=30
* current-mirror OTA, B = 2, non-inverting gain 1.75 (VREP = 1.75 vbl,
* 0.90-0.93 V): a low-Vt pfet pair at vbl's level into nfet diodes, copied
* twice to VREP (one through a pfet mirror); VREP is its only high-impedance
* node, so its 5 pF sets the one pole (unity gain near 30 MHz); 250 uA at tt
xmbt   vbt   VBP  VDD VDD  sky130_fd_pr__pfet_01v8     w=40  l=2   nf=8 ad=5.8  as=6.53 pd=42.3 ps=47.6
xmbp1  na    vfb  vbt VDD  sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5 nf=4 ad=5.8  as=8.7  pd=42.9 ps=64.4
xmbp2  nb    vtgt vbt VDD  sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5 nf=4 ad=5.8  as=8.7  pd=42.9 ps=64.4
xmbn1  na    na   VSS VSS  sky130_fd_pr__nfet_01v8     w=10  l=1   nf=2 ad=1.45 as=2.9  pd=10.6 ps=21.2
xmbn3  pc    na   VSS VSS  sky130_fd_pr__nfet_01v8     w=20  l=1   nf=4 ad=2.9  as=3.63 pd=21.2 ps=26.5
xmbn2  nb    nb   VSS VSS  sky130_fd_pr__nfet_01v8     w=10  l=1   nf=2 ad=1.45 as=2.9  pd=10.6 ps=21.2
xmbn4  VREP  nb   VSS VSS  sky130_fd_pr__nfet_01v8     w=20  l=1   nf=4 ad=2.9  as=3.63 pd=21.2 ps=26.5
xmbp3  pc    pc   VDD VDD  sky130_fd_pr__pfet_01v8     w=20  l=1   nf=4 ad=2.9  as=3.63 pd=21.2 ps=26.5
xmbp4  VREP  pc   VDD VDD  sky130_fd_pr__pfet_01v8     w=20  l=1   nf=4 ad=2.9  as=3.63 pd=21.2 ps=26.5
* gain 7/4: seven like resistors, 12 k each, the corner cancels
xrf1   VREP  vf1  VSS      sky130_fd_pr__res_high_po  w=0.69 l=23
xrf2   vf1   vf2  VSS      sky130_fd_pr__res_high_po  w=0.69 l=23
xrf3   vf2   vfb  VSS      sky130_fd_pr__res_high_po  w=0.69 l=23
xrf4   vfb   vf4  VSS      sky130_fd_pr__res_high_po  w=0.69 l=23
xrf5   vf4   vf5  VSS      sky130_fd_pr__res_high_po  w=0.69 l=23
xrf6   vf5   vf6  VSS      sky130_fd_pr__res_high_po  w=0.69 l=23
xrf7   vf6   VSS  VSS      sky130_fd_pr__res_high_po  w=0.69 l=23
* decoupling, 5 pF
xcdec  VREP  VSS           sky130_fd_pr__cap_mim_m3_1 w=50  l=50

* power-down: VREP to VSS (the divider then carries nothing), pc to VDD
xpd_r  VREP  PD   VSS VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_c  pc    pdb  VDD VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.2  ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bias
