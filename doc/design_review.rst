Design review of jiaport
========================

The plan was reviewed before design work by reviewers who had no part in it (faults R1 to R10,
read from the plan, the specification and the kit's files, with no simulation). A second reading
of the plan and the specification found four more cases (S1 to S4), also without simulation. Each
row gives the failing case, its severity, the fix or the reason for none, and the bench and row (or
test) that covers it. "Still to come" marks a case whose covering part is not built yet; it stands
in ``signoff/pending``. Review of the first landing's netlists and waveforms found D1 to D8, and
review of the second landing E1 to E15 (the architecture's revisions), listed after them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A long-L regular-Vt pfet load leaves the sense amplifier no common-mode window at -40 C,
       1.62 V (about 0.15 V wide, while the bitline runs below it).
     - high
     - pfet_01v8_lvt mirror load at long L; tail Vdsat near 70 mV; pair in moderate inversion;
       WL dropped at SAE; lvt precharge NMOS chosen on the floor at fs, -40 C.
     - sa_icmr, row sa_common_mode, every corner; the planted fault
       ``tests/faults/sa_load_regular_vt.patch`` (regular-Vt load) fails that row.
   * - R2
     - A VBN switched on from zero at each read cannot settle in the 0.5 ns budgeted.
     - high
     - VBN static per port and decoupled by a kit MOS capacitor; each tail switched at its own gate
       between VBN and VSS. The bias is not stopped by reset (see S3).
     - read (rows read_access and bitline_split: the run starts from zero supplies, RST_N stays
       low 100 ns, then the first permitted edge reads), energy (row read_energy).
   * - R3
     - The kit's sf and fs sections are skewed opposite to their names' reading; write and SNM
       corners were on the easy side.
     - high
     - Corners set by effect in the locked limits: sf (fast N, slow P) 85 C for read stability, fs
       (slow N, fast P) -40 C for write and the precharge floor.
     - every row at every corner (signoff runs all five).
   * - R4
     - The sense output floats between reads; the next inverter draws 5 to 40 uA.
     - high
     - A PMOS holds the mirror's output node at VDD outside each read's sensing, from REL's fall
       (with LE's) to its next rise (with SAE's); SAE may end first, x then floats until LE closes.
     - energy (read_energy), standby (the whole macro's settled current, printed beside
       standby_leakage), func_tt.
   * - R5
     - A wordline start timed from the CLK pin ignores the registers' clock-tree delay: the previous
       row's wordline pulses at each access.
     - high
     - START is the edge of a toggle flop clocked with the address registers; WLEN follows after a
       delay matched to the predecoder with margin.
     - read prints ``wl_unaddressed_peak_mv``, the peak of every unaddressed wordline of the
       reading port during each access; func_tt. Both run on Yosys's netlist of ctrl; the flow
       (rows logic_setup_slack, logic_hold_slack) holds the routed ctrl, clock tree included, to
       START's 1.8 ns output budget at the slow corner. The routed netlist is not simulated in
       the macro benches (README, Logic bench, reset test and flow).
   * - R6
     - A write on one port couples into the other port's read split in the same column.
     - medium
     - Track order BLA BLAN VSS BLB BLBN with a VSS shield at each column boundary (see S2);
       coupling capacitors from the kit's sidewall values in the array netlist.
     - read, row bitline_split: cases where the other port writes opposing data to another row of
       the column (and its neighbours), its edge 0.5 ns before and after the reader's.
   * - R7
     - Reset during a write moves the wordline to row 0; an unsynchronised release can leave EN or
       ADDR metastable.
     - medium
     - RST_N into each timing block (forces WLEN, RWL, SAE, LE, WDEN low, PRE on); reset clears EN
       (the toggle flop), WE and the output latches, not ADDR or DIN; release through two flops per
       port.
     - logic, row logic_reset: the Icarus reset test on the synthesised ctrl, every flop starting
       at X, RST_N released 2 us after VDD with both clocks running (no output bit unknown); the
       planted fault ``tests/faults/ctrl_toggle_no_reset.patch`` fails it. logic, row
       logic_bench: four cases of RST_N low for 10 ns while a write's wordline is up (ports A
       and B in turn), after which only that row is X and both ports read every row back, with
       writes tried on every blocked edge and START checked on every edge. The read bench pulses
       RST_N and reads after release.
   * - R8
     - The CPU budget was low by about 1.8 times.
     - medium
     - Read and write run on jiaport_crit; each bench's measured time is recorded and its
       ``minutes`` set from it.
     - the run times recorded in the README.
   * - R9
     - With WL held until LE the bitline swing, and so the energy, was under-budgeted.
     - medium
     - SAE drops WLEN.
     - energy (read_energy), sa_icmr (the droop while WL falls is in the low level).
   * - R10
     - The read figures could not fail on a swapped polarity.
     - medium
     - The split is signed by the stored bit and its least value is the figure; access counts only a
       DOUT edge in the expected direction that settles at the expected level.
     - pytest (``tests/test_measure.py``: sign-swapped waveform, wrong-direction edge); read rows
       bitline_split and read_access.
   * - S1
     - sa_common_mode took the bitline's low level from idle, about 0.3 V above its level in
       continuous 100 MHz use at fs, -40 C.
     - high
     - The upper level comes from idle (PRE on); the lower from the end of the shortest precharge in
       steady 100 MHz cycling after reads and writes, less half the split and the droop.
     - sa_icmr, row sa_common_mode, every corner.
   * - S2
     - Repeating BLA BLAN VSS BLB BLBN puts column i's BLBN beside column i+1's BLA with no shield.
     - medium
     - A VSS shield track at every column boundary (and at the array's edge).
     - array netlist (no coupling capacitor between ports' bitlines); read, row bitline_split, with
       opposing writes in the column and its neighbours.
   * - S3
     - Reads were accepted after reset before the sense bias had restarted.
     - high
     - The bias is not stopped by reset: VBN stays charged through any RST_N pulse. After power-up
       RST_N is held low for the VBN settling time stated in the README.
     - read: RST_N pulsed low for 10 ns, a read of a one on the first permitted edge after release.
   * - S4
     - The 90%-of-peak gain test cannot see the tail leaving saturation.
     - medium
     - The range's edges come from node voltages with balanced inputs: the tail and both pair
       devices keep Vds at or above their largest Vdsat over the corners.
     - sa_icmr, row sa_common_mode, every corner.
   * - D6
     - The README asked for RST_N low 100 ns after power-up while the function, leakage and energy
       benches released it at 15 ns.
     - medium
     - A power-up bench of sa_bias alone at every corner gives the settling time; the README asks
       for RST_N low 2 us after VDD's 90% point. Macro benches are to start from the bias's
       initial conditions: they start with the bias's nodes at the corner's settled values
       (``benches/gen/bias.ic.spice``) and keep the RST_N pulse case in the read bench.
     - sa_startup, project row bias_startup (at most 1000 ns), every corner; the planted fault
       ``tests/faults/bias_startup_gate_vss.patch`` (start-up gate on vss) fails that row.
   * - D7
     - The tail current spread 3.7 times over the corners (25 uA at ss, 93 uA at ff).
     - medium
     - Threshold-referenced self-biased sa_bias (VGS / R) with a start-up circuit and a VBN stack
       of tail devices: 21 to 29 uA over the corners, 2.9 uA of bias at tt.
     - ``scripts/bias_sizing.py check``; sa_loop, project row bias_loop_phase_margin (at least 45
       degrees), and sa_startup, every corner.
   * - D1
     - At ss the wordline stayed up about 0.25 ns past SAE (killed back through WLEN and the
       decoder), the low bitline fell to 0.07 V, the high one sagged under the amplifier's
       kickback below the pair's floor, and SAE to out took 2.1 ns.
     - high
     - The kill acts at the decoder's row stage: kl, tripping with the SAE detector on the dummy
       bitline, pulls the risen wordline's NOR output low through a device gated by that wordline
       (so a kill that comes early cannot stop the wordline's rise), and WLEN falls one stage
       later. RWL leads the wordline by two stages and WLEN waits for the address predecode, so
       SAE fires at 141 to 231 mV on the schematic. The higher input's floor while SAE is high is
       a figure at every corner.
     - read, rows bitline_split and read_access (SAE to out and the split printed per case);
       sa_icmr, project row sense_window (the higher input's least level while SAE is high
       against VGS at ISS, the tail's Vdsat and the switch's I*R), every corner.
   * - D2
     - A regular-Vt equalizer left the lines 55 mV apart at the next access at ss.
     - medium
     - pfet_01v8_lvt equalizer (W 1, L 0.35) and a W 1.5 precharge; the read bench prints the
       lines' difference as each access starts, after a read and after a write.
     - read, project row bitline_equalization (at most 10 mV), every corner.
   * - D3
     - The energy budget did not close (7.02 pJ at tt against 4 pJ).
     - high
     - Budget rebuilt per net; the energy bench prints each block's share. Cuts: the wordline
       kill, a level tail current (25 uA at tt against 44), a smaller tail switch, SAE ended from
       the replica and dropped with LE, DIN registers on a gated clock, a 2.9 uA bias. Not met:
       three attempts are recorded in doc/failures.md and the row stays pending.
     - energy, row read_energy (pending, with its best figure).
   * - D4
     - A replica on a fixed split, or LE tied to the dummy path, cannot end sensing safely after a
       write or at ff.
     - high
     - A replica column at the far end of the wordlines: its cell on every row reads with the real
       ones through the same col_periph (real precharge, equalizer and load), and its write
       drivers swing the replica pair on each of the port's writes, so its amplifier starts a
       read after a write as the real ones do. LE and the end of SAE follow its output.
     - read, project row sense_end_margin (LE's capture after the last sense output settles),
       after a read and after an opposing write, every corner.
   * - D5
     - The verification budget was short by the mismatch, start-up and drawn-block runs.
     - medium
     - KLU for every bench; a short leakage bench on the array, its precharge and wordline
       drivers; no macro bench powers up (bias initial conditions); each bench's CPU time in the
       README from one whole CI run.
     - the whole CI run's time (README, bench run times).
   * - D8
     - The sense margin at the 120 mV split floor was shown only on paper: sqrt(2) Vov + 6 sigma +
       systematic came to 132 mV.
     - medium
     - One column's read path simulated with mismatch, SAE where each sample's own cell reaches a
       120 mV split, a stored 1 and a stored 0: all 40 samples read right, the slowest output of a
       1 settling 0.47 ns before SAE fell.
     - sense_margin, project row sense_split_floor (0 wrong reads), 20 samples at ss and at fs.

Review after the second landing
-------------------------------

The landed netlists, the drawn block and the read bench's waveforms at tt and ss were read first
(E1 to E8); one reviewer then worked cases through the plan's revision (E9 to E15). Cases that the
next floorplan (each port's periphery at its own end of the array, redrawn) or the march self-test
will cover say so; each stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Both ports' periphery lies on one side of the array in a block three times the array's
       height: port A's bitlines cross port B's circuits (32 to 35 fF of drawn wiring a line, 14 fF
       between the two lines of a pair), port B's output crosses port A's zone.
     - high
     - Each port's periphery at its own end of the array, redrawn, at most 10 fF of drawn wiring a
       bitline. Still to come (the next floorplan); until then the block follows every device
       change and its height fell from 160 to 153 um.
     - Still to come: pending rows col_periph_bitline_load, col_periph_port_b_output,
       col_periph_cross_port. sa_icmr already carries that floorplan's line load.
   * - E2
     - The amplifier is slow in the macro and not in its block bench: the bitlines float from the
       kill and sag while SAE is high, and SAE stayed high through LE (2.1 ns at tt, 52 fC of tail
       charge).
     - high
     - x's hold released by a line of its own (REL, SAE's rise to LE's fall), so SAE ends one stage
       after the replica column's output; a lighter mirror load (W 6 L 0.35); the block's bench
       gains a case on floating bitlines. x's drift while it floats from SAE's fall to LE's fall
       at ff, 85 C: 32 mV away from the inverter's trip (README, run xdrift). The rows stay
       pending: 38.9 fC and 1.22 ns at tt.
     - read, rows sense_tail_charge and sense_sae_to_out (tt); col_periph.toml, bench sense_float,
       row sae_to_out_floating (every corner).
   * - E3
     - The energy per read is printed by block, so levers were chosen blind.
     - high
     - A per-net ledger (``scripts/energy_ledger.py``, ``doc/energy_ledger.md``) whose sum agrees
       with the energy bench's shares within 15%: 5.288 pJ against 5.341 measured in run
       energy_tt, every share within 10%.
     - ``make ledger``; ``tests/test_energy_ledger.py``; energy, row read_energy.
   * - E4
     - The higher input's least level while SAE is high falls under the steered floor in the macro
       at ss and fs; only the one-column stand-in was a row.
     - medium
     - The read bench's window figure, with the floor from two probe amplifiers on the port's own
       VBN and SAE, is a row at every corner.
     - read, row sense_window_macro.
   * - E5
     - PRE's fall parts the lines on the drawn block (10.9 mV at ss against 10).
     - low
     - The two precharge devices of a port drawn as a mirrored pair under one PRE line. Still to
       come (the redraw).
     - read, row bitline_equalization (pending at ss).
   * - E6
     - cell_write with the reader's wordline held 4 ns misses 2 ns at ss (2.48 ns over mismatch;
       2.37 ns in run CI-2d90872).
     - medium
     - The bench and its row stay as a bound; the redraw's shorter lines are the fix (E1).
     - cell_write, row write_time_mismatch (pending at ss).
   * - E7
     - CI over its CPU budget (145 against 110 CPU-minutes; 238.6 in run CI-2d90872, with the
       write bench's phase sweep and every macro bench at steps of 0.1 ns).
     - medium
     - Each bench's CPU time recorded from a whole CI run; the redraw's smaller extraction; as
       many macro simulations at once as the memory holds, the column's mismatch rows in their
       own configuration beside them.
     - README, bench run times; pending ci_time; ``make ci``.
   * - E8
     - The march self-test is not built.
     - medium
     - A March C- engine over both ports. Still to come (later work of the specification).
     - Still to come: pending march_self_test.
   * - E9
     - The sense share cannot close at the old SAE budget, and the 34 common-source keepers on VBN
       draw about 10.5 uA all the time (0.19 pJ a read).
     - high
     - SAE ended at the replica's resolution (E2); the keepers at half their current (W 0.42 L 8),
       counted in the sense share and the whole macro's standby current.
     - read, row sense_tail_charge; energy, row read_energy; standby, row standby_leakage_macro,
       with the whole macro's settled standby current printed beside it (11.3 uA at tt, of which
       the keepers draw about 5.4).
   * - E10
     - The timing block's own nets come to more than its share of the old budget.
     - high
     - Shares set from the ledger's floors; the timing block's stages, the decoder's predecode and
       the latch sized to their loads, three dummy cells on 3/5 of the dummy bitline's load, the
       dummy wordline loaded by its reading cells only (5.78 to 5.28 pJ). Stopping the dummy
       bitline at the detector's trip is worth at most 0.020 pJ, since the line is at 0.26 V when
       the detector switches, and is left out. With the next floorplan's loads and every lever
       the ledger reaches 4.81 pJ, over 4, so read_energy stays pending.
     - ``doc/energy_ledger.md`` (the ledger on paper with the next floorplan's loads); energy, row
       read_energy (pending).
   * - E11
     - Lighter lines deepen the sag while SAE is high; sa_icmr's stand-in read it at two thirds of
       the macro's.
     - high
     - sa_icmr on the next floorplan's line load (10 fF of drawn wiring), the macro's split and SAE
       high time, and the floor at the tail current that flows while SAE is high.
     - sa_icmr, row sense_window (ss and fs, before the redraw).
   * - E12
     - The write bench started the reader only on the writer's edge or 0.5 ns before it.
     - high
     - The reader's edge swept from 0.5 ns before the writer's to the end of the writer's
       wordline in 0.25 ns steps, both port orders and polarities, at every corner, and on
       cell_write's 20 samples at ss and fs, which hold its worst seeds.
     - write, row write_time (every corner); cell_write_phase, row write_phase_mismatch (ss and
       fs, 20 samples).
   * - E13
     - The march engine's devices would slow every macro run.
     - low
     - The engine behind a clock gate, the macro benches on its idle outputs. Still to come
       (later work of the specification).
     - Still to come: pending march_self_test.
   * - E14
     - The energy, write and function benches stepped at up to 0.5 ns, which moves edges by up to
       0.15 ns and once lost two bits of a right word at fs.
     - medium
     - Every one of them steps at 0.1 ns at most; one 20 ps run of the energy and write benches
       is recorded in ``doc/failures.md``.
     - energy, write, func_tt, func_corners.
   * - E15
     - A floating-bitline case in the drawn block's bench would break its met row on held
       bitlines.
     - low
     - The held case stays the row (sae_to_out, at most 1.0 ns); the floating case is a row of
       its own (at most 1.2 ns).
     - col_periph.toml, benches sense and sense_float, rows sae_to_out and sae_to_out_floating.
   * - Idle read
     - A first read from the 1.95 V idle level at ff reads ones as 0.
     - high
     - lvt write-driver pull-downs hold idle lines at 1.71 V; header W 1.26, L 0.25.
     - standby, rows idle_read_function and idle_read_access; sa_icmr, row sense_resolve_top.

Tests added with the model and the logic
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Test
     - What it checks
     - Case
   * - model, row model_agreement
     - The model's worst read access on the read bench's sequence against the transistors' read
       bench on the same netlists, tt.
     - The model's figures follow the circuit (specification, model within 10%).
   * - model_access, row model_read_access
     - The model's worst read access at every corner, its parameters from the block runs there.
     - D1 and D4 as the model sees them: a read after the port's own write has its own figures.
   * - tests/test_model.py
     - A known slew gives its access time, a faster cell shortens the dummy path, a split under
       the need reads X, a missing or garbled parameter file fails, both port orders in the
       worst-case pick.
     - The model's bench code (a check that can't run fails).
   * - logic, row logic_bench
     - Random traffic on both ports on unrelated clocks, every kind of same-row collision, four
       resets during a write.
     - R7, and the collision rules of the README.
   * - logic, row logic_reset
     - Every output of the synthesised ctrl and of the model known after reset.
     - R7.
   * - flow, rows logic_setup_slack, logic_hold_slack, logic_route_violations
     - The routed ctrl at the slow and fast corners with a 5% derate, its outputs within START's
       budget.
     - R5.
