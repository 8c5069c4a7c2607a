YANTOR vref: the discriminator's input baseline against VREP, over mismatch and temperature
* The tia couples VOUT to the discriminator through C_C and returns it to
* VREP through R_C, so the input's baseline minus VREP is R_C times the
* input's leakage: no pair's offset enters it. An operating point of the
* whole channel (no photon) at the corner, then at -40 C and 125 C in the
* same deck, so that one mismatch sample is read at both temperatures.
* Figures:
*   offset_mv   VOUT - VREP at the corner's temperature (row vref_offset, sigma)
*   drift_mv    |offset(125 C) - offset(-40 C)| of this sample (row vref_drift)
*   vrep_mv, in_mv: VREP and IN at the corner, for the record
.include ../ip/bias.sp
.include ../ip/rcg.sp
.include ../ip/tia.sp
.include ../ip/disc.sp
.include ../ip/drv.sp
.include ../ip/yantor.sp
.include lib/sipm.sp
.param vdd=1.8 npe=0 tpe=1u lser=10n dv=0.005
.param npe2=0 tpe2=1 npe3=0 tpe3=2
vpd   PD   0 0
vmask MASK 0 0
.include lib/channel.sp

.control
set num_threads=1
op
let offset_mv = (v(xdut.vout) - v(VREP))*1e3
let vrep_mv = v(VREP)*1e3
let in_mv = v(IN)*1e3
* an operating point that fell back to a transient or found the channel off
if (in_mv < 300) | (in_mv > 400) | (vrep_mv < 150) | (vrep_mv > 450)
  echo "vref: the channel is not at its operating point"
  quit 1
end
set off0_v = $&offset_mv
set vrep0_v = $&vrep_mv
set in0_v = $&in_mv
option temp=-40
op
let offc = (v(xdut.vout) - v(VREP))*1e3
let vrepc = v(VREP)*1e3
set offc_v = $&offc
set vrepc_v = $&vrepc
option temp=125
op
let offh = (v(xdut.vout) - v(VREP))*1e3
let vreph = v(VREP)*1e3
let offc = $offc_v
let vrepc = $vrepc_v
let offset_mv = $off0_v
let vrep_mv = $vrep0_v
let in_mv = $in0_v
* VREP moves with temperature; an unchanged VREP means temp did not apply
if abs(vreph - vrepc) < 0.01
  echo "vref: the temperature did not change between the two points"
  quit 1
end
let drift_mv = abs(offh - offc)
print offset_mv drift_mv vrep_mv in_mv vrepc vreph
.endc
.end
