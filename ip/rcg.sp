* rcg: regulated common-gate current buffer of the YANTOR channel.
*
* IN is the source of the common-gate device M1 (nfet_01v8_lvt). The bias
* sink MB pulls I_B out of IN, so I(M1) = I_B - I_in, and M1's drain IOUT
* feeds the tia's mirror. The regulation amplifier drives M1's gate G and
* holds IN at the filtered VREF: Zin ~ 1/((gm1 + gmb1) + gm1 A(s)).
*
* Amplifier: a PMOS-input symmetrical (current-mirror) OTA. The pair's
* diode loads are low-impedance nodes; their currents are mirrored, B = 1,
* into G, the only high-impedance node, which carries the compensation
* capacitor C_G to ground. So A(s) falls as 1/f above its dominant pole and
* has no gain left near 1 GHz; the noise currents of the output devices
* meet C_G, not a diode, at the 100-500 MHz of the leading edge. (A Miller
* two-stage was tried first: its gain stayed near 1.5 up to 1 GHz and its
* second stage's noise reached M1's gate; see the failure notes.)
* Loop: the amplifier is the dominant pole (unity gain near 40 MHz at tt);
* the input node, (gm1 + G_det)/(2 pi C_IN) with C_IN ~ 25 pF of detector,
* pad and pair, is the second pole at about 70 MHz (D2).
*
* Overload: the sense device MF (160/0.15, gate on M1's gate) is fed 50 uA,
* far less than it would carry at G's operating point, so at rest it sits in
* triode with its drain F a few mV above IN, and the large low-Vt sink MAB,
* whose gate FS a standard-Vt follower holds a threshold below F, is off.
* When a large input current pulls G down (M1 off) or lifts IN, MF's current
* falls below 50 uA, F and FS rise and MAB takes the excess: a class-AB sink
* driven by the regulation amplifier (D6, D7). M1's gate is clamped by MCL
* about 150 mV under its operating point, so that the amplifier never
* saturates and G comes back quickly.
* Power-down: IN and the amplifier's nodes are pulled to their off rails and
* G to VDD; the tail and the current sources are off through VBP (at VDD in
* power-down); the clamp sits behind a standard-Vt header that is off (D12).
*
* Ports: VDD VSS PD IN IOUT VBN VBP VBC VREF IREP (VBC is not used here;
* IREP, more than the plan's list, is the baseline replica's input current)
.subckt rcg VDD VSS PD IN IOUT VBN VBP VBC VREF IREP

* ---- power-down complement and header -----------------------------------
xpdi_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpdi_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* header for the clamp: standard Vt, off in power-down (D12); wide so that
* the clamp's milliampere peaks drop little
xhdr vdda PD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4

* ---- local filters on the bias lines (D3) ---------------------------------
* VREF: 16 k x 1.8 pF; with the bias divider's 38 k source the line's time
* constant is 100 ns (D3), so VREF settles to 0.1% within the wake budget
xrref VREF vreff VSS sky130_fd_pr__res_high_po w=0.69 l=32
xcref vreff VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* sink gate: the same, so that VBN's noise, times MB's 5 mS, stays out of IN
xrbn VBN vbnf VSS sky130_fd_pr__res_high_po w=0.69 l=32
xcbn vbnf VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3

* ---- input branch ---------------------------------------------------------
* M1: gm1 >= 9 mS (D1) at I_B = 450 uA: W/L = 200/0.15 gives about 10 mS
* at 2.3 uA/um, gate near 0.97 V at tt
xm1 IOUT gm1 IN VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20
* loop-break probe at M1's gate for the stability bench (Tian's method):
* 0 V and 0 A in operation, so the circuit is unchanged; the bench sets
* their AC values
vlb gm1 g dc 0 ac 0
ilb VSS gm1 dc 0 ac 0
* I_B sink: 45 units of the VBN reference (5/2 at 10 uA), 450 uA, in 20
* fingers of 11.25 um: the tia's replica sink is one such finger
xmb IN vbnf VSS VSS sky130_fd_pr__nfet_01v8 w=225 l=2 nf=20
* six more units take out the 60 uA that the clamp replica (10 uA) and the
* class-AB sense branch (50 uA) feed into IN from VBP, so that M1 carries
* I_B, as the tia's baseline replica assumes
xmbc IN vbnf VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=6

* ---- regulation amplifier -------------------------------------------------
* tail: 70 units of VBP, 700 uA; the pair takes most of the amplifier's
* current so that its noise is low (D10)
xmt cs VBP VDD VDD sky130_fd_pr__pfet_01v8 w=350 l=2 nf=35
* pair: low-Vt PMOS so that the tail keeps headroom at ss -40 C, 1.62 V;
* W/L = 300/0.35 at 1.1 uA/um (moderate inversion), gm about 4 mS a side
xmp1 y IN    cs VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=30
xmp2 x vreff cs VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=30
* diode loads: low Vt, so that X and Y sit near 0.6 V and the pair (sources
* near 0.93 V) keeps 0.3 V; L = 1 keeps their noise a fraction of the pair's
xmn3 y y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=90 l=1 nf=10
xmn4 x x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=90 l=1 nf=10
* output: B = 1. IN up -> X current up -> MN5 pulls G down; Y current
* down -> MN6, MP7, MP8 pull G up less: both lower G, so M1 takes less.
* B = 1 with twice C_G keeps the unity gain and halves the output devices'
* noise at G against B = 1/2 (their noise current grows as sqrt(B), C_G as
* B): jitter 48.9 -> 44.3 ps at tt for 350 uA more (failure notes)
xmn5 g  x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=90 l=1 nf=10
xmn6 pd7 y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=90 l=1 nf=10
* turn-round mirror, standard Vt (G at most 1.1 V leaves it 0.5 V at 1.62 V)
xmp7 pd7 pd7 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8
xmp8 g   pd7 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8
* compensation: C_G (7.3 pF) to ground; unity gain B gm_pair / (2 pi C_G)
* near 40 MHz at tt
xcg g VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* ---- M1 gate clamp ---------------------------------------------------------
* replica stack from 10 uA of VBP: MR1 is M1 at 1/15 of its density, so
* VCL = IN + Vgs1(low density) + Vgs(MR2); MCL, at a lower density than MR2
* for the same Vgs, holds G no lower than about 150 mV under M1's operating
* gate voltage; at rest it carries about 1 uA, so it does not load G
xmpcl vcl VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2
xmr2 vcl vcl nr VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8
xmr1 nr nr IN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6
xmcl vdda vcl g VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4

* ---- baseline replica's input branch (no signal) ------------------------
* two fingers of MB (I_B/10) under a low-Vt cascode at MR1's density, gated
* from MR1's node nr = IN + Vgs(MR1): its source, and so the finger's
* drain, sits at IN's level at every corner, so both see the same Vds; the
* cascode's drain IREP feeds the tia's replica mirror; G and IN's signal do
* not reach it (second review, case 1)
xmbr1 rsr vbnf VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=2 nf=1
xmbr2 rsr vbnf VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=2 nf=1
xmcr IREP nr rsr VSS sky130_fd_pr__nfet_01v8_lvt w=280 l=0.15 nf=28

* ---- class-AB sink -----------------------------------------------------------
* sense: M1 / 1.25 (160/0.15) at G's operating point would carry far more
* than the 50 uA it is fed from VBP, so it rests in triode with F a few mV
* above IN; 50 uA slews MAB's gate (about 0.5 pF) at 0.1 V/ns
xmfs f VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=2 nf=5
xmf  f gm1 IN VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16
* level shift: a standard-Vt follower puts the sink's gate FS a threshold
* below F, so at rest (F near IN) FS sits at VSS and the sink is off at every
* corner (a low-Vt sink on F itself idled at 84 uA at ff -40 C); in overload
* F swings up towards VDD and FS follows within a few ns; the 20 uA sink
* turns FS off again
xmfo vdda f fs VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2
xmfos fs vbnf VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
* sink: sized for the 100-photoelectron peak (about 6 mA) with FS near 0.8 V
xmab IN fs VSS VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=40

* ---- power-down -------------------------------------------------------------
xpd_in IN  PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
* G to VDD in power-down (M1 has no current path: IN is clamped and the
* mirror's header is off): at wake-up G comes down to its operating point
* from above, so MF starts on and the class-AB sink off (pulled low, G held
* MF off and the sink fought the loop for 0.5 us of every wake-up)
xpd_g  g   pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
xpd_x  x   PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpd_y  y   PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpd_f  f   PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpd_fs fs  PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpd_cl vcl PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpd_7  pd7 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends rcg
