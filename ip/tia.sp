* tia: transimpedance stage of the YANTOR channel.
*
* IIN takes M1's drain current I1 = I_B - I_in from the rcg. A low-voltage
* cascode PMOS mirror (pfet_01v8_lvt: the mirror input sits at VDD - Vsg,
* leaving M1 its headroom) copies K = 1/2 of it into VOUT; the DC
* subtraction I_SUB and the res_high_po load R_L set
* VOUT = R_L (K I1 - I_SUB), and the signal falls.
* Baseline (D13): K I_B R_L follows the constant-gm bias, about 2:1 over the
* corners, and the difference of two such terms spreads as much; so a
* 1/10-scale replica of the chain (the rcg's dummy input branch, its own
* mirror, two I_SUB devices and 10 R_L) carries no signal, and a small servo
* OTA sets the I_SUB gate line so that the replica's output equals
* VBL = 0.8 VREF, about 0.28 V. The twenty main I_SUB devices share that
* gate line, so VOUT's baseline is the replica's, about 0.28 V, at every
* corner (under D13's 0.35 V, and high enough for I_SUB's saturation). VREP
* is the replica's output filtered (100 ns) for the threshold: the bench sets
* VTH = VREP - dV (D4). Noise of the servo below its bandwidth moves VOUT
* and VREP together, so it stays out of VOUT - VTH.
* A standard-Vt header, off in power-down, cuts every VDD path (D12).
*
* Ports: VDD VSS PD IIN VOUT VREP VBN VBP VBC VBL IREP (VBP, VBL and IREP,
* more than the plan's list, feed the baseline replica and its servo)
.subckt tia VDD VSS PD IIN VOUT VREP VBN VBP VBC VBL IREP

* ---- header: pfet_01v8, off in power-down; about 20 mV drop at 0.7 mA -----
xhdr vm PD VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10
xpdi_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpdi_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* ---- local filter on the sink gate line (VBN's noise), 86 ns ---------------
xrbn VBN vbnf VSS sky130_fd_pr__res_high_po w=0.69 l=32
xcbn vbnf VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3

* ---- main mirror, K = 1/2 ------------------------------------------------
* input: twenty 5/0.5 devices at 23 uA (4.6 uA/um); Vov near 0.25 V halves
* the mirror's noise against a low-density mirror, and still leaves M1
* 0.25 V or more at ss -40 C, 1.62 V; separate devices, each the replica's
* device, so that K holds in the replica (one nf=20 device missed by 4%)
xmpa1 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa2 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa3 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa4 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa5 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa6 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa7 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa8 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa9 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa10 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa11 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa12 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa13 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa14 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa15 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa16 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa17 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa18 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa19 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpa20 a IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmca IIN VBC a VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=30
* output: ten of the same devices; its cascode is half the input cascode,
* so both run at one density and the two mirror devices see the same Vsd
* (a wider output cascode gave K 12% high at ff 125 C); narrow, it also
* keeps VOUT's capacitance, and so the output pole, small
xmpb1 b IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpb2 b IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpb3 b IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpb4 b IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpb5 b IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpb6 b IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpb7 b IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpb8 b IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpb9 b IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpb10 b IIN vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmcb VOUT VBC b VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 nf=15

* ---- DC subtraction and load --------------------------------------------
* I_SUB, about 100 uA at tt: twenty separate 3.4/1 devices on the servo's
* gate line; small W keeps VOUT's capacitance low (a
* 240 um I_SUB put the output pole near 150 MHz); the replica's two 3.4/1
* devices are the same instance, so the 1/10 ratio holds
xmsub1 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub2 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub3 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub4 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub5 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub6 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub7 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub8 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub9 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub10 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub11 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub12 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub13 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub14 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub15 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub16 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub17 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub18 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub19 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsub20 VOUT vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
* the servo's dominant pole: 3.6 pF straight at its output (an RC filter
* after the output added a second pole inside the loop and made the servo
* ring for 1 us at every wake-up)
xcsub vsubf VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
* R_L = 2.1 k: the servo holds K I1 - I_SUB near 130 uA, a 0.27-0.28 V baseline;
* a 1-pe peak of 15 uA into the rcg gives about 16 mV
xrl VOUT VSS VSS sky130_fd_pr__res_high_po w=1.41 l=8.1

* ---- baseline replica, 1/20 scale, no signal --------------------------------
* its input current IREP is the rcg's dummy input branch, two fingers of
* the I_B sink at IN's level (I_B/10); its mirror is two and one of the main
* mirror's devices at the main mirror's density and Vsd, so K holds (at
* 1/20 scale the replica's input devices ran at half density, and K's
* error at ff 125 C moved the baseline 17 mV from the replica's)
xmpar1 rd IREP vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpar2 rd IREP vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmcar IREP VBC rd VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=3
xmpbr rb IREP vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmcbr vru VBC rb VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=2
xmsubr1 vru vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
xmsubr2 vru vsubf VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1
* 10 R_L: ten copies of R_L in series, so the ratio holds over process
xrlr1 vru rl1 VSS sky130_fd_pr__res_high_po w=1.41 l=8.1
xrlr2 rl1 rl2 VSS sky130_fd_pr__res_high_po w=1.41 l=8.1
xrlr3 rl2 rl3 VSS sky130_fd_pr__res_high_po w=1.41 l=8.1
xrlr4 rl3 rl4 VSS sky130_fd_pr__res_high_po w=1.41 l=8.1
xrlr5 rl4 rl5 VSS sky130_fd_pr__res_high_po w=1.41 l=8.1
xrlr6 rl5 rl6 VSS sky130_fd_pr__res_high_po w=1.41 l=8.1
xrlr7 rl6 rl7 VSS sky130_fd_pr__res_high_po w=1.41 l=8.1
xrlr8 rl7 rl8 VSS sky130_fd_pr__res_high_po w=1.41 l=8.1
xrlr9 rl8 rl9 VSS sky130_fd_pr__res_high_po w=1.41 l=8.1
xrlr10 rl9 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=8.1
* 100 ns filter: the threshold carries no wide-band noise of the replica
xrrf vru VREP VSS sky130_fd_pr__res_high_po w=0.69 l=48
xcrf VREP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- baseline servo ----------------------------------------------------------
* target: VBL = 0.8 VREF from the bias block's divider, filtered here
xrt1 VBL vtgt VSS sky130_fd_pr__res_high_po w=0.69 l=32
xct vtgt VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* OTA: one VBP unit (10 uA) into a low-Vt PMOS pair (inputs near 0.28 V);
* vru on the diode side, so vsubf rises when vru rises and more I_SUB pulls
* vru back down; the loop's unity gain, gm_ota (gm_sub 10 R_L) / C_sub, is
* a few MHz by hand (not simulated on its own; the wake bench shows the
* settling)
xmst vst VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2
xmsp1 sd1 vru  vst VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xmsp2 vsubf vtgt vst VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xmsn1 sd1 sd1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmsn2 vsubf sd1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2

* ---- power-down --------------------------------------------------------------
xpd_s vsubf PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends tia
