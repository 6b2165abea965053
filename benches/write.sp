* write: write time on jiaport_crit. Each port in turn writes the critical row (columns 15 and 14
* take opposite bits, so both polarities at once) while the other port reads that row, the
* reader's edge from 0.5 ns before the writer's to past the end of the writer's wordline in
* 0.25 ns steps (benches/gen/write.expect).
* benches/write_post.py prints t_write_ns: wordline 50% to both storage nodes within 10% of rails.
.include ../cells/bitcell.spice
.include ../cells/col_periph.spice
.include ../cells/gen/array_crit.spice
.include ../cells/gen/jiaport_crit.spice
.include ../build/ctrl/jiaport_ctrl.spice
.include gen/dut_crit.spice
.include gen/write.stim.spice
.include gen/bias.ic.spice
.include gen/write.ic.spice
VDD vdd 0 {vdd}
VDDAR vddar 0 {vdd}
* every time point is written (no linearize): the measures interpolate between them. Steps of
* at most 0.1 ns, as in the read bench
* The transient starts from initial conditions (uic), with no operating point (at 85 C the
* macro's operating points fell back to gmin stepping for tens of minutes). The macro starts
* powered up, its supplies and sense bias at their settled values (the README's power-up
* wait is past); the logic and the bitlines settle during the 15 ns reset.
.tran 0.1n {t_end} 0 0.1n uic
.control
save v(xdut.wla15) v(xdut.wlb15) v(xdut.xarr.x_r15_c15.q) v(xdut.xarr.x_r15_c15.qb)
+ v(xdut.xarr.x_r15_c14.q) v(xdut.xarr.x_r15_c14.qb)
run
set wr_singlescale
set wr_vecnames
wrdata write.txt v(xdut.wla15) v(xdut.wlb15) v(xdut.xarr.x_r15_c15.q) v(xdut.xarr.x_r15_c15.qb)
+ v(xdut.xarr.x_r15_c14.q) v(xdut.xarr.x_r15_c14.qb)
.endc
.end
