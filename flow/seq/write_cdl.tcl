# The routed sequencer as a CDL netlist with its supply pins, for the pd
# bench (flow/seq/flow.sh build).  Every placed cell is written, taps and
# decaps included, against the platform's CDL port orders.
set res $::env(YANTOR_RES)
read_db $res/6_final.odb
write_cdl -masters $::env(FLOW_HOME)/platforms/sky130hd/cdl/sky130hd.cdl \
    $::env(YANTOR_WORK)/yantor_seq.cdl
