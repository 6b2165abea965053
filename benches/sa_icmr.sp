* sa_icmr: the sense amplifier's input common-mode margin, and its window while SAE is high
* Netlist: precharge_eq on one bitline pair with the load of a line of the floorplan that puts each
* port's periphery at its own end of the array (16 bitcells, the array's 48 um of metal2 with its
* coupling to the shield and to the partner line, and 10 fF of drawn wiring, the most that floorplan
* allows, 2 fF of it beside the partner line over the 20 um that a line runs in the drawn cell),
* the sense_amp on that pair, its sa_bias with the port's 16 other
* amplifiers on VBN, and the port's write driver.
* Figure margin_mv (mV) = the least of
*   upper: VCM,max - V_idle, with V_idle the pair's idle level from the operating point with PRE
*          on (the NMOS precharge creeps up while idle: the highest the inputs sit);
*   lower: V_low - VCM,min, with V_low = the lowest bitline level at the end of the precharge
*          phases of 100 MHz cycling (reads and writes; 5 ns of precharge each), less
*          (the macro's split at SAE + the droop while WL falls) / 2.
* VCM,min and VCM,max come from a DC sweep of the common mode with balanced inputs: the tail is
* saturated while v(t) >= VDSAT_TAIL (t: the tail's drain, under the switch on SAE, so VCM,min
* includes the switch's I*R); the pair while v(d) - v(s) and v(x) - v(s) >= VDSAT_PAIR. The two
* Vdsat are the kit model's from scripts/gmid.py, the largest over the five corners.
* Figure resolve_margin_mv (mV) = V_resolve,max - V_idle, with V_resolve,max the highest common
* mode (a DC sweep) at which a fourth sense_amp, its inputs 120 mV apart, still reads 1.
* Figure window_margin_mv (mV, benches/sa_icmr_post.py): the least level of the higher input
* while SAE is high in the cycling, less the steered floor at the tail current that flows then.
* Two floor probes on a copy of VBN, whose other 16 amplifiers lift it as in the macro, hold their
* higher inputs at 0.95 and 1.15 V with the other input 0.3 V lower; their tails' drains,
* extrapolated to VDSAT_TAIL, give the floor. floor_static_v is the same floor from a DC sweep (a
* third sense_amp), at the bias's static current.
* SAE rises at the macro's split at SAE, stays high as long as in the macro and the x hold is
* released (REL) until LE's fall, all from the read bench at the corner (below).
* Inputs: ideal pulses with 100 ps edges through 1 kOhm.
.include ../cells/precharge_eq.spice
.include ../cells/sense_amp.spice
.include ../cells/write_driver.spice
* read timing of the macro at the corner: the split at SAE's rise, SAE's high time and REL's
* (SAE's rise to LE's fall), the largest over the read bench's reads (run named in the comment
* below). A deck sees only {vdd} and the kit's parameters, so the corner is told from the supply
* and the kit's NMOS threshold shift, as in benches/gen/bias.ic.spice.
.param corner_index = {vdd > 1.9 ? 2 : vdd > 1.7 ? 0
+ : sw_vth0_sky130_fd_pr__nfet_01v8 < -0.01 ? 3 : sw_vth0_sky130_fd_pr__nfet_01v8 > 0.02 ? 4 : 1}
.func corner(tt, ss, ff, sf, fs) {corner_index == 0 ? tt : corner_index == 1 ? ss
+ : corner_index == 2 ? ff : corner_index == 3 ? sf : fs}
* run r_main (read bench at each corner, commit 4ded310, scripts/read_timing.py)
.param split_sae = {corner(0.231, 0.244, 0.218, 0.208, 0.217)}
.param sae_high = {corner(1.464n, 2.119n, 1.096n, 1.632n, 1.876n)}
.param rel_high = {corner(1.930n, 2.791n, 1.478n, 2.226n, 2.426n)}
.param twl = 1.3n
.csparam split_target = {split_sae}
.csparam vdd_cs = {vdd}
VDD vdd 0 {vdd}
VDDAR vddar 0 {vdd}
XB vbn vdd 0 sa_bias
* ---- DC part: a second sense_amp on balanced inputs, SAE high ----
VFR fr 0 0.5
ECM cmd 0 fr 0 {vdd}
RCD cmd cmdi 1k
XSD cmdi cmdi vdd vdd vbn outd vdd 0 sense_amp
COD outd 0 3f
* ---- DC part: a third sense_amp fully steered (inp 0.3 V under inn), SAE high ----
ECL cml 0 cmd 0 1
VST cml cmls 0.3
RCL cmls cmli 1k
XSS cmli cmdi vdd vdd vbn outs vdd 0 sense_amp
COS outs 0 3f
* ---- DC part: a fourth sense_amp reading a 120 mV split (inn under inp), SAE high ----
ECR cmr 0 cmd 0 1
VSR cmr cmrs 0.12
RCR cmrs cmri 1k
XSR cmdi cmri vdd vdd vbn outr vdd 0 sense_amp
COR outr 0 3f
* ---- transient part: 10 ns cycles: precharge 0 to 5 ns, access 5 to 10 ns ----
* cycle order (from 10 ns): read, write bl=0, read, write bln=0, read, read
XPE bla blan pre pren vddar 0 precharge_eq
* the array's metal2 (python3 scripts/gen_array.py --print-caps): to ground, to the VSS shield
* and to the partner line; then the drawn wiring
CGA bla 0 3.7426f
CGAN blan 0 3.7426f
CSA bla 0 5.4545f
CSAN blan 0 5.4545f
CCA bla blan 5.4545f
CWA bla 0 8f
CWAN blan 0 8f
CWC bla blan 2f
* the column: 16 cells, each two bitcell_half as in cells/bitcell.spice (port B's lines held at VDDAR)
XC0a q0 qb0 bla vddar wl0 0 vddar 0 bitcell_half
XC0b qb0 q0 blan vddar wl0 0 vddar 0 bitcell_half
XC1a q1 qb1 bla vddar wl1 0 vddar 0 bitcell_half
XC1b qb1 q1 blan vddar wl1 0 vddar 0 bitcell_half
XC2a q2 qb2 bla vddar wl2 0 vddar 0 bitcell_half
XC2b qb2 q2 blan vddar wl2 0 vddar 0 bitcell_half
XC3a q3 qb3 bla vddar wl3 0 vddar 0 bitcell_half
XC3b qb3 q3 blan vddar wl3 0 vddar 0 bitcell_half
XC4a q4 qb4 bla vddar wl4 0 vddar 0 bitcell_half
XC4b qb4 q4 blan vddar wl4 0 vddar 0 bitcell_half
XC5a q5 qb5 bla vddar wl5 0 vddar 0 bitcell_half
XC5b qb5 q5 blan vddar wl5 0 vddar 0 bitcell_half
XC6a q6 qb6 bla vddar wl6 0 vddar 0 bitcell_half
XC6b qb6 q6 blan vddar wl6 0 vddar 0 bitcell_half
XC7a q7 qb7 bla vddar wl7 0 vddar 0 bitcell_half
XC7b qb7 q7 blan vddar wl7 0 vddar 0 bitcell_half
XC8a q8 qb8 bla vddar wl8 0 vddar 0 bitcell_half
XC8b qb8 q8 blan vddar wl8 0 vddar 0 bitcell_half
XC9a q9 qb9 bla vddar wl9 0 vddar 0 bitcell_half
XC9b qb9 q9 blan vddar wl9 0 vddar 0 bitcell_half
XC10a q10 qb10 bla vddar wl10 0 vddar 0 bitcell_half
XC10b qb10 q10 blan vddar wl10 0 vddar 0 bitcell_half
XC11a q11 qb11 bla vddar wl11 0 vddar 0 bitcell_half
XC11b qb11 q11 blan vddar wl11 0 vddar 0 bitcell_half
XC12a q12 qb12 bla vddar wl12 0 vddar 0 bitcell_half
XC12b qb12 q12 blan vddar wl12 0 vddar 0 bitcell_half
XC13a q13 qb13 bla vddar wl13 0 vddar 0 bitcell_half
XC13b qb13 q13 blan vddar wl13 0 vddar 0 bitcell_half
XC14a q14 qb14 bla vddar wl14 0 vddar 0 bitcell_half
XC14b qb14 q14 blan vddar wl14 0 vddar 0 bitcell_half
XC15a q15 qb15 bla vddar wl15 0 vddar 0 bitcell_half
XC15b qb15 q15 blan vddar wl15 0 vddar 0 bitcell_half
* wordline of cell 0 in the access phase: a read holds it for twl, the time to the macro's split
* at SAE at this corner (found by a first run), and it falls as SAE rises, as the macro's kill at
* the row stage does (within 0.05 ns of SAE at every corner); a write holds it 2.5 ns
VW0s wl0s 0 pwl 0 0 15.2n 0 15.3n {vdd} {15.2n+twl} {vdd} {15.3n+twl} 0 25.2n 0 25.3n {vdd} 27.7n {vdd} 27.8n 0
+ 35.2n 0 35.3n {vdd} {35.2n+twl} {vdd} {35.3n+twl} 0 45.2n 0 45.3n {vdd} 47.7n {vdd} 47.8n 0
+ 55.2n 0 55.3n {vdd} {55.2n+twl} {vdd} {55.3n+twl} 0 65.2n 0 65.3n {vdd} {65.2n+twl} {vdd} {65.3n+twl} 0
RW0 wl0s wl0 1k
VW1 wl1 0 0
VW2 wl2 0 0
VW3 wl3 0 0
VW4 wl4 0 0
VW5 wl5 0 0
VW6 wl6 0 0
VW7 wl7 0 0
VW8 wl8 0 0
VW9 wl9 0 0
VW10 wl10 0 0
VW11 wl11 0 0
VW12 wl12 0 0
VW13 wl13 0 0
VW14 wl14 0 0
VW15 wl15 0 0
VPRE pres 0 pulse {vdd} 0 15n 100p 100p 4.9n 10n
RPRE pres pre 1k
VPREN prens 0 pulse 0 {vdd} 15n 100p 100p 4.9n 10n
RPREN prens pren 1k
VSAE saes 0 pwl 0 0 {15.2n+twl} 0 {15.3n+twl} {vdd} {15.2n+twl+sae_high} {vdd} {15.3n+twl+sae_high} 0
+ {35.2n+twl} 0 {35.3n+twl} {vdd} {35.2n+twl+sae_high} {vdd} {35.3n+twl+sae_high} 0
+ {55.2n+twl} 0 {55.3n+twl} {vdd} {55.2n+twl+sae_high} {vdd} {55.3n+twl+sae_high} 0
+ {65.2n+twl} 0 {65.3n+twl} {vdd} {65.2n+twl+sae_high} {vdd} {65.3n+twl+sae_high} 0
RSAE saes sae 1k
VRELs rels 0 pwl 0 0 {15.2n+twl} 0 {15.3n+twl} {vdd} {15.2n+twl+rel_high} {vdd} {15.3n+twl+rel_high} 0
+ {35.2n+twl} 0 {35.3n+twl} {vdd} {35.2n+twl+rel_high} {vdd} {35.3n+twl+rel_high} 0
+ {55.2n+twl} 0 {55.3n+twl} {vdd} {55.2n+twl+rel_high} {vdd} {55.3n+twl+rel_high} 0
+ {65.2n+twl} 0 {65.3n+twl} {vdd} {65.2n+twl+rel_high} {vdd} {65.3n+twl+rel_high} 0
RREL rels rel 1k
XSA bla blan sae rel vbn out vdd 0 sense_amp
CO out 0 3f
* the port's 16 other amplifiers on VBN, their inputs copies of this pair's lines
EOA oa 0 bla 0 1
EOB ob 0 blan 0 1
XO0 oa ob sae rel vbn oo0 vdd 0 sense_amp
COO0 oo0 0 3f
XO1 oa ob sae rel vbn oo1 vdd 0 sense_amp
COO1 oo1 0 3f
XO2 oa ob sae rel vbn oo2 vdd 0 sense_amp
COO2 oo2 0 3f
XO3 oa ob sae rel vbn oo3 vdd 0 sense_amp
COO3 oo3 0 3f
XO4 oa ob sae rel vbn oo4 vdd 0 sense_amp
COO4 oo4 0 3f
XO5 oa ob sae rel vbn oo5 vdd 0 sense_amp
COO5 oo5 0 3f
XO6 oa ob sae rel vbn oo6 vdd 0 sense_amp
COO6 oo6 0 3f
XO7 oa ob sae rel vbn oo7 vdd 0 sense_amp
COO7 oo7 0 3f
XO8 oa ob sae rel vbn oo8 vdd 0 sense_amp
COO8 oo8 0 3f
XO9 oa ob sae rel vbn oo9 vdd 0 sense_amp
COO9 oo9 0 3f
XO10 oa ob sae rel vbn oo10 vdd 0 sense_amp
COO10 oo10 0 3f
XO11 oa ob sae rel vbn oo11 vdd 0 sense_amp
COO11 oo11 0 3f
XO12 oa ob sae rel vbn oo12 vdd 0 sense_amp
COO12 oo12 0 3f
XO13 oa ob sae rel vbn oo13 vdd 0 sense_amp
COO13 oo13 0 3f
XO14 oa ob sae rel vbn oo14 vdd 0 sense_amp
COO14 oo14 0 3f
XO15 oa ob sae rel vbn oo15 vdd 0 sense_amp
COO15 oo15 0 3f
* floor probes on a copy of VBN (no load on it)
EVBN fvbn 0 vbn 0 1
VFL1 fl1 0 0.95
VFL1N fl1n 0 0.65
VFL2 fl2 0 1.15
VFL2N fl2n 0 0.85
RFP1 fl1n fp1 1k
RFN1 fl1 fn1 1k
RFP2 fl2n fp2 1k
RFN2 fl2 fn2 1k
XF1 fp1 fn1 sae rel fvbn fo1 vdd 0 sense_amp
XF2 fp2 fn2 sae rel fvbn fo2 vdd 0 sense_amp
CFO1 fo1 0 3f
CFO2 fo2 0 3f
* the port's write driver, idle but for the writes: cycle at 20 ns writes 0 (bla low), at 40 ns
* writes 1 (blan low); between writes its leakage sets the lines' idle level with the precharge
VWDs wdens 0 pwl 0 0 25.2n 0 25.3n {vdd} 27.9n {vdd} 28n 0 45.2n 0 45.3n {vdd} 47.9n {vdd} 48n 0
RWD wdens wden 1k
VDs ds 0 pwl 0 0 40n 0 40.1n {vdd}
RD ds d 1k
XWD bla blan d wden vdd 0 write_driver
.ic v(q0)={vdd} v(qb0)=0 v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd} v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd} v(q7)=0 v(qb7)={vdd} v(q8)=0 v(qb8)={vdd} v(q9)=0 v(qb9)={vdd} v(q10)=0 v(qb10)={vdd} v(q11)=0 v(qb11)={vdd} v(q12)=0 v(qb12)={vdd} v(q13)=0 v(qb13)={vdd} v(q14)=0 v(qb14)={vdd} v(q15)=0 v(qb15)={vdd}
.control
save v(xsd.s) v(xsd.t) v(xsd.d) v(xsd.x) v(xss.t) v(outr) v(cmd) v(bla) v(blan) v(wl0) v(sae) v(rel) v(out) v(vbn) v(xf1.t) v(xf2.t)
* ---- ICMR edges: DC sweep of the common mode (as a share of VDD), balanced inputs ----
dc VFR 0.15 1.0 0.0025
let vds_tail = v(xsd.t)
let vsw = v(xsd.s) - v(xsd.t)
let vds_pd = v(xsd.d) - v(xsd.s)
let vds_px = v(xsd.x) - v(xsd.s)
let vds_pair = vds_pd
let k = 0
while k < length(vds_pd)
  if vds_px[k] < vds_pd[k]
    let vds_pair[k] = vds_px[k]
  end
  let k = k + 1
end
* Vdsat of the tail (nfet_01v8 10/0.25 at 21 to 29 uA): 58 to 91 mV over the corners
* (scripts/bias_sizing.py); 94 mV is used. Vdsat of a pair device (nfet_01v8_lvt 8/0.35): 72 to
* 109 mV at 22 uA (scripts/gmid.py), less at today's 11 to 15 uA; 109 mV is used.
* edges by a scan of the sweep (no meas, so no failed measure): VCM,min at the first rise of the
* tail's VDS through its Vdsat; VCM,max at the last fall of the pair's VDS through its Vdsat,
* or the top of the sweep (VDD, which the bitlines never pass) if the pair stays saturated
let vc = v(cmd)
let n = length(vc)
let vcm_min = -1
let vcm_max = vc[n-1]
let k = 1
while k < n
  if vds_tail[k-1] < 0.094
    if vds_tail[k] >= 0.094
      if vcm_min < 0
        let vcm_min = vc[k-1] + (vc[k]-vc[k-1]) * (0.094-vds_tail[k-1]) / (vds_tail[k]-vds_tail[k-1])
      end
    end
  end
  if vds_pair[k-1] >= 0.109
    if vds_pair[k] < 0.109
      let vcm_max = vc[k-1] + (vc[k]-vc[k-1]) * (vds_pair[k-1]-0.109) / (vds_pair[k-1]-vds_pair[k])
    end
  end
  let k = k + 1
end
* the tail never saturating is a failure: vcm_min stays -1 and the margin reads hugely negative
if vcm_min < 0
  let vcm_min = 99
end
* the steered floor: the first rise of the steered tail's VDS through its Vdsat
let vds_ts = v(xss.t)
let vfloor = 99
let k = 1
while k < n
  if vds_ts[k-1] < 0.094
    if vds_ts[k] >= 0.094
      if vfloor > 98
        let vfloor = vc[k-1] + (vc[k]-vc[k-1]) * (0.094-vds_ts[k-1]) / (vds_ts[k]-vds_ts[k-1])
      end
    end
  end
  let k = k + 1
end
set vfloorv = $&vfloor
set vcmmin = $&vcm_min
let kk = 0
let swdrop = 0
while kk < n
  if vc[kk] <= vcm_min
    let swdrop = vsw[kk] * 1000
  end
  let kk = kk + 1
end
set swdropv = $&swdrop
set vcmmax = $&vcm_max
* the highest common mode at which the split still reads 1 (its output above VDD/2): the pair's
* common source follows the inputs, and x cannot fall under it to the inverter's trip
let vout_r = v(outr)
let vres = -1
let k = n - 1
while k > 0
  if vres < 0
    if vout_r[k] > vdd_cs / 2
      let vres = vc[k]
    end
  end
  let k = k - 1
end
set vresmax = $&vres
* ---- idle level: operating point with PRE on, WL off ----
op
let vi = v(bla)
if v(blan) > vi
  let vi = v(blan)
end
set vidle = $&vi
* ---- first run: time to the macro's split at SAE in a read from the idle level ----
tran 5p 17.5n
let split = abs(v(bla) - v(blan))
meas tran twl0 when v(wl0)=0.9 rise=1
meas tran t_split when split=split_target rise=1 from=15n
let tw = t_split - twl0 + 0.05n
set twlx = $&tw
alterparam twl = $twlx
reset
* ---- 100 MHz cycling: read, write 0, read, write 1, read, read ----
tran 5p 70n
* end of each precharge phase after an access (reads at 15, 35, 55 ns; writes at 25, 45 ns)
meas tran pr1a find v(bla) at=25n
meas tran pr1b find v(blan) at=25n
meas tran pw1a find v(bla) at=35n
meas tran pw1b find v(blan) at=35n
meas tran pr2a find v(bla) at=45n
meas tran pr2b find v(blan) at=45n
meas tran pw2a find v(bla) at=55n
meas tran pw2b find v(blan) at=55n
meas tran pr3a find v(bla) at=65n
meas tran pr3b find v(blan) at=65n
* split when SAE rises (WL starts falling then), and its peak: the droop while WL falls
let split = abs(v(bla) - v(blan))
meas tran tsae when v(sae)=0.9 rise=4
meas tran s_sae find split when v(sae)=0.9 rise=4
meas tran s_pk max split from=65n to=67.9n
let vp = pr1a
foreach p $&pr1b $&pw1a $&pw1b $&pr2a $&pr2b $&pw2a $&pw2b $&pr3a $&pr3b
  if $p < vp
    let vp = $p
  end
end
let droop = s_pk - s_sae
if droop < 0
  let droop = 0
end
let v_low = vp - (split_target + droop) / 2
* the window's figures come from benches/sa_icmr_post.py
set wr_singlescale
set wr_vecnames
wrdata window.txt v(sae) v(rel) v(out) v(bla) v(blan) v(xf1.t) v(xf2.t)
let up_mv = ($vcmmax - $vidle) * 1000
let lo_mv = (v_low - $vcmmin) * 1000
let margin = up_mv
if lo_mv < up_mv
  let margin = lo_mv
end
let droopmv = droop * 1000
let twlns = $twlx * 1e9
echo "vcm_min_v = $vcmmin"
echo "switch_drop_mv = $swdropv"
echo "vcm_max_v = $vcmmax"
echo "v_idle_v = $vidle"
echo "read_wl_ns = $&twlns"
echo "v_pre_min_v = $&vp"
echo "droop_mv = $&droopmv"
echo "v_low_v = $&v_low"
echo "upper_margin_mv = $&up_mv"
echo "lower_margin_mv = $&lo_mv"
echo "margin_mv = $&margin"
echo "floor_static_v = $vfloorv"
let res_mv = ($vresmax - $vidle) * 1000
echo "v_resolve_max_v = $vresmax"
echo "resolve_margin_mv = $&res_mv"
.endc
.end
