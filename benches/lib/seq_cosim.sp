* YANTOR sequencer, co-simulated: rtl/seq.sv (yantor_seq) in Icarus through
* ngspice's d_cosim.  Build the image first: `make rtl` (build/seq_cosim.vvp).
* Under signoff, $ROOT below becomes the project's root; a standalone deck
* replaces it with the project's absolute path (e.g. sed "s|\$ROOT|$PWD|" from the root).
* Needs a global parameter vdd (the logic supply, 1.62-1.98 V).
*
* CLK, RST_N, EN: analog inputs at logic levels 0 / vdd.
* PD, MASK, READY: driven to 0 / vdd.

.subckt seqcosim CLK RST_N EN PD MASK READY

* One threshold at vdd/2 (in_low = in_high): no unknown band, since an
* unknown on CLK would give the RTL two rising edges per real one.
aadc [CLK RST_N EN] [dclk drst den] seqcosim_adc
.model seqcosim_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=100p fall_delay=100p

* Icarus image of benches/cosim/seq_cosim.sv: din = {en, rst_n, clk},
* dout = {ready, ~mask, ~pd}; d_cosim lists vectors MSB first.  PD and MASK
* come out active low because d_cosim holds its outputs at 0 until the
* Verilog's first change (operating point included): 0 must mean reset.
aseq [den drst dclk] [dready dmask_n dpd_n] seqcosim_rtl
.model seqcosim_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_cosim.vvp"]
+ delay=100p

* PD and MASK back to active high, READY through a buffer of the same 1 ps
* delay so that the three outputs keep their Verilog timing.  (A dac_bridge
* with out_low > out_high would invert too, but it steps without its ramp.)
ainvpd dpd_n dpd seqcosim_inv
ainvmask dmask_n dmask seqcosim_inv
.model seqcosim_inv d_inverter rise_delay=1p fall_delay=1p
abuf dready dready_b seqcosim_buf
.model seqcosim_buf d_buffer rise_delay=1p fall_delay=1p

* Outputs at the supply's logic-high level; 100 ps edges (default is 1 ns).
* The operating point sees PD = MASK = vdd and READY = 0 (reset state).
adac [dpd dmask dready_b] [PD MASK READY] seqcosim_dac
.model seqcosim_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p

.ends seqcosim
