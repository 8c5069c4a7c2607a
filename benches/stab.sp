YANTOR stab: loop gain of the regulation loop at M1's gate (Tian), 0 and 10 nH
* The loop is broken at M1's gate by the rcg's probe: vlb (series, + on the
* M1 side) and ilb (current into the M1 side). Run 1: vlb AC 1; run 2: ilb
* AC 1. With vb1 = v(M1 gate) and i1 = current through vlb towards M1 in
* run 1, and vb2 = v(M1 gate) in run 2, the return ratio is
*   T = (vb1 - vb1^2 - i1 vb2) / (vb1^2 + i1 vb2)
* (loading on both sides included). pm_deg = 180 + phase(T) at |T| = 1; the
* row takes the worse of the two inductances. gm_db: -|T| in dB where the
* phase of T reaches -180 degrees (the gain margin), or 99 if it never does.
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
.include ../ip/yantor.sp
.include lib/sipm.sp
.param vdd=1.8 npe=0 tpe=30n lser=10n dv=0.2
.param npe2=0 tpe2=1 npe3=0 tpe3=2
vpd   PD   0 0
vmask MASK 0 0
.include lib/channel.sp

.control
set num_threads=1
let pm_worst = 999
let gm_worst = 999
let fu_10nh = 0
let pass = 0
foreach lval 10e-9 1e-15
  alter lser = $lval
  alter @v.xdut.xrcg.vlb[acmag] = 1
  alter @i.xdut.xrcg.ilb[acmag] = 0
  ac dec 50 1e4 1e10
  let vb1 = v(xdut.xrcg.gm1)
  let i1 = -i(v.xdut.xrcg.vlb)
  set p1 = $curplot
  alter @v.xdut.xrcg.vlb[acmag] = 0
  alter @i.xdut.xrcg.ilb[acmag] = 1
  ac dec 50 1e4 1e10
  let vb2 = v(xdut.xrcg.gm1)
  let tl = ({$p1}.vb1 - {$p1}.vb1*{$p1}.vb1 - {$p1}.i1*vb2)/({$p1}.vb1*{$p1}.vb1 + {$p1}.i1*vb2)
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
