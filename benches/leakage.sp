* leakage: standby current of the whole macro. Both ports write a checkerboard into every row
* (8 cycles), then the clocks stop; after 30 ns of idle the currents are averaged over the next
* 20 ns (150 to 170 ns, gen/leakage.expect): i_array_ua on VDDAR (cells, bitline precharge, dummy
* columns), i_macro_ua on VDD and VDDAR together (adds the periphery, the logic and the sense bias).
* The bitlines are still creeping back up to their idle level after the last access, so the
* figure includes that charging current and reads above the array's true standby leakage.
.include ../cells/bitcell.spice
.include ../cells/col_periph.spice
.include ../cells/gen/array.spice
.include ../cells/gen/jiaport.spice
.include ../build/ctrl/jiaport_ctrl.spice
.include gen/dut.spice
.include gen/leakage.stim.spice
VDD vdd 0 {vdd}
VDDAR vddar 0 {vdd}
* steps up to 0.5 ns: the writes' edges set finer steps, the idle tail needs none
* The transient starts from the initial conditions (uic): no operating point (at 85 C the
* macro's operating points fell back to gmin stepping for tens of minutes); the
* supplies step up at time 0, the bias and the bitlines charge from zero while RST_N is low, and
* the first access comes 40 ns later. The cells start with both storage nodes at 0 and take
* their data from the first writes, before any read or measurement.
.tran 0.5n {t_end} 0 0.5n uic
.control
save i(vdd) i(vddar)
run
meas tran iar avg i(vddar) from=150n to=170n
meas tran idd avg i(vdd) from=150n to=170n
let i_array_ua = -iar * 1e6
let i_macro_ua = -(iar + idd) * 1e6
echo "i_array_ua = $&i_array_ua"
echo "i_macro_ua = $&i_macro_ua"
.endc
.end
