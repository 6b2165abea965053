* model_char: the model's block runs on jiaport_crit at the corner
* Both ports on one edge: a read of row 15 after the reset, a write of row 3 opposing the next read
* in both full columns, then a read of row 14 from the written lines' state (model_char.expect).
* scripts/model_params.py runs this deck with the corner's header and the listed cells, and turns
* its waveforms into the model's parameter file.
.include ../cells/bitcell.spice
.include ../cells/col_periph.spice
.include ../cells/gen/array_crit.spice
.include ../cells/gen/jiaport_crit.spice
.include ../build/ctrl/jiaport_ctrl.spice
.include gen/dut_crit.spice
.include gen/model_char.stim.spice
.include gen/bias.ic.spice
.include gen/model_char.ic.spice
VDD vdd 0 {vdd}
VDDAR vddar 0 {vdd}
* steps of at most 0.1 ns, as the read bench
.tran 0.02n {t_end} 0 0.1n uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata model_char.txt v(clka) v(clkb) v(xdut.starta) v(xdut.startb)
+ v(xdut.wla15) v(xdut.wla14) v(xdut.wla3) v(xdut.wlb15) v(xdut.wlb14) v(xdut.wlb3)
+ v(xdut.bla15) v(xdut.blan15) v(xdut.bla14) v(xdut.blan14)
+ v(xdut.blb15) v(xdut.blbn15) v(xdut.blb14) v(xdut.blbn14)
+ v(xdut.dbla) v(xdut.dblb) v(xdut.kla) v(xdut.klb)
+ v(xdut.saea) v(xdut.saeb) v(xdut.lea) v(xdut.leb)
+ v(xdut.souta15) v(xdut.souta14) v(xdut.soutb15) v(xdut.soutb14)
+ v(douta15) v(douta14) v(doutb15) v(doutb14)
.endc
.end
