* ---------------------------------------------------------------------------
* tia.sp - transimpedance stage and threshold reference of YANTOR
* ---------------------------------------------------------------------------
* Mirror, load, output coupling and VREP: doc/design.rst, section
* "Transimpedance stage (tia)".
* Ports: VDD VSS PD IIN VOUT VREP VBP VBC VBL
.subckt tia VDD VSS PD IIN VOUT VREP VBP VBC VBL

* ---- header and power-down complement ----------------------------------------
* pfet_01v8, off in power-down (D12); about 25 mV at 1 mA
xhdr   vm    PD   VDD VDD  sky130_fd_pr__pfet_01v8     w=150 l=0.15 nf=15 ad=23.2 as=23.2 pd=165 ps=165
xpdi_p pdb   PD   VDD VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdi_n pdb   PD   VSS VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- mirror, K = 1/2 -------------------------------------------------------------
* input: 4.5 uA/um, Vov near 0.25 V; leaves M1 0.25 V at ss -40 C, 1.62 V
xmpa   a     IIN  vm  VDD  sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=30 ad=21.8 as=23.2 pd=159 ps=169
xmca   IIN   VBC  a   VDD  sky130_fd_pr__pfet_01v8_lvt w=440 l=0.35 nf=44 ad=63.8 as=66.7 pd=453 ps=473
* output: half the input at the same density and Vsd
xmpb   b     IIN  vm  VDD  sky130_fd_pr__pfet_01v8_lvt w=75  l=0.5 nf=15 ad=11.6 as=11.6 pd=84.6 ps=84.6
xmcb   vl    VBC  b   VDD  sky130_fd_pr__pfet_01v8_lvt w=220 l=0.35 nf=22 ad=31.9 as=34.8 pd=226 ps=247

* ---- load ---------------------------------------------------------------------------
* R_L = 2.1 k: K I_B R_L = 0.5-1.0 V over the corners, the cascode saturated
xrl    vl    VSS  VSS      sky130_fd_pr__res_high_po  w=1.41 l=8.1

* ---- output coupling: high-pass, 5 ns -------------------------------------------------
* C_C about 1 pF (12x the discriminator's input), R_C 5 k to VREP: the
* discriminator's baseline is VREP itself, with no offset, and the 18 ns
* detector tail is cut short
xcc    vl    VOUT          sky130_fd_pr__cap_mim_m3_1 w=22  l=22
xrcc   VOUT  VREP VSS      sky130_fd_pr__res_high_po  w=0.69 l=10

* ---- VREP: VBL filtered and buffered --------------------------------------------
* filter: 16 k x 1.8 pF keeps the bias lines' noise off the threshold
xrt1   VBL   vtgt VSS      sky130_fd_pr__res_high_po  w=0.69 l=32
xct    vtgt  VSS           sky130_fd_pr__cap_mim_m3_1 w=30  l=30
* unity-gain buffer, 12 units of VBP (120 uA): a stiff return for R_C, so
* that VOUT's swing never reaches VREF through the bias divider, and an
* overload's kick through C_C (about 0.7 pC) settles within 100 ns
xmbt   vbt   VBP  VDD VDD  sky130_fd_pr__pfet_01v8     w=60  l=2 nf=12 ad=8.7 as=10.1 pd=63.5 ps=74.1
xmbp1  bd1   vtgt vbt VDD  sky130_fd_pr__pfet_01v8_lvt w=60  l=1 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3
xmbp2  VREP  VREP vbt VDD sky130_fd_pr__pfet_01v8_lvt w=60  l=1 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3
* low-Vt loads in weak inversion: Vgs near VREP, so both sides see one Vds
xmbn1  bd1   bd1  VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123 ps=144
xmbn2  VREP  bd1  VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123 ps=144
* decoupling, 5 pF: the buffer's only pole
xcdec  VREP  VSS           sky130_fd_pr__cap_mim_m3_1 w=50  l=50

* ---- power-down -------------------------------------------------------------------
xpd_r  VREP  PD   VSS VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tia
