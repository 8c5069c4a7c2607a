* Bench harness of the YANTOR channel, included at the top level of a deck
* (element lines, no subcircuit, so that probes read v(xdut.vout)).
* The deck sets .param npe, tpe, lser, dv, npe2, tpe2, npe3, tpe3 (a second
* and third pulse; npe2 = npe3 = 0 for none) and drives PD and MASK itself.
*   supplies:  VDD (analog) and VDDD (driver, logic) at {vdd}
*   detector:  Corsi SiPM, cathode at 28 V, anode through lser to the pad
*              (1 pF, ESD diodes to both rails) and the 0 V probe vprobe
*              into IN
*   threshold: VTH = VREP - dV from the bench's own source (D4), through the
*              threshold DAC's output resistance and decoupling (R11,
*              benches/lib/vthdac.sp: 10 kohm, 4 pF at the pin)
*   load:      OUT into 0.5 pF
vdd   VDD  0 {vdd}
vddd  VDDD 0 {vdd}
vk    K 0 28
xsipm A K sipm npe={npe} tpe={tpe} npe2={npe2} tpe2={tpe2} npe3={npe3} tpe3={tpe3}
lser  A PAD {max(lser, 1e-15)}
cpad  PAD 0 1p
* pad ESD: diodes to VSS and to VDD
xesdn 0 PAD sky130_fd_pr__diode_pw2nd_05v5 area=20 pj=18
xesdp PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=20 pj=18
vprobe PAD IN dc 0 ac 0
.include vthdac.sp
evth  vthx 0 VREP 0 1
vdv   vthx vthd dc {dv}
rdac  vthd VTH {rdac}
cdac  VTH 0 {cdac}
cout  OUT 0 0.5p
xdut  VDD VDDD 0 IN VTH VREP PD MASK OUT yantor
* Operating point: the bias has a single DC state with PD low (its start-up
* re-arms whenever the core stops), but Newton from ngspice's own start
* fails at ss and ff -40 C, and ngspice's transient fallback then returns a
* point that has not settled (supply current 1.4% off, HIT off its rail;
* failure notes, "Start-up after an interruption of VDD"). Initial guesses
* on the bias core node and VBN (held for ngspice's first pass, then
* released), 1000 Newton iterations before the fallbacks (itl1; default
* 100) and 1 Tohm from every node to ground (rshunt: at most a few nA in
* all, against the uA that any row reads) let Newton converge at every
* corner. No guess is given for IN or the regulation loop, so a loop that
* cannot regulate finds no helped equilibrium. The start-up itself is the
* startup bench's, which sets no guess.
.nodeset v(xdut.xbias.vn)=0.75 v(xdut.vbn)=0.74
.option itl1=1000 rshunt=1e12
