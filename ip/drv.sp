* drv: output driver of YANTOR, on VDDD.
* Release latch (design review D9): while MASK = 1, OUT = 0. After MASK falls,
* OUT stays 0 until IN (HIT) has been low; from then on OUT follows IN. MASK
* rising forces OUT low at once (through MB into the NAND, not only through the
* latch). A HIT already high when MASK falls makes no OUT edge.
*   Q  = NOR(MASK, QB), QB = NOR(S, Q), S = NOR(MASK, IN): MASK resets Q,
*   (MASK=0 and IN=0) sets it. OUT = IN & Q & !MASK.
* NAND3 then three tapered inverters (x4-x4) into 0.5 pF.
* Static CMOS only: no static current with IN and MASK static. All pfets have
* L=0.2 (at ff, 1.98 V, 125 C a pfet_01v8 leaks ~200 nA/um at L=0.15 and ~1 nA/um
* at L=0.2), so leakage stays near 20 nA.
.subckt drv VDDD VSS MASK IN OUT

* S = NOR(MASK, IN)
XSPA SM MASK VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSPB S IN SM VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSNA S MASK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSNB S IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Q = NOR(MASK, QB)
XQPA QM MASK VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQPB Q QB QM VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQNA Q MASK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQNB Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* QB = NOR(S, Q)
XRPA RM S VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRPB QB Q RM VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRNA QB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRNB QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MB = !MASK
XMBP MB MASK VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBN MB MASK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* X = NAND(IN, Q, MB); IN on the device next to X (fastest edge); the input
* load on IN (HIT) is ~4 fF
XAP1 X IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAP2 X Q VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAP3 X MB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAN1 X IN A1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XAN2 A1 Q A2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XAN3 A2 MB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* taper: 2.5/1 -> 10/4 -> 36/14 (pfet/nfet W). The last pfet gives OUT 10-90%
* in 0.36 ns into 0.5 pF at ss, 1.62 V, -40 C (limit 0.5 ns)
XI1P Y1 X VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XI1N Y1 X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P Y2 Y1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=4 ad=1.45 as=2.17 pd=11.2 ps=16.7
XI2N Y2 Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XI3P OUT Y2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=36 l=0.2 nf=12 ad=5.22 as=6.09 pd=39.5 ps=46.1
XI3N OUT Y2 VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=6 ad=2.03 as=2.71 pd=15.7 ps=21
.ends drv
