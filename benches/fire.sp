YANTOR fire: one photoelectron (160 fC, 10 nH) at the maximum-slope threshold
* Pass 1 (threshold far below): VOUT's baseline, VREP, and the level of the
* 1-pe pulse's maximum slope; dV = VREP - that level.
* Pass 2: VTH = VREP - dV; OUT must pulse exactly once (row fire).
* Pass 3: VTH = VREP - dv_fixed, the typical corner's dV written here, at
* every corner: the threshold follows VREP, not an absolute level (D4).
* OUT's pulses are counted by the bench's post (benches/post/fire.py, with
* tools/yantor_meas.py) from the waveforms written here; the deck prints
* the levels.
* Models: signoff supplies the corner's and drops the .lib line below. By
* hand, tt only, from benches/: SPICE_USERINIT_DIR=../tools/spiceinit ngspice -b fire.sp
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
.param vdd=1.8 npe=1 tpe=30n lser=10n dv=0.2
.param npe2=0 tpe2=1 npe3=0 tpe3=2
* gear integration: with the trapezoidal rule ngspice stopped ("timestep too
* small", node xdut.xbias.dpr) at the photon's edge at ff, 125 C, 1.62 V
* (make crossings); as in the fire_noise and startup benches
.option method=gear
* the typical corner's dV (mV), from this bench at tt (3.87 mV, drawn rcg and tia)
.csparam dv_fixed_mv=3.9
vpd   PD   0 0
vmask MASK 0 0
.include lib/channel.sp

.control
set num_threads=1
* ---- pass 1: levels -------------------------------------------------------
* only the vectors read here: the extracted cells have about eight times
* the schematic's nodes, each stored at every step
save v(xdut.vout) v(VREP) v(OUT) v(VDDD)
* 20 ps limit: the maximum-slope level needs fine steps on the 1-pe edge; the
* run ends at 46 ns, after the last measure's window (to 45 ns): before, it
* ran to 80 ns and read nothing after 45 ns
tran 20p 46n
let vbase = -1
let vrep0 = -1
let tms = -1
let vlev = -1
meas tran vbase avg v(xdut.vout) from=15n to=29n
meas tran vrep0 avg v(VREP) from=15n to=29n
let dvo = deriv(v(xdut.vout))
meas tran tms min_at dvo from=29.5n to=45n
meas tran vlev find v(xdut.vout) at=tms
let dvset = vrep0 - vlev
* a failed measure keeps its sentinel: no threshold, no run
if (vbase < 0) | (vrep0 < 0) | (tms < 0) | (vlev < 0) | (abs(dvset) > 0.04)
  echo "fire: ERROR, no maximum-slope level in pass 1 (dV = $&dvset V)"
  quit 1
end
let baseline_mv = vbase*1e3
let vrep_mv = vrep0*1e3
let dv_mv = dvset*1e3
let vrep_offset_mv = (vrep0 - vbase)*1e3
print baseline_mv vrep_mv dv_mv vrep_offset_mv
* ---- pass 2: threshold at the maximum-slope level ----------------------------
alter vdv dc = $&dvset
* passes 2 and 3 count OUT's pulses over the whole 80 ns: a 0.1 ns step
* limit (was 20 ps), as the photon's edges are breakpoints and ngspice's
* error control refines the steps on VOUT's edge and on OUT's
tran 20p 80n 0 0.1n
wrdata fire_out.txt v(OUT) v(VDDD)
* ---- pass 3: the typical corner's dV ----------------------------------------
let dvfix = dv_fixed_mv*1e-3
alter vdv dc = $&dvfix
tran 20p 80n 0 0.1n
wrdata fire_out_fixed.txt v(OUT) v(VDDD)
.endc
.end
