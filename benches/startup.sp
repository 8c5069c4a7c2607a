YANTOR startup: the bias block starts with the whole channel attached
* The self-biased block is the bias (beta multiplier); the whole channel is
* attached (D8), so the bias lines carry their real users. Five runs, each
* a few us (gear integration, 10-20 ns print steps, a few vectors saved):
*   ref+c  VDD steady, PD high until 0.1 us, then low: the settled values are
*          the mean over 2.0-2.5 us; then PD high 2.5-2.7 us (the sequencer's
*          shortest power-down, 8 cycles of 40 MHz: the start-up must re-arm)
*          and low again (case c)
*   a      VDD (and VDDD) 0 -> vdd in 10 ns, PD low
*   b      VDD (and VDDD) 0 -> vdd in 10 us, PD low
*   d      the channel running (PD released at 0.1 us), PD low throughout,
*          VDDD steady: VDD falls to 0 V in 0.1 us at 2.5 us, stays there
*          0.5 us and comes back in 0.1 us
*   e      as d, with VDD falling to 0.5 V for 2 us
* A case has started when VBN, VBP, VBC and VREF are within 1% of the settled
* values 2 us after its last event (PD's last fall, the ramp's end, or VDD's
* return). In d and e a 1-pe photon 50 ns after that judgement must also
* fire OUT, within 20 ns, at VTH = VREP - 4 mV.
* The threshold comes through the threshold DAC's resistance and
* decoupling (benches/lib/vthdac.sp), as in the other benches.
* Figures:
*   started     1 only if a, b and c all started and every measure found its
*               event (the row startup); 0 otherwise
*   t_start_us  worst over a, b, c: last event -> VBN stays within 1% of settled
*   restarted   1 only if d and e both started and their photons fired (the
*               project's row startup_supply_dip); 0 otherwise
*   t_restart_us  worst over d, e: VDD's return -> VBN stays within 1%
*   err_a_pct ... err_e_pct: each case's worst line, off settled (%)
*   fired_d, fired_e: 1 if the case's photon gave an OUT edge
*   idd_ua, vbn_v, vbp_v, vbc_drop_v (VDD - VBC), vref_v: settled, from ref
* Run: `signoff sim signoff/yantor.toml startup --corner tt --out DIR`; by
* hand from benches/: SPICE_USERINIT_DIR=../tools/spiceinit ngspice -b startup.sp
* (tools/spiceinit/.spiceinit finds the kit's library under $PDK_ROOT).

.lib sky130.lib.spice tt
.include ../ip/bias.sp
.include ../ip/rcg.sp
.include ../ip/tia.sp
.include ../ip/disc.sp
.include ../ip/drv.sp
.include ../ip/yantor.sp
.include lib/sipm.sp
.include lib/vthdac.sp
.param vdd=1.8
* gear: the trapezoidal rule leaves a slowly decaying ringing of a few uA on
* i(vdd) after a ramp, and needs finer steps through the ramps
.option method=gear

* case switches, set in .control: warm = VDD there at t = 0; tr = VDD ramp
* time; PD high from 0 to t1 (pdi = 1), and from t2 for 200 ns (pdp = 1);
* VDD alone (not VDDD) falls to vlow at td in 0.1 us, stays there tdip and
* comes back in 0.1 us (td = 1 s: no dip); a photon of npe at tpe
.param warm=1 tr=10n pdi=1 pdp=1 t1=0.1u t2=2.5u
.param td=1 tdip=0.5u vlow=0 npe=0 tpe=1

vdd  VDD  0 PWL(0 {warm*vdd} {tr} {vdd} {td} {vdd} {td+0.1u} {vlow}
+ {td+0.1u+tdip} {vlow} {td+0.2u+tdip} {vdd})
vddd VDDD 0 PWL(0 {warm*vdd} {tr} {vdd})
vpd PD 0 PWL(0 {pdi*vdd} {t1} {pdi*vdd} {t1+1n} 0 {t2} 0 {t2+1n} {pdp*vdd}
+ {t2+200n} {pdp*vdd} {t2+201n} 0)
vmask MASK 0 0
* detector (a photon in cases d and e only), pad and threshold as in the
* other benches
vk    K 0 28
xsipm A K sipm npe={npe} tpe={tpe} npe2=0 tpe2=1 npe3=0 tpe3=2
* the bond wire's 10 nH is left out (as in the rin and stab benches' 0 nH
* case): with the pad's 1 pF it rings near 1.6 GHz, which held the
* integrator to 0.2 ns steps through the whole run (ten times the run time);
* the detector's 50 pF, the pad and its ESD stay on IN. The loop's stability
* with 10 nH is the stab bench's.
vlser A PAD 0
cpad  PAD 0 1p
xesdn 0 PAD sky130_fd_pr__diode_pw2nd_05v5 area=20 pj=18
xesdp PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=20 pj=18
vprobe PAD IN dc 0
evth  vthx 0 VREP 0 1
vdv   vthx vthd dc 0.004
rdac  vthd VTH {rdac}
cdac  VTH 0 {cdac}
cout  OUT 0 0.5p
xdut  VDD VDDD 0 IN VTH VREP PD MASK OUT yantor

.control
set num_threads=1
set ok = 1
set okd = 1
save v(VDD) v(xdut.vbn) v(xdut.vbp) v(xdut.vbc) v(xdut.vref) i(vdd) v(OUT)
set tworst = 0
set trworst = 0

foreach k 1 2 3 4 5
  * every case but d and e: no dip, no photon
  alterparam td=1
  alterparam npe=0
  alterparam tpe=1
  if $k = 1
    * ---- ref + case c: PD released at 0.1 us, pulsed 2.5-2.7 us
    set case = c
    alterparam warm=1
    alterparam tr=10n
    alterparam pdi=1
    alterparam pdp=1
    set tev = 2.7005u
    set tstp = 10n
  end
  if $k = 2
    set case = a
    alterparam warm=0
    alterparam tr=10n
    alterparam pdi=0
    alterparam pdp=0
    set tev = 10n
    set tstp = 10n
  end
  if $k = 3
    set case = b
    alterparam warm=0
    alterparam tr=10u
    alterparam pdi=0
    alterparam pdp=0
    set tev = 10u
    set tstp = 20n
  end
  if $k = 4
    * ---- case d: the running channel's VDD to 0 V for 0.5 us; back at 3.2 us
    set case = d
    alterparam warm=1
    alterparam tr=10n
    alterparam pdi=1
    alterparam pdp=0
    alterparam td=2.5u
    alterparam tdip=0.5u
    alterparam vlow=0
    alterparam npe=1
    alterparam tpe=5.25u
    set tev = 3.2u
    set tstp = 10n
  end
  if $k = 5
    * ---- case e: VDD to 0.5 V for 2 us; back at 4.7 us
    set case = e
    alterparam warm=1
    alterparam tr=10n
    alterparam pdi=1
    alterparam pdp=0
    alterparam td=2.5u
    alterparam tdip=2u
    alterparam vlow=0.5
    alterparam npe=1
    alterparam tpe=6.75u
    set tev = 4.7u
    set tstp = 10n
  end
  reset
  * the case is judged 2 us after its last event; run 50 ns beyond it, or
  * in d and e 20 ns beyond the photon (50 ns after the judgement)
  let tend_v = $tev + 2u
  let tstop_v = tend_v + 50n
  let tph_v = tend_v + 50n
  if $k > 3
    let tstop_v = tph_v + 20n
  end
  set tend = "$&tend_v"
  set tstop = "$&tstop_v"
  set tph = "$&tph_v"
  tran $tstp $tstop

  if $k = 1
    * settled values, mean over 2.0-2.5 us (1.9 us after PD's first fall)
    let ref_bn = -1
    let ref_bp = -1
    let ref_bc = -1
    let ref_re = -1
    let ref_idd = 1
    meas tran ref_bn avg v(xdut.vbn) from=2.0u to=2.5u
    meas tran ref_bp avg v(xdut.vbp) from=2.0u to=2.5u
    meas tran ref_bc avg v(xdut.vbc) from=2.0u to=2.5u
    meas tran ref_re avg v(xdut.vref) from=2.0u to=2.5u
    meas tran ref_idd avg i(vdd) from=2.0u to=2.5u
    let vddr = v(VDD)[length(v(VDD))-1]
    * a reference that did not start (lines near the rails, no current) voids all
    if (ref_bn < 0.3) | (vddr - ref_bp < 0.3) | (vddr - ref_bc < 0.3) | (ref_re < 0.2)
      echo "ref: a line is not biased, settled values void"
      set ok = 0
      set okd = 0
    end
    if ref_idd > -500e-6
      echo "ref: supply current below 0.5 mA, channel not running"
      set ok = 0
      set okd = 0
    end
    set r_bn = "$&ref_bn"
    set r_bp = "$&ref_bp"
    set r_bc = "$&ref_bc"
    set r_re = "$&ref_re"
    let vhalf = 0.5*vddr
    set r_half = "$&vhalf"
    let idd_ua = -ref_idd*1e6
    let vbc_drop = vddr - ref_bc
    echo "vdd_v = $&vddr"
    echo "idd_ua = $&idd_ua"
    echo "vbn_v = $&ref_bn"
    echo "vbp_v = $&ref_bp"
    echo "vbc_drop_v = $&vbc_drop"
    echo "vref_v = $&ref_re"
  end

  * sentinels: a measure that fails keeps them, and clears the case's flag
  set cok = 1
  let e_bn = -1
  let e_bp = -1
  let e_bc = -1
  let e_re = -1
  let t_in = -1
  meas tran e_bn find v(xdut.vbn) at=$tend
  meas tran e_bp find v(xdut.vbp) at=$tend
  meas tran e_bc find v(xdut.vbc) at=$tend
  meas tran e_re find v(xdut.vref) at=$tend
  * the last entry of VBN into the 1% band
  let err_bn = abs(v(xdut.vbn)/$r_bn - 1)
  meas tran t_in when err_bn=0.01 fall=last
  if (e_bn < 0) | (e_bp < 0) | (e_bc < 0) | (e_re < 0) | (t_in < 0)
    echo "case $case: a measure failed, or a line sits at VSS"
    set cok = 0
  end
  let d = vector(4)
  let d[0] = abs(e_bn/$r_bn - 1)
  let d[1] = abs(e_bp/$r_bp - 1)
  let d[2] = abs(e_bc/$r_bc - 1)
  let d[3] = abs(e_re/$r_re - 1)
  let dmax = vecmax(d)
  let dpct = 100*dmax
  echo "err_{$case}_pct = $&dpct"
  if dmax > 0.01
    echo "case $case: not started, a line is off by $&dpct %"
    set cok = 0
  end
  * started before its last event (during a slow ramp) counts as 0; in d
  * and e an entry before VDD's return is the first start, not a restart
  let ts = (t_in - $tev)*1e6
  if ts < 0
    let ts = 0
    if $k > 3
      echo "case $case: VBN did not come back into its 1% band"
      set cok = 0
    end
  end
  echo "case $case: VBN within 1% $&ts us after the last event"
  if $k < 4
    if ts > $tworst
      set tworst = "$&ts"
    end
    if $cok = 0
      set ok = 0
    end
  else
    if ts > $trworst
      set trworst = "$&ts"
    end
    * the photon 50 ns after the judgement: OUT must rise within 20 ns
    let t_out = -1
    meas tran t_out when v(OUT)=$r_half rise=1 from=$tph
    let fired = 0
    if t_out > 0
      let fired = 1
    end
    echo "fired_{$case} = $&fired"
    if fired = 0
      echo "case $case: the photon gave no OUT edge"
      set cok = 0
    end
    if $cok = 0
      set okd = 0
    end
  end
end

echo "started = $ok"
echo "t_start_us = $tworst"
echo "restarted = $okd"
echo "t_restart_us = $trworst"
.endc
.end
