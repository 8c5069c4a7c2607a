YANTOR model, block run 5: the transistor channel's 1-pe crossing time
* The whole channel as in the fire bench (detector, 10 nH, pad, the threshold
* DAC's 10 kohm and 4 pF), one photoelectron at tpe = 20 ns, VTH = VREP - dv
* with the dv that the model bench gives (the fitted model's maximum-slope
* level; the model runs at the same dv). The photon comes 20 ns in, after the first nanoseconds of the transient
* (VOUT moves by about 0.7 mV over the first 10 ns from the operating
* point, and is back within 0.1 mV by 20 ns); the run ends 6 ns after it:
* OUT rises 1-2 ns after it. Written: model_tcross.txt (time, VOUT, OUT,
* VTH, VREP); the model bench takes the photon-to-OUT time at VDDD/2.
* Models: the model bench supplies the corner's and drops the .lib line and
* the blocks' includes. By hand, tt only, from benches/model/:
* SPICE_USERINIT_DIR=../../tools/spiceinit ngspice -b tcross.sp
.lib sky130.lib.spice tt
.include ../../ip/bias.sp
.include ../../ip/rcg.sp
.include ../../ip/tia.sp
.include ../../ip/disc.sp
.include ../../ip/drv.sp
.include ../../ip/yantor.sp
.include ../lib/sipm.sp
.param vdd=1.8 npe=1 tpe=20n lser=10n dv=0.0039
.param npe2=0 tpe2=1 npe3=0 tpe3=2
* gear, as the fire bench: trapezoidal steps stopped at the photon's edge
* at ff 125 C, 1.62 V there
.option method=gear
vpd   PD   0 0
vmask MASK 0 0
.include ../lib/channel.sp

.control
set num_threads=1
save v(xdut.vout) v(OUT) v(VTH) v(VREP)
* 20 ps limit, as the fire bench's pass 1 on the 1-pe edge
tran 20p 26n 0 20p
wrdata model_tcross.txt v(xdut.vout) v(OUT) v(VTH) v(VREP)
.endc
.end
