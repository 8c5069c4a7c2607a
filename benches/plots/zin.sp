YANTOR plot deck: |Zin| against frequency, detector attached (datasheet only)
* The rin bench's circuit and AC source (benches/rin.sp), swept 100 kHz to
* 10 GHz at 10 nH and at 0 nH; only the two |Zin| curves are written
* (zin_ac10.txt, zin_ac0.txt), for the datasheet's figure. No row reads
* this deck: it runs through tools/plots.toml (make datasheet), never in CI.
* Models: signoff supplies the corner's and drops the .lib line below.
.lib sky130.lib.spice tt
.include ../../ip/bias.sp
.include ../../ip/rcg.sp
.include ../../ip/tia.sp
.include ../../ip/disc.sp
.include ../../ip/drv.sp
.include ../../ip/yantor.sp
.include ../lib/sipm.sp
.param vdd=1.8 npe=0 tpe=30n lser=10n dv=0.2
.param npe2=0 tpe2=1 npe3=0 tpe3=2
vpd   PD   0 0
vmask MASK 0 0
iac   0 A dc 0 ac 1
.include ../lib/channel.sp

.control
set num_threads=1
ac dec 40 1e5 1e10
let zin10 = mag(v(IN)/i(vprobe))
wrdata zin_ac10.txt zin10
alter lser = 1e-15
ac dec 40 1e5 1e10
let zin0 = mag(v(IN)/i(vprobe))
wrdata zin_ac0.txt zin0
.endc
.end
