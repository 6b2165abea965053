* read: access time and bitline split on jiaport_crit (critical row 15; columns 15 and 14 hold
* opposite bits, each with the other cells of its column opposite; other columns are load cells).
* Cases (benches/gen/read.expect): both ports read the critical row on one edge; one port reads
* while the other writes opposing data to another row of the column (and its neighbours), its
* edge 0.5 ns after and 0.5 ns before the reader's; RST_N pulsed low for 10 ns and released, then
* a read on the first permitted edge. The sense bias is not stopped by reset.
* benches/read_post.py prints t_access_ns, split_mv and the peak of every unaddressed wordline.
.include ../cells/bitcell.spice
.include ../cells/col_periph.spice
.include ../cells/gen/array_crit.spice
.include ../cells/gen/jiaport_crit.spice
.include ../build/ctrl/jiaport_ctrl.spice
.include gen/dut_crit.spice
.include gen/read.stim.spice
.include gen/bias.ic.spice
.include gen/read.ic.spice
VDD vdd 0 {vdd}
VDDAR vddar 0 {vdd}
* floor probes: two sense_amps per port on copies of the port's VBN, SAE and REL (no load on
* them), inputs held at 0.95 and 1.15 V with the other input 0.3 V lower. While SAE is high each
* tail's drain follows its input; extrapolating the two to the tail's Vdsat gives the steered
* floor at the tail current that flows in the macro (benches/read_post.py). The first probe's
* ground current, integrated while SAE is high, is one amplifier's tail charge a read.
.include ../cells/sense_amp.spice
VFL1 fl1 0 0.95
VFL1N fl1n 0 0.65
VFL2 fl2 0 1.15
VFL2N fl2n 0 0.85
EVBNa fvbna 0 xdut.vbna 0 1
ESAEa fsaea 0 xdut.saea 0 1
ERELa frela 0 xdut.rela 0 1
RFP1a fl1n fp1a 1k
RFN1a fl1 fn1a 1k
RFP2a fl2n fp2a 1k
RFN2a fl2 fn2a 1k
XF1a fp1a fn1a fsaea frela fvbna fo1a vdd fvssa sense_amp
VFSSa fvssa 0 0
XF2a fp2a fn2a fsaea frela fvbna fo2a vdd 0 sense_amp
CFO1a fo1a 0 3f
CFO2a fo2a 0 3f
EVBNb fvbnb 0 xdut.vbnb 0 1
ESAEb fsaeb 0 xdut.saeb 0 1
ERELb frelb 0 xdut.relb 0 1
RFP1b fl1n fp1b 1k
RFN1b fl1 fn1b 1k
RFP2b fl2n fp2b 1k
RFN2b fl2 fn2b 1k
XF1b fp1b fn1b fsaeb frelb fvbnb fo1b vdd fvssb sense_amp
VFSSb fvssb 0 0
XF2b fp2b fn2b fsaeb frelb fvbnb fo2b vdd 0 sense_amp
CFO1b fo1b 0 3f
CFO2b fo2b 0 3f
* every time point is written (no linearize): the measures interpolate between them. Steps of
* at most 0.1 ns: at 0.5 ns the split at SAE and the edges moved by up to 18 mV and 0.15 ns
* against a 20 ps step
* The transient starts from initial conditions (uic), with no operating point (at 85 C the
* macro's operating points fell back to gmin stepping for tens of minutes). The macro starts
* powered up, its supplies and sense bias at their settled values (the README's power-up
* wait is past); the logic and the bitlines settle during the 15 ns reset.
.tran 0.02n {t_end} 0 0.1n uic
.control
save v(clka) v(clkb) v(douta15) v(douta14) v(doutb15) v(doutb14) v(xdut.saea) v(xdut.saeb)
+ v(xdut.bla15) v(xdut.blan15) v(xdut.bla14) v(xdut.blan14)
+ v(xdut.blb15) v(xdut.blbn15) v(xdut.blb14) v(xdut.blbn14)
+ v(xdut.lea) v(xdut.leb) v(xdut.souta15) v(xdut.souta14) v(xdut.soutb15) v(xdut.soutb14)
+ v(xf1a.t) v(xf2a.t) v(xf1b.t) v(xf2b.t) v(xdut.rela) v(xdut.relb) i(vfssa) i(vfssb)
+ v(xdut.routa) v(xdut.routb) v(xdut.kla) v(xdut.klb) v(xdut.rwla) v(xdut.dbla) v(xdut.rwlb) v(xdut.dblb) v(xdut.prea) v(xdut.preb) v(xdut.prena) v(xdut.prenb)
+ v(xdut.wla0) v(xdut.wla1) v(xdut.wla2) v(xdut.wla3) v(xdut.wla4) v(xdut.wla5) v(xdut.wla6) v(xdut.wla7) v(xdut.wla8) v(xdut.wla9) v(xdut.wla10) v(xdut.wla11) v(xdut.wla12) v(xdut.wla13) v(xdut.wla14) v(xdut.wla15) 
+ v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15) 
run
set wr_singlescale
set wr_vecnames
wrdata read.txt v(clka) v(clkb) v(douta15) v(douta14) v(doutb15) v(doutb14) v(xdut.saea) v(xdut.saeb)
+ v(xdut.bla15) v(xdut.blan15) v(xdut.bla14) v(xdut.blan14)
+ v(xdut.blb15) v(xdut.blbn15) v(xdut.blb14) v(xdut.blbn14)
+ v(xdut.lea) v(xdut.leb) v(xdut.souta15) v(xdut.souta14) v(xdut.soutb15) v(xdut.soutb14)
+ v(xf1a.t) v(xf2a.t) v(xf1b.t) v(xf2b.t) v(xdut.rela) v(xdut.relb) i(vfssa) i(vfssb)
+ v(xdut.routa) v(xdut.routb) v(xdut.kla) v(xdut.klb) v(xdut.rwla) v(xdut.dbla) v(xdut.rwlb) v(xdut.dblb) v(xdut.prea) v(xdut.preb) v(xdut.prena) v(xdut.prenb)
+ v(xdut.wla0) v(xdut.wla1) v(xdut.wla2) v(xdut.wla3) v(xdut.wla4) v(xdut.wla5) v(xdut.wla6) v(xdut.wla7) v(xdut.wla8) v(xdut.wla9) v(xdut.wla10) v(xdut.wla11) v(xdut.wla12) v(xdut.wla13) v(xdut.wla14) v(xdut.wla15) 
+ v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15) 
.endc
.end
