* sense_margin: one column's read at the 120 mV split floor
.include ../cells/bitcell.spice
.include ../cells/precharge_eq.spice
.include ../cells/sense_amp.spice

* corner's edges and start level
* Typed out by scripts/read_timing.py from the read bench (commits 4ded310 and c88750c, the same
* netlists): ss and fs, the row's corners, from copies of its deck stepping at most 20 ps (runs
* read_ss_step20p, read_fs_step20p), since at 0.1 ns its edges come out up to 70 ps long; tt, ff
* and sf from run r_main (the bench itself, at most 0.1 ns). Port A's read of row 15 at 40 ns,
* both ports reading it. Edge times are 10-90%, the wordline's twice its 10-50% time (a killed
* wordline may fall before it is fully up); the spacings are between 50% points. v_start is the
* lines' lowest level at PRE's fall in the reads at 50 and 60 ns, each right after a read. A deck
* sees no corner name, so the corner is told from the supply and the kit's NMOS threshold shift,
* as in benches/gen/bias.ic.spice.
.param corner_index = {vdd > 1.9 ? 2 : vdd > 1.7 ? 0
+ : sw_vth0_sky130_fd_pr__nfet_01v8 < -0.01 ? 3 : sw_vth0_sky130_fd_pr__nfet_01v8 > 0.02 ? 4 : 1}
.func corner(tt, ss, ff, sf, fs) {corner_index == 0 ? tt : corner_index == 1 ? ss
+ : corner_index == 2 ? ff : corner_index == 3 ? sf : fs}
.param wl_rise = {corner(0.116n, 0.077n, 0.074n, 0.117n, 0.065n)}
.param wl_fall = {corner(0.069n, 0.050n, 0.061n, 0.097n, 0.047n)}
.param sae_rise = {corner(0.155n, 0.223n, 0.122n, 0.182n, 0.168n)}
.param sae_fall = {corner(0.134n, 0.096n, 0.122n, 0.157n, 0.089n)}
.param pre_fall = {corner(0.173n, 0.154n, 0.142n, 0.197n, 0.143n)}
.param pre_rise = {corner(0.270n, 0.379n, 0.223n, 0.338n, 0.289n)}
.param pren_rise = {corner(0.320n, 0.344n, 0.339n, 0.401n, 0.301n)}
.param pren_fall = {corner(0.207n, 0.172n, 0.239n, 0.239n, 0.187n)}
.param pre_to_wl = {corner(0.258n, 0.369n, 0.194n, 0.312n, 0.288n)}
.param pre_to_pren = {corner(0.203n, 0.188n, 0.180n, 0.236n, 0.190n)}
.param pren_to_pre = {corner(0.020n, -0.006n, 0.031n, 0.011n, 0.016n)}
.param sae_to_wl = {corner(-0.004n, 0.032n, -0.023n, 0.001n, 0.034n)}
.param sae_high = {corner(0.914n, 1.418n, 0.722n, 1.079n, 1.138n)}
.param rel_high = {corner(1.392n, 2.092n, 1.100n, 1.668n, 1.693n)}
.param rel_to_pre = {corner(0.380n, 0.583n, 0.304n, 0.492n, 0.449n)}
.param rel_fall = {corner(0.146n, 0.132n, 0.142n, 0.191n, 0.126n)}
.param v_start = {corner(1.206, 0.914, 1.509, 1.143, 0.913)}

* read timing
* t_sense is the wordline's 50% rise to SAE's; the control section sets it for each sample.
.param bit = 1
.param t_sense = 0.6n
.param t_pre = 0.2n
.param t_wl = {t_pre + pre_to_wl}
.param t_sae = {t_wl + t_sense}
.param t_sae_off = {t_sae + sae_high}
.param t_rel_off = {t_sae + rel_high}
.param t_pre_on = {t_rel_off + rel_to_pre}

VDD vdd 0 {vdd}
VDDAR vddar 0 {vdd}

* column: the read cell (row 15) and 15 cells holding the opposite bit
x0 bla blan blb blbn 0 0 vddar 0 bitcell
x1 bla blan blb blbn 0 0 vddar 0 bitcell
x2 bla blan blb blbn 0 0 vddar 0 bitcell
x3 bla blan blb blbn 0 0 vddar 0 bitcell
x4 bla blan blb blbn 0 0 vddar 0 bitcell
x5 bla blan blb blbn 0 0 vddar 0 bitcell
x6 bla blan blb blbn 0 0 vddar 0 bitcell
x7 bla blan blb blbn 0 0 vddar 0 bitcell
x8 bla blan blb blbn 0 0 vddar 0 bitcell
x9 bla blan blb blbn 0 0 vddar 0 bitcell
x10 bla blan blb blbn 0 0 vddar 0 bitcell
x11 bla blan blb blbn 0 0 vddar 0 bitcell
x12 bla blan blb blbn 0 0 vddar 0 bitcell
x13 bla blan blb blbn 0 0 vddar 0 bitcell
x14 bla blan blb blbn 0 0 vddar 0 bitcell
x15 bla blan blb blbn wl 0 vddar 0 bitcell

* bitline metal (python3 scripts/gen_array.py --print-caps), tracks BLA BLAN VSS BLB BLBN VSS
cga bla 0 3.7426f
cgan blan 0 3.7426f
cgb blb 0 3.7426f
cgbn blbn 0 3.7426f
ccsa 0 bla 5.4545f
cca bla blan 5.4545f
ccan blan 0 5.4545f
ccsb 0 blb 5.4545f
ccb blb blbn 5.4545f
ccbn blbn 0 5.4545f

* port A's read path
xpa bla blan prea prena vddar 0 precharge_eq
xsa bla blan sae rel vbn out vdd 0 sense_amp
xl out vdd vdd q vdd 0 dout_latch
cq q 0 12f
xbias vbn vdd 0 sa_bias

* port B idle, its lines held at the precharge level
rpreb vdd preb 1k
rprenb prenb 0 1k
xpb blb blbn preb prenb vddar 0 precharge_eq

* the port's 15 other sense amplifiers on VBN, idle on a precharged pair
rpreo vdd preo 1k
rpreno preno 0 1k
xpo bo bon preo preno vddar 0 precharge_eq
rsaeo saeo 0 1k
xso0 bo bon saeo saeo vbn out0 vdd 0 sense_amp
xso1 bo bon saeo saeo vbn out1 vdd 0 sense_amp
xso2 bo bon saeo saeo vbn out2 vdd 0 sense_amp
xso3 bo bon saeo saeo vbn out3 vdd 0 sense_amp
xso4 bo bon saeo saeo vbn out4 vdd 0 sense_amp
xso5 bo bon saeo saeo vbn out5 vdd 0 sense_amp
xso6 bo bon saeo saeo vbn out6 vdd 0 sense_amp
xso7 bo bon saeo saeo vbn out7 vdd 0 sense_amp
xso8 bo bon saeo saeo vbn out8 vdd 0 sense_amp
xso9 bo bon saeo saeo vbn out9 vdd 0 sense_amp
xso10 bo bon saeo saeo vbn out10 vdd 0 sense_amp
xso11 bo bon saeo saeo vbn out11 vdd 0 sense_amp
xso12 bo bon saeo saeo vbn out12 vdd 0 sense_amp
xso13 bo bon saeo saeo vbn out13 vdd 0 sense_amp
xso14 bo bon saeo saeo vbn out14 vdd 0 sense_amp
* controls through 1 kOhm, linear ramps centred on the 50% points
vpre pres 0 pwl(0 {vdd} {t_pre - pre_fall / 1.6} {vdd} {t_pre + pre_fall / 1.6} 0
+ {t_pre_on - pre_rise / 1.6} 0 {t_pre_on + pre_rise / 1.6} {vdd})
rpre pres prea 1k
vpren prens 0 pwl(0 0 {t_pre + pre_to_pren - pren_rise / 1.6} 0
+ {t_pre + pre_to_pren + pren_rise / 1.6} {vdd} {t_pre_on + pren_to_pre - pren_fall / 1.6} {vdd}
+ {t_pre_on + pren_to_pre + pren_fall / 1.6} 0)
rpren prens prena 1k
* The wordline is a rising ramp less a falling one: where SAE comes early enough that the fall
* starts before the rise ends, it peaks under VDD, as the killed wordline does at sf.
vwlr wlr 0 pwl(0 0 {t_wl - wl_rise / 1.6} 0 {t_wl + wl_rise / 1.6} {vdd})
vwlf wls wlr pwl(0 0 {t_sae + sae_to_wl - wl_fall / 1.6} 0 {t_sae + sae_to_wl + wl_fall / 1.6} {-vdd})
rwl wls wl 1k
vsae saes 0 pwl(0 0 {t_sae - sae_rise / 1.6} 0 {t_sae + sae_rise / 1.6} {vdd}
+ {t_sae_off - sae_fall / 1.6} {vdd} {t_sae_off + sae_fall / 1.6} 0)
rsae saes sae 1k
vrel rels 0 pwl(0 0 {t_sae - sae_rise / 1.6} 0 {t_sae + sae_rise / 1.6} {vdd}
+ {t_rel_off - rel_fall / 1.6} {vdd} {t_rel_off + rel_fall / 1.6} 0)
rrel rels rel 1k

* start: lines at the corner's lowest level, cells by bit
.ic v(bla)={v_start} v(blan)={v_start}
.ic v(x15.q)={bit * vdd} v(x15.qb)={(1 - bit) * vdd}
.ic v(x0.q)={(1 - bit) * vdd} v(x0.qb)={bit * vdd} v(x1.q)={(1 - bit) * vdd} v(x1.qb)={bit * vdd}
.ic v(x2.q)={(1 - bit) * vdd} v(x2.qb)={bit * vdd} v(x3.q)={(1 - bit) * vdd} v(x3.qb)={bit * vdd}
.ic v(x4.q)={(1 - bit) * vdd} v(x4.qb)={bit * vdd} v(x5.q)={(1 - bit) * vdd} v(x5.qb)={bit * vdd}
.ic v(x6.q)={(1 - bit) * vdd} v(x6.qb)={bit * vdd} v(x7.q)={(1 - bit) * vdd} v(x7.qb)={bit * vdd}
.ic v(x8.q)={(1 - bit) * vdd} v(x8.qb)={bit * vdd} v(x9.q)={(1 - bit) * vdd} v(x9.qb)={bit * vdd}
.ic v(x10.q)={(1 - bit) * vdd} v(x10.qb)={bit * vdd} v(x11.q)={(1 - bit) * vdd} v(x11.qb)={bit * vdd}
.ic v(x12.q)={(1 - bit) * vdd} v(x12.qb)={bit * vdd} v(x13.q)={(1 - bit) * vdd} v(x13.qb)={bit * vdd}
.ic v(x14.q)={(1 - bit) * vdd} v(x14.qb)={bit * vdd}

.option noinit
.control
save v(vdd) v(wl) v(sae) v(rel) v(prea) v(prena) v(bla) v(blan) v(out) v(q) v(xsa.x) v(xsa.s) v(vbn)
set wr_singlescale
set wr_vecnames

foreach b 1 0
  * time the floor with the wordline held high
  * SAE fires 0.6 ns after the wordline, well past the floor, only to time its own lag behind
  * its source.
  alterparam bit = $b
  alterparam t_sense = 0.6n
  reset
  tran 2p 1.6n 0 10p
  let half = v(vdd)[0] / 2
  let split = (v(bla) - v(blan)) * (2 * $b - 1)
  meas tran wl_on when v(wl)=half rise=1
  meas tran floor when split=0.12 rise=1 from=wl_on
  meas tran sae_on when v(sae)=half rise=1
  let t_past = floor + 20e-12
  meas tran past find split at=$&t_past
  let r = (past - 0.12) / 20e-12
  let d = floor - sae_on + 0.6e-9
  set rate = $&r
  set d_next = $&d
  set step = 0

  * move SAE until the split at its 50% rise is 120 mV
  * The wordline falls with SAE (at ff it starts to fall 20 ps before SAE's 50% point, and the
  * split then comes out 30 mV under the first estimate): a secant search on short runs, four at
  * most. Each run's vectors go with its plot, so the search's state is kept in variables.
  repeat 4
    alterparam t_sense = $d_next
    reset
    tran 2p 1.6n 0 10p
    let half = v(vdd)[0] / 2
    let split = (v(bla) - v(blan)) * (2 * $b - 1)
    meas tran sae_at when v(sae)=half rise=1
    meas tran split_at find split at=$&sae_at
    let e = split_at - 0.12
    if abs(e) < 0.5e-3
      break
    end
    let d = $d_next
    let r = $rate
    if $step > 0
      let r = (e - $e_prev) / (d - $d_prev)
    end
    let d_new = d - e / r
    let next_step = $step + 1
    set rate = $&r
    set e_prev = $&e
    set d_prev = $&d
    set d_next = $&d_new
    set step = $&next_step
  end

  * read at the floor through SAE's fall and the precharge's return
  alterparam t_sense = $d_next
  reset
  tran 2p 3.5n 0 10p
  wrdata sense{$b}.txt v(wl) v(sae) v(rel) v(prea) v(prena) v(bla) v(blan) v(out) v(q) v(xsa.x) v(xsa.s) v(vbn)
end
.endc
.end
