# The routed sequencer as a CDL netlist with its supply pins, for the pd
# bench (flow/seq/flow.sh build), against the platform's CDL port orders:
# every logic cell and the taps; the fill cells, which hold no devices, are
# not written.
set res $::env(YANTOR_RES)
read_db $res/6_final.odb
write_cdl -masters $::env(FLOW_HOME)/platforms/sky130hd/cdl/sky130hd.cdl \
    $::env(YANTOR_WORK)/yantor_seq.cdl
