YANTOR rin: input impedance |Zin| with the detector attached, 0 and 10 nH
* An AC current at the anode node; Zin = V(IN) / I(vprobe), the 0 V probe at
* IN (the pad is on the detector's side). The row's figure is the worse of
* the two inductances at 10 MHz; |Zin| at 300 MHz sets the leading edge (D1).
* Models: signoff supplies the corner's and drops the .lib line below. By
* hand, tt only, from benches/: SPICE_USERINIT_DIR=../tools/spiceinit ngspice -b rin.sp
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
iac   0 A dc 0 ac 1
.include lib/channel.sp

.control
set num_threads=1
op
let in_mv = v(IN)*1e3
print in_mv
ac dec 40 1e5 1e10
let zin = mag(v(IN)/i(vprobe))
meas ac r10a find zin at=10e6
meas ac z1a find zin at=1e6
meas ac z100a find zin at=100e6
meas ac z300a find zin at=300e6
set r10a_v = $&r10a
set z1a_v = $&z1a
set z100a_v = $&z100a
set z300a_v = $&z300a
alter lser = 1e-15
ac dec 40 1e5 1e10
let zin = mag(v(IN)/i(vprobe))
meas ac r10b find zin at=10e6
meas ac z300b find zin at=300e6
let rin_10nh_ohm = $r10a_v
let rin_0nh_ohm = r10b
let rin_ohm = rin_10nh_ohm
if rin_0nh_ohm > rin_10nh_ohm
  let rin_ohm = rin_0nh_ohm
end
let zin300_ohm = $z300a_v
let zin300_0nh_ohm = z300b
let zin1_ohm = $z1a_v
let zin100_ohm = $z100a_v
print rin_ohm rin_10nh_ohm rin_0nh_ohm zin300_ohm zin300_0nh_ohm zin1_ohm zin100_ohm
.endc
.end
