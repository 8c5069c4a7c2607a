# YANTOR sequencer (rtl/seq.sv, yantor_seq) through the kit's stock OpenROAD
# flow, sky130hd.  Read by flow/seq/flow.sh, which sets YANTOR_ROOT (the
# project's root) and runs the flow's Makefile with WORK_HOME under build/.

export DESIGN_NAME     = yantor_seq
export DESIGN_NICKNAME = yantor_seq
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -DYANTOR_SEQ_CG_CELL
export VERILOG_FILES      = $(YANTOR_ROOT)/rtl/seq.sv \
                            $(YANTOR_ROOT)/flow/seq/seq_cg_sky130hd.v
export SDC_FILE           = $(YANTOR_ROOT)/flow/seq/constraint.sdc

# Timing at the kit's slow and fast corners, both repaired by the flow: the
# slowest and the fastest Liberty of the kit for the 1.62-1.98 V, -40 to
# 125 C range (at these loads ss -40 C is slower than ss 100 C, and ff 100 C
# faster than ff -40 C)
LIB_DIR         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 50 cells: a fixed 50 x 50 um die, one met4 and one met5 strap of the
# platform's grid across it
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 44.88
export PLACE_DENSITY = 0.5

# Clock tree on the gated clock only.  The free-running clock reaches just the
# clock gate and the two synchroniser flops, which run in deep sleep (D5):
# the stock tree put eight clkbuf_8 there (root, latency-balancing delay
# buffers, leaves), about 20 uA at ff 125 C, 1.98 V, 40 MHz.
export CTS_ARGS = -clk_nets gclk -sink_clustering_enable -repair_clock_nets \
                  -buf_list "sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4" \
                  -root_buf sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load

# dlygate4sd3_1, the hold repair's first choice, leaks 0.64 uA a cell at
# ss 125 C, 1.62 V in the kit's ngspice models (its Liberty: 3.6 nA at
# ss 100 C): eight of them put the pd bench at 6.1 uA there.  Hold is
# repaired with the other buffers.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1
