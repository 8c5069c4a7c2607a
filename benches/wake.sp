YANTOR wake: enable to ready, whole channel, sequencer co-simulated
* rtl/seq.sv runs in Icarus through d_cosim (benches/lib/seq_cosim.sp) and
* drives PD and MASK; CLK at 40 MHz, RST_N released at 40 ns, EN rises at
* 300 ns. Photons (1 pe, 10 nH):
*   tpe  = 1960 ns, about 2.5 ns before READY: its HIT is high when MASK
*          falls, and the driver's release latch must keep OUT low (D9);
*   tpe2 = 2000 ns, just after READY: the crossing time at READY;
*   tpe3 = 5500 ns: the settled crossing time.
* VTH = VREP - dv_fixed, the typical corner's maximum-slope dV (D4).
* The bench's post (benches/post/wake.py) reads wake_wave.txt and prints
* ready_us (EN rise to READY rise), bias_err_pct (the channel's supply
* current averaged over the 25 ns before READY, against its average over
* 5575-5600 ns), tcross_shift_ps (photon-to-OUT delay at READY against
* settled; tcross_shift_cmp_ps beside it times VOUT - VREP through the
* settled pulse's maximum-slope level, without the discriminator) and
* false_edges (OUT rises that no photon after READY explains); the
* photon-to-OUT delays are printed beside them.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.sp
.include ../ip/rcg.sp
.include ../ip/tia.sp
.include ../ip/disc.sp
.include ../ip/drv.sp
.include ../ip/yantor.sp
.include lib/sipm.sp
.include lib/seq_cosim.sp
.param vdd=1.8 npe=1 tpe=1960n lser=10n
.param npe2=1 tpe2=2000n npe3=1 tpe3=5500n
* the typical corner's dV (V), from the fire bench at tt
.param dv=5.6m
vclk  CLK   0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
vrst  RST_N 0 pwl(0 0 40n 0 40.1n {vdd})
ven   EN    0 pwl(0 0 300n 0 300.1n {vdd})
xseq  CLK RST_N EN PD MASK READY seqcosim
.include lib/channel.sp

.control
set num_threads=1
tran 50p 5600n
let isup = -(i(vdd) + i(vddd))
let dcmp = v(xdut.vout) - v(VREP)
wrdata wake_wave.txt v(EN) v(READY) v(OUT) isup v(PD) v(MASK) v(xdut.vout) dcmp
.endc
.end
