* bitcell: 8T dual-port cell, two cross-coupled bitcell_half (sizes and their reasons there).
* Stored bit = v(q): q = 1 discharges the complement bitlines (BLAN, BLBN) on a read, q = 0
* discharges BLA and BLB. Port A reads and writes through bla/blan on wla, port B through
* blb/blbn on wlb; each half holds one access device of each port.
.subckt bitcell bla blan blb blbn wla wlb vddar vss
X1 q qb bla blb wla wlb vddar vss bitcell_half
X2 qb q blan blbn wla wlb vddar vss bitcell_half
.ends bitcell
