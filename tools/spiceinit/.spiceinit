* ngspice start-up file for `make estimate`: the settings the sign-off uses
* for SKY130 (HSPICE compatibility for the kit's models, one thread).
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
