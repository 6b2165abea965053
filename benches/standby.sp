* standby: settled supply current of the whole macro, clocks stopped, then the first reads
.include ../cells/bitcell.spice
.include ../cells/col_periph.spice
.include ../cells/gen/array.spice
.include ../cells/gen/jiaport.spice
.include ../build/ctrl/jiaport_ctrl.spice
.include gen/dut.spice
.include gen/standby.stim.spice
.include gen/standby.ic.spice
VDD vdd 0 {vdd}
VDDAR vddar 0 {vdd}

* Start from the macro's operating point with RST_N low, not from initial conditions. With uic
* every node without an .ic starts at 0, and PRE and the amplifiers' common sources rising lift
* the floating bitlines through the devices' gates (to 2.07 V at tt, against 1.53 V idle), where
* nothing pulls them down. The cells are set by .ic, and the bias is guided by .nodeset.
* Gear integration, since the trapezoidal rule left VDD's current ringing by 84 uA from step to
* step after the clock edges. Gmin stepping at once (noopiter): Newton alone took 3 minutes at tt
* before falling back to it.
* Both ports' third edges read from the bitlines' idle level, the level that they reach only
* after tens of microseconds without an access; each DOUT is loaded as in the other macro benches.
.option noinit method=gear noopiter
.tran 0.1n {t_end} 0 0.1n
.control
save i(vdd) i(vddar) v(rst_n) v(clka) v(clkb) v(xdut.vbna) v(xdut.vbnb)
+ v(xdut.bla0) v(xdut.blan0) v(xdut.blb15) v(xdut.blbn15) v(xdut.rbla) v(xdut.rblan)
+ v(xdut.dbla) v(xdut.dblb) v(xdut.prea) v(xdut.preb)
+ v(xdut.xarr.x_r0_c0.q) v(xdut.xarr.x_r0_c0.qb) v(xdut.xarr.x_r15_c15.q) v(xdut.xarr.x_r15_c15.qb)
+ v(xdut.xarr.x_r0_c15.q) v(xdut.xarr.x_r0_c15.qb) v(xdut.xarr.x_r15_c0.q) v(xdut.xarr.x_r15_c0.qb)
+ v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15) v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
run
set wr_singlescale
set wr_vecnames
wrdata standby.txt i(vdd) i(vddar) v(rst_n) v(clka) v(clkb) v(xdut.vbna) v(xdut.vbnb)
+ v(xdut.bla0) v(xdut.blan0) v(xdut.blb15) v(xdut.blbn15) v(xdut.rbla) v(xdut.rblan)
+ v(xdut.dbla) v(xdut.dblb) v(xdut.prea) v(xdut.preb)
+ v(xdut.xarr.x_r0_c0.q) v(xdut.xarr.x_r0_c0.qb) v(xdut.xarr.x_r15_c15.q) v(xdut.xarr.x_r15_c15.qb)
+ v(xdut.xarr.x_r0_c15.q) v(xdut.xarr.x_r0_c15.qb) v(xdut.xarr.x_r15_c0.q) v(xdut.xarr.x_r15_c0.qb)
+ v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15) v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
.endc
.end
