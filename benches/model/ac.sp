YANTOR model, block run 1: input impedance and transimpedance (AC), detector attached
* The channel as in the rin bench: an AC current at the anode node, the
* detector and 10 nH on it, the 0 V probe vprobe at IN. From one AC run:
*   Zin(f) = v(IN) / i(vprobe)            the front end's input impedance
*   H(f)   = v(VOUT) / i(vprobe)           current into IN to the
*                                          discriminator's input: mirror K,
*                                          R_L with the output pole, the
*                                          5 ns high-pass
* (the channel is linear here, so both are properties of the front end
* alone, whatever drives IN). VTH sits at VREP - 3.9 mV (the typical
* corner's dV, as in the fire bench's fixed case), so that the
* discriminator's input, a load on VOUT, is near its threshold as on a
* 1-pe edge. The operating point gives VL's baseline
* (K I_B R_L, the swing that the model clips at), VREP and IN.
* The model bench (tools/model_bench.py) fits the model's Zin(s) and H(s) to
* model_ac.txt and reads the printed levels.
* Models: the model bench supplies the corner's and drops the .lib line and
* the blocks' includes. By hand, tt only, from benches/model/:
* SPICE_USERINIT_DIR=../../tools/spiceinit ngspice -b ac.sp
.lib sky130.lib.spice tt
.include ../../ip/bias.sp
.include ../../ip/rcg.sp
.include ../../ip/tia.sp
.include ../../ip/disc.sp
.include ../../ip/drv.sp
.include ../../ip/yantor.sp
.include ../lib/sipm.sp
.param vdd=1.8 npe=0 tpe=30n lser=10n dv=0.0039
.param npe2=0 tpe2=1 npe3=0 tpe3=2
vpd   PD   0 0
vmask MASK 0 0
iac   0 A dc 0 ac 1
.include ../lib/channel.sp

.control
set num_threads=1
save v(IN) i(vprobe) v(xdut.vout) v(xdut.xtia.vl) v(VREP)
op
let vl0_mv = v(xdut.xtia.vl)*1e3
let vrep_mv = v(VREP)*1e3
let in_mv = v(IN)*1e3
print vl0_mv vrep_mv in_mv
* 1 MHz to 5 GHz: the loop's band, its unity gain (33-58 MHz), the LC
* resonance of 10 nH with 50 pF (225 MHz) and the output pole (0.5 GHz)
ac dec 40 1e6 5e9
let zin = v(IN)/i(vprobe)
let hz = v(xdut.vout)/i(vprobe)
wrdata model_ac.txt real(zin) imag(zin) real(hz) imag(hz)
.endc
.end
