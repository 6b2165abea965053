* energy: energy per 16-bit read of the whole macro at 100 MHz. Both ports first write every row
* (row 0 all ones, row 1 all zeros); then port A reads row 0 and row 1 in turn, so every DOUT bit
* toggles at every read, while port B is idle. The energy from VDD, VDDAR and port A's toggling
* input sources (clock, enable, address bit 0) over reads 3 to 6 (one period each, from 1 ns
* before the edge: 139 to 179 ns, gen/energy.expect) is averaged: e_read_pj.
.include ../cells/bitcell.spice
.include ../cells/col_periph.spice
.include ../cells/gen/array.spice
.include ../cells/gen/jiaport.spice
.include ../build/ctrl/jiaport_ctrl.spice
.include gen/dut.spice
.include gen/energy.stim.spice
VDD vdd 0 {vdd}
VDDAR vddar 0 {vdd}
* The transient starts from the initial conditions (uic): no operating point (at 85 C the
* macro's operating points fell back to gmin stepping for tens of minutes); the
* supplies step up at time 0, the bias and the bitlines charge from zero while RST_N is low, and
* the first access comes 40 ns later. The cells start with both storage nodes at 0 and take
* their data from the first writes, before any read or measurement.
.tran 0.1n {t_end} 0 0.5n uic
.control
save v(vdd) i(vdd) i(vddar) i(vclka) i(vena) i(vaddra0) v(clka_s) v(ena_s) v(addra0_s)
run
let p = -(v(vdd) * (i(vdd) + i(vddar)) + v(clka_s) * i(vclka) + v(ena_s) * i(vena) + v(addra0_s) * i(vaddra0))
meas tran e_all integ p from=139n to=179n
let e_read_pj = e_all / 4 * 1e12
echo "e_read_pj = $&e_read_pj"
.endc
.end
