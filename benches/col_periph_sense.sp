* col_periph_sense: sense enable to output on one column periphery
* The column periphery is the extracted layout (signoff puts it in place of cells/col_periph.spice).
* Port A reads a 1 (BLA 120 mV above BLAN, souta rises), then a 0 (BLAN above BLA, souta stays
* low); then port B does the same on BLB/BLBN while port A idles. The bitlines stand at the
* column's own precharge level, taken from an operating point with PRE on, and each split is a
* 120 mV edge through 1 kOhm.
* Figures, once for each read:
*   sae_to_out_ns (port A) and sae_to_outb_ns (port B), read of 1: SAE's 50% point to the
*   output's rising 50% point; read of 0: SAE's 50% point to the last time the output is at or
*   above 10% of VDD while SAE is high (0 if it never gets there), since the output rests low and
*   only a wrong decision moves it.
.include ../cells/sa_bias.spice
.include ../cells/dout_latch.spice
.param vsplit = 0.12
.param rbl = 1g
.param vcm = 1.0

VDD vdd 0 {vdd}
VDDAR vddar 0 {vdd}

* column periphery, each port's own static bias, port A's output latch (transparent) and DOUT load
XDUT bla blan blb blbn prea prena preb prenb saea saeb saea saeb vbna vbnb wdena wdenb da db souta soutb
+ vdd vddar 0 col_periph
XBA vbna vdd 0 sa_bias
XBB vbnb vdd 0 sa_bias
XL souta vdd vdd q vdd 0 dout_latch
CQ q 0 12f
XLB soutb vdd vdd qb vdd 0 dout_latch
CQB qb 0 12f

* bitline load, each line: its 48 um of metal2 from scripts/gen_array.py --print-caps (3.7426 fF
* to ground and 5.4545 fF to each of its two neighbours, the VSS shield and the pair's other line,
* both taken to ground: 14.65 fF) and its 16 cells' access drains as the cell's own devices
* (nfet_01v8 W 0.42 L 0.18, wordline low, storage node at 0)
.subckt drains16 bl
XA0 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
.ends drains16
CWA bla 0 14.65f
CWAN blan 0 14.65f
CWB blb 0 14.65f
CWBN blbn 0 14.65f
XDBA bla drains16
XDBAN blan drains16
XDBB blb drains16
XDBBN blbn drains16

* bitlines: driven through rbl (open for the operating point that gives vcm, then 1 kOhm)
VBA bas 0 pwl 0 {vcm} 6.9n {vcm} 7n {vcm - vsplit}
RBA bas bla {rbl}
VBAN bans 0 pwl 0 {vcm} 1.9n {vcm} 2n {vcm - vsplit} 5.9n {vcm - vsplit} 6n {vcm}
RBAN bans blan {rbl}
VBB bbs 0 pwl 0 {vcm} 16.9n {vcm} 17n {vcm - vsplit}
RBB bbs blb {rbl}
VBBN bbns 0 pwl 0 {vcm} 11.9n {vcm} 12n {vcm - vsplit} 15.9n {vcm - vsplit} 16n {vcm}
RBBN bbns blbn {rbl}

* controls through 1 kOhm, 100 ps edges: PRE and PREN of both ports off after 1 ns; port A's SAE
* high 3 to 5 ns and 8 to 10 ns, port B's 13 to 15 ns and 18 to 20 ns
VPRE pres 0 pwl 0 {vdd} 0.9n {vdd} 1n 0
RPREA pres prea 1k
RPREB pres preb 1k
VPREN prens 0 pwl 0 0 0.9n 0 1n {vdd}
RPRENA prens prena 1k
RPRENB prens prenb 1k
VSAEA saeas 0 pwl 0 0 2.95n 0 3.05n {vdd} 4.95n {vdd} 5.05n 0 7.95n 0 8.05n {vdd} 9.95n {vdd} 10.05n 0
RSAEA saeas saea 1k
VSAEB saebs 0 pwl 0 0 12.95n 0 13.05n {vdd} 14.95n {vdd} 15.05n 0 17.95n 0 18.05n {vdd} 19.95n {vdd} 20.05n 0
RSAEB saebs saeb 1k
VIDLE idle 0 0
RWDENA idle wdena 1k
RWDENB idle wdenb 1k
RDA idle da 1k
RDB idle db 1k

.control
save v(souta) v(soutb) v(saea) v(saeb) v(bla) v(vdd)
* common mode: the lines' level with PRE on and the drive open
op
let vi = v(bla)
set vcmv = $&vi
alterparam vcm = $vcmv
alterparam rbl = 1k
reset
tran 2p 21n
let half = v(vdd)[0] / 2
let tenth = v(vdd)[0] / 10
let t = time
meas tran sae1 when v(saea)=half rise=1
meas tran out1 when v(souta)=half rise=1 from=3n to=5n
meas tran sae2 when v(saea)=half rise=2
meas tran peak0 max v(souta) from=8n to=10n
meas tran saeb1 when v(saeb)=half rise=1
meas tran outb1 when v(soutb)=half rise=1 from=13n to=15n
meas tran saeb2 when v(saeb)=half rise=2
meas tran peakb0 max v(soutb) from=18n to=20n
let d1 = (out1 - sae1) * 1e9
let db1 = (outb1 - saeb1) * 1e9
* reads of 0: the last sample at or above 10% of VDD while SAE is high
let d0 = 0
let db0 = 0
let k = 0
while k < length(t)
  if t[k] > sae2
    if t[k] < 10e-9
      if v(souta)[k] >= tenth
        let d0 = (t[k] - sae2) * 1e9
      end
    end
  end
  if t[k] > saeb2
    if t[k] < 20e-9
      if v(soutb)[k] >= tenth
        let db0 = (t[k] - saeb2) * 1e9
      end
    end
  end
  let k = k + 1
end
let peak0mv = peak0 * 1000
let peakb0mv = peakb0 * 1000
echo "vcm_v = $vcmv"
echo "sae_to_out_ns = $&d1"
echo "sae_to_out_ns = $&d0"
echo "sae_to_outb_ns = $&db1"
echo "sae_to_outb_ns = $&db0"
echo "out_peak_on_0_mv = $&peak0mv"
echo "outb_peak_on_0_mv = $&peakb0mv"
.endc
.end
