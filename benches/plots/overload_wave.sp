YANTOR plot deck: overload recovery, 1 pe then 3.2 mA for 50 ns (datasheet only)
* The overload bench's first run (benches/overload.sp) at 10 nH: a 1-pe
* pulse at 30 ns, then the 3.2 mA rectangle into the anode node from 200 to
* 250 ns; the bench reads VOUT 150 ns after its end, at 400 ns. Only VOUT,
* VREP and IN are written (overload_wave.txt), for the datasheet's figure.
* No row reads this deck: it runs through tools/plots.toml (make
* datasheet), at tt only, never in CI.
* Models: signoff supplies the corner's and drops the .lib line below.
.lib sky130.lib.spice tt
.include ../../ip/bias.sp
.include ../../ip/rcg.sp
.include ../../ip/tia.sp
.include ../../ip/disc.sp
.include ../../ip/drv.sp
.include ../../ip/yantor.sp
.include ../lib/sipm.sp
.param vdd=1.8 npe=1 tpe=30n lser=10n dv=0.2
.param npe2=0 tpe2=1 npe3=0 tpe3=2
vpd   PD   0 0
vmask MASK 0 0
.param irect=3.2m
iov   0 A dc 0 pwl(0 0 200n 0 200.2n {irect} 250n {irect} 250.2n 0)
.include ../lib/channel.sp

.control
set num_threads=1
save v(xdut.vout) v(VREP) v(IN)
* the bench's 0.1 ns step limit
tran 0.1n 401n 0 0.1n
wrdata overload_wave.txt v(xdut.vout) v(VREP) v(IN)
.endc
.end
