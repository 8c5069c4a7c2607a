YANTOR startup: the whole channel from supply ramps and a short PD pulse
* The self-biased block is the bias (beta multiplier); the whole channel is
* attached (D8), so the bias lines carry their real users. Four runs:
*   ref  VDD steady, PD high until 0.2 us, then 10 us running: the settled values
*   a    VDD 0 -> vdd in 10 ns, PD low
*   b    VDD 0 -> vdd in 10 us, PD low
*   c    VDD steady, PD high until 1 us, low, high again 4.0-4.2 us (the
*        sequencer's shortest power-down, 8 cycles of 40 MHz), then low
* A case has started when VBN, VBP, VBC and VREF are within 1% of the settled
* values 5 us after its last event (end of the ramp, or PD's last fall).
* Figures:
*   started     1 only if a, b and c all started, and every measure found its event
*               (the row startup)
*   t_start_us  worst over a, b, c: last event -> VBN stays within 1% of settled
*   wake_us     case c: worst time, over both PD falls, until VBN, VBP and VREF
*               stay within 0.1% of settled (wake budget 1.5 us)
*   ipd_ua      case c: supply current in power-down, mean over 0.5-1.0 us
*   idd_ua, vbn_v, vbp_v, vbc_drop_v (VDD - VBC), vref_v: settled, from ref

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.sp
.include ../ip/rcg.sp
.include ../ip/tia.sp
.include ../ip/disc.sp
.include ../ip/drv.sp
.include ../ip/yantor.sp
.include lib/sipm.sp
.param vdd=1.8
* gear: the trapezoidal rule leaves a slowly decaying ringing of a few uA on
* i(vdd) after a ramp; gear gives the true supply and power-down currents
.option method=gear

* case switches, set in .control: warm = VDD there at t = 0; tr = VDD ramp
* time; pdi = PD high from 0 to t1; pdp = PD pulse of 200 ns at t2
.param warm=1 tr=10n pdi=1 pdp=0 t1=0.2u t2=4u

vdd  VDD  0 PWL(0 {warm*vdd} {tr} {vdd})
vddd VDDD 0 PWL(0 {warm*vdd} {tr} {vdd})
vpd PD 0 PWL(0 {pdi*vdd} {t1} {pdi*vdd} {t1+1n} 0 {t2} 0 {t2+1n} {pdp*vdd}
+ {t2+200n} {pdp*vdd} {t2+201n} 0)
vmask MASK 0 0
* detector (no photon), pad and threshold as in the other benches
vk    K 0 28
xsipm A K sipm npe=0 tpe=1u npe2=0 tpe2=1 npe3=0 tpe3=2
lser  A PAD 10n
cpad  PAD 0 1p
xesdn 0 PAD sky130_fd_pr__diode_pw2nd_05v5 area=20 pj=18
xesdp PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=20 pj=18
vprobe PAD IN dc 0
evth  vthx 0 VREP 0 1
vdv   vthx VTH dc 0.005
cout  OUT 0 0.5p
xdut  VDD VDDD 0 IN VTH VREP PD MASK OUT yantor

.control
set num_threads=1
set ok = 1

* ---- ref: settled values, mean over the last 1 us of 10 us of running
alterparam warm=1
alterparam pdi=1
alterparam pdp=0
alterparam t1=0.2u
reset
tran 5n 10u
let ref_bn = -1
let ref_bp = -1
let ref_bc = -1
let ref_re = -1
let ref_idd = 1
meas tran ref_bn avg v(xdut.vbn) from=9u to=10u
meas tran ref_bp avg v(xdut.vbp) from=9u to=10u
meas tran ref_bc avg v(xdut.vbc) from=9u to=10u
meas tran ref_re avg v(xdut.vref) from=9u to=10u
meas tran ref_idd avg i(vdd) from=9u to=10u
let vddr = v(VDD)[length(v(VDD))-1]
* a reference that did not start (lines at the rails, no current) voids all
if (ref_bn < 0.3) | (vddr - ref_bp < 0.3) | (vddr - ref_bc < 0.3) | (ref_re < 0.2)
  echo "ref: a line is not biased, settled values void"
  set ok = 0
end
if ref_idd > -500e-6
  echo "ref: supply current below 0.5 mA, channel not running"
  set ok = 0
end
set r_bn = "$&ref_bn"
set r_bp = "$&ref_bp"
set r_bc = "$&ref_bc"
set r_re = "$&ref_re"
let idd_ua = -ref_idd*1e6
let vbc_drop = vddr - ref_bc
echo "vdd_v = $&vddr"
echo "idd_ua = $&idd_ua"
echo "vbn_v = $&ref_bn"
echo "vbp_v = $&ref_bp"
echo "vbc_drop_v = $&vbc_drop"
echo "vref_v = $&ref_re"

* ---- cases a, b, c
set tworst = 0
foreach k 1 2 3
  if $k = 1
    set case = a
    alterparam warm=0
    alterparam tr=10n
    alterparam pdi=0
    alterparam pdp=0
    set tev = 10n
  end
  if $k = 2
    set case = b
    alterparam warm=0
    alterparam tr=10u
    alterparam pdi=0
    alterparam pdp=0
    set tev = 10u
  end
  if $k = 3
    set case = c
    alterparam warm=1
    alterparam tr=10n
    alterparam pdi=1
    alterparam pdp=1
    alterparam t1=1u
    alterparam t2=4u
    set tev = 4.2005u
  end
  reset
  * end = 5 us after the last event; run 0.1 us beyond it
  let tend_v = $tev + 5u
  let tstop_v = tend_v + 0.1u
  set tend = "$&tend_v"
  set tstop = "$&tstop_v"
  tran 5n $tstop
  * sentinels: a measure that fails keeps them, and clears started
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
    echo "case $case: a measure failed"
    set ok = 0
  end
  let d = vector(4)
  let d[0] = abs(e_bn/$r_bn - 1)
  let d[1] = abs(e_bp/$r_bp - 1)
  let d[2] = abs(e_bc/$r_bc - 1)
  let d[3] = abs(e_re/$r_re - 1)
  let dmax = vecmax(d)
  if dmax > 0.01
    echo "case $case: not started, a line is off by $&dmax (fraction)"
    set ok = 0
  end
  * started before its last event (during a slow ramp) counts as 0
  let ts = (t_in - $tev)*1e6
  if ts < 0
    let ts = 0
  end
  echo "case $case: worst line off by $&dmax (fraction), VBN within 1% $&ts us after the last event"
  if ts > $tworst
    set tworst = "$&ts"
  end

  if $k = 3
    * wake: last entry of VBN, VBP, VREF into the 0.1% band after each PD fall
    let err_bp = abs(v(xdut.vbp)/$r_bp - 1)
    let err_re = abs(v(xdut.vref)/$r_re - 1)
    let tw = vector(6) - 1
    let w1 = -1
    let w2 = -1
    let w3 = -1
    let w4 = -1
    let w5 = -1
    let w6 = -1
    let ipd = 1
    meas tran w1 when err_bn=0.001 fall=last from=1u to=4u
    meas tran w2 when err_bp=0.001 fall=last from=1u to=4u
    meas tran w3 when err_re=0.001 fall=last from=1u to=4u
    meas tran w4 when err_bn=0.001 fall=last from=4.2u to=$tend
    meas tran w5 when err_bp=0.001 fall=last from=4.2u to=$tend
    meas tran w6 when err_re=0.001 fall=last from=4.2u to=$tend
    meas tran ipd avg i(vdd) from=0.5u to=1u
    if (w1 < 0) | (w2 < 0) | (w3 < 0) | (w4 < 0) | (w5 < 0) | (w6 < 0) | (ipd > 0)
      echo "case c: a wake or power-down measure failed"
      set ok = 0
    end
    let tw[0] = w1 - 1.0005u
    let tw[1] = w2 - 1.0005u
    let tw[2] = w3 - 1.0005u
    let tw[3] = w4 - 4.2005u
    let tw[4] = w5 - 4.2005u
    let tw[5] = w6 - 4.2005u
    let wake_us = vecmax(tw)*1e6
    let ipd_ua = -ipd*1e6
    echo "wake_us = $&wake_us"
    echo "ipd_ua = $&ipd_ua"
  end
end

echo "started = $ok"
echo "t_start_us = $tworst"
.endc
.end
