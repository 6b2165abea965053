# jiaport

jiaport is a 16-word by 16-bit dual-port register file for a SKY130 microcontroller: two
independent read/write ports on unrelated clocks, 100 MHz, read access of at most 5 ns over
1.62 to 1.98 V and -40 to 85 C. It stores each bit in an 8T cell with one differential bitline pair
per port. Each port reads through a current-mirror-loaded NMOS differential-pair sense amplifier
with low-threshold (lvt) inputs and a switched tail whose gate sits on a static bias from a
threshold-referenced, self-biased reference. A dummy bitline times sense enable and the wordline's
kill at the decoder's row stage; a replica column, read by the addressed row's own wordline,
ends sensing. Every analog block is hand-written SPICE on the kit's devices; the ports' registers
are SystemVerilog synthesised onto sky130_fd_sc_hd. One column's read and write periphery is
drawn (gdstk), clean in DRC and LVS, and every macro bench simulates its extracted netlist.

A real-number SystemVerilog model of both ports takes its times from block runs of the transistor
netlist at each corner. The ports' registers have a self-checking bench around the model, a reset
test on their synthesised netlist and a run of the kit's stock OpenROAD flow. The datasheet
(`doc/datasheet.md`) gives every figure with its source. Every row not met, and the march
self-test, which is not built, stand in `signoff/pending`, which CI prints.

## Block diagram (port A; port B mirrors it on the same array)

```
 CLKA ENA WEA ADDRA[3:0] DINA[15:0]        RST_N
   |    |   |      |          |              |
 +----------------------------------------------+  addr_q[3:0]  +--------------------+
 | ctrl  rtl/jiaport_ctrl.sv -> sky130_fd_sc_hd |-------------->| row_decoder        |--WLA[15:0]--+
 | WE/ADDR registers, DIN on a gated clock      |   WLEN_A ---->| NAND predecode,    |             |
 | (EN & WE), toggle START (EN), reset release  |   KL_A ------>| NOR2 + WL drivers, |             v
 +----------------------------------------------+               | kill at the row    |   +-------------------+
        | START_A (either edge)  | rst_a_n                      +--------------------+   | array 16 x 16     |
        v                        v                                                      | 8T cells; tracks  |
 +----------------------------------------------------+    RWL_A / DBL_A (dummy column)  | BLA BLAN VSS BLB  |
 | timing_A: PRE/PREN, WLEN, RWL, KL and SAE from the |<-------------------------------->| BLBN VSS(shield); |
 | dummy bitline; SAE falls a stage after the replica |                                  | replica column at |
 | output ROUT_A, LE two after it; REL from SAE's rise|<------------ ROUT_A ---------+   | the far end       |
 | to LE's fall; WDEN; RST_N stops all                |                              |   +-------------------+
 +----------------------------------------------------+                              |          |
        | PRE PREN SAE REL LE WDEN                                                   |      | 16 columns + replica
        v                                                                            |      v
 sa_bias_A (self-biased, VBN) --VBN--> col_periph x16 + replica (drawn): precharge_eq A,B; sense_amp A,B;
                                       write_driver A,B --> dout_latch x16 (LE, rst_a_n) --> DOUTA[15:0]
```

## Results

Run CI-cce262b is `bash .ci/run` (so `make ci`) in a fresh clone of commit cce262b with ../shared
beside it and an empty HOME, on 2026-12-27, on an 8-core, 24 GB machine with five macro
simulations at once (see Bench run times): pytest (164 cases, passed), then `signoff run` on
`signoff/jiaport.toml` and `signoff/col_periph.toml`, both SIGNOFF OPEN with every failure on the
pending list, and on `signoff/column_mismatch.toml`, which failed there as kind analog (see
doc/failures.md, CI run time). Run CI-c3e2a45, the same on commit c3e2a45, where that
configuration takes the macro's kind, ended with all three configurations SIGNOFF OPEN and every
failure on the pending list, with the same figures, in 87.5 minutes and 442.2 CPU-minutes. The
figures below are CI-cce262b's. Macro benches (read, write, energy, func_tt, func_corners,
standby) and cell_write and cell_write_phase simulate the column periphery's extracted netlist
(capacitance, from the drawn GDS) with everything else as schematics; the other benches are
schematics. signoff's table says "on the schematic" for all of them.

| Row (limit) | tt | ss | ff | sf | fs | Netlist |
|---|---|---|---|---|---|---|
| read_access, ns (at most 5; stretch 3.5) | 2.69 | 3.95 | 2.06 | 3.15 | 3.37 | extracted periphery |
| bitline_split, mV (at least 120) | 168 | 177 | 156 | 149 | 169 | extracted periphery |
| read_snm, mV (at least 120) | 403 | 413 | 340 | 307 | 442 | schematic |
| write_time, ns (at most 2), reader at every phase | 0.627 | 1.440 | 0.425 | 0.722 | 0.731 | extracted periphery |
| standby_leakage, i_array, uA (at most 5) | 0.0061 | 0.0038 | 0.397 | 0.0588 | 0.0037 | schematic (array, precharge, write drivers, wordline drivers) |
| whole-macro supply current 10 to 20 ns after the last access, uA (func_corners, printed) | 16.3 | 14.8 | 49.7 | 15.8 | 16.8 | extracted periphery |
| standby_leakage_macro, the array's part of the whole macro's settled standby current, uA (project, at most 5) | 0.0061 | 0.0038 | 0.397 | 0.0588 | 0.0037 | extracted periphery |
| whole-macro settled standby current i_standby, uA (standby, printed beside it) | 11.33 | 10.43 | 43.28 | 10.00 | 12.53 | extracted periphery |
| idle_read_function, bits wrong of 64 (project, 0) | 0 | 0 | 0 | 0 | 0 | extracted periphery |
| idle_read_access, ns (project, at most 5) | 2.30 | 3.67 | 1.85 | 2.87 | 2.84 | extracted periphery |
| sa_offset_sigma, mV (at most 8; stretch 5), 40 samples at tt | 6.15 | | | | | schematic |
| sa_common_mode, mV (at least 0) | 283 | 81.9 | 273 | 226 | 66.7 | schematic |
| sense_resolve_top, mV (project, at least 0) | 247 | 455 | 99.8 | 116 | 454 | schematic |
| read_energy, pJ (at most 4), tt only | 5.33 (unmet, pending) | | | | | extracted periphery |
| function_typical, bit errors of 1024 (0) | 0 | | | | | extracted periphery |
| function_corners, bit errors of 512 (0) | 0 | 0 | 0 | 0 | 0 | extracted periphery |
| bias_startup, ns (project, at most 1000) | 446 | 390 | 500 | 587 | 349 | schematic |
| bias_loop_phase_margin, degrees (project, at least 45) | 77.6 | 75.6 | 80.0 | 78.5 | 79.5 | schematic |
| bitline_equalization, mV (project, at most 10) | 7.5 | 11.3 (unmet, pending) | 4.9 | 8.8 | 9.0 | extracted periphery |
| sense_end_margin, LE's capture after the last output settles, ns (project, at least 0) | 0.49 | 0.75 | 0.04 | 0.25 | 0.63 | extracted periphery |
| sense_window_macro, higher input above the steered floor in the read bench, mV (project, at least 0) | 258 | -59.35 (unmet, pending) | 577 | 256 | -54.8 (unmet, pending) | extracted periphery |
| sense_tail_charge, one amplifier while SAE is high, fC (project, at most 21), tt | 39.2 (unmet, pending) | | | | | extracted periphery |
| sense_sae_to_out, SAE to the slowest sense output, ns (project, at most 0.8), tt | 1.22 (unmet, pending) | | | | | extracted periphery |
| sense_window, one column on the coming floorplan's lines, mV (project, at least 0) | 195 | -77.5 (unmet, pending) | 515 | 233 | -81.5 (unmet, pending) | schematic (one column) |
| read_snm_mismatch, mV (project, at least 120), 20 samples at sf | | | | 275 least | | schematic |
| write_time_mismatch, reader's wordline held 4 ns, ns (project, at most 2), 20 samples | | 2.38 worst (unmet, pending) | | | 1.64 worst | extracted periphery (one column) |
| write_phase_mismatch, reader at every phase, ns (project, at most 2), 20 samples | | 1.56 worst | | | 1.01 worst | extracted periphery (one column) |
| sense_split_floor, wrong reads (project, 0), 20 samples | | 0 | | | 0 | schematic (one column) |

Figures the read bench prints beside its rows (CI-cce262b):

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| SAE to the slowest sense output, ns | 1.22 | 1.77 | 0.92 | 1.36 | 1.58 |
| the wordline's 50% fall after SAE's 50% rise, ns | 0.000 | 0.037 | -0.003 | 0.011 | 0.031 |
| LE's rise after the last output settles, ns | 0.04 | 0.14 | -0.32 | -0.27 | 0.12 |
| the higher input's least level while SAE is high, V | 0.971 | 0.707 | 1.242 | 0.889 | 0.730 |
| one amplifier's tail charge while SAE is high, fC | 39.2 | 48.2 | 33.8 | 38.4 | 48.8 |

SAE ends one stage after the replica column's output, and the amplifier's output node is held
free by REL until LE's fall, so x keeps its level through the capture. SAE to out is still 1.22 ns
at tt against the 0.8 ns aimed at: the slowest read follows its own port's write, whose common
source starts near the written line's level (0.69 to 0.88 ns after a read), and the drawn block
puts 6.3 fF on each amplifier's x node and 33 to 35 fF on port A's bitlines. At ff and sf LE opens
before the slowest output has reached 90% (it captures 0.04 and 0.25 ns after), so DOUT moves once
the output passes the latch's trip; the access figure counts only a DOUT edge that settles. At ss
and fs the higher input falls under the steered floor late in SAE's high time, in the macro and in
sa_icmr's stand-in on the coming floorplan's lighter lines alike; both stand in `signoff/pending`.
The energy per read, block by block (pJ, tt): sense amplifiers 1.30, timing block with the replica
column 2.03, bitlines on VDDAR 0.53, latches and DOUT loads 0.70, ctrl 0.28, both biases 0.10,
decoder 0.39: 5.33 in all. doc/failures.md records nine attempts, and the energy ledger
(`doc/energy_ledger.md`, `make ledger`, on run energy_tt of commit c88750c, whose bench read
5.34 pJ) takes the read apart net by net, within 1% of the bench, and projects 4.81 pJ with the
coming floorplan's loads and every lever that the other rows allow. The crossings of the
specification's ranges are in doc/crossings.md (most of them run before these changes).

### A read after a long idle time

While a port idles, its bitlines charge through the precharge NMOS in subthreshold and settle,
after tens of microseconds, at an idle level well above the level that a read's precharge restores
(1.24 V at tt). The write driver's lvt pull-downs hold that level under the highest common mode at
which the amplifier still reads a 120 mV split. The standby bench starts from the macro's own
operating point with RST_N low, so every line stands at its idle level, and after its standby
window both ports read row 0 on the third edge after RST_N's release and row 1 on the next. Rows
idle_read_function and idle_read_access judge both reads at every corner. The idle level is
highest at 1.98 V and 85 C, so the same bench also ran at that supply and temperature on typical,
slow and skewed devices, outside CI (`make idle-crossings`). The corners' figures are from run
CI-cce262b, and the crossings' from run sb_rest1 (`signoff sim signoff/jiaport.toml standby
--corner tt,ss,sf,fs` with the crossings as rows, on commit 3a6d37c's netlists, whose write
driver header is W 0.84). At the corners the header's W 1.26 left every idle level, current and
bit as they were and moved one access by 1 ps (ss, 3.665 in run CI-38a5881), so the crossings
were not run again.

| Figure (limit) | tt | ss | ff | sf | fs | tt, 1.98 V, 85 C | ss, 1.98 V, 85 C | sf, 1.98 V, 85 C | fs, 1.98 V, 85 C |
|---|---|---|---|---|---|---|---|---|---|
| bitlines' idle level in the macro, V | 1.517 | 1.165 | 1.707 | 1.393 | 1.166 | 1.720 | 1.703 | 1.729 | 1.706 |
| idle_read_function, bits wrong of 64 (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| idle_read_access, ns (at most 5) | 2.296 | 3.666 | 1.849 | 2.869 | 2.837 | 2.121 | 2.499 | 2.253 | 2.130 |
| the first reads alone, ns | 2.218 | 3.289 | 1.849 | 2.831 | 2.591 | 2.086 | 2.441 | 2.253 | 2.040 |

sa_icmr gives the amplifier's side on one column with its write driver: the highest common mode at
which a 120 mV split still reads 1 (a DC sweep of one sense_amp on its sa_bias), and that less the
pair's idle level (row sense_resolve_top, run CI-cce262b).

| Figure (limit) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| highest common mode that reads a 120 mV split, V | 1.764 | 1.620 (VDD) | 1.807 | 1.511 | 1.620 (VDD) |
| idle level, V | 1.517 | 1.165 | 1.707 | 1.394 | 1.166 |
| sense_resolve_top, mV (at least 0) | 247.2 | 454.8 | 99.8 | 116.4 | 453.7 |

With regular-Vt pull-downs and the header at L 0.15 the idle level at ff was 1.953 V, and the
first reads lost every 1 of row 0 on both ports (16 bits, run sb_ff_before). Above about 1.8 V
the pair's common source sits so high that x cannot fall to the output inverter's trip.

### A write against a read at every phase

Since the two clocks may be unrelated, the write bench sweeps the reading port's edge from 0.5 ns
before the writer's edge to 4.0 ns after it in 0.25 ns steps, in both port orders, with columns 15
and 14 taking opposite bits: 38 writes of the critical row, each flipping it. The sweep ends past
the writer's wordline's end at every corner (3.82 ns after its edge at ss, the latest), and
`write_post.py` fails if the wordline outlasts it at the corner it runs. A read whose wordline
rises once the cell stands within 10% of its rails ends that write's window, since its bump on the
low node is a read disturb, not the write. The figures below are from run CI-cce262b, with steps of
at most 0.1 ns.

| Corner | write_time, ns (at most 2) | Longest case | Writer's wordline end, ns after its edge | CPU time, min |
|---|---|---|---|---|
| tt | 0.627 | B writes, A's edge 0.50 ns earlier, column 15 written 1 | 2.62 | 24.8 |
| ss | 1.440 | B writes, A's edge 0.75 ns later, column 14 written 1 | 3.83 | 23.4 |
| ff | 0.425 | B writes, A's edge 2.75 ns later, column 14 written 1 | 2.08 | 25.4 |
| sf | 0.722 | B writes, A's edge 0.50 ns earlier, column 15 written 1 | 3.29 | 21.7 |
| fs | 0.731 | B writes, A's edge 0.25 ns earlier, column 14 written 1 | 3.11 | 24.0 |

Port B's writes are the slow ones, since the reader is then port A, whose lines carry the drawn
block's 33 to 35 fF of wiring. Much of the spread between cases is the time step, since a write
ends at the first time point after the last one outside the band, so up to one step late: with
steps of at most 20 ps the same bench gave 0.552 ns at tt on commit c88750c's netlists against
0.632 at 0.1 ns (doc/failures.md, Time steps of the macro benches).

`benches/cell_write_phase.sp` runs the same sweep on cell_write's column pair: the reading port's
precharge falls 0.4 ns before its wordline, which stays up 0.35 ns (the macro's read at ss), from
0.5 ns before the writer's wordline to 2.75 ns after it, and the writer's wordline stays up 2.6 ns
(the macro's write at ss). Its netlist is cell_write's, so sample k draws the same mismatch as
cell_write's sample k, and row write_phase_mismatch judges it over the 20 samples at ss and fs.
In run CI-cce262b the worst case is 1.563 ns at ss (sample 18, port B's wordline 1.00 ns after
port A's, column w1 written 1) and 1.013 ns at fs (sample 7), against 2 ns. cell_write's three
worst seeds in run CI-2d90872 (its reader's wordline held 4 ns; samples 18, 7 and 9 at ss, 17, 7
and 12 at fs) give 1.563, 1.513 and 1.533 ns at ss here (2.38, 2.18 and 2.18 ns in cell_write)
and 0.953, 1.013 and 0.923 ns at fs. Both benches and sense_margin run in their own
configuration, `signoff/column_mismatch.toml`, beside the macro's in CI (README, Bench run
times).

The planted faults, each a patch that signoff applies to a copy, in run CI-cce262b: the mirror load
as regular-Vt pfet_01v8 (`tests/faults/sa_load_regular_vt.patch`) makes sa_common_mode fail at
every corner (-74.1 to -324.1 mV); the start-up device's gate on vss
(`tests/faults/bias_startup_gate_vss.patch`) fails bias_startup (1584 to 2910 ns against 1000);
port A's BLAN dropped on BLA's track (`tests/faults/col_periph_blan_on_bla.patch`) fails
col_periph's LVS; the toggle flop moved off the port's reset
(`tests/faults/ctrl_toggle_no_reset.patch`) fails logic_reset (4 unknown bits). The cell's access
devices at L 1.8 for 0.18 (`tests/faults/cell_access_long.patch`) slow every cell's read current
at ss, and with it the dummy bitline. When it was planted the model's access from its block runs
read 5.407 ns at ss against 5 (CI-0ef2b66); in CI-cce262b it reads 4.919 ns, so
model_read_access does not fail. The fault stays as planted and stands in `signoff/pending` as a
listed miss (jiaport:faults:cell_access_long).

The sense bias at the five corners, from `python3 scripts/bias_sizing.py check` (one sense_amp
with SAE high and both inputs at the lowest bitline level at the start of a read; the tail's Vdsat
from the kit model at that operating point; the mean while SAE is high from 16 amplifiers firing
together):

| Corner | VBN, V | Bias current, uA | Tail, uA | Tail Vdsat, mV | Tail while SAE is high, uA |
|---|---|---|---|---|---|
| tt | 0.707 | 2.88 | 25.4 | 75 | 27.9 |
| ss | 0.763 | 2.75 | 21.6 | 58 | 22.8 |
| ff | 0.660 | 3.18 | 28.9 | 91 | 32.6 |
| sf | 0.627 | 2.47 | 21.2 | 85 | 23.3 |
| fs | 0.789 | 3.15 | 24.9 | 60 | 26.2 |

## Column periphery layout

![col_periph layout, cut into three strips turned on their side; the top edge of the cell is at
the left of the first strip](doc/col_periph_layout.png)

The picture is drawn from the GDS by `scripts/layout_png.py` (`make layout-png`).

`scripts/col_periph_layout.py` draws `col_periph` with gdstk into `build/gds/col_periph.gds`
(`make layout`). It reads every device's model, W and L from `cells/col_periph.spice`,
`cells/precharge_eq.spice`, `cells/sense_amp.spice` and `cells/write_driver.spice`, and splits a
device wider than 2.32 um into fingers, so a size change in those files needs no edit of the
script as long as the devices and their nets stay. The cell is 3.6 um wide, the column pitch of
`scripts/gen_array.py`, and 153.1 um tall.

From the top edge down it holds port B's precharge and equalizer, then port A's, port B's write
driver and sense amplifier, and port A's write driver and sense amplifier. Above each input pair
lie its tail, its common-source keeper and its switch, in that order, so the common source runs
only from the keeper to the pair; below it lie the output inverter, the hold and the load. Each device or series
chain is one diffusion with its gates across it, contacted in a pad column at either side. Each
input pair and each mirror load is common-centroid (A, B, B, A, with a shorted dummy finger at
each end). The tail of each amplifier is drawn as one finger of the schematic's width turned on its
side: split into fingers of 2 um it mirrored the bias diode with a fifth less current (the kit's
narrow-width bins). Met1 trunks run down over the diffusions, met2 runs across in the channels
between them, and met3 and met4 carry the bitlines, the data and the outputs down the column.

| Edge or layer | What you connect there |
|---|---|
| Top edge, met2 | `bla`, `blan`, `vss`, `blb`, `blbn`, `vss` at x = 0.36, 1.08, 1.44, 1.80, 2.52, 3.24 um (the column's tracks) |
| Full-width met2 lines | `prea`, `prena`, `preb`, `prenb`, `saea`, `saeb`, `vbna`, `vbnb`, `wdena`, `wdenb`, `vddar`, `vss`, and `vdd` in three pieces |
| Bottom edge | `souta` (met3, x = 0.36), `db` (met3, 2.52), `da` (met3, 3.24), `soutb` (met4, 1.80) |

Each n-well has its own `vdd` line, and the three pieces are joined by the level above (the lines
run on across all sixteen columns); signoff takes them as joined. One substrate tap net, `vss`,
ties every p-tap.

`signoff/col_periph.toml` (kind analog) checks the cell alone: Magic's full rules and the kit's
KLayout deck, netgen LVS against the four SPICE files, capacitance extraction, and two rows
simulated on the extracted netlist at the five corners of `signoff/jiaport.limits.toml`. The bench
`benches/col_periph_sense.sp` gives port A a 120 mV split (each bitline at the column's own
precharge level from an operating point, driven through 1 kOhm with 100 ps edges, and loaded with
its 48 um of metal2 from `scripts/gen_array.py --print-caps` and 16 access drains), VBN from
`cells/sa_bias.spice` and a `dout_latch` input on `souta`. It prints `sae_to_out_ns` for a read of
1 and a read of 0, and the same for port B as `sae_to_outb_ns`, which no row judges.

| Check or figure (limit) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| DRC, Magic and KLayout (0 errors) | 0 | | | | |
| LVS (match) | match | | | | |
| sae_to_out, port A, extracted, ns (at most 1.0) | 0.659 | 0.856 | 0.723 | 0.964 | 0.673 |
| sae_to_outb, port B, extracted, ns (printed) | 0.845 | 1.049 | 0.969 | 1.325 | 0.817 |

The extracted figures, DRC and LVS are from run CI-cce262b (`signoff run signoff/col_periph.toml`,
which ended SIGNOFF OPEN on the floating row below). The read of 0 gives 0 ns at every corner:
`souta` never reaches 10% of VDD. The bench takes its lines' level from the block's operating
point, their idle level, which the write drivers' lvt pull-downs hold at 1.71 V at ff and 1.39 V
at sf; at the regular-Vt pull-downs' 1.95 V and 1.48 V port A took 0.892 and 1.004 ns there and
port B 1.555 and 1.424 ns (run CI-2d90872). The amplifier's node x carries 6.3 fF of wiring, most of it in the
pair's and the load's own strips, the common source 5.2 fF and the load's gate node 11.9 fF, and
port B's output crosses port A's zone with 15 fF, which is why port B is slower. The drawn block
puts 32 to 35 fF of wiring on each of port A's bitlines (which run its whole height) and 17 to 19
fF on port B's (doc/failures.md says why a shorter arrangement did not fit). The planted fault (`tests/faults/col_periph_blan_on_bla.patch`, port A's BLAN
drops on BLA's track) makes the lvs item fail. Open points are in `signoff/pending`.

The second row, sae_to_out_floating (at most 1.2 ns), puts port A on the macro's bitlines with
`benches/col_periph_float.sp` (bench `sense_float`). Each line carries the same metal and 15 access
drains, and a real `bitcell` holding 1 is the sixteenth cell. The read bench's slowest reads come
one cycle after their own port's opposing write, so the bench first writes 0 on port A with no
wordline up. The block's own precharge and equalizer then bring the lines to their level (1.24 V
at tt, as in the read bench), PRE falls and the cell's wordline rises. SAE rises when the split
reaches that of the read bench's slowest read at the corner, the wordline falls as it rises, and
both lines then float for the slowest read's SAE high time. The time to that split comes from a
first run. A second run moves SAE on by the split lost, because the kill stops the cell during its
100 ps edge (35 mV at tt, where the cell splits the lines at 1.5 mV/ps). The bench prints
`sae_to_out_float_ns` and the higher input's least level while SAE is high (`high_min_float_v`).

| Figure (limit) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| sae_to_out_floating, port A, extracted, ns (at most 1.2) | 1.284 (unmet) | 1.746 (unmet) | 0.988 | 1.398 (unmet) | 1.557 (unmet) |
| read bench, slowest sense output, ns | 1.222 | 1.765 | 0.922 | 1.360 | 1.579 |
| floating bench against the read bench | +5.0% | -1.1% | +7.1% | +2.9% | -1.4% |
| higher input's least level while SAE is high, floating bench, V | 0.990 | 0.754 | 1.276 | 0.917 | 0.736 |
| the same over the read bench's reads, V | 0.971 | 0.707 | 1.242 | 0.889 | 0.730 |
| split at SAE taken from the slowest read, mV | 197 | 219 | 218 | 197 | 198 |
| SAE high time taken from the slowest read, ns | 1.464 | 2.119 | 1.089 | 1.632 | 1.866 |

The floating and read figures are from run CI-cce262b (about 30 s of CPU a corner for the
floating bench alone). The bench's split at SAE and SAE high time come from run r_main, `signoff sim
signoff/jiaport.toml read --corner C` on commit 4ded310, whose waveforms `scripts/read_timing.py`
reads for the bench's per-corner timing; the read bench's sense outputs lay within 2% of r_main's
in run CI-38a5881, and within 3.6% of CI-38a5881's in CI-cce262b. The slowest read is port B's at 70.5 ns at tt and ss and at 102.0 ns at ff, sf and
fs, one cycle after port B's own write. The row misses 1.2 ns at four corners and stands in
`signoff/pending`.

The floating bench agrees with the read bench within 7.1% at every corner, and within 5.0% at tt
and 1.1% at ss. It reads port A under the timing of port B's slowest read. Port B's output, which
crosses port A's zone, makes port B slower in the held case, while in the macro sixteen more tails
switch on with the amplifier and lift VBN through their gate-drain capacitance; the two partly
cancel.

While SAE is low and REL still high, x floats. In a copy of run sf_main's deck at ff (85 C) with x
saved (run xdrift, plain ngspice), x stood at 0.721 V at SAE's fall and 0.689 V at REL's fall 0.38
ns later: it drifts away from the output inverter's trip, and souta stays above 1.55 V.

## The model

`rtl/jiaport_model.sv` is a real-number SystemVerilog model of the whole macro, with the pins of
the transistor netlist (`vdd`, `vddar` and `vss` as logic levels). Its registers are the real
`rtl/jiaport_ctrl.sv`, so reset and its two-flop release behave as in the transistors. Each access
then runs the circuit's equations with figures from a parameter file:

| Step | Equation | Parameters (per port) |
|---|---|---|
| clock to START, START to wordline | t_wl = t_clk + ck_start + start_wl | ck_start, start_wl |
| low bitline | v_bl(t) = pre_v - slew (t - t_wl), slew = I_cell / C_BL | pre_v, slew |
| dummy bitline | v_dbl(t) = dbl_start - dbl_gain slew (t - t_wl) | dbl_start, dbl_gain |
| trip, SAE, wordline kill | v_dbl = dbl_trip, then trip_sae | dbl_trip, trip_sae |
| split | pre_v - v_bl(t_sae), read only if at least split_need (120 mV) | split_need_mv |
| sense output, LE, DOUT | t_dout = t_sae + max(sae_out, sae_le) + le_dout | sae_out, sae_le, le_dout |
| write | the wordline stays up wl_write, the cell takes the data when it falls | wl_write |

A read that follows the port's own write has its own set of the figures after start_wl, since
its bitlines and replica start from the written state. `scripts/model_params.py` makes the file
from block runs at the corner (`benches/model_char.sp`: both ports of `jiaport_crit` read after
reset, write opposing data, and read again, with the corner's header and the listed cells), and
measures each stage from the waveforms. A missing, repeated, unknown, unreadable or non-positive
parameter stops the model with `$fatal`.

The model returns X where the README's collision rules give an undefined word: a read whose
wordline overlaps the other port's write of that row, the bits on which two overlapping writes of
one row differ, a row whose write is cut by RST_N, every row that a write with an unknown address
bit could select, and the whole array when a supply drops.

Two benches run it. `model` (row model_agreement, tt) makes the parameter file, runs the read
bench's sequence (`benches/gen/read.seq`) on the model in Icarus (`benches/model_tb.sv`), then runs
the transistors' read bench on the same netlists, and prints the error of the model's worst access
against theirs. `model_access` (row model_read_access, every corner) prints the model's worst
access alone; the datasheet's model figures come from there.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| model_read_access, ns (project, at most 5) | 2.674 | 4.019 | 2.045 | 3.141 | 3.392 |
| read_access on the transistors, ns | 2.695 | 3.951 | 2.059 | 3.148 | 3.373 |
| model_agreement, % (at most 10) | 0.76 | | | | |

The model's figures are from run CI-cce262b (benches model_access at each corner and model at
tt, which reran the transistors' read). The model's worst read is port B's first read after its own
write at every corner, as on the transistors at tt.

## Logic bench, reset test and flow

The bench `logic` (`scripts/logic_bench.py`) runs two Icarus tests once, on the parameter file that
`scripts/model_params.py` makes at tt in the run folder. `benches/logic_tb.sv` drives the model,
and so the RTL ctrl, with random traffic on both ports (100 MHz and 10.3 ns, seed 1) against a
reference memory. Random accesses of one row by the two ports are kept at least 6 ns apart.
Same-row collisions are made with the two edges within 0.5 ns (read-read, write-write with
different and with equal data, and write-read where the read's wordline rises inside the
write's, since a read's wordline lasts only until SAE). DOUT is checked 5 ns after every read,
with X exactly where the collision rules give it, and must hold between reads and clear at once
when RST_N falls. START must toggle on exactly the edges that start an access. Four R7 cases pull
RST_N low for 10 ns while a write's wordline is up (ports A and B in turn); writes tried on the
blocked edges must not land, and both ports then read every row back, so that only the cut row
is X. It prints `failures`. `benches/logic_reset_tb.sv` synthesises ctrl as `make ctrl` does and
simulates the netlist on the kit's cell Verilog with every flop starting at X, beside the model
compiled on the same netlist. VDD rises at 10 ns and RST_N is released 2 us later with both clocks
running. Every output of ctrl and the model's DOUT are checked after the third edge of both
clocks and again after a write and a read on each port, and it prints `unknown_outputs` (X or Z
bits, 156 checked).

The bench `flow` (`scripts/flow.py`) places and routes `rtl/jiaport_ctrl.sv` with the kit's stock
OpenROAD flow (platform sky130hd) with `scripts/flow/config.mk` and
`scripts/flow/jiaport_ctrl.sdc`, both corners in one session with a 5% derate (early 0.95, late
1.05), and prints the worst setup and hold slack over both corners and the routing and antenna
violations.

| Corner | Liberty | Reason |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | the kit has no 1.62 V library and 1.60 V is the nearest under it; at -40 C the flip-flops are slower than at 100 C (clock to Q 0.70 against 0.65 ns) |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | 1.95 V is the nearest to 1.98 V, and at -40 C the falling edges are fastest |

The SDC's pin timing is the macro's (each port against its own CLK, 50% points): EN, WE, ADDR and
DIN set up 2.0 ns before the edge and held 0.3 ns after it; RST_N is asynchronous. The clock
reaches the DIN registers about 1.1 ns after CLK at the slow corner (they sit behind the clock
gate), and the flow pads each input with a delay cell to cover that latency, so a tighter window
left it 20 to 40 ps of slack. ctrl's outputs must be valid 1.8 ns after CLK at the slow corner
(DIN_Q 2.3 ns, since it is used only once WDEN rises), which keeps the read access under 5 ns at
ss. The routed block is 100 x 100 um with 246 cells (48 registers, 2 clock gates, 6 clock buffers,
78 buffers and delay cells from timing repair, 102 taps).

| Figure (limit) | Value |
|---|---|
| logic_bench, failed checks (0) | 0 |
| logic_reset, unknown output bits (0) | 0 |
| logic_setup_slack, ns (at least 0) | 0.11 |
| logic_hold_slack, ns (at least 0) | 0.20 |
| logic_route_violations (0) | 0 |

The logic and flow figures are from run CI-cce262b (benches logic and flow). The macro benches keep
Yosys's netlist of ctrl from `make ctrl`, not the flow's routed one: with the routed netlist the
address outputs can arrive up to 0.26 ns after START and DIN_Q 0.68 ns after it at the slow
corner, against the decoder's and the write driver's timing, which was set on Yosys's netlist,
and CI already runs over its CPU budget (`signoff/pending`, ci_time). Review case R5 (clock-tree
delay inside START) is therefore covered by the read bench on Yosys's netlist and by the flow's
output budgets, not by a bench on the routed netlist.

## Set-up and the two commands

The project needs, on the machine: `signoff` (the project's sign-off command: only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending
list), ngspice 45, Yosys with read_slang, Icarus Verilog 13 (`iverilog`, `vvp`), OpenROAD with
the flow scripts under `$FLOW_HOME` and KLayout (for the flow's GDS), Python 3 with numpy, pytest
and gdstk, and the sky130A kit under `$PDK_ROOT`. The layout picture needs the klayout Python module (`$PYTHON_EXE` has it).
`bash .ci/run` installs what can be installed and fails if a tool is missing.

- The main job, the whole macro at typical with the full pattern (checkerboard, inverse and
  walking one on both ports, port A writing one row while port B reads another; prints
  `bit_errors`):

      make func

- The tests (CI's test command): pytest on the measurement code, then `signoff run` on
  `signoff/jiaport.toml`, with `signoff/col_periph.toml` and then `signoff/column_mismatch.toml`
  beside it (their output printed after), then the open items in
  `signoff/pending`. It fails if any configuration fails:

      make ci

## Using the macro

- Pins, in the order of `cells/gen/jiaport.spice`: `vdd vddar vss rst_n`, then per port
  `clk en we addr[0:3] din[0:15] dout[0:15]`. VDDAR feeds the array, the bitline precharge and the
  dummy bitlines; tie it to VDD (it is separate so the array's leakage can be measured).
- An access starts on a rising clock edge with EN high (WE high writes DIN to ADDR, low reads it);
  DOUT is valid at most 5 ns later and held until the port's next read. The clocks may be unrelated,
  and a port may idle for any time before a read.
- Same-row collisions: two reads of one row both return the word; a write while the other port
  reads that row completes and the reading port's word is undefined; two writes of one row with
  different data leave it undefined; a write stopped by reset leaves its row undefined.
- Reset: RST_N low clears each port's WE and toggle (so no access starts) and the output latches,
  at once; its release passes two flops of each port's clock, so the first access may start on the
  third rising edge after RST_N rises. The sense bias is not stopped by reset (VBN stays charged
  through any RST_N pulse), so that third edge may be a read.
- Power-up: hold RST_N low for at least 2 us after VDD reaches 90% of its level. The sense bias is
  a self-biased reference with a start-up circuit and 4 pF on VBN, and VBN settles within 1% of
  its level 340 to 574 ns after VDD's 90% point when VDD rises from 0 in 100 ns (sa_startup at the
  five corners; the row bias_startup holds it under 1 us). A slower supply ramp settles sooner
  after that point, since the bias follows the supply while it rises.

## Where the design differs from the architecture, and why

- `sa_bias` has no `rst_n`: the bias runs whenever VDD is up, so a read right after a reset never
  meets an uncharged VBN (a bias stopped by reset and restarted from zero was estimated, on paper,
  at about 200 ns to recover, far longer than the two-flop release).
- `sa_bias` is a threshold-referenced, self-biased reference (current VGS / R of the kit's
  res_high_po, with a start-up circuit), not a resistor into a diode: the tail current runs 21 to
  29 uA over the five corners (25 uA at tt) instead of 25 to 93 uA, and the bias draws 2.9 uA a port
  at tt. Its start-up and its loop's phase margin are rows of the project's own
  (bias_startup, bias_loop_phase_margin), and VBN comes from a stack of 12 tail devices so that the
  mirror ratio does not move with the kit's model bins.
- The sense amplifier's tail is switched in series, not at its gate: the tail's gate sits on VBN
  permanently and an NMOS on SAE between the common source and the tail's drain turns the current on
  and off. Switching 16 tail gates between VBN and VSS drew 80 to 110 fC from VBN on every read
  (about 10 uA at 100 MHz, as much as the whole bias current): VBN sat 3 to 5% low and the tails lost
  40 to 60% of their current, and the amplifier took 0.93 ns at tt and did not finish within 1.5 ns
  at ss. With the series switch the tails' drains still rise by 0.3 to 0.8 V when SAE rises, and
  VBN moves by 0.5 to 1.4% on sa_bias's 4 pF (the charge returns when SAE falls); the switch adds
  about 11 mV to the common-mode floor at W 1.5 (sa_icmr prints it).
- The amplifier's tail stays at 25 uA at tt, not lowered with x's and the mirror gate's
  capacitance: at 17 uA the drawn block's x node (5.3 fF of wiring) and common source took SAE to
  out to 1.65 ns at tt (doc/failures.md). Each amplifier keeps a common-source keeper at half the
  first one's current (W 0.42 L 8 on VBN, about 0.16 uA at tt): without it the drawn block's own
  held-bitline bench missed 1.0 ns at ss, ff and sf, since a floating common source rises to
  within about 0.15 V of the idle lines.
- The dummy bitline still swings to 0 V: stopped at the detector's trip it would save at most
  0.02 pJ a read, since the line is already at 0.26 V when the detector switches (energy ledger).
- `precharge_eq` has a `vss` port for its NMOS bodies.
- The write driver's bitline pull-downs are lvt, and its header is at W 1.26, L 0.25. A port's idle lines
  charge through the precharge NMOS in subthreshold towards VDD for tens of microseconds, and with
  regular-Vt pull-downs they settled at 1.95 V at ff, above the highest common mode at which the
  amplifier still reads a 120 mV split (1.81 V at ff): the first read after a long idle time read
  every 1 as 0 there. The lvt pull-downs' leakage sinks what the precharge sources and holds the
  lines at 1.71 V at ff, and the longer header keeps its own leakage from lifting them at fs,
  1.98 V, 85 C, while its width keeps the write's pace. Below 25 C the pull-downs leak under
  0.1 nA a line.
- The array puts a VSS shield track at every column boundary (BLA BLAN VSS BLB BLBN VSS), so no
  bitline of one port lies beside one of the other port.
- Only k = 3 cells of the dummy column read 0 onto each dummy bitline, and only their access
  gates load the dummy wordline, whose driver is sized for a real wordline's edge on that lighter
  load; the other cells hold 1 with their gates on VSS. A capacitor sets each dummy bitline's
  load to 3/5 of the load (the array's metal, the drawn periphery's wiring of its port's
  bitlines) on which five cells set the split at SAE, so each reading cell discharges the same
  capacitance and the line draws 3/5 of the charge.
- The wordline is killed at the decoder's row stage, not through WLEN: kl, a gate on the dummy
  bitline that trips with the SAE detector, joins a footer to every row's kill device, whose gate
  is that row's own wordline, so only a wordline that has risen is pulled down (an early kl cannot
  stop the rise); WLEN falls one stage after kl and keeps the row's NOR output low. The wordline
  falls within 0.05 ns of SAE's 50% point at every corner (the read bench prints it).
- RWL rises two stages after WLEN (two decoder stages ahead of the real wordline) and WLEN waits
  two inverters after the access flag for the address predecode: with RWL beside WLEN the dummy
  bitline tripped before the wordline had risen, and with WLEN straight from the flag an address
  change could delay the wordline against RWL.
- A replica column at the far end of the wordlines (one cell on every row, rail-tied to 1, read by
  the addressed row's own wordline, through the same drawn col_periph) ends sensing: LE rises two
  inverters after its sense output, and SAE falls with LE. Its write drivers swing its pair on each
  of its port's writes, so its amplifier starts a read after a write from the same state as the
  real ones. The LE chain of seven delay cells is gone.
- The energy bench runs `jiaport_e`, the same netlist as `jiaport` with each block's VDD on its
  own pin (typed out by `scripts/gen_array.py`), so it prints each block's share.
- The macro benches start powered up: the supplies and the sense bias's nodes take the corner's
  settled values as initial conditions (`benches/gen/bias.ic.spice`, from `scripts/bias_sizing.py
  ic`; a deck sees only the supply and the kit's threshold shift, which pick the row), so no macro
  bench spends the 2 us power-up wait; the read bench keeps its RST_N pulse case. The standby
  bench starts from the macro's operating point instead, with the cells set by .ic and the bias
  by .nodeset, so that its bitlines stand at their idle level (doc/failures.md says why).
- `jiaport_crit` (read and write benches) keeps every device of the macro except the cross-coupled
  inverters of the 14 non-critical columns' cells, which become `bitcell_load` (the four access
  devices on storage tied to the rails): every wordline and bitline keeps its real-device load.

## Files

- `cells/`: one hand-written block a file (bitcell_half, bitcell, bitcell_load, precharge_eq,
  sense_amp, sa_bias, write_driver, col_periph, row_decoder, timing, dout_latch); `cells/gen/`:
  the array, array_crit, jiaport, jiaport_crit and jiaport_e, typed out by `scripts/gen_array.py`.
- `rtl/jiaport_ctrl.sv`: both ports' registers; `make ctrl` synthesises it with Yosys and
  `scripts/ctrl_spice.py` types the netlist out as SPICE under `build/ctrl/` (not committed).
- `benches/`: plain ngspice decks, one a bench, with post scripts where a figure is computed from
  waveforms; `benches/gen/`: stimuli, initial states and expected results typed out by
  `scripts/gen_stim.py`.
- `scripts/`: sizing (`gmid.py`, `budget_offset.py`, `budget_cm.py`, `cell_sizing.py`,
  `delay_table.py`, `bias_sizing.py`), netlist and stimulus generators, `measure.py`, the
  benches' measurement code, tested by `tests/test_measure.py`, `col_periph_layout.py`, the
  column periphery's layout (its GDS is built, never committed), `layout_png.py`, which
  draws `doc/col_periph_layout.png`, and `read_timing.py`, which reads the read bench's
  waveforms at each corner and types out the SAE, REL and precharge timing that sense_margin,
  sa_icmr and col_periph_float take from the macro (run by hand after a change of the timing).
- `signoff/`: `jiaport.limits.toml` (the locked limits, an equal copy), `jiaport.toml` (cells,
  benches, planted faults), `col_periph.toml` (the drawn column periphery alone, with its row and
  its planted layout fault), `column_mismatch.toml` (one column with the extracted periphery under
  local mismatch: the rows write_time_mismatch, write_phase_mismatch and sense_split_floor) and
  `pending` (every open item).
- `tests/faults/`: planted faults, each a patch applied to a copy by signoff.
- `scripts/energy_ledger.py`: the energy of a read on port A net by net, beside the energy bench's
  shares (`make ledger RUN=FOLDER`, doc/energy_ledger.md), tested by `tests/test_energy_ledger.py`.
- `doc/design_review.rst`: the review table (R1 to R10, the second reading's S1 to S4, D1 to D8
  from the review of the first landing, and E1 to E15 from that of the second); `doc/crossings.md`: each block's shortest bench at the
  crossings of the specification's ranges (`make crossings`, outside CI, with
  `scripts/crossings_config.py` for the resistor crossings); `doc/failures.md`: the design
  failures met, with cause and fix; `doc/datasheet.md` and its plots, drawn by
  `scripts/datasheet_plots.py` (`make datasheet-plots RUN=...`) from a sign-off run's folder.
- `rtl/jiaport_model.sv`: the real-number model; `benches/model_tb.sv`, `benches/model_char.sp`,
  `scripts/model_params.py` and `scripts/model_bench.py`: its block runs and benches;
  `tests/test_model.py`: its pytest cases.
- `benches/logic_tb.sv`, `benches/logic_reset_tb.sv`: the logic bench and reset test, run by
  `scripts/logic_bench.py`; `scripts/flow/` and `scripts/flow.py`: the OpenROAD flow on ctrl
  (`make flow` runs it into `build/flow`).

## Bench run times

Time of each bench run in run CI-cce262b (`make ci` on an 8-core, 24 GB machine, KLU for every
run), from the start of its deck or command to the last file it wrote. `make ci` takes J, the
number of macro simulations at once, from the free memory: a whole-macro ngspice run holds up to
4.43 GB (3.73 GB on jiaport_crit), so J is 5 there. Beside the macro's configuration run the
column periphery's configuration and then the column's mismatch rows
(`signoff/column_mismatch.toml`, 0.42 GB a run) at `-j 1`, which signoff runs two at a time. Each
run is one ngspice thread, so these are close to CPU time. The macro benches took 1.5 to 2.0 times
their time in run CI-c9c07d0 on an 8-core machine of an earlier day (func_tt 36.5 against 18.0
minutes, sa_offset 2.5 against 1.7), the same decks on nearly the same netlists, and the
one-column runs, with seven simulations sharing the machine, took up to three times their time
alone (cell_write_phase's nominal run at ss: 1.05 minutes alone).

| Bench | Netlist | Per corner or sample | Runs | All runs, min | `minutes` |
|---|---|---|---|---|---|
| write | jiaport_crit, 38 writes against a read at every phase, steps of at most 0.1 ns | 21.7 to 25.4 min | 5 | 119.3 | 31 |
| func_corners | jiaport, 32 access cycles and 20 ns idle, steps of at most 0.1 ns | 19.9 to 22.3 min | 5 | 106.6 | 60 |
| cell_write_phase (column_mismatch.toml) | one column with its extracted col_periph, 24 writes against a read | 1.4 to 4.5 min a sample | 40 samples (ss, fs) | 115.2 | default |
| standby | jiaport, its operating point, 50 ns idle and two reads | 10.5 to 12.3 min | 5 | 54.9 | 25 |
| read | jiaport_crit, 16 cycles, steps of at most 0.1 ns | 8.0 to 8.5 min | 5 | 41.5 | 30 |
| func_tt | jiaport, 58 cycles, steps of at most 0.1 ns | 36.5 min | 1 | 36.5 | 90 |
| model_access | block runs on jiaport_crit, then the model in Icarus | 2.8 to 3.3 min | 5 | 15.3 | 15 |
| sense_margin (column_mismatch.toml) | one column's read path, 16 sense_amp on VBN | 0.17 to 0.56 min a sample | 40 samples (ss, fs) | 13.7 | default |
| cell_write (column_mismatch.toml) | one column with its extracted col_periph | 0.12 to 0.49 min a sample | 40 samples (ss, fs) | 13.1 | default |
| model | its own block runs on jiaport_crit, the model in Icarus, then the read bench | 11.0 min | 1 | 11.0 | 30 |
| energy | jiaport_e, 16 cycles, steps of at most 0.1 ns | 10.3 min | 1 | 10.3 | 40 |
| sa_icmr | precharge_eq, write_driver, the coming floorplan's line load, four sense_amp, sa_bias with 16 more | 1.2 to 2.3 min | 5 | 7.5 | default |
| leakage | array, 34 precharge_eq, 34 write_driver, both row_decoders | 0.4 to 2.4 min | 5 | 7.0 | default |
| sense (col_periph.toml) | extracted col_periph, sa_bias, dout_latch | 0.8 to 1.5 min | 5 | 6.6 | default |
| sense_float (col_periph.toml) | extracted col_periph, sa_bias, dout_latch, one bitcell | 1.1 to 1.4 min | 5 | 6.2 | default |
| logic | synthesis, the model's parameter runs at tt, two Icarus tests | 3.5 min | 1 | 3.5 | default |
| sa_offset | sense_amp, sa_bias | under 0.15 min a sample | 40 samples at tt | 2.5 | default |
| flow | the OpenROAD flow on ctrl | 1.8 min | 1 | 1.8 | default |
| sa_startup, sa_loop, snm | sa_bias with 16 sense_amp; two bitcell_half | under 0.1 min | 5, 5, 25 | 0.8 | default |

The standby bench's time is nearly all its operating point (8.8 of 10.5 minutes at ff in a run of
the deck alone); its two reads add about a minute. The planted faults took 44.6 CPU-minutes after
the benches: cell_access_long reruns model_access at every corner (26.5 minutes), the regular-Vt
load fault reruns sa_icmr at every corner (14.4), and the other two 3.7. The macro's benches ended
84.4 minutes into the run and its faults at 99.0; the column configurations ended at 78.0. The
whole `bash .ci/run` took 99.5 minutes of wall time and 518.7 CPU-minutes (`time`: user; run
CI-c3e2a45, the same benches on the same machine, 87.5 and 442.2), against
the 110 CPU-minutes budgeted (signoff/pending, ci_time); run CI-38a5881, with at most four
simulations at once and the column's samples among the macro's, took 142.8 minutes and 536.4
CPU-minutes, and run CI-c9c07d0 67.2 minutes and 249.1 CPU-minutes. The write bench's sweep and
func_corners at steps of 0.1 ns are the largest parts of the macro's configuration.
