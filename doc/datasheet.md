# jiaport datasheet

jiaport is a 16-word by 16-bit dual-port register file on SKY130 (sky130A, 1.8 V devices). Its two
ports, A and B, each read and write any word on their own clock, and the two clocks may be
unrelated. Every bit is an 8T cell with one differential bitline pair per port, so both ports can
read the same row at once. A read takes at most 5 ns from the clock edge to valid data at every
corner of 1.62 to 1.98 V and -40 to 85 C, at clock rates up to 100 MHz.

A read starts on a rising clock edge with EN high and WE low. The port's registers sample ADDR and
start the port's self-timed control block, which releases the bitline precharge and raises the
addressed wordline. The cells of that row pull one line of each pair down. A dummy bitline,
discharged by three cells of a dummy column, fires sense enable (SAE) and kills the wordline, so
the split at SAE follows the cell current over process, supply and temperature. The bitlines then
float. Each column's sense amplifier (an NMOS differential pair with low-threshold inputs, a
current-mirror load, a switched tail and an output inverter) resolves the split. A replica column
at the far end of the wordlines is read by the same wordline, and its output ends sensing: SAE
falls one stage after it, and LE rises two stages after it, so the output latches take the word.
A release line (REL), high from SAE's rise to LE's fall, keeps each amplifier's output node free
while SAE is already low, so the output holds through the capture. DOUT then holds the word until
the port's next read.

A write starts on a rising clock edge with EN and WE high. DIN is registered on a gated clock, the
write drivers pull one line of each pair low, and the addressed wordline flips the cells. A fixed
delay of slow inverters ends the write. A write leaves DOUT unchanged.

Each port has its own sense bias, a self-biased reference that sets the tail current of its 17
sense amplifiers. It runs whenever VDD is up and is not stopped by reset. The column periphery
(both ports' precharge, equalizer, sense amplifier and write driver) is drawn and is clean in DRC
and LVS. Every other block is a hand-written transistor netlist, and the port registers are
synthesised onto sky130_fd_sc_hd.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd` | supply | Periphery, logic, sense amplifiers, sense bias and write drivers |
| `vddar` | supply | Array, bitline precharge and dummy bitlines. Tie it to `vdd` (it is a separate pin so that the array's leakage can be measured). |
| `vss` | ground | |
| `rst_n` | input | Reset, active low, asserted asynchronously and released on each port's own clock (see Reset) |
| `clka`, `clkb` | input | Port clock. An access starts on the rising edge. |
| `ena`, `enb` | input | Port enable, sampled on the rising edge. High starts an access. |
| `wea`, `web` | input | High writes, low reads. Sampled on the rising edge with EN. |
| `addra[3:0]`, `addrb[3:0]` | input | Row address, `addr[0]` the least significant bit, sampled on every rising edge |
| `dina[15:0]`, `dinb[15:0]` | input | Write data, sampled on the rising edge of a write |
| `douta[15:0]`, `doutb[15:0]` | output | Read data, valid at most 5 ns after the read's edge, held until the port's next read, 0 after reset |

In the netlist (`cells/gen/jiaport.spice`) the pins are ordered `vdd vddar vss rst_n`, then for
port A and then port B `clk en we addr[0:3] din[0:15] dout[0:15]`. The timing below holds for a
DOUT load of one sky130_fd_sc_hd__inv_1 input and 10 fF of wire, with every input driven through
1 kOhm with 100 ps edges and each clock high for 4 ns of its cycle.

## Timing

Every figure in this table comes from the read bench of run CI-cce262b on `jiaport_crit` with the
extracted column periphery in place (see Figures). The access time is the slowest of the bench's
12 reads at each corner on the critical rows and columns: both ports reading one row on the same
edge, one port reading while the other writes opposing data to another row of the same columns
0.5 ns before or after, and a read on the first permitted edge after reset. t_OH is the earliest
rise of LE after a read's clock edge over the same reads, taken from the bench's waveforms by
`scripts/datasheet_plots.py`. DOUT cannot move before LE rises, so the previous word stays on DOUT
at least that long.

| Parameter | Symbol | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|---|
| Clock edge to DOUT valid, ns | t_ACC | 2.69 | 3.95 | 2.06 | 3.15 | 3.37 | at most 5 |
| Previous DOUT held after the next read's edge, ns | t_OH | 1.96 | 3.02 | 1.54 | 2.37 | 2.45 | |

Each port's clock period must be at least 10 ns (100 MHz), the rate at which every macro bench
runs. DOUT changes only on a read of its own port. It holds through writes, idle cycles and any
access of the other port, until the next read's t_OH. A reset clears it to 0.

A port may stay idle for any time. While it idles, its bitlines settle, over tens of
microseconds, at a level above the one that each read's precharge restores (1.71 V at ff), and
the first read then starts from there. From that level, on the third edge after a reset's release,
both ports' first reads take 1.85 to 3.29 ns over the five corners, and 2.04 to 2.44 ns at 1.98 V
and 85 C on typical, slow and skewed devices (standby bench, extracted periphery, runs CI-cce262b
and sb_rest1; see Figures).

The inputs are sampled on their port's rising clock edge. Their setup and hold times are those
that the logic flow holds the port registers to, at the slow and fast corners with a 5% derate
(`scripts/flow/jiaport_ctrl.sdc`; the flow's slack is in Figures). `rst_n` is asynchronous.

| Input | Setup to CLK's rising edge, ns | Hold after CLK's rising edge, ns |
|---|---|---|
| `ena`, `enb` | 2.0 | 0.3 |
| `wea`, `web` | 2.0 | 0.3 |
| `addra`, `addrb` | 2.0 | 0.3 |
| `dina`, `dinb` | 2.0 | 0.3 |

![Timing diagram: power-up, reset release, a read, a write, an idle cycle and a second read on
port A, and a write then a read on port B on an unrelated clock](datasheet_timing.png)

The diagram is drawn, not simulated. Its figures (t_ACC, t_OH) are those of the table above.

## Operating conditions

| Parameter | Least | Typical | Greatest |
|---|---|---|---|
| Supply `vdd`, with `vddar` tied to it, V | 1.62 | 1.8 | 1.98 |
| Temperature, C | -40 | 25 | 85 |
| Clock frequency of each port, MHz | | | 100 |

Every figure is given at five corners, each pairing a process section of the kit with the supply
and temperature that stress it most. The kit's sf section makes the NMOS fast and the PMOS slow,
and its fs section does the reverse.

| Corner | Process | VDD, V | Temperature, C | Resistors and capacitors | What it stresses |
|---|---|---|---|---|---|
| tt | typical | 1.8 | 25 | typical | typical operation, energy and offset |
| ss | slow NMOS and PMOS | 1.62 | -40 | high | headroom, access time and write time |
| ff | fast NMOS and PMOS | 1.98 | 85 | low | leakage, precharge level, top of the sense amplifier's input range |
| sf | fast NMOS, slow PMOS | 1.62 | 85 | typical | read stability of the cell |
| fs | slow NMOS, fast PMOS | 1.62 | -40 | typical | write against the cell's pull-up, lowest precharge level, slowest cell current |

The other pairings that the ranges allow (ss hot, ff at 1.62 V, ff cold, sf cold, fs hot at
1.98 V, and resistors at the extreme opposite the transistors) were run once outside CI, block by
block, in `doc/crossings.md`. Their misses are listed under Open items.

## Collisions

Accesses of the two ports to different rows are independent, whatever the phase of the two clocks.
The read bench places a write of the other port to another row of the same columns 0.5 ns before
and 0.5 ns after a read, and the function benches have port A write one row while port B reads
another. Accesses of both ports to the same row behave as follows.

| Both ports on one row, wordlines overlapping | Result |
|---|---|
| Two reads | Both ports return the word. |
| A write and a read | The write completes. The reading port's word is undefined. |
| Two writes with different data | The bits on which the data differ are undefined. |

A read's wordline stays up only until its sense enable, a few tenths of a nanosecond after it
rises, and a write's for about 1.8 to 2.6 ns, so a read collides with a write only if its wordline
rises while the write's is up. To be safe, keep the two ports' accesses of one row at least one
access time apart. A write whose address holds an unknown bit leaves every row it could select
undefined.

## Reset

While `rst_n` is low, each port's WE register and access toggle and its output latches are
cleared at once, so no access starts and DOUT reads 0. An access in flight is stopped, and a write
stopped by reset leaves its row undefined. The ADDR and DIN registers are not cleared, so a reset
during a write cannot move the wordline to another row.

The release of `rst_n` passes through two flops on each port's own clock. After `rst_n` rises, the
first access of a port may start on that port's third rising clock edge. The sense bias is not
stopped by reset, so that access may be a read. In the read bench a read on the third edge after
a 10 ns reset pulse takes 1.75 to 3.56 ns over the five corners (run CI-cce262b).

## Power-up

Hold `rst_n` low for at least 2 us after VDD reaches 90% of its level. The sense bias starts
from zero at power-up, and its bias voltage (VBN) settles within 1% of its level 349 to 587 ns
after VDD's 90% point when VDD rises from 0 in 100 ns (row bias_startup, schematic, run
CI-cce262b). A slower supply ramp settles sooner after that point, since the bias follows the
supply while it rises. Note that the macro benches start with the bias settled, so the power-up
itself is shown on the sense bias with its 16 amplifiers alone.

## Figures

Every figure below comes from run CI-cce262b, a `bash .ci/run` (which runs `make ci`) in a clean
clone of commit cce262b. The Netlist column says what the bench simulates:

- extracted periphery: the whole macro (`jiaport`, `jiaport_crit` or `jiaport_e`) or one column,
  with the drawn column periphery's extracted netlist (capacitance) in place and every other block
  as a schematic.
- schematic: every block as a hand-written netlist, with junction areas and estimated wire loads.

signoff's own table (`spec/table.md`) marks every row of the macro's configuration "on the
schematic". The Netlist column here says which benches simulate the extracted column periphery.
The margin is the distance of the worst figure from its limit, negative where the limit is
missed. Empty cells are corners at which a row does not run.

| Row | Limit | Margin | tt | ss | ff | sf | fs | Netlist | Run |
|---|---|---|---|---|---|---|---|---|---|
| Read access, ns | at most 5 (stretch 3.5) | 1.05 (stretch -0.45) | 2.69 | 3.95 | 2.06 | 3.15 | 3.37 | extracted periphery | CI-cce262b |
| Bitline split at SAE, worst cell, other port reading the row, mV | at least 120 | 29 | 168 | 177 | 156 | 149 | 169 | extracted periphery | CI-cce262b |
| Read static noise margin, both wordlines high, mV | at least 120 | 187 | 403 | 413 | 340 | 307 | 442 | schematic | CI-cce262b |
| Write time after the wordline edge, the other port reading the row at every phase, ns | at most 2 | 0.56 | 0.63 | 1.44 | 0.43 | 0.72 | 0.73 | extracted periphery | CI-cce262b |
| Array standby leakage on VDDAR, uA | at most 5 | 4.60 | 0.0061 | 0.0038 | 0.397 | 0.0588 | 0.0037 | schematic (array, precharge, write drivers, wordline drivers) | CI-cce262b |
| Sense amplifier offset sigma, raw, 40 samples, mV | at most 8 (stretch 5) | 1.85 (stretch -1.15) | 6.15 | | | |  | schematic | CI-cce262b |
| Energy per 16-bit read, every DOUT toggling, pJ | at most 4 | -1.33 | 5.33 | | | |  | extracted periphery | CI-cce262b |
| Sense amplifier input common-mode margin, mV | at least 0 | 66.7 | 283 | 81.9 | 273 | 226 | 66.7 | schematic | CI-cce262b |
| Whole macro, full pattern at 100 MHz, bit errors of 1024 | 0 | met | 0 | | | |  | extracted periphery | CI-cce262b |
| Whole macro, checkerboard and inverse at 100 MHz, bit errors of 512 | 0 | met | 0 | 0 | 0 | 0 | 0 | extracted periphery | CI-cce262b |
| Sense bias start-up, VDD's 90% to VBN within 1%, ns | at most 1000 | 413 | 446 | 390 | 500 | 587 | 349 | schematic | CI-cce262b |
| Sense bias loop phase margin, degrees | at least 45 | 30.6 | 77.6 | 75.6 | 80.0 | 78.5 | 79.5 | schematic | CI-cce262b |
| Bitline pair's difference when an access starts, mV | at most 10 | -1.33 | 7.5 | 11.3 | 4.9 | 8.8 | 9.0 | extracted periphery | CI-cce262b |
| LE's capture after the last sense output settles, ns | at least 0 | 0.04 | 0.49 | 0.75 | 0.04 | 0.25 | 0.63 | extracted periphery | CI-cce262b |
| Higher sense input above the steered tail floor while SAE is high, read bench, mV | at least 0 | -59.35 | 258 | -59.35 | 577 | 256 | -54.8 | extracted periphery | CI-cce262b |
| One amplifier's tail charge while SAE is high, read bench, fC | at most 21 | -18.2 | 39.2 | | | |  | extracted periphery | CI-cce262b |
| SAE to the slowest sense output, read bench, ns | at most 0.8 | -0.42 | 1.22 | | | |  | extracted periphery | CI-cce262b |
| Sense window on the coming floorplan's line load, one column, mV | at least 0 | -81.5 | 195 | -77.5 | 515 | 233 | -81.5 | schematic (one column) | CI-cce262b |
| Highest common mode that reads a 120 mV split, less the lines' idle level, one column, mV | at least 0 | 99.8 | 247 | 455 | 99.8 | 116 | 454 | schematic (one column) | CI-cce262b |
| Read static noise margin with mismatch, least of 20 samples, mV | at least 120 | 155 |  | | | 275 |  | schematic | CI-cce262b |
| Write time with mismatch, reader's wordline held 4 ns, one column, worst of 20 samples, ns | at most 2 | -0.38 |  | 2.38 | | | 1.64 | extracted periphery (one column) | CI-cce262b |
| Write time with mismatch, reader at every phase, one column, worst of 20 samples, ns | at most 2 | 0.44 |  | 1.56 | | | 1.01 | extracted periphery (one column) | CI-cce262b |
| Wrong reads at a 120 mV split with mismatch, 20 samples | 0 | met |  | 0 | | | 0 | schematic (one column) | CI-cce262b |
| Array's leakage on VDDAR in the whole macro, settled, uA | at most 5 | 4.60 | 0.0061 | 0.0038 | 0.397 | 0.0588 | 0.0037 | extracted periphery | CI-cce262b |
| Bits read wrong by both ports' first reads from the bitlines' idle level and the next, of 64 | 0 | met | 0 | 0 | 0 | 0 | 0 | extracted periphery | CI-cce262b |
| Access of those reads, ns | at most 5 | 1.33 | 2.30 | 3.67 | 1.85 | 2.87 | 2.84 | extracted periphery | CI-cce262b |
| SAE to port A's sense output, drawn column periphery alone, ns | at most 1.0 | 0.036 | 0.659 | 0.856 | 0.723 | 0.964 | 0.673 | extracted periphery (col_periph alone) | CI-cce262b |
| SAE to port A's sense output on floating bitlines, drawn column periphery alone, ns | at most 1.2 | -0.546 | 1.284 | 1.746 | 0.988 | 1.398 | 1.557 | extracted periphery (col_periph alone) | CI-cce262b |

The first eight rows and the two function rows are the specification's. The rows from the sense
bias start-up on are the project's own. The three one-column rows with mismatch on the write and
the 120 mV split are judged in their own configuration (`signoff/column_mismatch.toml`), and the
last two rows in the column periphery's (`signoff/col_periph.toml`). The last row's bench, sense_float, puts the drawn
block on the macro's bitlines: a real cell reads a 1 one cycle after the port's opposing write,
its wordline is killed as SAE rises, and both lines float while SAE is high, with the split at SAE
and the SAE and REL high times of the read bench's slowest read at each corner. It agrees with the
read bench's slowest sense output within 7.1% at every corner (the README compares them). The write
time row is specified at ss and held at every corner, and the leakage row is specified at ff and
held at every corner. The common-mode row and the row after the sense window come from one
column's precharge, write driver and sense amplifier (sa_icmr): the common-mode margin takes the
top of the amplifier's range from the pair's saturation, and the other row from where it still
reads a 120 mV split, 1.81 V at ff, 1.51 V at sf and 1.76 V at tt (every supply level at ss and
fs), against idle levels of 1.71, 1.39 and 1.52 V. The rows on the first reads from the idle level
come from the standby bench (see Timing).

These figures are printed by the benches beside their rows and gate nothing:

| Figure | tt | ss | ff | sf | fs | Netlist |
|---|---|---|---|---|---|---|
| Supply current of the whole macro (VDD and VDDAR), 10 to 20 ns after its last access, uA | 16.3 | 14.8 | 49.7 | 15.8 | 16.8 | extracted periphery |
| Settled standby current of the whole macro (VDD and VDDAR), clocks stopped, uA | 11.33 | 10.43 | 43.28 | 10.00 | 12.53 | extracted periphery |
| its VDD part, uA | 11.32 | 10.43 | 42.88 | 9.94 | 12.52 | extracted periphery |
| its VDDAR part, uA | 0.0061 | 0.0038 | 0.397 | 0.0588 | 0.0037 | extracted periphery |
| Bitlines' idle level in the whole macro, V | 1.517 | 1.165 | 1.707 | 1.393 | 1.166 | extracted periphery |
| SAE to the slowest sense output in the read bench, ns | 1.22 | 1.77 | 0.92 | 1.36 | 1.58 | extracted periphery |
| Mean of the sense amplifier's offset over 40 samples, mV | 18.73 | | | | | schematic |

The first supply current comes from the function bench at each corner (func_corners), 10 to
20 ns after its last access, and is not the macro's settled standby current. In that window the
bitlines are still charging to their idle level through the precharge devices, so its VDDAR part
(3.3 to 5.0 uA) is far above the array's settled leakage in the table above.

The settled standby current comes from the standby bench. The whole macro, with the extracted
column periphery, starts from its own operating point with RST_N low, the cells holding a
checkerboard and the sense biases at their settled levels, so the bitlines stand at their idle
level. RST_N is released, each port's clock gives its two release edges with EN low and stops,
and the currents are averaged from 30 to 50 ns, once each is flat within 1% and no bitline moves
by 1 mV. Nearly all of it is on VDD: at tt the two sense biases (2.9 uA each) and the 34
amplifiers' common-source keepers (about 0.16 uA each, whether or not a read runs) come to about
11.2 of its 11.3 uA. The VDD part also holds the leakage of the bench's 32 DOUT load inverters.
The VDDAR part is the array's leakage, within 0.1% of the leakage row at every corner, whose bench
holds the array with its precharge, write drivers and wordline drivers.

The offset bench finds the input at which the amplifier's output inverter switches, so each
offset includes the mirror's systematic part, and the mean of 18.73 mV is that part (the lighter
mirror load, W 6 at L 0.35, raised it from 9.14 mV). The sigma row measures the spread about it,
and every one of the 40 samples lies between 8.14 and 29.99 mV.

## Plots

![Read of row 14 on port A at ss, both ports reading that row: CLKA, WLA14, SAEA and LEA, the
bitlines BLA15 and BLAN15, and DOUTA15, with the access time marked](datasheet_read_ss.png)

The slowest read of port A at ss (case a@81.0ns_row14 of the read bench, extracted periphery, run
CI-cce262b). The wordline falls with SAE's rise, both lines then float, and LE opens the latch once
the sense outputs have settled. The access time (3.72 ns) is that of the case's last DOUT bit, and
the slowest read at ss (3.95 ns) is port B's.

![Read access with the DOUT hold, and the least bitline split, at the five corners with their
limits](datasheet_access_split.png)

Access time and bitline split at the five corners (read bench, extracted periphery, run
CI-cce262b).

![Histogram of the sense amplifier's offset over 40 samples at tt, with the measured sigma and the
8 mV limit](datasheet_sa_offset.png)

The sense amplifier's raw input offset with its bias, 40 mismatch samples at tt (sa_offset,
schematic, run CI-cce262b). The dashed curve has the limit's sigma, drawn about the measured mean.

![Energy per read at tt by block, with the 4 pJ limit on the total](datasheet_energy.png)

The energy per 16-bit read at tt by block, each block on its own supply pin in `jiaport_e`
(energy bench, extracted periphery, run CI-cce262b).

![Layout of the column periphery, cut into three strips turned on their side](col_periph_layout.png)

The drawn column periphery, 3.6 um wide and 153.1 um tall, from its GDS by `scripts/layout_png.py`.

The PNGs above, except the layout, are generated by `scripts/datasheet_plots.py` from the run's
sign-off folder (`make datasheet-plots RUN=CI-cce262b` after `make ci`).

## Open items

These figures are unmet, pending or not yet measured. `signoff/pending` holds every binding and
project item among them with its reason.

- Energy per read is 5.33 pJ at tt against 4 pJ. Nine attempts are recorded in
  `doc/failures.md`, and the energy ledger (`doc/energy_ledger.md`) takes the read apart net by
  net and agrees with the bench within 1%. With the loads of the coming floorplan (each port's
  periphery at its own end of the array) and every lever that the other rows allow, the ledger
  projects 4.81 pJ, so that floorplan alone does not close the row.
- The bitline pair's difference when an access starts is 11.3 mV at ss against 10 mV. On the
  extracted periphery the lines part while PRE falls, since the drawn precharge devices or their
  wiring kick the two lines unevenly (under 1 mV on the schematic).
- The write time with mismatch misses 2 ns at ss (2.38 ns, the worst of 20 samples). In this
  one-column bench the reading port's wordline stays high for 4 ns, so its floating bitline, with
  the drawn block's 33 fF of wiring, must drain through the cell. With the reading port's wordline
  up as long as in the macro's read, at every phase of the write, the same samples take at most
  1.56 ns, and the macro's own write at ss takes 1.44 ns.
- On floating bitlines, as the macro drives it, SAE to port A's sense output is 1.284 ns at tt,
  1.746 ns at ss, 1.398 ns at sf and 1.557 ns at fs against 1.2 ns (0.988 ns at ff). Fully
  steered, the amplifier slews its output node at its tail current over that node's capacitance,
  while both lines sag under the pair's kickback. In the read bench SAE to the slowest sense
  output is 1.22 ns at tt against the 0.8 ns budgeted, and one amplifier's tail charge while SAE
  is high is 39.2 fC against 21 fC. Both are worst in a read that follows its port's own write.
- In the read bench the higher sense input falls below the steered tail floor late in SAE's high
  time at ss (by 59.35 mV) and fs (by 54.8 mV). The reads settle and are captured. The one-column
  stand-in on the coming floorplan's lighter lines misses there too (-77.5 and -81.5 mV).
- Port B's sense output is slower than port A's on the drawn block (1.05 ns at ss, 1.33 ns at sf),
  because its wire crosses port A's zone and carries 15 fF there. No row judges it.
- At the crossings outside CI (`doc/crossings.md`, run on commit a207ec0, before the column
  periphery was redrawn and the equalizer widened) the one-column write misses 2 ns at sf at
  -40 C (2.343 ns) and at ss with low resistors (2.113 ns), and the lines' difference at an access
  misses 10 mV at ss at 85 C (11.68 mV) and at ss with low resistors (11.55 mV). The read bench
  gives no figure at ff and sf at -40 C, where its bias starts from the nearest corner's level,
  90 mV under the crossing's own.
- Two stretch rows are missed. They gate nothing. The access time is 3.95 ns at ss against 3.5 ns,
  and the offset sigma is 6.15 mV against 5 mV.

## Model and logic

The SystemVerilog model (`rtl/jiaport_model.sv`) has the macro's pins and contains the real
register logic. Each access runs the circuit's steps: wordline, a bitline falling at the cell's
current over the bitline's capacitance, the dummy bitline tripping the sense enable, the split
against the sense amplifier's 120 mV need, the sense output, LE and DOUT. Its times and slopes come
from block runs of the transistor netlist at the corner (`scripts/model_params.py`), so you get
the model for a corner by running that script at the corner. It returns X exactly where the
collision and reset rules above make a word undefined.

| Figure | Limit | tt | ss | ff | sf | fs | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Model's read access, worst of the read bench's sequence, ns | at most 5 | 2.674 | 4.019 | 2.045 | 3.141 | 3.392 | model | CI-cce262b |
| Model's access against the transistors' read bench, % | at most 10 | 0.76 | | | | | model and extracted periphery | CI-cce262b |
| Logic bench, failed checks | 0 | 0 | | | | | model with the RTL logic | CI-cce262b |
| Reset test, unknown output bits of 156 | 0 | 0 | | | | | synthesised logic and model | CI-cce262b |
| Logic's worst setup slack, slow and fast corners, ns | at least 0 | 0.11 | | | | | routed logic | CI-cce262b |
| Logic's worst hold slack, slow and fast corners, ns | at least 0 | 0.20 | | | | | routed logic | CI-cce262b |
| Logic's routing and antenna violations | 0 | 0 | | | | | routed logic | CI-cce262b |

Run CI-cce262b is `bash .ci/run` in a clean clone of commit cce262b (benches model_access, model,
logic and flow). The logic
bench drives random traffic on both ports on unrelated clocks (10 ns and 10.3 ns) against a
reference memory, with same-row collisions of every kind and four resets during a write, after
which only the cut row is undefined. The reset test starts every register of the synthesised
logic at X, holds `rst_n` low for 2 us after power-up and checks that every output is known after
the third clock edge. The logic is placed and routed by the kit's stock OpenROAD flow at the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) cell libraries with a 5% derate.
