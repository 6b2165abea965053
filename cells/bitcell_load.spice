* bitcell_load: the load that a cell of a non-critical column puts on its wordlines and
* bitlines in the critical-path netlist jiaport_crit: the four access devices of bitcell_half
* (same sizes), on storage nodes tied to the rails (q to one rail, qb to the other, by the
* instance). It loads each wordline with the same gates and each bitline with the same drains
* and read current as a real cell; it holds no state of its own.
* Junction areas: ad = as = W * 0.29 um, pd = ps = 2 (W + 0.29) um (single finger).
.subckt bitcell_load bla blan blb blbn wla wlb q qb vss
* access devices: the sizes of cells/bitcell_half.spice (0.42/0.18)
XMAA q wla bla vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAB q wlb blb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAC qb wla blan vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAD qb wlb blbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell_load
