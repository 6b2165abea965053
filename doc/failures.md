# Design failures

A short note for each design failure that cost a run: what failed, its cause, the fix, and the
run that showed it. Runs named `unit ...` are plain ngspice unit benches run outside the project
while sizing; `signoff sim ...` runs are the project's benches.

## Bit cell, array and write driver

- **Unit write bench gave no figure.** Cause: ngspice's `meas` does not take `$&(expr)` for its
  thresholds. Fix: compute the thresholds with `let` first. Run: unit write bench, first run.
- **SNM bench took the largest gap over the whole sweep**, including points whose inputs fall
  outside the rails. Cause: no mask on the rotated-axis curves. Fix: mask points outside the rails
  (no figure changed at nominal). Run: `signoff sim signoff/jiaport.toml snm --corner tt`, first cut.

## Sense amplifier, bias and precharge

- **VBN drooped about half the tail current away** on each read. Cause: 16 tail gates take about
  35 fC from VBN at SAE; a 5% droop of VBN costs about half the tail current. Fix: a stiffer
  bias and twice the decoupling. Run: unit bias bench, tt.
- **Bench MOS capacitor read 7 fF.** Cause: the bench device was wired drain to gate. Fix:
  correct pin order (7.1 fF/um^2). Run: unit capacitor bench.
- **The top of the common-mode window failed at ff (-38 mV) with a load W of 4 um, then at sf
  (-31 mV) with 7 um.** Cause: the lvt NMOS precharge creeps up to near VDD while idle at 85 C.
  Fix: a wider load (lower current density, smaller VSG). Run: `signoff sim signoff/jiaport.toml
  sa_icmr --corner ff`, then `--corner sf`.
- **The first read after a long idle time read every 1 as 0 at ff.** From the macro's operating
  point with RST_N low, both ports' reads of row 0 on the third edge after RST_N's release lost all
  8 ones each at ff, and the next read was right. Cause: an idle line charges through the
  precharge NMOS in subthreshold towards VDD, and the write driver's off header and cross-coupled
  pair lifted it further, to 1.953 V at ff. With both inputs there the pair's common source sits
  near 1.0 V and x cannot fall to the output inverter's trip: one sense_amp reads a 120 mV split
  only up to 1.81 V at ff (DC). No bench read from that level. The macro benches start from
  initial conditions and charge the lines only in a 15 ns reset, the standby bench never read, and
  sa_icmr took the top of the range from saturation alone, on a pair without the write driver.
  Fix: the write driver's pull-downs are lvt, and their leakage holds an idle line at 1.71 V at ff
  (1.72 and 1.70 V at tt and ss at 1.98 V, 85 C). Its header is at L 0.25, since at L 0.15 it
  lifted idle lines to 1.97 V at fs, 1.98 V, 85 C, and at W 1.26 for the L 0.15 header's current:
  at W 0.84 cell_write's worst sample at ss took 2.47 ns (run CI-38a5881), at W 1.26 2.38 ns (run
  CI-cce262b), and the macro's write at ss 1.503 and 1.440 ns. Added lvt leakers beside the old
  pull-downs did the same in a unit DC bench, and an output inverter with its NMOS at L 0.5
  lifted the amplifier's top by 0.12 V at ff, but neither was needed. The standby bench now reads
  after its idle window, and sa_icmr prints the highest common mode at which a split still
  resolves. Runs:
  `signoff sim signoff/jiaport.toml standby --corner ff` before and after the change (sb_ff_before:
  16 bits wrong; sb_ff_after1: right, 1.85 ns), then the other corners and the 1.98 V, 85 C
  crossings (sb_rest1); unit DC benches of one column (precharge, write drivers, 16 load cells)
  and of one sense_amp on its sa_bias at each corner.
- **sa_icmr lost values between analyses.** Cause: `.param` values are not visible in `.control`,
  and `let` vectors are lost when the plot changes. Fix: sweep a fraction of VDD and carry values
  in `set` variables. Run: `signoff sim signoff/jiaport.toml sa_icmr --corner tt`, first cut.
- **The first-cut sense amplifier took 1.76 ns from SAE to out at tt** against about 0.3 ns
  budgeted. Cause: the common source floats up to about 0.92 V while the tail is off and must be
  discharged first, and the output node then slews at ISS / C_x with ISS 16 uA and a 12 um-wide load
  drain on it. Fix: resized for speed (see the sense amplifier's comments). Run: unit sense bench, tt.

## Row decoder, timing and output latch

- **wrdata failed after a 100 s run.** Cause: a bench net named `le`, which ngspice reads as an
  operator. Fix: rename the net. Run: unit timing bench, tt, k = 4, first run.
- **Dummy cells storing 1 held the dummy bitline at 0.57 V** and the detector fired slowly. Cause:
  dummy cells storing 1 had their access devices on the dummy bitline. Fix: every non-reading
  dummy half has its access terminals on VDDAR; only the k reading halves touch the dummy bitline.
  Run: unit timing bench, tt, k = 4.
- **SAE too late: 463 mV of split at fs even with k = 16.** Cause: RWL was driven through a copy of
  the decoder path. Fix: drive RWL beside WLEN; k = 4. Runs: unit timing bench, fs, k = 16, 8, 6.
- **160 ps from the detector to SAE at fs.** Cause: a three-high NAND3. Fix: NAND2(det, rdok).
  Run: unit timing bench, fs, k = 6.
- **WDEN fell only 62 ps after the wordline at tt.** Cause: too short a write-end chain. Fix: two
  slow inverters more on the write "done". Run: unit timing bench, tt, k = 4, second run.
- **START to WL was 0.56 ns at tt** with seven stages to WLEN. Fix: WLEN from the access flag
  through the NAND4. Run: unit timing bench, tt, k = 4, second run.
- **Split at SAE off its aim** (about 150 mV with a P2/N1 detector, 241 mV with N1.5/P1). Cause: the
  detector's trip point. Fix: N1/P1 (228 mV at fs, 259 mV at ss). Runs: unit timing bench, fs and
  ss, k = 3 and 4.

## Whole macro

- **A four-cycle slice of the whole macro took 15 minutes in plain ngspice.** Cause: without
  `set ngbehavior=hsa` ngspice copies every bin of the kit's device models into each of the 6,000
  instances, and its set-up grows with the square of the count (2,000 nfets: 88 s; 7 s with the
  setting). Fix: every project run goes through signoff, whose start-up file sets it; unit benches
  set it too. Run: the slice, then the 2,000-device set-up test, plain ngspice.
- **func_tt gave no figure: ngspice had not finished after signoff's default 30 minutes.** Cause:
  the whole macro (6,000 devices, about 31,600 equations with the kit's internal nodes) runs at
  about 25 s a cycle on one core, and four runs shared the machine. Fix: `minutes` set for every
  macro bench, and steps of at most 0.5 ns (the edges still set finer ones): a four-cycle slice
  took 30% fewer time points. Run: `signoff sim signoff/jiaport.toml func_tt --corner tt`.
- **The first whole sign-off run lost simulations to the out-of-memory killer.** Cause: each
  macro-level ngspice run holds 3.5 to 4.3 GB (the kit's model copies per instance), and signoff
  started eight at once on eight cores against 24 GB. Fix: `make ci` passes `-j` of at most 4.
  Run: `make ci` in a clone.
- **The leakage and energy benches spent about 6 minutes in their operating point** with `.ic` on
  all 512 storage nodes (45 s without). Fix: both benches write every row through the ports
  before they measure, so no cell sits at its metastable point. The leakage figure now includes the
  bitlines' slow creep back up after the last access (0.78 uA at tt against 0.005 uA from the
  operating point): it reads high, on the safe side of the limit. Runs: `signoff sim
  signoff/jiaport.toml leakage --corner tt` and `energy --corner tt`, before and after.
- **read_energy: 7.04 pJ at tt against 4 pJ (unmet).** Measured breakdown (whole-macro energy deck
  at tt with each block on its own supply, per read): sense amplifiers 2.21 pJ (about 0.85 pJ per
  ns of SAE, which stays high 1.67 ns; their tails draw 44 uA each at tt against the plan's 10 to
  30 uA), timing block 2.00 pJ (mostly the gates it drives: SAE about 0.4 on 16 tail switches, PRE
  0.27, LE 0.2, RWL 0.17, dummy bitline 0.16), bitline precharge on VDDAR 0.95 pJ (the low bitline
  falls from 1.22 to 0.10 V and the high one sags to 0.90 V), latches with DOUT loads 0.69, ctrl
  0.55, bias 0.33, decoder 0.26. Tried: a faster wordline kill (bitline low level 0.10 to 0.21 V,
  VDDAR 0.95 to 0.78 pJ, in a two-read run) and a shorter LE chain (SAE high 1.67 to 1.39 ns):
  together 6.88 pJ, but the read bench then failed at ss (DOUT15 never rose at the read beside an
  opposing write), since at ss the amplifier needs 1.5 to 1.9 ns from SAE when the bitlines start
  at 0.90 V and the high side sags to its input floor. Neither change is kept. What the numbers
  point to: a tail current that holds level over corners (about 25 uA at tt), a smaller tail switch
  on SAE, a precharge that restores the bitlines within the cycle at ss, and a wordline kill
  nearer the wordline driver. Runs: `signoff sim signoff/jiaport.toml energy --corner tt`,
  `read --corner ss`, and the block-by-block energy deck.
- **Operating points fell back to gmin stepping at the hot corners** (read at sf: still in its
  operating point after 25 minutes; read at ff: 15 minutes; write at ss: 5 minutes; a whole-macro
  deck with `.ic` on all 512 storage nodes had not finished after 27 minutes at ss). Cause: the
  storage nodes clamped by `.ic` at 85 C. Fix: every macro bench starts its transient from the
  initial conditions (`uic`): no operating point; the supplies step up at time 0, the bias and
  the bitlines charge from zero during the reset, and the first access comes 40 ns later. Runs:
  `signoff run` in a clone (stopped), then `signoff sim signoff/jiaport.toml read --corner sf`,
  `read --corner ff`, `write --corner ss` with `uic`.
- **The read bench's first read failed at ss and fs (DOUT15 never rose).** Cause: with the
  transient starting from initial conditions the bench powers up at time 0, and it released RST_N
  at 15 ns and read at 40 ns, before VBN had charged from zero at the cold corners. Fix: the bench
  holds RST_N low for the 100 ns after power-up that the README states, and reads from 125 ns.
  Runs: CI's `signoff run` in a clone of 3aac578 (read at ss and fs), then `signoff sim
  signoff/jiaport.toml read --corner ss` and `--corner fs`.

## Column periphery layout

Runs named `extract` are `signoff extract signoff/col_periph.toml col_periph`; `sim sense` is
`signoff sim signoff/col_periph.toml sense` at the corner named; `drc, lvs` is `signoff run
signoff/col_periph.toml --only drc,lvs`.

- **SAE to souta took 1.29 ns at tt on the first extracted layout** (0.47 ns on the schematic).
  Cause: souta crossed port B's whole zone (25 fF of wire, 7 fF of it to the data line stacked
  over it), and x ran between the VDD and SAE trunks (11 fF, 2.8 fF of it to SAE). Fix: port B's
  blocks above port A's, each amplifier's output inverter and hold beside its pair, x alone on its
  met1 track with empty tracks beside it and clear of the load's gate poly, li strips only as
  long as their trunks need, and VDD in one piece for each n-well (joined by the level above) so
  no VDD trunk runs beside x. Runs: extract and sim sense at tt and ss after each step.
- **The tail split into fingers lost a fifth of its current.** SAE to out at ss rose from 0.77 to
  1.05 ns on the schematic with the tail written as three fingers of 2 um. Cause: the tail mirrors
  the bias diode, and in the kit's narrow-width bins a 2 um finger has a higher threshold than the
  schematic's single 6 um device (two fingers of 3 um: 0.95 ns). The pair's and the load's fingers
  moved it by 0.02 ns or less. Fix: the tail is drawn as one finger of the schematic's width on its
  side. Runs: sim sense at ss with `--schematic` on edited copies of sense_amp.
- **LVS: a device reached its net only through the substrate.** Cause: the VSS shield was cut for
  the met3 turns into port B's zone, and the lower piece's taps met the rest of VSS only through
  the substrate. Fix: a VSS trunk joins the pieces across each cut. Run: drc, lvs.
- **DRC: met1 spacing at trunk ends (0.09 um), met3 area of the top-edge via pads (0.125 um2),
  mcon spacing on the upright tail's contact columns (0.17 um), and a load's far end more than
  15 um from an N-tap (LU.3).** Fix: channel margin 0.3 um, 0.75 um met3 pads, an mcon on every
  other contact, an N-tap below port A's load. Run: drc, lvs after each.
- **Port B's data line coupled 6.4 fF to BLAN** where both ran on met4 through port B's zone, an
  aggressor asynchronous to port A's reads. Fix: in port B's zone its data runs on the met3 edge
  track (beside the next column's BLB, its own port, whose equalizer is on when the data changes),
  and in port A's zone port B's data runs on met3 inside the narrowed shield and its output alone
  on met4 over it. Remaining: 0.73 fF from port B's data to BLAN and 0.85 fF from port B's output
  to each of BLA and BLAN. Run: extract.
- **SAE to souta misses 1.0 ns at ss by 38 ps (1.038 ns; tt 0.637, ff 0.417, sf 0.819, fs 0.788
  ns).** x carries 6.8 fF of wiring over its 20 um run from the pair through the inverter and hold
  to the load (most of it the trunk's own fringe to the substrate and the n-well), and souta 4.0
  fF on its way to the bottom edge; the layout's devices alone (no wire capacitance) took 0.98 ns
  at ss before the tail was drawn upright. Not fixed: the next levers are in the sizes (a larger
  tail current or a stronger output inverter) or a load folded around the pair. Port B, whose
  output crosses port A's zone (15 fF), takes 1.185 ns at ss. Run: `signoff run
  signoff/col_periph.toml`.
- **The re-floorplan to short bitlines did not fit.** Aimed at under 10 fF of wiring on each
  bitline, under 2 fF on x and both ports alike. A 20 um longer run measured 0.15 to 0.23 fF/um on a
  bitline, and the device connections alone come to about 4 fF, so a bitline must end within about
  30 um of the top edge. The precharge, equalizer, pull-downs and cross-coupled pair of both ports
  fill about 22 um; the write logic (about 18 um) has to lie on the bitlines' path, since moving it
  below puts six write nets beside the bitlines, and each input pair needs its 14.3 um load beside it
  for x and its tail beside it for the common source. Both ports alike then means one load on every
  bitline's path (a mirror about the pairs), about 75 um, or a common source run across the load,
  which cost up to 68 ps at sf (next item). Not done: the block keeps port B's zone above port A's,
  so port A's bitlines still cross port B's zone. Runs: extract on each arrangement, sim sense at sf.
- **SAE to souta missed 1.0 ns at ss (1.007 ns) and sf (1.093 ns)** on the layout of commit 4f6624a.
  Cause: the common source ran from the keeper across the 10.5 um tail to the switch (6.8 fF). Fix:
  tail, keeper and switch in that order above the pair, so only the tail's drain crosses the keeper
  (common source 5.2 fF; ss 0.950 ns, sf 1.025 ns), and the pair's diffusion moved 0.135 um right,
  off the trunk that carries SAE across it to the hold (sf 1.020 ns). Still missed at sf by 20 ps.
  Turning the keeper so its common-source strip faces the switch cut that node to 4.4 fF but gave
  1.053 ns, with more of SAE's edge on it; x on the track over the load's gates added 1.1 fF and
  67 ps; the output inverter's two devices in one channel added 0.8 fF on x and 20 ps. Runs: extract
  and sim sense at sf after each, then `signoff run signoff/col_periph.toml`.
- **BLBN carried 1.8 fF more wiring than BLB, and BLAN 3.1 fF more than BLA.** Cause: in each
  port's own zone the VSS shield's edge lay 0.3 um from BLAN's and BLBN's met3 track, while BLA's
  and BLB's nearest line (the data line of the column beside) lies 0.39 um away. Fix: the shield's
  edges at 0.39 um, and port A's passing pair and port B's output moved 0.09 um right to stay over
  it: BLB 17.4 and BLBN 18.8 fF (from 17.6 and 19.3), BLA 32.4 and BLAN 34.8 fF (from 32.7 and
  35.8). Spreading the passing pair to 0.48 um cut BLA to BLAN from 14.2 to 12.4 fF but brought
  BLAN within 0.3 um of port B's data (1.15 fF from DB, against 0.76), so it was not kept. Run:
  extract.

## Sense bias

- **A resistor into a diode gave a tail current of 25 uA at ss and 93 uA at ff.** Cause: the
  resistor's current, (VDD - VGS) / R, is largest where VDD is high and R and VGS are low (ff),
  and the narrow diode's ratio to the tail moved with the corners. Fix: a threshold-referenced reference, I = VGS(M1) / R, whose Vt and
  poly resistance both rise at ss and fall at ff (21 to 29 uA at the five corners). Run:
  `python3 scripts/bias_sizing.py check`.
- **One narrow VBN diode moved the tail-to-diode ratio by 1.9 to 3.4 times over the corners.**
  Cause: a diode of W 0.5 or 1 um and the 10 um tail fall in different bins of the kit's model,
  whose thresholds move differently with temperature. Fix: the VBN diode is a stack of 12 tail
  devices in series (ratio within 1%). Run: `python3 scripts/bias_sizing.py mirror`.
- **The tail current rose 88% from VDS 0.2 to 0.8 V at L 0.15.** Cause: drain-induced barrier
  lowering of the short tail, whose VDS runs from 0.2 V at ss to 0.8 V at ff. Fix: L 0.25 (26%).
  Run: `python3 scripts/bias_sizing.py tail`.
- **The follower went into triode at ss and the loop gain fell to 3 dB.** Cause: with M1 at
  W 0.42 L 4 and a mirror of W 2, VSG(MP1) + VGS(M1) left the follower 20 mV of VDS at 1.62 V and
  -40 C. Fix: mirror W 4 L 2 and M1 W 1 L 4 (110 mV of headroom). Runs: unit loop-gain bench at
  ss, then `python3 scripts/bias_sizing.py core`.
- **The reference's loop had 41 to 49 degrees of phase margin** at the first sizes (57 to 60 at
  the final ones). Cause: the poles at x and at the follower's source lay close together. Fix:
  70 fF on x (76 to 80 degrees). Runs: unit loop-gain bench, then `python3 scripts/bias_sizing.py
  loop`.
- **The reference stayed at zero current at ss and fs** (VBN 5 and 16 mV after 3 us) and started
  from leakage only after 1.5 to 2.8 us at tt, ff and sf. Cause: a self-biased reference also
  rests with no current. Fix: a start-up circuit that pulls the mirror on while VBN is low. Run:
  `python3 scripts/bias_sizing.py startup`.
- **The start-up pull-up drew 0.5 to 0.9 uA with its gate on vss.** Fix: its gate on VBN (31 nA at
  tt, 168 nA at ff). Run: `python3 scripts/bias_sizing.py startup`.
- **VBN rose 4 to 10% when the 16 tails turned on, and a tail drew up to twice its static current
  while SAE was high.** Cause: the tails' drains jump by 0.3 to 0.8 V, not 0.1 V, when SAE rises
  (from 0 V to the common source less the switch's drop), and the tails' gate charge changes
  from triode to saturation as well as through the overlap. The first-cut bias rose 1.4 to 3.4% in
  the same run. Fix: 4 pF of decoupling (0.5 to 1.4%, tail current 5 to 13% above its static
  value); the charge returns when SAE falls. Run: `python3 scripts/bias_sizing.py decap`.
- **The power-up bench read the bias current as 1.88 uA at tt against 2.88 uA from an operating
  point.** Cause: the supply current alternates by about 1 uA between time steps at the end of
  the run. Fix: benches/sa_startup_post.py takes its mean over the last fifth. Run: `signoff sim
  signoff/jiaport.toml sa_startup --corner tt`.
- **The loop-gain bench failed with "unknown subckt sa_bias_open".** Cause: signoff supplies only
  the cells that a deck names from the configuration. Fix: sa_bias_open is listed as a cell of
  cells/sa_bias.spice. Run: `signoff sim signoff/jiaport.toml sa_loop --corner tt`.
- **Initial conditions at the bias's own operating point still moved VBN by 60 mV and it took
  750 ns to settle** when the supply stepped up at time 0. Cause: with `uic` the supply node starts
  at 0 V and its step couples through the mirror's gate capacitance, lifting pg to 2.8 V. Fix: the
  proposed initial conditions set the supply node as well, `v(vdd)={vdd}` (VBN then within 1%
  from time 0). Run: `python3 scripts/bias_sizing.py ic`.

## Cell mismatch and standby

- **The one-column write bench finished last at ss, not at fs.** Without mismatch, cell_write took
  1.35 ns at ss against 0.87 ns at fs (tt 0.86, ff 0.66, sf 1.14). Cause: with the reading port's
  wordline held high, the written cell's falling node is held near 0.2 V until the reading port's
  floating bitline on that side has drained through the cell's access device (from 1.14 V to about
  0.3 V), and q stays near the trip point until then; slow NMOS at -40 C make that drain longest.
  Fix: the row write_time_mismatch runs at ss as well as fs. Runs: `signoff sim
  signoff/jiaport.toml cell_write --corner tt,ss,ff,sf,fs --samples 0`, and the same deck at ss in
  plain ngspice with the bitlines saved.
- **Supply currents rang from one time step to the next after an edge.** A plain ngspice copy of
  the cell_write deck, resampled with `linearize`, showed the equalizers' wells taking 0.8 uA into
  VDDAR for 100 ns at ss with every node still. Cause: the trapezoidal rule leaves a capacitor's
  current alternating in sign after a step (one equalizer alone: plus and minus 76 nA on
  alternate steps, 0.67 uA in its gate), and resampling aliases it. Fix: the leakage bench and
  func_corners average the raw time points with the trapezoidal rule, which cancels the ringing.
  Runs: that deck, then one equalizer alone, plain ngspice at ss.
- **Idle bitlines need microseconds to reach their level**, so no short idle stretch of the
  whole macro measures the array's leakage. Cause: near its idle level the precharge NMOS runs in
  subthreshold, and the bitline creeps up logarithmically: at tt it sat 292 mV under the
  operating-point level 20 ns after a write, 238 mV at 50 ns, 121 mV at 1 us and 85 mV at 3 us
  (ss 199, 172, 91, 64 mV; ff 431, 370, 220, 158 mV). Fix: the leakage bench takes the array
  alone from an operating point with the cells set by .ic (converged directly at every corner,
  about 11 s of CPU at ff), and func_corners prints the whole macro's current from a 20 ns idle
  stretch beside it, with the creep. Runs: the cell_write deck run for 3 us in plain ngspice at
  every corner; `signoff sim signoff/jiaport.toml leakage --corner tt,ss,ff,sf,fs`.
- **The write drivers lift idle bitlines at ff.** With 32 idle write drivers added to the leakage
  bench at ff, the bitlines settle at 1.95 V against 1.86 V without them: the header and
  cross-coupled PMOS leak from VDD while WDEN is low. The VDDAR current then falls by 2% (0.1698
  against 0.1728 uA), so the leakage bench left them out. It also means the idle input common
  mode at ff is about 30 mV under VDD rather than the precharge NMOS's level. Run: plain ngspice
  copy of the leakage deck at ff with the write drivers added. (Since the first read after a long
  idle time failed at ff, the pull-downs are lvt and the leakage bench includes the drivers: see
  Sense amplifier, bias and precharge.)
- **func_corners took 20 CPU-minutes at tt instead of 9 and printed no standby figure.** Cause:
  the idle window's averages were `.meas` cards, which ngspice (batch mode with a control
  section) evaluates only after a second run of the whole transient, and whose results the
  control section cannot read. Fix: the window reaches the control section by `.csparam` and the
  control section measures with `meas`. Runs: `signoff sim signoff/jiaport.toml func_corners
  --corner tt` and `--corner ss` (stopped), then a ten-line RC deck in plain ngspice.
- **A timing run of func_corners was killed by the out-of-memory killer.** Cause: two
  whole-macro ngspice runs (4 GB each) beside other whole-macro runs on the 24 GB machine. Fix:
  the deck's cost before and after the idle stretch was compared by ngspice's own counts (`rusage
  all`: 18,988 against 19,108 Newton iterations and 3,067 against 3,107 accepted time points at
  tt), run one at a time, since CPU seconds moved by 5 to 15% with the machine's load. Run: plain
  ngspice on the two run decks that `signoff sim` wrote for func_corners at tt.
- **The whole-macro standby bench's cells came up metastable.** With the cells' checkerboard as
  .nodeset, the operating point fell back to gmin stepping and ended with every cell at its
  metastable point (q and qb both 0.735 V at tt), and the cells then fell to 0 in the transient.
  Fix: the cells are set by .ic, and only the sense bias is guided by .nodeset (VBN 0.7074 V at
  tt, its settled 0.707 V). Run: `signoff sim signoff/jiaport.toml standby --corner tt`, first cut.
- **From initial conditions the standby bench's bitlines stood 0.55 V above their idle level.**
  The cells, the bias, the supplies and every bitline were set by .ic (the lines at 1.529 V, their
  level in the macro's operating point at tt) and the run started with uic. Every other node
  started at 0, and PRE and the amplifiers' common sources, rising, lifted the floating lines
  through the devices' gates to 2.07 V, where they stayed. The VDDAR current then read -0.002 uA.
  Fix: the bench starts from the operating point. Run: a plain ngspice copy of the bench's run
  deck at tt with those .ic lines and uic.
- **The standby bench's VDD current seemed to drift by 0.4%** (16.84 and 16.92 uA over the
  window's halves at tt). Cause: after the clock edges the trapezoidal rule left the current
  alternating between +101 and -68 uA from one step to the next, and the halves' boundaries split
  a pair. Fix: Gear integration for this bench (16.82 and 16.81 uA). Runs: `signoff sim
  signoff/jiaport.toml standby --corner tt`, second and third cuts.

## Clock gate on DIN

- **With the drive-1 clock gate, DIN settled only 20 ps before WDEN at ss.** The written bit
  still came out right and t_write_ns hid it (0.462 ns against 0.440 ns with plain flops), since
  the figure starts at the wordline. Cause: sky130_fd_sc_hd__dlclkp_1 raised the gated clock of
  the 16 DIN flops about 0.48 ns after CLKA (the kit's Liberty gives 0.57 ns into 25 fF at ss),
  so DIN_Q rose 962 ps after CLKA against 478 ps with plain flops, while WDEN rose at 982 ps.
  Fix: sky130_fd_sc_hd__dlclkp_4, whose gated clock rises 223 ps after CLKA at ss. DIN_Q then
  leads WDEN by 171, 217, 131, 212 and 190 ps at tt, ss, ff, sf and fs, at 0.05 pJ more per
  read than drive 1. Runs: plain ngspice copies of the write deck that `signoff sim
  signoff/jiaport.toml write` wrote, with CLKA, DIN_Q, WDEN and the gated clock saved, at ss for
  plain flops and both drives, and at every corner for drive 4.
- **Three whole-macro runs were killed by the out-of-memory killer** (ngspice exit code -9):
  the energy bench before and after the change and func_corners at tt. Cause: other whole-macro
  runs filled the 24 GB machine, and a 4.2 GB energy or func_corners run was the largest
  process. Fix: each run started only with 7 GB available, and was run again when killed. Runs:
  `signoff sim signoff/jiaport.toml energy --corner tt` and `func_corners --corner tt`.

## Wordline kill, sense timing and the window

Runs named `read` are `signoff sim signoff/jiaport.toml read` at the corners given; `unit` runs
are plain ngspice decks of one block outside the project.

- **The kill at the row stage came before the wordline had risen.** kl, with a trip above the
  detector's, pulled every row's NOR output low while the addressed one was still rising: the
  wordline was up 0.11 ns at tt and peaked at 1.57 V at ss, and the split at SAE fell to 106 mV
  (tt) and 49 mV (ss). Cause: RWL led the wordline by four stages, so the dummy bitline tripped
  before the real wordline rose. Fix: RWL two stages after WLEN, kl tripping with the detector,
  and the row's kill device gated by its own wordline, so only a risen wordline is killed.
  Runs: read at tt and ss, three runs.
- **The wordline rose a second time after the kill.** Cause: once the wordline fell its kill
  device let go, and WLEN, driven through two more inverters, had not yet reached the
  predecoder. Fix: WLEN falls one stage after kl; a header that discharged the NOR pull-ups was
  tried first and later removed (unit decoder bench: x stays under 0.47 V at every corner with
  WLEN one stage after kl). Runs: read at tt and ss; unit decoder bench at five corners.
- **Split at SAE 37 mV at ss in one case.** Port B read row 15 after writing row 3: the upper
  address bits changed and START rose, so WLEN arrived before the predecode lines (with their new
  15 fF of wire) had settled, and the wordline came 30 to 70 ps late against RWL. Fix: WLEN and
  RWL wait two inverters after the access flag. Run: read at ss, with the decoder's nodes saved.
- **SAE retuned twice.** k = 3 put the split at 205 to 300 mV; k = 4 with the detector's NMOS at
  1.3 um gives 141 to 231 mV. Halving kl's devices took 7 um of gate off the dummy bitline and
  the split at ss fell to 116 mV, so kl keeps its size. Runs: read at five corners, three runs.
- **LE missed a read at ss with a shorter pulse (twice).** With one invL, or an invL and two
  unit inverters, in the LE pulse chain, len did not fall far enough in one read and LE never
  rose (DOUT15 kept its old value); at ff LE then opened before the last output settled. Fix:
  the pulse keeps two invL; len's stack is N 3.0 and LE's driver P 6.0. Runs: read at five
  corners, twice.
- **The replica ended sensing early after a write (LE margin -0.20 ns at tt).** Cause: a write
  lifts the written column's amplifier common source to about 1.04 V (the driven line at VDD),
  so its next read starts 0.15 to 0.2 ns later; the replica's lines were never written. Its
  write drivers were then tied to the port's WDEN with data 0, and still it was not slowed: the
  addressed replica cell held the line that the driver had to lift. Fix: data 1, so the driver
  lifts the line that the replica cell leaves alone. Runs: read at five corners, twice; read at
  tt with the amplifiers' inner nodes saved.
- **The sense window failed when the load was made faster.** A W 6 L 1 mirror load (half the
  drain on x) put sa_icmr's upper margin at -28 mV at ff and -119 mV at sf, and a W 0.6
  precharge put its lower margin at -25 mV at fs. Fix: load back to W 12 L 0.5, precharge W 1.5.
  The window row then read -5.6 mV at fs with W 1 (the higher input sagging under the kickback
  below the steered floor while SAE is high); W 1.5 gives +20 mV. Runs: `signoff sim
  signoff/jiaport.toml sa_icmr` at five corners, four runs.
- **An NMOS-only output latch could not take a 1.** To take LE's load down to one 0.42 um gate a
  bit, the latch's transmission gate was tried as one lvt NMOS with a weak keeper: its node
  reached only 0.72 V at tt, under the NAND's trip. Not adopted. Run: unit latch bench, five
  corners.
- **The extracted column periphery put the split at SAE under the floor (114 to 139 mV) and the
  lines 11 to 13 mV apart at each access.** Cause: the drawn block adds 33 to 36 fF of wiring to
  port A's bitlines and 18 to 19 fF to port B's, which the dummy bitlines lacked, and the W 0.55
  equalizer was slow against it. Fix: each dummy bitline carries its port's wiring (from the
  extraction), and the equalizer is W 1. Runs: read at five corners on the extracted block, twice.
- **The first floating-bitline bench of the drawn block started its read 0.3 V too high.** From
  the operating point with PRE on, port A's lines stood at 1.56 V at tt, their idle level, while
  the read bench's reads start at 1.21 to 1.30 V, because the precharge NMOS creeps up for
  microseconds. Its SAE to out (0.76 ns at tt, aiming at a trial 200 mV split with 2 ns of SAE) meant
  nothing for the macro. Fix: the bench writes 0 on port A one cycle before the read, as the read
  bench's slowest reads follow their port's opposing write, and the block's own precharge brings
  the lines to 1.24 V. The write also lifts the common source to 1.05 V, as it does in the macro.
  Run: `signoff sim signoff/col_periph.toml sense_float --corner tt`, first cut.
- **SAE at the wordline's time to the aimed split gave 35 mV less.** At tt the cell splits the
  lines at 1.5 mV/ps, and the kill's 100 ps edge, centred on SAE's rise, stops it early: 233 mV at
  SAE against 268 mV aimed at. Fix: a second run moves SAE on by the split lost over the first
  run's slope (268.3 mV). Run: the same bench at tt.
- **The floating bench reads port A 16% slower than port A's own slowest read in the macro at tt
  (11% at ss)**, though it agrees with the read bench's slowest read, port B's, within 8% at
  every corner. Neither SAE's edge (200 ps in the macro against 80 ps, 10 to 90%: 1.336 against
  1.337 ns), the write's polarity (1.353 ns with a 1 written before) nor port B reading the same
  cell at once (1.343 ns) moved it. Sixteen more sense amplifiers on VBN, as the macro has, lift
  VBN by 5 mV when SAE rises and took it to 1.252 ns. The rest is open. Runs: plain ngspice copies
  of the bench's run deck at tt, one change each.

## Sense amplifier through LE, and its window in the macro

The amplifier's hold on x moved from SAE to REL (SAE's rise to LE's fall) so that SAE can end one
stage after the replica column's output, while x keeps its level through the capture. Each step
below was run with `signoff sim signoff/jiaport.toml read` at the corners named, on the extracted
column periphery; steps 1 to 6 are commits 3c82651 (with the intermediate sizes given) and the
working tree before it, step 7 was dropped.

| Step | Change | tt: SAE to out, ns (worst; a read after its port's write) | ss: window, mV | Other figures |
|---|---|---|---|---|
| 1 | REL, SAE = det & rdok & !ROUT, mirror load W 6 L 0.5, ISS 17 uA (two bias copies) | 1.65 | | access 3.30 ns at tt |
| 2 | ISS back to 25 uA (three copies) | 1.20 | -90.6 | SAE falls 0.25 to 0.35 ns after ROUT |
| 3 | mirror load at L 0.35 (sf's top of window) | | -89.6 | offset sigma 6.14 mV (40 samples, tt) |
| 4 | common-source keepers removed | 1.31 | -89.1 | energy 5.92 pJ at tt (sense 1.23) |
| 5 | k = 5 dummy cells | | -68.0 | split at SAE 179 mV at ss, 158 at sf |
| 6 | d1a a low-trip inverter (N 2, P 0.42) | 1.30 | -64.3 | SAE falls 0.18 to 0.22 ns after ROUT at tt |
| 7 | output inverter's NMOS as three minimum devices in series (trip near VDD - Vtp) | 1.34 | -64.2 | dropped: ROUT came later by as much as x's swing fell |
| 8 | a keeper again, W 0.42 L 8 (half the first one's current) | | | the drawn block's held-bitline read at ss, ff, sf: 0.86, 0.92, 1.02 ns |
| 9 | the timing block sized to its loads, k = 3 dummy cells (Energy per read, attempts 6 to 8) | 1.22 | -58.6 | fs -48.0 mV, tail charge 38.9 fC at tt, sa_icmr -80.7 and -83.8 mV at ss and fs (run CI-2d90872) |

- **Without a keeper the drawn block's own bench missed its row at three corners.** Its lines
  stand at their idle level, where a floating common source rises to within about 0.15 V of them,
  and the tail must first pull it down: SAE to out 1.11 ns at ss, 1.08 at ff and 1.27 at sf against
  1.0 ns (`signoff sim signoff/col_periph.toml sense` at five corners, commit 7526fc6). Fix: a
  keeper at W 0.42 L 8 (0.86, 0.92 and 1.02 ns; 0.095 pJ a read and 5 uA of standby for the 34,
  half of the old keepers'); at L 16 the block grew 34 um taller.
- **ISS of 17 uA was too slow on the drawn block.** With the x node's drawn wiring (5.3 fF) and
  the pair's common source (four fingers and two dummies, 5 fF of wiring), a tail at 17 uA took
  1.65 ns from SAE to out at tt (access 3.30 ns). Fix: 25 uA, SAE ended at the replica.
- **The window at ss stays under the floor on this floorplan.** The higher input starts a read
  at about 0.93 V at ss and the steered floor is 0.77 V. It loses 25% of the low line's fall
  through the 19.7 fF between the pair's two lines (14.2 fF of it in the drawn block), then the
  common source's fall through the on device's gate, then x's fall through its gate-drain
  capacitance, 100 to 300 mV in all. Steps 2 to 7 moved the window from -90.6 to -64.2 mV; the
  redraw, which removes the drawn block's pair coupling, is the next lever. Row sense_window_macro
  stays pending at ss and fs.
- **The stand-in on the next floorplan's line load also misses at ss and fs.** sa_icmr with 10 fF
  of drawn wiring a line: -152 mV at ss with 5 fF of it beside the partner line and the
  wordline killed 0.1 ns after SAE; -97 mV with none beside the partner; -71 mV with the kill at
  SAE; -60 mV at ss and -76 mV at fs with 2 fF beside the partner, SAE high 1.7 and 1.6 ns and
  the split at 180 mV. Lighter lines discharge faster, so the low line's fall and the pull on its
  partner grow, and the pair's gates are a larger share of the load. Row sense_window stays
  pending at ss and fs.
- **A reset of the common source on WDEN could not be drawn.** After a write the common source
  sits near the written line's level (1.20 V at tt against 0.87 V after a read) and the tail
  first spends 0.3 ns pulling it down, so a read after its port's write is the slowest (1.30 ns
  against 0.79 to 0.91 ns at tt). A W 0.42 L 0.5 NMOS from s to VSS on WDEN found no metal1 track
  for WDEN to the amplifier's stack in port B's zone, and in a one-column bench outside the
  project it gained nothing; dropped.

## Energy per read

Each attempt at tt, `signoff sim signoff/jiaport.toml energy --corner tt` on the extracted column
periphery, shares in pJ per read (sense amplifiers on VDD of the columns, timing block with the
replica column, bitlines on VDDAR, latches with the DOUT loads, ctrl with port A's input sources,
both biases, decoder). From attempt 5 on, the energy ledger's prediction for the attempt's
netlist stands in parentheses (`python3 scripts/energy_ledger.py`, levels from a probe run of the
attempt's own energy bench, doc/energy_ledger.md), except for attempt 8.

| Attempt | Total | Sense | Timing | Bitlines | Latches | Ctrl | Bias | Decoder | Run |
|---|---|---|---|---|---|---|---|---|---|
| First landing (by supply) | 7.02 | 2.21 | 2.00 | 0.95 | 0.69 | 0.55 | 0.33 | 0.26 | CI-3aac578 |
| 1: wordline kill at the row, replica end of sensing, faster amplifier (44 uA tails) | 6.39 | 1.86 | 1.95 | 0.36 | 0.79 | 0.59 | 0.33 | 0.52 | |
| 2: level 25 uA tails with a 2.9 uA bias, replica written, smaller tail switch | 5.82 | 1.55 | 1.94 | 0.33 | 0.79 | 0.59 | 0.10 | 0.52 | |
| 3: decoder kill without its header, SAE falling with LE, smaller kill footer | 5.59 | 1.46 | 1.90 | 0.36 | 0.79 | 0.59 | 0.10 | 0.38 | |
| 4: the drawn column periphery extracted in place, DIN on a gated clock, precharge and equalizer W 1.5 | 6.77 | 2.01 | 2.47 | 0.69 | 0.81 | 0.27 | 0.10 | 0.42 | CI-e686cf9 |
| 5: x held through LE by REL, SAE ended at the replica's resolution, lighter mirror load, no common-source keeper, k = 5 | 5.785 (5.721) | 1.217 (1.176) | 2.405 (2.429) | 0.546 (0.558) | 0.804 (0.794) | 0.289 (0.280) | 0.104 (0.104) | 0.419 (0.381) | e0_base_tt, commit df5a2a6 |
| 6: the timing block's stages, PRE, PREN and SAE drivers, the decoder's predecode PMOS and address inverters, the latch's NAND2 and output inverter sized to their loads | 5.520 (5.463) | 1.215 (1.159) | 2.268 (2.287) | 0.568 (0.558) | 0.703 (0.722) | 0.275 (0.264) | 0.104 (0.104) | 0.388 (0.369) | e1_tt |
| 7: k = 3 dummy cells on 3/5 of the dummy bitline's load | 5.410 (5.355) | 1.217 (1.159) | 2.151 (2.180) | 0.556 (0.558) | 0.718 (0.722) | 0.275 (0.264) | 0.104 (0.104) | 0.391 (0.369) | e2_tt |
| 8: the dummy wordline loaded by its three reading cells, its driver and SAE's sized to match | 5.284 | 1.214 | 2.047 | 0.518 | 0.737 | 0.275 | 0.104 | 0.391 | f_energy_tt, commit ae9a3a5 |
| 9: a common-source keeper in each amplifier again, W 0.42 L 8 on VBN; the bench stepping at 0.1 ns | 5.341 (5.288) | 1.303 (1.252) | 2.046 (2.074) | 0.530 (0.522) | 0.686 (0.716) | 0.277 (0.264) | 0.104 (0.104) | 0.394 (0.357) | energy_tt, commit c88750c |

Runs e1_tt and e2_tt are the same command on commit df5a2a6 with the change of their row and
those above; attempt 8 is that of run e3_tt too, whose figures f_energy_tt repeats. The
predictions of attempts 5 to 7 take their swings and SAE's high time from run p0_base (the energy
bench of commit df5a2a6 with the ledger's nets saved). Attempt 8 has no ledger figure, since the
probe run behind its prediction was lost. Attempt 9's prediction takes its levels from run
ledger_probe, the deck of run energy_tt with the ledger's nets saved.

The clock gate alone took ctrl's share from 0.59 to 0.29 pJ on the schematic (measured on the
netlist of attempt 2: 5.57 pJ in all). The drawn block added 1.2 pJ: its wiring puts 33 to 35 fF
on each of port A's bitlines and 17 to 19 fF on port B's, 6.3 fF on each amplifier's x node, and
lengthens SAE's high time. Attempt 5 (the amplifier's redesign) took SAE's high time from 1.73 to
1.00 ns at tt and the sense share from 2.01 to 1.22 pJ.

Attempts 6 to 8 took 0.50 pJ off, 0.36 pJ of it in the timing block. Sizing every stage to its
load took 0.14 pJ from the timing block, 0.10 pJ from the latches (the output inverter's drain
on DOUT and the NAND2's gate) and 0.03 pJ from the decoder. Three dummy cells on 3/5 of the load
that five had discharge the same capacitance each, so the split at SAE stayed within 16 mV, and
the line draws 3/5 of the charge (0.12 pJ). The dummy wordline then carried the gates of its 29
idle cells; with only the three reading cells on it, and a driver sized for the real wordline's
edge on that load, it fell from 22 to 9 fF (0.10 pJ with SAE's smaller driver). The bitlines
moved by up to 0.05 pJ between attempts as the wordline's fall shifted by a few picoseconds.

Attempt 9 put a keeper back in every amplifier, which the drawn block's held-bitline read needs
(Sense amplifier through LE, above), and its run steps at 0.1 ns where attempts 1 to 8 stepped at
up to 0.5 ns (E14). The sense share rose 0.089 pJ, about the 0.092 pJ that the 32 column keepers
draw at 0.16 uA each over the 10 ns cycle. The latches' share fell 0.051 pJ with the finer step,
which the keeper does not touch. The ledger agrees with run energy_tt within 1% in all and within
10% in every share.

The timing share is now the nets that every read swings: LE (64 fF), PRE (60 fF), PREN (57 fF),
SAE (51 fF), the dummy bitline (49 fF), kl (36 fF), WLEN (34 fF) and REL (28 fF) carry 1.23 pJ,
its own stages 0.70 pJ and the replica column 0.08 pJ (the ledger on attempt 9).
doc/energy_ledger.md gives each share's floor with the coming floorplan and its levers. With
every lever that the ledger supports the read comes to 4.81 pJ at tt, and the floors add up to
4.79 pJ, so no set of them reaches 4 pJ.

- **SAE rose before the wordline's kill at ss with the smaller SAE path (attempt 6).** With the
  saen NAND3 at N 2.5 and the SAE driver at P 5.0, the detector's lighter load brought SAE's rise
  about 10 ps earlier and the wordline fell 0.063 ns after SAE's rise at ss (0.052 ns before).
  Fix: SAE's driver P 4.0, which puts the fall 0.037 ns after SAE at ss and 0.000 ns at tt; the
  split at SAE rose by 19 to 28 mV, since SAE now samples later on the wordline's falling edge,
  while the lines' final levels, set by the kill, did not move. Runs: read at ss for attempts 6
  and 7 (r1_ss, r2_ss), read at tt and ss with P 4.0 (r3_tt, r3_ss).
- **The dummy bitline's swing stopped at the detector's trip: not adopted.** In run p0_base the
  dummy bitline falls through the detector's trip (about 0.9 V) at 7 V/ns, and the dummy wordline
  falls 0.25 to 0.3 ns later, three stages after kl, when the line has reached 0 V. A dummy
  wordline killed one stage after the detector would still let the line fall to about 0.4 V, and
  a line left there holds the detector's and kl's NMOS (9 um) near their threshold for the rest
  of the access: about 0.03 pJ to gain against a crowbar current at ff. k = 3 on 3/5 of the load
  took 0.12 pJ off the same line instead. Analysis only. In run ledger_probe (attempt 9) the line
  is already at 0.26 V when the detector's output crosses VDD / 2 and at 0.14 V when kl does, so
  a stop can save at most 0.020 pJ on the coming floorplan's 42.2 fF line (doc/energy_ledger.md).
- **kl and the detector kept their size.** Their 16.6 um of gate is 17 fF of the dummy bitline's
  load, and half of kl would save about 0.05 pJ, but kl's rise is the wordline's kill: half the
  drive on nearly the same load would move the wordline's fall later than SAE at ss, where it is
  already 0.037 ns after, and with k = 4 half of kl took the split at ss from 148 to 116 mV (above).
  Not run.

## Sense margin at the floor

- **The read bench's edges depend on its time step.** The edges for benches/sense_margin.sp were
  first read from `signoff sim signoff/jiaport.toml read --corner ss,fs`, whose deck steps at most
  0.5 ns. Rerun with at most 20 ps, the wordline and PRE edges came out half as long or less, the
  wordline's rise to SAE about 28 ps shorter, and the split of the first read at SAE 155 mV against
  218 mV at ss (177 against 214 mV at fs). At 5 ps the ss figures moved by 2 mV and a few ps more,
  so 20 ps is taken as settled. The read bench's own figures move too: at 20 ps its least split is
  130.3 mV at ss (148.3 mV at 0.5 ns) and 151.6 mV at fs (141.9 mV), and its access time 3.08 ns at
  ss (3.24 ns). Fix: the bench takes its edges and start levels from the read deck at 20 ps. The
  read bench itself is unchanged (signoff/pending, read_time_step). Runs: copies of the read bench's
  run decks in plain ngspice at 0.5 ns, 20 ps and 5 ps, and benches/read_post.py on the whole 20 ps
  runs at ss and fs.
- **The edges came from the read bench at 0.1 ns again.** Cause: after the timing block was sized
  to its loads, the bench's timing was retyped by `scripts/read_timing.py` from the read bench
  itself (run r_main, steps of at most 0.1 ns), which the fix above had replaced. Copies of its
  deck at 20 ps at ss and fs gave the wordline's fall 0.050 and 0.047 ns against 0.093 and 0.092,
  SAE's fall 0.096 and 0.089 against 0.161 and 0.135, and REL's fall 0.132 and 0.126 against
  0.200 and 0.157, while SAE's high time moved by at most 49 ps and the spacings by at most 25 ps.
  Fix: the ss and fs columns, the row's corners, from the 20 ps copies. Runs: read_ss_step20p and
  read_fs_step20p, and `signoff sim signoff/jiaport.toml sense_margin --corner ss,fs` on both sets
  of edges: 0 wrong reads in each of the 40 samples either way, SAE to the output settling 1.13 to
  1.38 ns at ss and 0.89 to 1.06 ns at fs with the 20 ps edges.
- **The split at SAE came out 2 to 5 mV above 120 mV.** Cause: SAE's node lags its source by the
  1 kOhm and the switch gate's load, a few ps while the split grows about 1.2 mV a ps. Fix: the
  search run fires SAE late and times that lag. Run: `signoff sim signoff/jiaport.toml sense_margin
  --corner ss`.
- **The split at SAE came out 97 to 112 mV at tt, ff, sf and fs.** Cause: the wordline falls with
  SAE, and its fall starts before SAE's 50% point at some corners, so the split at SAE fell short of
  the estimate from a run with the wordline held high. Fix: a secant search on the split at SAE
  itself, two to four short runs. Run: `signoff sim signoff/jiaport.toml sense_margin --corner
  tt,ss,ff,sf,fs --samples 0`.
- **The search lost its state between runs.** Cause: a vector made by `let` belongs to the plot of
  its run and is gone after the next `tran`, and `sense$b.txt` is read as the variable `b.txt`.
  Fix: the search keeps its state in `set` variables, and the file is named `sense{$b}.txt`. Run:
  `signoff sim signoff/jiaport.toml sense_margin --corner fs --samples 0`.
- **Copies of the read deck for tt and ff ran at 1.62 V.** Cause: signoff writes the corner's
  parameters again after the control section, so editing the header's `.param vdd` changed
  nothing. Fix: both lines edited, and the runs repeated.

## Model and logic flow

- **The model's bench hung at its first read.** Cause: the dummy bitline's fall was stepped in
  10 ps steps up to the trip time, and the last step, under half of the 1 ps precision, rounded to
  #0, so the loop never advanced. Fix: the loop stops within 0.5 ps of the trip. Run: `signoff sim
  signoff/jiaport.toml model_access --corner tt` (stopped by hand).
- **Every read of the read bench's sequence was lost before the reset case.** Cause: the testbench
  declared RST_N as 0 from the start, which gives no falling edge, so the toggle flops were never
  cleared and START stayed X until the sequence's own reset. Fix: RST_N starts unknown and falls
  at time 0, as the transistor benches' source does. Run: the model's testbench by hand on the read
  bench's sequence.
- **The logic bench's collision guard rejected the real parameters.** Cause: a read's wordline
  lasts only until SAE (0.22 to 0.25 ns at tt), so two edges within 0.5 ns do not make a sure
  overlap when the read comes first. Fix: write-read collisions are made only where the read's
  wordline rises inside the write's. Run: `signoff sim signoff/jiaport.toml logic --corner tt`.
- **The routed ctrl's outputs missed their budget by up to 1.8 ns.** Cause: the clock tree put five
  clkbuf_16 stages (1.33 ns at the slow corner) before the registers, balancing them against the
  clock gates' branches and building a second tree under each gate. Fix: `CTS_ARGS` with
  `-no_insertion_delay -clk_nets {clka clkb}`, and `DONT_BUFFER_PORTS = 1`. Run: `signoff sim
  signoff/jiaport.toml flow --corner tt`.
- **Detailed placement failed after hold repair on a 70 um die (DPL-0036).** Fix: a 100 um die.
  Run: the same.
- **Hold repair stopped at its 20% cap on added buffers.** Fix: `-max_buffer_percent 100`. Run: the
  same.
- **Pin windows of 1.0/0.5 ns and 1.5/0.3 ns (setup/hold) left 0.02 and 0.03 ns of slack**, since
  one delay cell is a coarse step against the DIN registers' clock latency behind the gate. Fix:
  2.0/0.3 ns. Run: the same.

## Time steps of the macro benches

- **A function bench at steps of 0.5 ns lost two bits of a right word.** In a random two-port
  traffic run on the whole macro at fs with its steps capped at 0.5 ns, port A's read of row 14,
  10 ns after its own write of row 10, put the right word on DOUT and then lost two of its bits as
  LE fell, while LE overshot VDD by 70 mV (review case E14). Capped at 0.1 ns, the same read held
  its word. The edges of a macro run come out up to twice as slow at 0.5 ns (see Sense margin at
  the floor), so a bench at that step can miss a failure or report one that is not there. Fix:
  the energy, write, func_tt and func_corners benches step at 0.1 ns at most, as the read bench
  does.
- **The 0.1 ns figures against 20 ps.** One run of the energy and write benches at tt with their
  maximum step cut to 20 ps (a copy of the decks, `signoff sim signoff/jiaport.toml energy` and
  `write --corner tt` on commit c88750c, runs energy_tt_step20p and write_tt_step20p) bounds the
  error of the 0.1 ns step:

  | Bench at tt | At most 0.1 ns | At most 20 ps | Difference | CPU time, 0.1 ns / 20 ps, min |
  |---|---|---|---|---|
  | energy, e_read_pj | 5.341 (run energy_tt) | 5.282 | -1.1% | 5.2 / 15.0 |
  | write, t_write_ns (38 cases), the longest case | 0.632 (run CI-2d90872) | 0.552 | -12.7% | 13.0 / 33.7 |

  The energy shares moved by at most 0.03 pJ each (timing 2.046 to 2.018, latches 0.686 to
  0.675). A write ends at the first time point after the last one outside its band, so at 0.1 ns
  it reads up to one step late: 0.08 ns at tt, and the longest case moved from port A's read 3.75
  ns after port B's write to 0.25 ns after it. The write's figure at 0.1 ns thus errs on the long
  side. The finer step costs the energy bench 2.9 times and the write bench 2.6 times its CPU
  time, so the benches keep 0.1 ns, and the 20 ps runs stay outside CI. The CPU times are the
  runs' wall times, one ngspice thread each on a machine with free cores.

## CI run time

- **CI ran past its 120 minutes.** Run CI-38a5881 took 142.8 minutes of wall time and 536.4
  CPU-minutes, on a machine whose benches ran 1.5 to 1.8 times slower than those of run
  CI-c9c07d0 (67.2 minutes), and CI stopped the next submission at 120 minutes. Cause: `make ci`
  ran at most four simulations at once, for memory, so on eight cores the run was its CPU time
  over four, and the column's 40 mismatch samples of cell_write_phase and the other one-column
  samples (77 CPU-minutes) took macro lanes. Tried first, on copies of that run's decks: ngspice's
  device bypass cut the read bench's CPU time by 22% but moved an access by up to 0.1 ns (2.249 to
  2.347 ns at tt), so it was dropped; cell_write_phase capped at 20 ps for 10 ps took 4403 time
  points for 8119 and the same CPU time (each point took twice the iterations); the write bench
  at 0.2 ns for 0.1 ns was still running after 19 minutes against 22 to 25, and was stopped; the
  standby bench's operating point at tt with Newton first, with the cells' states as nodesets,
  with fixed gmin steps, with itl1 at 1000, or with its bitlines guessed at their idle level had
  not converged after 9 minutes, against about 7 minutes for the dynamic gmin stepping, and
  source stepping at ff not after 13 (7.5 by gmin stepping); each was stopped. Fix: J from free
  memory, five whole-macro runs of 4.43 GB at most on a 24 GB machine; the three one-column
  mismatch rows in a configuration of their own, signoff/column_mismatch.toml, beside the macro's
  on its own simulations after the column periphery's; the standby rows first among the
  project's own rows, so no long run starts last. Run: CI-cce262b, 99.5 minutes of wall time and
  518.7 CPU-minutes, the macro's benches ending at 84.4 minutes and its planted faults at 99.0.
- **The column's mismatch rows failed in their own configuration.** In run CI-cce262b
  `signoff/column_mismatch.toml`, of kind analog, failed write_phase_mismatch and
  sense_split_floor, which met their limits: there a row whose bench holds a leaf cell that is not
  laid out (the bit cell, the bias, the latch) fails, where the macro's configuration, of its
  limits' kind models, notes it. Fix: the configuration is of kind models too, so the rows are
  judged as before they moved. Run: the configuration with 2 samples a row (SIGNOFF FAIL only on
  write_time_mismatch, whose pending row names the full configuration), then CI-c3e2a45 (all
  three configurations SIGNOFF OPEN, 87.5 minutes).
