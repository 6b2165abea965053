* cell_write_phase: bit cell write under its column's load, the other port's read at every phase
.include ../cells/bitcell.spice
.include ../cells/col_periph.spice

* one column: 16 cells, bitline metal, both ports' periphery and sense bias
* Row 15 is written by port A and read by port B. The other rows' wordlines are held at VSS.
.subckt write_column d wla wlb prea prena preb prenb wdena vdd vddar vss
x0 bla blan blb blbn vss vss vddar vss bitcell
x1 bla blan blb blbn vss vss vddar vss bitcell
x2 bla blan blb blbn vss vss vddar vss bitcell
x3 bla blan blb blbn vss vss vddar vss bitcell
x4 bla blan blb blbn vss vss vddar vss bitcell
x5 bla blan blb blbn vss vss vddar vss bitcell
x6 bla blan blb blbn vss vss vddar vss bitcell
x7 bla blan blb blbn vss vss vddar vss bitcell
x8 bla blan blb blbn vss vss vddar vss bitcell
x9 bla blan blb blbn vss vss vddar vss bitcell
x10 bla blan blb blbn vss vss vddar vss bitcell
x11 bla blan blb blbn vss vss vddar vss bitcell
x12 bla blan blb blbn vss vss vddar vss bitcell
x13 bla blan blb blbn vss vss vddar vss bitcell
x14 bla blan blb blbn vss vss vddar vss bitcell
x15 bla blan blb blbn wla wlb vddar vss bitcell

* bitline metal, 48 um of metal2 (python3 scripts/gen_array.py --print-caps)
* Track order BLA BLAN VSS BLB BLBN, with a VSS shield at each column boundary.
cga bla vss 3.7426f
cgan blan vss 3.7426f
cgb blb vss 3.7426f
cgbn blbn vss 3.7426f
ccsa vss bla 5.4545f
cca bla blan 5.4545f
ccan blan vss 5.4545f
ccsb vss blb 5.4545f
ccb blb blbn 5.4545f
ccbn blbn vss 5.4545f

* periphery: port A writes, port B reads with its sense amplifier idle
xcol bla blan blb blbn prea prena preb prenb vss vss vss vss vbna vbnb wdena vss d vss souta soutb
+ vdd vddar vss col_periph
xbiasa vbna vdd vss sa_bias
xbiasb vbnb vdd vss sa_bias
.ends write_column

vdd vdd 0 {vdd}
vddar vddar 0 {vdd}

* controls, each through 1 kOhm with 100 ps edges (gen/cell_write_phase.stim.spice)
* Port A writes row 15 once a case, its wordline up 2.6 ns as in the macro at ss. Port B reads
* it as the macro would, its wordline 0.35 ns long, from 0.5 ns before port A's wordline to past
* its end in 0.25 ns steps. d1 and d0 alternate, so every write flips both cells.
.include gen/cell_write_phase.stim.spice

* both polarities at once: column w1 first writes 1 into cells holding 0, column w0 writes 0
xw1 d1 wla wlb prea prena preb prenb wdena vdd vddar 0 write_column
xw0 d0 wla wlb prea prena preb prenb wdena vdd vddar 0 write_column

* cell states
.ic v(xw1.x0.q)=0 v(xw1.x0.qb)={vdd} v(xw1.x1.q)=0 v(xw1.x1.qb)={vdd}
.ic v(xw1.x2.q)=0 v(xw1.x2.qb)={vdd} v(xw1.x3.q)=0 v(xw1.x3.qb)={vdd}
.ic v(xw1.x4.q)=0 v(xw1.x4.qb)={vdd} v(xw1.x5.q)=0 v(xw1.x5.qb)={vdd}
.ic v(xw1.x6.q)=0 v(xw1.x6.qb)={vdd} v(xw1.x7.q)=0 v(xw1.x7.qb)={vdd}
.ic v(xw1.x8.q)=0 v(xw1.x8.qb)={vdd} v(xw1.x9.q)=0 v(xw1.x9.qb)={vdd}
.ic v(xw1.x10.q)=0 v(xw1.x10.qb)={vdd} v(xw1.x11.q)=0 v(xw1.x11.qb)={vdd}
.ic v(xw1.x12.q)=0 v(xw1.x12.qb)={vdd} v(xw1.x13.q)=0 v(xw1.x13.qb)={vdd}
.ic v(xw1.x14.q)=0 v(xw1.x14.qb)={vdd} v(xw1.x15.q)=0 v(xw1.x15.qb)={vdd}
.ic v(xw0.x0.q)={vdd} v(xw0.x0.qb)=0 v(xw0.x1.q)={vdd} v(xw0.x1.qb)=0
.ic v(xw0.x2.q)={vdd} v(xw0.x2.qb)=0 v(xw0.x3.q)={vdd} v(xw0.x3.qb)=0
.ic v(xw0.x4.q)={vdd} v(xw0.x4.qb)=0 v(xw0.x5.q)={vdd} v(xw0.x5.qb)=0
.ic v(xw0.x6.q)={vdd} v(xw0.x6.qb)=0 v(xw0.x7.q)={vdd} v(xw0.x7.qb)=0
.ic v(xw0.x8.q)={vdd} v(xw0.x8.qb)=0 v(xw0.x9.q)={vdd} v(xw0.x9.qb)=0
.ic v(xw0.x10.q)={vdd} v(xw0.x10.qb)=0 v(xw0.x11.q)={vdd} v(xw0.x11.qb)=0
.ic v(xw0.x12.q)={vdd} v(xw0.x12.qb)=0 v(xw0.x13.q)={vdd} v(xw0.x13.qb)=0
.ic v(xw0.x14.q)={vdd} v(xw0.x14.qb)=0 v(xw0.x15.q)={vdd} v(xw0.x15.qb)=0

* steps of at most 10 ps: the figure is late by at most one step
* steps of at most 10 ps: the figure is late by at most one step
.option noinit
.tran 5p {t_end} 0 10p
.control
save v(wla) v(wlb) v(xw1.x15.q) v(xw1.x15.qb) v(xw0.x15.q) v(xw0.x15.qb)
run
set wr_singlescale
set wr_vecnames
wrdata cell_write_phase.txt v(wla) v(wlb) v(xw1.x15.q) v(xw1.x15.qb) v(xw0.x15.q) v(xw0.x15.qb)
.endc
.end
