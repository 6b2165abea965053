* energy: energy per 16-bit read of the whole macro at 100 MHz
* Both ports first write every row (row 0 all ones, row 1 all zeros); then port A reads row 0 and
* row 1 in turn, so every DOUT bit toggles at every read, while port B is idle. The energy from
* every supply and from port A's toggling input sources (clock, enable, address bit 0) over reads
* 3 to 6 (one period each, from 1 ns before the edge: gen/energy.expect) is averaged: e_read_pj.
* The macro is jiaport_e, jiaport's netlist with each block's VDD on a pin of its own, so each
* block's share is printed beside the total (the input sources are in ctrl's share, the DOUT
* loads in the latches').
.include ../cells/bitcell.spice
.include ../cells/col_periph.spice
.include ../cells/gen/array.spice
.include ../cells/gen/jiaport_e.spice
.include ../build/ctrl/jiaport_ctrl.spice
.include gen/dut_e.spice
.include gen/energy.stim.spice
.include gen/bias_e.ic.spice
VCTRL vdd_ctrl 0 {vdd}
VTIM vdd_tim 0 {vdd}
VDEC vdd_dec 0 {vdd}
VBIAS vdd_bias 0 {vdd}
VCOL vdd_col 0 {vdd}
VLAT vdd_lat 0 {vdd}
VDDAR vddar 0 {vdd}
* Steps of at most 0.1 ns, as in the read bench, since 0.5 ns steps move the edges by up to 0.15 ns
* The transient starts from initial conditions (uic), with no operating point (at 85 C the
* macro's operating points fell back to gmin stepping for tens of minutes). The macro starts
* powered up, its supplies and sense bias at their settled values (the README's power-up
* wait is past); the logic and the bitlines settle during the 15 ns reset.
.tran 0.1n {t_end} 0 0.1n uic
.control
save vdd_ctrl i(vctrl) i(vtim) i(vdec) i(vbias) i(vcol) i(vlat) i(vddar) i(vclka) i(vena) i(vaddra0)
+ v(clka_s) v(ena_s) v(addra0_s)
run
* power drawn from each source, W
let p_in = -(v(clka_s) * i(vclka) + v(ena_s) * i(vena) + v(addra0_s) * i(vaddra0))
let p_ctrl = -v(vdd_ctrl) * i(vctrl) + p_in
let p_tim = -v(vdd_ctrl) * i(vtim)
let p_dec = -v(vdd_ctrl) * i(vdec)
let p_bias = -v(vdd_ctrl) * i(vbias)
let p_col = -v(vdd_ctrl) * i(vcol)
let p_lat = -v(vdd_ctrl) * i(vlat)
let p_ar = -v(vdd_ctrl) * i(vddar)
let p_all = -v(vdd_ctrl) * (i(vctrl) + i(vtim) + i(vdec) + i(vbias) + i(vcol) + i(vlat) + i(vddar)) + p_in
* energy over the four reads, each per read in pJ
meas tran e_all integ p_all from=139n to=179n
meas tran e_ctrl integ p_ctrl from=139n to=179n
meas tran e_tim integ p_tim from=139n to=179n
meas tran e_dec integ p_dec from=139n to=179n
meas tran e_bias integ p_bias from=139n to=179n
meas tran e_col integ p_col from=139n to=179n
meas tran e_lat integ p_lat from=139n to=179n
meas tran e_ar integ p_ar from=139n to=179n
let k = 1e12 / 4
let e_read_pj = e_all * k
let e_sense_pj = e_col * k
let e_timing_pj = e_tim * k
let e_bitlines_pj = e_ar * k
let e_latches_pj = e_lat * k
let e_ctrl_pj = e_ctrl * k
let e_bias_pj = e_bias * k
let e_decoder_pj = e_dec * k
let e_shares_pj = e_sense_pj + e_timing_pj + e_bitlines_pj + e_latches_pj + e_ctrl_pj + e_bias_pj + e_decoder_pj
echo "e_read_pj = $&e_read_pj"
echo "e_sense_pj = $&e_sense_pj"
echo "e_timing_pj = $&e_timing_pj"
echo "e_bitlines_pj = $&e_bitlines_pj"
echo "e_latches_pj = $&e_latches_pj"
echo "e_ctrl_pj = $&e_ctrl_pj"
echo "e_bias_pj = $&e_bias_pj"
echo "e_decoder_pj = $&e_decoder_pj"
echo "e_shares_pj = $&e_shares_pj"
.endc
.end
