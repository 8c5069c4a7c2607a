YANTOR jitter: 1 pe with 10 nH, then .noise at VOUT; jitter = noise / slope
* The transient gives VOUT's 1-pe pulse; the bench's post (benches/post/
* jitter.py, with tools/yantor_meas.py) finds the maximum slope of its
* falling edge and the level there, and integrates the output noise from
* 10 kHz to 10 GHz. The discriminator compares VOUT with VTH = VREP - dV, so
* the noise that moves the crossing is that of VOUT - VTH: jitter_ps uses it;
* noise_vout_uv, VOUT's own, is printed beside it. The per-device noise of
* the VOUT - VTH run feeds the shares of the plan's noise budget.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.sp
.include ../ip/rcg.sp
.include ../ip/tia.sp
.include ../ip/disc.sp
.include ../ip/drv.sp
.include ../ip/yantor.sp
.include lib/sipm.sp
.param vdd=1.8 npe=1 tpe=20n lser=10n dv=0.05
.param npe2=0 tpe2=1 npe3=0 tpe3=2
.option sparse
vpd   PD   0 0
vmask MASK 0 0
.include lib/channel.sp

.control
set num_threads=1
tran 20p 60n
wrdata jitter_tran.txt v(xdut.vout)
noise v(xdut.vout) vprobe dec 40 1e4 1e10
setplot noise1
wrdata jitter_noise_vout.txt onoise_spectrum
noise v(xdut.vout, VTH) vprobe dec 40 1e4 1e10 1
setplot noise3
wrdata jitter_noise.txt onoise_spectrum
setplot noise4
print all > jitter_contrib.txt
.endc
.end
