YANTOR pd: supply current in power-down, both supplies, CLK running
* The sequencer (co-simulated, rtl/seq.sv) holds the channel in power-down:
* RST_N high, EN low, the 40 MHz clock running, so that the logic's clock
* gating is exercised (D5). The supply currents of VDD and VDDD are taken
* from a transient (not an operating point), averaged over 0.25-0.5 us.
* (A 1 ns print step stalled ngspice at ss -40 C with the co-simulated
* clock; 0.5 ns runs in seconds.)
* The co-simulated logic draws no current in ngspice: its sleep current
* joins this bench with the flow's gate-level netlist (a later issue).
* Models: signoff supplies the corner's and drops the .lib line below. By
* hand, tt only, from benches/: SPICE_USERINIT_DIR=../tools/spiceinit ngspice -b pd.sp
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
.include lib/seq_cosim.sp
.param vdd=1.8 npe=0 tpe=30n lser=10n dv=0.02
.param npe2=0 tpe2=1 npe3=0 tpe3=2
vclk  CLK   0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
vrst  RST_N 0 pwl(0 0 40n 0 40.1n {vdd})
ven   EN    0 0
xseq  CLK RST_N EN PD MASK READY seqcosim
.include lib/channel.sp

.control
set num_threads=1
* XSPICE code models (d_cosim) make ngspice cut trtol to 1 for the whole
* circuit; 7, its default, again: the channel sits in power-down from the
* operating point on, and the error control has nothing to follow
set xtrtol=7
* only the vectors read below
save i(vdd) i(vddd) v(PD)
* 0.5 us: the operating point is already the power-down (the sequencer's
* outputs start in reset, PD high) and RST_N's release at 40 ns keeps it
* there, so nothing settles; 0.25-0.5 us (10 clock cycles) is averaged where
* 1-2 us was. The 0.5 ns print step stays (note 40e: 1 ns stalled ngspice).
tran 0.5n 0.5u
meas tran ia avg i(vdd) from=0.25u to=0.5u
meas tran id avg i(vddd) from=0.25u to=0.5u
meas tran pdmin min v(PD) from=0.1u to=0.5u
let idd_a_ua = -ia*1e6
let idd_d_ua = -id*1e6
let idd_ua = idd_a_ua + idd_d_ua
let pd_low_v = pdmin
print idd_a_ua idd_d_ua idd_ua pd_low_v
.endc
.end
