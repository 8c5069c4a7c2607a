YANTOR pd: supply current in power-down, both supplies, CLK running
* The sequencer holds the channel in power-down: RST_N high, EN low, the
* 40 MHz clock running, so that the logic's clock gating is exercised (D5).
* The sequencer is the flow's routed netlist in the kit's cells, on VDDD
* (build/flow/seq/yantor_seq.sp, made by `make seq-flow`: every cell's
* transistors from the kit's netlists), so that its leakage and the
* synchroniser's clocking count in idd_ua. The supply currents of VDD and
* VDDD are taken from a transient (not an operating point), averaged over
* 0.25-0.45 us: the sequencer closes its clock gate once the minimum sleep is
* counted after RST_N's release, at 0.24 us.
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
.include ../build/flow/seq/yantor_seq.sp
.param vdd=1.8 npe=0 tpe=30n lser=10n dv=0.02
.param npe2=0 tpe2=1 npe3=0 tpe3=2
vclk  CLK   0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
vrst  RST_N 0 pwl(0 0 10n 0 10.1n {vdd})
ven   EN    0 0
* ports: clk en mask pd ready rst_n VSS VDD (the flow's netlist, by name)
xseq  CLK EN MASK PD READY RST_N 0 VDDD yantor_seq
cready READY 0 0.1p
.include lib/channel.sp

.control
set num_threads=1
* only the vectors read below
save i(vdd) i(vddd) v(PD) v(xseq.gclk)
* 0.45 us: the operating point is already the power-down (RST_N low holds
* the sequencer in reset, PD high) and RST_N's release at 10 ns keeps it
* there; 0.25-0.45 us (8 clock cycles) is averaged, after the minimum sleep.
* 0.5 ns print step: 1 ns moved idd_ua by 1-2% (ss -40 C, ff 125 C).
tran 0.5n 0.45u
meas tran ia avg i(vdd) from=0.25u to=0.45u
meas tran id avg i(vddd) from=0.25u to=0.45u
meas tran pdmin min v(PD) from=0.1u to=0.45u
* the gated clock over the window: near 0 V once the gate has closed
meas tran gclkmax max v(xseq.gclk) from=0.25u to=0.45u
let idd_a_ua = -ia*1e6
let idd_d_ua = -id*1e6
let idd_ua = idd_a_ua + idd_d_ua
let pd_low_v = pdmin
let gclk_max_mv = gclkmax*1e3
print idd_a_ua idd_d_ua idd_ua pd_low_v gclk_max_mv
.endc
.end
