* func_corners: the whole macro at 100 MHz: checkerboard and its inverse written and read on
* both ports (512 read bits).
* Every analog block as transistors, ctrl as the kit's cells (synthesised by the Makefile);
* inputs through 1 kOhm with 100 ps edges; each DOUT loaded by an inverter and 10 fF.
* benches/func_post.py counts bit_errors from dout.txt against gen/func_corners.expect.
* After the last access the clocks stop for 20 ns, and the standby currents are averaged over the
* last 10 ns: i_macro_ua (VDD and VDDAR) and i_array_macro_ua (VDDAR).
.include ../cells/bitcell.spice
.include ../cells/col_periph.spice
.include ../cells/gen/array.spice
.include ../cells/gen/jiaport.spice
.include ../build/ctrl/jiaport_ctrl.spice
.include gen/dut.spice
.include gen/func_corners.stim.spice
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
* In that window the bitlines are still creeping up to their idle level (for microseconds, since
* the precharge NMOS runs in subthreshold near it), so i_array_macro_ua holds their charging
* current and reads far above the leakage bench's figure. bitline_creep_mv shows the creep.
* The averages are taken on the raw time points: after an edge the trapezoidal rule leaves the
* supply currents ringing from one step to the next, and a resampled waveform would alias it.
* The window goes to the control section by .csparam: a .meas card would make ngspice run the
* whole transient a second time after the control section.
.csparam t_idle={t_idle}
.csparam t_end={t_end}
.control
save i(vdd) i(vddar) v(xdut.blan0) v(xdut.blbn0)
save v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15)
+ v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
run
meas tran iar avg i(vddar) from=$&t_idle to=$&t_end
meas tran idd avg i(vdd) from=$&t_idle to=$&t_end
meas tran blan0_from find v(xdut.blan0) at=$&t_idle
meas tran blan0_to find v(xdut.blan0) at=$&t_end
meas tran blbn0_from find v(xdut.blbn0) at=$&t_idle
meas tran blbn0_to find v(xdut.blbn0) at=$&t_end
let i_macro_ua = -(iar + idd) * 1e6
let i_array_macro_ua = -iar * 1e6
let creep_a = (blan0_to - blan0_from) * 1e3
let creep_b = (blbn0_to - blbn0_from) * 1e3
let bitline_creep_mv = creep_a
if creep_b > creep_a
  let bitline_creep_mv = creep_b
end
echo "i_macro_ua = $&i_macro_ua"
echo "i_array_macro_ua = $&i_array_macro_ua"
echo "bitline_creep_mv = $&bitline_creep_mv"
linearize
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15)
+ v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
.endc
.end
