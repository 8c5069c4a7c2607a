YANTOR stab: regulation loop gain from the closed-loop follower response, 0 and 10 nH
* The loop holds IN at the rcg's filtered reference vreff: IN follows vreff
* with H = T / (1 + T), T the loop gain, because the amplifier's pair sees
* only v(vreff) - v(IN). An AC source in the VREF line between bias and rcg
* drives vreff; T = H / (1 - H) with H = v(IN) / v(xrcg.vreff). No probe
* sits inside the rcg, so the bench runs on the drawn and extracted cell
* too. (Against Tian's method at M1's gate on the schematic, this reads
* 1.2-1.5 deg lower at tt, ff -40 C and ss 125 C: doc/failures.md, "Stability bench".)
* pm_deg = 180 + phase(T) at |T| = 1, the worse of the two inductances;
* gm_db = -|T| in dB where T's phase reaches -180 deg (99 if it never does);
* fu_mhz: the unity-gain frequency at 10 nH.
* Models: signoff supplies the corner's and drops the .lib line below. By
* hand, tt only, from benches/: SPICE_USERINIT_DIR=../tools/spiceinit ngspice -b stab.sp
* (tools/spiceinit/.spiceinit puts the kit's library under $PDK_ROOT on the
* source path).
.lib sky130.lib.spice tt
.include ../ip/bias.sp
.include ../ip/rcg.sp
.include ../ip/tia.sp
.include ../ip/disc.sp
.include ../ip/drv.sp
.include lib/sipm.sp
.include lib/vthdac.sp
.param vdd=1.8 lser=10n dv=0.004
vpd   PD   0 0
vmask MASK 0 0

* ---- the channel of ip/yantor.sp, with the source in VREF's line -----------
vdd   VDD  0 {vdd}
vddd  VDDD 0 {vdd}
vk    K 0 28
xsipm A K sipm npe=0 tpe=1u npe2=0 tpe2=1 npe3=0 tpe3=2
lser  A PAD {max(lser, 1e-15)}
cpad  PAD 0 1p
xesdn 0 PAD sky130_fd_pr__diode_pw2nd_05v5 area=20 pj=18
xesdp PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=20 pj=18
vprobe PAD IN dc 0
xbias VDD 0 PD vbn vbp vbc vref VREP bias
vinj  vref vrefr dc 0 ac 1
xrcg  VDD 0 PD IN iout vbn vbp vbc vrefr rcg
xtia  VDD 0 PD iout vout VREP vbp vbc tia
xdisc VDD 0 PD vout VTH vbn vbp hit disc
xdrv  VDDD 0 MASK hit OUT vbn drv
evth  vthx 0 VREP 0 1
vdv   vthx vthd dc {dv}
rdac  vthd VTH {rdac}
cdac  VTH 0 {cdac}
cout  OUT 0 0.5p

* Operating point: the channel harness's guesses on the bias core and VBN,
* 1000 Newton iterations and 1 Tohm to ground (benches/lib/channel.sp):
* without them Newton fails at ss and ff -40 C and ngspice's fallback
* returns a point that has not settled (failure notes, "Start-up after an
* interruption of VDD")
.nodeset v(xbias.vn)=0.75 v(vbn)=0.74
.option itl1=1000 rshunt=1e12

.control
set num_threads=1
let pm_worst = 999
let gm_worst = 999
let fu_10nh = 0
let pass = 0
foreach lval 10e-9 1e-15
  alter lser = $lval
  ac dec 50 1e4 1e10
  let hcl = v(IN)/v(xrcg.vreff)
  let tl = hcl/(1 - hcl)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph at=fu
  let pm = 180 + phu
  let lag = tph lt -180
  let gmx = vecmax(tmag*lag)
  let gmd = 99
  if gmx > 0
    let gmd = -20*log10(gmx)
  end
  echo "loop at L = $lval: fu = $&fu Hz, pm = $&pm deg, gain margin = $&gmd dB"
  if pm < pm_worst
    let pm_worst = pm
  end
  if gmd < gm_worst
    let gm_worst = gmd
  end
  if pass = 0
    let fu_10nh = fu
  end
  let pass = pass + 1
end
let pm_deg = pm_worst
let gm_db = gm_worst
let fu_mhz = fu_10nh/1e6
print pm_deg gm_db fu_mhz
.endc
.end
