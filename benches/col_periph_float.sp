* col_periph_float: sense enable to output on the macro's floating bitlines
.include ../cells/sa_bias.spice
.include ../cells/dout_latch.spice
.include ../cells/bitcell_half.spice
.include ../cells/bitcell.spice

* Split at SAE, SAE's and REL's high times (from SAE's rise) and the write's PRE low time of the
* read bench's slowest read at the corner (the one with the slowest rising sense output), from run
* r_main (`signoff sim signoff/jiaport.toml read --corner C` on commit 4ded310, typed out by
* scripts/read_timing.py): port B's read at 70.5 ns at tt and ss, at 102.0 ns at ff, sf and fs,
* one cycle after port B's write. A deck sees only {vdd} and the kit's parameters, so the corner is
* told from the supply and the kit's NMOS threshold shift, as in benches/gen/bias.ic.spice.
.param corner_index = {vdd > 1.9 ? 2 : vdd > 1.7 ? 0
+ : sw_vth0_sky130_fd_pr__nfet_01v8 < -0.01 ? 3 : sw_vth0_sky130_fd_pr__nfet_01v8 > 0.02 ? 4 : 1}
.func corner(tt, ss, ff, sf, fs) {corner_index == 0 ? tt : corner_index == 1 ? ss
+ : corner_index == 2 ? ff : corner_index == 3 ? sf : fs}
.param split_sae = {corner(0.197, 0.219, 0.218, 0.197, 0.198)}
.param sae_high = {corner(1.464n, 2.119n, 1.089n, 1.632n, 1.866n)}
.param rel_high = {corner(1.930n, 2.791n, 1.469n, 2.223n, 2.426n)}
.param twrite = {corner(2.428n, 3.403n, 1.932n, 3.085n, 2.831n)}
.csparam split_sae = {split_sae}
.csparam sae_high = {sae_high}

* SAE's rise, moved by the runs in the control section
.param tsae = 40n

VDD vdd 0 {vdd}
VDDAR vddar 0 {vdd}

* column periphery, each port's own static bias, both outputs' latches (transparent) and DOUT loads
XDUT bla blan blb blbn prea prena preb prenb saea saeb rela relb vbna vbnb wdena wdenb da db souta soutb
+ vdd vddar 0 col_periph
XBA vbna vdd 0 sa_bias
XBB vbnb vdd 0 sa_bias
XL souta vdd vdd q vdd 0 dout_latch
CQ q 0 12f
XLB soutb vdd vdd qb vdd 0 dout_latch
CQB qb 0 12f

* read cell, holding 1 so that BLAN falls and souta rises; port B's access on its idle lines
XCELL bla blan blb blbn wla wlb vddar 0 bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* the column's 15 other access drains on each line (wordline low, storage node at 0)
.subckt drains15 bl
XA1 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA3 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA4 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA5 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA6 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA7 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA8 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA9 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA10 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA11 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA12 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA13 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA14 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA15 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drains15
XDBA bla drains15
XDBAN blan drains15
XDBB blb drains15
XDBBN blbn drains15

* array metal, 14.65 fF a line as in the held case, split as the array has it (scripts/gen_array.py
* --print-caps): 3.74 fF to ground and 5.45 fF to the VSS shield, and 5.45 fF to the pair's other
* line. The pair's coupling is kept, since on floating lines the falling line pulls its partner
* down through it.
CGA bla 0 9.1971f
CGAN blan 0 9.1971f
CCA bla blan 5.4545f
CGB blb 0 9.1971f
CGBN blbn 0 9.1971f
CCB blb blbn 5.4545f

* port A through 1 kOhm, 100 ps edges: a write of 0 with no wordline up, then the read one cycle
* later. The macro's slowest reads follow their port's opposing write, which lifts the amplifier's
* common source, and the block's own precharge then sets the lines' level for the read (from an
* operating point they would start at their idle level, 0.3 V higher at tt). The wordline is
* killed as SAE rises, so both lines float while SAE is high.
VPRE pres 0 pwl 0 {vdd} 0.45n {vdd} 0.55n 0 {0.45n + twrite} 0 {0.55n + twrite} {vdd}
+ 10.45n {vdd} 10.55n 0
RPREA pres prea 1k
VPREN prens 0 pwl 0 0 0.45n 0 0.55n {vdd} {0.45n + twrite} {vdd} {0.55n + twrite} 0
+ 10.45n 0 10.55n {vdd}
RPRENA prens prena 1k
VWDEN wdens 0 pwl 0 0 0.45n 0 0.55n {vdd} {0.45n + twrite} {vdd} {0.55n + twrite} 0
RWDENA wdens wdena 1k
VWL wls 0 pwl 0 0 10.75n 0 10.85n {vdd} {tsae - 50p} {vdd} {tsae + 50p} 0
RWL wls wla 1k
VSAE saes 0 pwl 0 0 {tsae - 50p} 0 {tsae + 50p} {vdd} {tsae + sae_high - 50p} {vdd}
+ {tsae + sae_high + 50p} 0
RSAEA saes saea 1k
VREL rels 0 pwl 0 0 {tsae - 50p} 0 {tsae + 50p} {vdd} {tsae + rel_high - 50p} {vdd}
+ {tsae + rel_high + 50p} 0
RRELA rels rela 1k
VIDLE idle 0 0
RDA idle da 1k

* port B idle: its lines held by its own precharge and equalizer, as in the macro
VHIGH high 0 {vdd}
RPREB high preb 1k
RPRENB idle prenb 1k
RSAEB idle saeb 1k
RRELB idle relb 1k
RWLB idle wlb 1k
RWDENB idle wdenb 1k
RDB idle db 1k

.control
save v(souta) v(saea) v(bla) v(blan) v(wla) v(prea) v(vdd)

* find the wordline's time to the macro's split, SAE held off
tran 2p 13n
let half = v(vdd)[0] / 2
let split = v(bla) - v(blan)
meas tran twl when v(wla)=half rise=1
meas tran tsplit when split=$&split_sae rise=1 from=$&twl
let early = tsplit - 10e-12
meas tran split_early find split at=$&early
let rate = (split_sae - split_early) / 10e-12
set tsplitv = $&tsplit
set ratev = $&rate
alterparam tsae = $tsplitv
reset

* move SAE on by the split that the kill costs, since the cell stops as the wordline falls
tran 2p 13n
let half = v(vdd)[0] / 2
let split = v(bla) - v(blan)
meas tran got find split when v(saea)=half rise=1
let tsae2 = $tsplitv + (split_sae - got) / $ratev
set tsaev = $&tsae2
alterparam tsae = $tsaev
reset

* read with SAE there
let tstop = $tsaev + sae_high + 1e-9
tran 2p $&tstop
let half = v(vdd)[0] / 2
let split = v(bla) - v(blan)
meas tran pre_on when v(prea)=half rise=1
meas tran pre_off when v(prea)=half fall=2
meas tran twl when v(wla)=half rise=1 from=$&pre_off
meas tran sae_on when v(saea)=half rise=1 from=$&twl
meas tran sae_off when v(saea)=half fall=1 from=$&sae_on
meas tran out_on when v(souta)=half rise=1 from=$&sae_on to=$&sae_off
meas tran split_at_sae find split at=$&sae_on
meas tran high_min min v(bla) from=$&sae_on to=$&sae_off
meas tran bl_written find v(bla) at=$&pre_on
meas tran bln_written find v(blan) at=$&pre_on
meas tran bl_wl find v(bla) at=$&twl
meas tran bln_wl find v(blan) at=$&twl
let d = (out_on - sae_on) * 1e9
let wl_to_sae = (sae_on - twl) * 1e9
let split_mv = split_at_sae * 1000
let miss_mv = abs(split_at_sae - split_sae) * 1000
echo "split_at_sae_float_mv = $&split_mv"
echo "wl_to_sae_float_ns = $&wl_to_sae"
echo "line_at_wl_float_v = $&bl_wl"
echo "line_n_at_wl_float_v = $&bln_wl"

* print the figures only if the write swung the lines and SAE met the split
if bl_written > 0.1 * 2 * half
  echo "col_periph_float: the write left BLA at $&bl_written V"
else
  if bln_written < 0.8 * 2 * half
    echo "col_periph_float: the write left BLAN at $&bln_written V"
  else
    if miss_mv > 5
      echo "col_periph_float: split at SAE $&split_mv mV, aimed at $&split_sae V"
    else
      echo "sae_to_out_float_ns = $&d"
      echo "high_min_float_v = $&high_min"
    end
  end
end
.endc
.end
