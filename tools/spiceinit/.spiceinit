* ngspice start-up file for running a bench by hand from benches/, e.g.
*   cd benches && SPICE_USERINIT_DIR=../tools/spiceinit ngspice -b rin.sp
* The settings signoff uses for SKY130 (HSPICE compatibility for the kit's
* models, one thread), and the kit's combined library folder under $PDK_ROOT
* on the source path, so that a deck's `.lib sky130.lib.spice tt` names no
* machine path. (signoff sim supplies each corner's models itself.)
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
setcs sourcepath = ( $PDK_ROOT/sky130A/libs.tech/combined )
