YANTOR power: supply power enabled and idle, both supplies, from a transient
* PD low, MASK low, no photon, from the operating point; the supply current
* of VDD and VDDD averaged over 0.1-0.2 us (a wake-up from power-down is
* the wake bench's). active_mw is the row's figure.
* Models: signoff supplies the corner's and drops the .lib line below. By
* hand, tt only, from benches/: SPICE_USERINIT_DIR=../tools/spiceinit ngspice -b power.sp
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
.param vdd=1.8 npe=0 tpe=30n lser=10n dv=0.02
.param npe2=0 tpe2=1 npe3=0 tpe3=2
vpd   PD   0 0
vmask MASK 0 0
.include lib/channel.sp

.control
set num_threads=1
* only the vectors read below
save i(vdd) i(vddd) v(VDD)
* from the operating point nothing settles (no photon, PD and MASK low all
* through): 0.1 us before the 0.1 us average is enough, where 0.3 us before
* a 0.2 us average was waited. The steps (about 0.2 ns) are set by ngspice's
* error control on the extracted cells' small ripple, not by the 5 ns print
* step, so the run's length sets its cost.
tran 5n 0.2u
meas tran ia avg i(vdd) from=0.1u to=0.2u
meas tran id avg i(vddd) from=0.1u to=0.2u
let idd_a_ua = -ia*1e6
let idd_d_ua = -id*1e6
meas tran vv avg v(VDD) from=0.1u to=0.2u
let active_mw = -(ia + id)*vv*1e3
print idd_a_ua idd_d_ua active_mw
.endc
.end
