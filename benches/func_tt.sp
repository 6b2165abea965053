* func_tt: the whole macro at 100 MHz with the full pattern: checkerboard, inverse and
* walking one on both ports, port A writing one row while port B reads another (1024 read bits).
* Every analog block as transistors, ctrl as the kit's cells (synthesised by the Makefile);
* inputs through 1 kOhm with 100 ps edges; each DOUT loaded by an inverter and 10 fF.
* benches/func_post.py counts bit_errors from dout.txt against gen/func_tt.expect.
.include ../cells/bitcell.spice
.include ../cells/col_periph.spice
.include ../cells/gen/array.spice
.include ../cells/gen/jiaport.spice
.include ../build/ctrl/jiaport_ctrl.spice
.include gen/dut.spice
.include gen/func_tt.stim.spice
.include gen/bias.ic.spice
VDD vdd 0 {vdd}
VDDAR vddar 0 {vdd}
* 0.5 ns output grid for the data samples; steps of at most 0.1 ns, as in the read bench, since
* 0.5 ns steps move the edges by up to 0.15 ns
* The transient starts from initial conditions (uic), with no operating point (at 85 C the
* macro's operating points fell back to gmin stepping for tens of minutes). The macro starts
* powered up, its supplies and sense bias at their settled values (the README's power-up
* wait is past); the logic and the bitlines settle during the 15 ns reset.
.tran 0.5n {t_end} 0 0.1n uic
.control
save v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15)
+ v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
run
linearize
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15)
+ v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
.endc
.end
