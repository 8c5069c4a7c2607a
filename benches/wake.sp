YANTOR wake: enable to ready, whole channel, sequencer co-simulated
* rtl/seq.sv runs in Icarus through d_cosim (benches/lib/seq_cosim.sp); CLK at
* 40 MHz, RST_N released at 40 ns. One transient (d_cosim serves one
* transient a session: a second `tran` stalled, and after `reset` the
* sequencer did not run), stopped at set times to set the threshold:
*   0-400 ns     settled channel: sel = 1 holds PD and MASK low (operating
*                point). Photon P0 at 20 ns with VTH far below (dV = 50 mV):
*                at the stop at 60 ns the deck finds the level of VOUT's
*                maximum slope, dv_own = VREP - that level (the corner's own
*                threshold, design review R6, as the fire and jitter benches
*                find theirs), and the settled supply current (5-19 ns).
*                P2 at 320 ns and P1 at 360 ns at dv_own: P1's delay is the
*                settled photon-to-OUT delay, with a photon 40 ns before it
*                as P4 has P3 (a 1-pe pulse's 18 ns tail and the threshold
*                DAC's recovery from the discriminator's kickback are still
*                there 40 ns later: without P2 they shifted P4 alone by
*                25-65 ps at VOUT and more at OUT)
*   400 ns       sel = 0: the sequencer's PD and MASK (power-down, 0.4 us)
*   800 ns       EN rises; READY near 2462.5 ns; P3 at 2460 ns, 2.5 ns
*                before READY (its HIT is high when MASK falls: OUT must stay
*                low, D9); P4 at 2500 ns, the crossing time at READY
* The threshold reaches VTH through the threshold DAC's 10 kohm and 4 pF
* (lib/vthdac.sp, R11); the step to dv_own at 60 ns has settled (7.5 tau)
* by P1. The power-down starts from the settled channel and lasts 0.4 us, twice
* the sequencer's minimum sleep (the bench used to start from an operating point in
* power-down); ipd_sleep_ua shows that the channel is off before EN rises.
* The fixed-dV case (D4) beside the row: VOUT - VREP through -dv_fixed (the
* typical corner's 3.9 mV) at P4 against P1, the discriminator's input
* without its delay (a second wake-up at the fixed dV doubled the run).
* The bench's post (benches/post/wake.py) prints ready_us, bias_err_pct
* (supply current over the 25 ns before READY against settled),
* tcross_shift_ps (P4's photon-to-OUT delay against P1's), false_edges (OUT
* rises after the power-down that P4 does not explain) - the rows - and
* beside them tcross_shift_fixed_ps, isup_peak_ma and isup_peak_ratio (the
* supply current's peak from EN's rise to READY, and against settled),
* tcross_shift_cmp_ps (VOUT - VREP through -dv_own) and dv_own_mv.
* Models: signoff supplies the corner's and drops the .lib line below. By
* hand, tt only, from benches/: SPICE_USERINIT_DIR=../tools/spiceinit ngspice -b wake.sp
* (tools/spiceinit/.spiceinit puts the kit's library under $PDK_ROOT on the
* source path; $ROOT in lib/seq_cosim.sp is the project's root).
.lib sky130.lib.spice tt
* gear: with the trapezoidal rule the run stopped ("timestep too small",
* MASK's source) at ss 125 C on the drawn rcg and tia
.option method=gear
.include ../ip/bias.sp
.include ../ip/rcg.sp
.include ../ip/tia.sp
.include ../ip/disc.sp
.include ../ip/drv.sp
.include ../ip/yantor.sp
.include lib/sipm.sp
.include lib/seq_cosim.sp
.include lib/vthdac.sp
.param vdd=1.8
* the typical corner's dV (mV), from the fire bench at tt (drawn rcg and tia)
.csparam dv_fixed_mv=3.9
vclk  CLK   0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
vrst  RST_N 0 pwl(0 0 40n 0 40.1n {vdd})
ven   EN    0 pwl(0 0 800n 0 800.1n {vdd})
xseq  CLK RST_N EN PDS MASKS READY seqcosim
* sel = 1 holds the channel's PD and MASK low (the settled part); sel = 0
* passes the sequencer's
vsel  sel 0 dc 1
bpd   PD   0 V = v(PDS)*(1 - v(sel))
bmask MASK 0 V = v(MASKS)*(1 - v(sel))
* harness as benches/lib/channel.sp, with five photons (1 pe, 10 nH; P2 is
* the detector's pulse train, one pulse before the end of the run)
vdd   VDD  0 {vdd}
vddd  VDDD 0 {vdd}
vk    K 0 28
xsipm A K sipm npe=1 tpe=20n npe2=1 tpe2=360n npe3=1 tpe3=2460n npe4=1 tpe4=2500n
+ ntr=1 ttr=320n ptr=10u
lser  A PAD 10n
cpad  PAD 0 1p
xesdn 0 PAD sky130_fd_pr__diode_pw2nd_05v5 area=20 pj=18
xesdp PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=20 pj=18
vprobe PAD IN dc 0
evth  vthx 0 VREP 0 1
vdv   vthx vthd dc 0.05
rdac  vthd VTH {rdac}
cdac  VTH 0 {cdac}
cout  OUT 0 0.5p
xdut  VDD VDDD 0 IN VTH VREP PD MASK OUT yantor
* running-state guesses for the operating point, as benches/lib/channel.sp
.nodeset v(xdut.xbias.vn)=0.75 v(xdut.vbn)=0.74
.option itl1=1000 rshunt=1e12

.control
set num_threads=1
save v(OUT) v(xdut.vout) v(VREP) v(VTH) v(EN) v(READY) v(PD) v(MASK) i(vdd) i(vddd)
* Steps: 0.1 ns limit, and trtol back to ngspice's default of 7 (d_cosim,
* an XSPICE device, sets it to 1 unless xtrtol is given): 27,000 steps
* against 53,000 at 0.05 ns and trtol 1, half the CPU time on the drawn
* core. On the drawn core, tt and ss 125 C, the two settings gave
* tcross_shift_ps 2.6 / 13.6 and 12.1 / 1.5 ps, bias_err_pct equal to
* 0.005%, dv_own_mv 4.39 / 4.07 and 3.72 / 3.65: the crossing shift is
* settled to about 10 ps (the discriminator's delay at a few mV of
* overdrive is sensitive to the steps); a 0.2 ns limit moved dv_own by
* 0.35-0.64 mV and the shift by 35-48 ps, so it is not used
set xtrtol=7
stop when time > 60n
tran 50p 2550n 0 0.1n
* ---- at 60 ns: the own threshold from P0 --------------------------------
let vrep0 = -1
let tms = -1
let vlev = -1
let iset = 0
let isup = -(i(vdd) + i(vddd))
meas tran vrep0 avg v(VREP) from=5n to=19n
meas tran iset avg isup from=5n to=19n
let dvo = deriv(v(xdut.vout))
meas tran tms min_at dvo from=20n to=40n
meas tran vlev find v(xdut.vout) at=tms
let dvown = vrep0 - vlev
if (vrep0 < 0) | (tms < 0) | (vlev < 0) | (abs(dvown) > 0.04) | (iset <= 0)
  echo "wake: ERROR, no maximum-slope level or settled current at 60 ns (dV = $&dvown V)"
  quit 1
end
let dv_own_mv = dvown*1e3
let isup_settled_ma = iset*1e3
echo "dv_own_mv = $&dv_own_mv"
echo "isup_settled_ma = $&isup_settled_ma"
let dvf = dv_fixed_mv
echo "dv_fixed_mv = $&dvf"
set dvown_s = "$&dvown"
alter vdv dc = $dvown_s
delete all
stop when time > 400n
resume
* ---- at 400 ns: the sequencer takes PD and MASK --------------------------
alter vsel dc = 0
delete all
resume
let tend = time[length(time)-1]
if tend < 2549e-9
  echo "wake: ERROR, the transient ended at $&tend s"
  quit 1
end
let isup = -(i(vdd) + i(vddd))
let dcmp = v(xdut.vout) - v(VREP)
wrdata wake_wave.txt v(EN) v(READY) v(OUT) isup v(PD) v(MASK) v(xdut.vout) dcmp
.endc
.end
