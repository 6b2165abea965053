# Energy ledger

The energy bench measures one read of port A on the extracted macro and splits it into seven
shares, one a supply pin of `jiaport_e`. The ledger takes the same read apart net by net. For every
net that moves on a read at tt (1.8 V, 25 C) it gives the net's capacitance, its swing, its rising
edges a read, the energy its supply pays and the share that supply belongs to, and it adds the
currents that flow whatever the nets do. Its sums stand beside the bench's shares, so that a lever
is chosen on the nets that carry the energy. With `--floorplan` it also projects the read onto the
coming floorplan, once with today's sizes and once with the levers that the redraw allows.

## Running it

The ledger reads ctrl's netlist and the extracted column periphery, so you build both first. It
then compares itself with an energy bench run, given as the run's folder or as its shares:

    make ctrl
    signoff extract signoff/col_periph.toml col_periph
    signoff sim signoff/jiaport.toml energy --corner tt --out FOLDER
    python3 scripts/energy_ledger.py --run FOLDER
    python3 scripts/energy_ledger.py --measured sense=1.303,timing=2.046,bitlines=0.530,latches=0.686,ctrl=0.277,bias=0.104,decoder=0.394

`make ledger RUN=FOLDER` builds what the ledger reads and runs the last command, and `FLOORPLAN=1`
adds `--floorplan`. Without a run the ledger prints its own figures alone. `--net PATTERN` lists
every device terminal and capacitor on the matching nets in each column (`--net saea`,
`--net "xtima.*"`).

A first run takes about 45 s of one CPU. The devices' charges are kept in
`build/ledger/charges.json`, so a later run takes about 15 s (35 s with `--floorplan`) and
simulates only new device states. Every size is read from the netlists, so after a change you
simply rerun it. The ledger names each share that is more than 15% off the bench's. It exits with
1 when its sum misses the bench's total by more than 15%, and with 2 when a netlist, the run's log
or a share cannot be read.

## Method

| Figure | Source |
|---|---|
| Nets | `benches/gen/dut_e.spice` flattened through `jiaport_e`, the array, the cells, ctrl's kit cells and `build/extracted/col_periph.spice` |
| Device capacitance | the kit's models at tt, one ngspice thread: for each device on a net, the charge into that terminal between the states just before and just after the net rises, from the BSIM4 terminal charges at both ends and the overlap and junction capacitances integrated over five operating points |
| Wire capacitance | the extraction's capacitors in the column periphery, and the `Cw_*`, array metal and coupling capacitors that `scripts/gen_array.py` places, a coupling capacitor counted whole on each of its nets |
| Swing | full rail for logic nets, and run ledger_probe (below) for the bitlines, the replica pair, s, x, d, t and stack nodes |
| Rising edges a read | the table `TRANSITIONS`, from the read pattern, with ctrl's cells following their pins |
| Supply | the nearest supply over channel paths, or the table `PAID_BY` where two meet |
| Tails | a tail's current at the operating point with SAE high and the inputs at their levels at SAE's rise, raised by its gm times VBN's lift while SAE is high, times SAE's mean high time |
| Keepers, bias, leakage | operating points of the blocks between reads, over the 10 ns cycle |
| Crowbar | each slow stage alone on the kit, with its input's edges from run ledger_probe and its output's load from the ledger: the integral of the lesser of the currents from the supply and into ground |

A device's states follow static CMOS. Where the net drives a gate, the device's drain switches with
it, so the Miller charge is the driving net's. Where the net is a drain, the stage's input has
already switched. Nets that stay put take their level from a switch-level evaluation of the
netlist, and a node in a flop's loop sits at VDD / 2.

The two lines of a pair are restored together through the equalizer and the precharge, so the
19.7 fF between them moves no charge from VDDAR and is listed at 0. Counted whole it would add
about 0.2 pJ to the bitlines.

An amplifier's s, x and d fall through its tail while SAE is high and are charged back from VDD
after SAE falls. Their charge is part of the tail's, so the ledger prints it in parentheses without
adding it again. They come to 0.87 pJ against the tails' 0.73 pJ, since part of s's fall reaches
the lines through the pair's gates rather than the tail.

ctrl's cells are flattened from the kit's SPICE, which is what the energy bench simulates. The
bench drives port A's pins through 1 kOhm with 100 ps ramps, slow against each pin's RC, so a
source takes back on the fall nearly all it gave on the rise. The ledger charges a pin's source
with the resistor's loss, 2 (RC / ramp) C V^2 a cycle (0.012 pJ for CLKA), not C V VDD.

### Run ledger_probe

The partial levels, SAE's high time, VBN's lift and the crowbar stages' edges are typed into the
script from run ledger_probe. It is the deck that `signoff sim signoff/jiaport.toml energy --corner
tt` wrote for run energy_tt (commit c88750c), run in plain ngspice with 435 of port A's nets saved,
and its shares equal run energy_tt's to the last digit. A bitline's low level is taken where PRE
rises through VDD / 2, once the amplifier's kick has come back, and s, d and t where SAE falls.
x and the stack nodes are taken at their extremes over the four reads. The crowbar inputs' edges
are 10 to 90% of VDD, and of x's own swing for x.

| Net | Between reads, V | A read of 1, V | A read of 0, V |
|---|---|---|---|
| BLA at PRE's rise | 1.206 | 1.098 (sags) | 0.965 (falls) |
| BLAN at PRE's rise | 1.208 | 0.914 (falls) | 1.134 (sags) |
| s at SAE's fall | 0.730 | 0.346 | 0.416 |
| x, least | 1.80 | 0.373 | 1.769 |
| d at SAE's fall | 1.61 | 1.568 | 1.256 |
| t at SAE's fall | 0 | 0.241 | 0.293 |
| dummy bitline, least | 1.80 | 0.00 | 0.00 |

SAE stays high for 0.973 ns on average over the four reads (0.960 to 0.986 ns), VBN rises 4.9 mV
while it is high, and the lines stand at 1.144 and 0.960 V at SAE's rise. Against the levels that
the script carried from run energy_probe of commit ae9a3a5, which had no keeper and stepped at up
to 0.5 ns, SAE's high time is 26 ps shorter, the line that falls in a read of 0 ends 56 mV higher
and every crowbar input's edge is faster, so every typed level was taken again. A change that
moves them needs the probe again.

## Today's ledger

Run energy_tt is `signoff sim signoff/jiaport.toml energy --corner tt` on commit c88750c, the
netlist of attempt 9 in doc/failures.md. The ledger is `python3 scripts/energy_ledger.py --run
FOLDER` with that run's folder, on the same netlists and the levels of run ledger_probe.

| Share | Ledger, pJ | Run energy_tt, pJ | Ledger / run |
|---|---|---|---|
| sense | 1.252 | 1.303 | 0.961 |
| timing | 2.074 | 2.046 | 1.013 |
| bitlines | 0.522 | 0.530 | 0.985 |
| latches | 0.716 | 0.686 | 1.043 |
| ctrl | 0.264 | 0.277 | 0.951 |
| bias | 0.104 | 0.104 | 1.000 |
| decoder | 0.357 | 0.394 | 0.905 |
| total | 5.288 | 5.341 | 0.990 |

The sum agrees with the bench within 1%, and no share is more than 15% off. The decoder reads 10%
(0.037 pJ) low, which is not explained. Every net that moves in it is in the ledger, and the
crowbar of the stages that are not simulated (only the row's middle inverter is) is the likeliest
rest. Nets that move only by coupling, with no path of their own to a supply, are left out: the
write drivers' headers, port B's lines and amplifiers, stored nodes disturbed by a read and the
unused predecoders' stack nodes, all under 0.2 V.

### The biggest nets

Each row below is today's ledger, and `--net` gives the same loads device by device.

| Net or current | Share | What loads it | C, fF | Swing, V | Rises a read | pJ |
|---|---|---|---|---|---|---|
| 16 tails | sense | 26.0 uA while SAE is high for 0.973 ns, 25.3 fC each | | | 1 | 0.730 |
| 16 bitline pairs | bitlines | 18 fF of drawn wiring, 9.2 fF of array metal, the input pair's 10.9 fF and 16 cells on each line | 46.3, 48.7 | 0.174, 0.184 | 1 | 0.491 |
| DOUT, 16 bits | latches | the bench's inverter and 10 fF of wire, the output inverter's drains | 13.4 | 1.8 | 0.5 | 0.348 |
| LE | timing | 16 latches' inputs (48.4 fF), 10 fF of wire, its driver | 64.3 | 1.8 | 1 | 0.209 |
| PRE | timing | 34 precharge gates (37.2 fF), 19.9 fF of drawn wiring | 60.4 | 1.8 | 1 | 0.196 |
| PREN | timing | 17 equalizer gates (36.2 fF), 18.4 fF of drawn wiring | 56.6 | 1.8 | 1 | 0.183 |
| SAE | timing | 17 tail switches (29.3 fF), 17.5 fF of drawn wiring | 51.2 | 1.8 | 1 | 0.166 |
| dummy bitline | timing | 24.8 fF of array metal and capacitor, kl's and the detector's gates (22.3 fF) | 48.7 | 1.8 | 1 | 0.158 |
| LE's complement in each latch | latches | the transmission gate's PMOS and the hold | 2.9 | 1.8 | 1 | 0.151 |
| qn in each latch | latches | the output inverter and the hold | 5.7 | 1.8 | 0.5 | 0.148 |
| t in each amplifier | sense | the tail's drain (13.4 fF) | 18.9 | 0.267 | 1 | 0.146 |
| sense outputs | sense | the output inverter, the latch's transmission gate, 2.8 fF of wire | 5.2 | 1.8 | 0.5 | 0.135 |
| ctrl's clock buffers | ctrl | two nodes in each of the 9 flip-flops on CLKA | 3.0, 1.7 | 1.8 | 1 | 0.135 |
| kl | timing | its own drains (17.8 fF), WLEN's and RWL's NOR2s (12.2 fF), the kill footer (6.1 fF) | 36.1 | 1.8 | 1 | 0.117 |
| WLEN | timing | four predecode NAND3s (26.3 fF), its own drains | 34.3 | 1.8 | 1 | 0.111 |
| bias | bias | both ports' sa_bias, 2.88 uA each | | | | 0.104 |
| latch input x | sense | the NAND2's gates, the transmission gate and the hold | 4.0 | 1.8 | 0.5 | 0.103 |
| 32 keepers | sense | W 0.42 L 8 at 0.16 uA each, with the columns' leakage | | | | 0.092 |
| REL | timing | 17.5 fF of drawn wiring, 17 holds (8.1 fF) | 27.6 | 1.8 | 1 | 0.090 |

The timing share is mostly the eight nets that every read swings: LE, PRE, PREN, SAE, the dummy
bitline, kl, WLEN and REL carry 1.23 pJ of its 2.07 pJ. Its own stages carry 0.70 pJ, the replica
column 0.08 pJ, and the dummy wordline and the crowbar 0.03 pJ each.

## With the coming floorplan and its levers

`--floorplan` moves today's netlist onto the loads of each port's periphery at its own end of the
array (the floorplan column), then applies the levers that the redraw allows (the levers column).
Both keep the swings and times of run ledger_probe, apart from the tails' charge.

| Load | Today | With the floorplan |
|---|---|---|
| drawn wiring on each of port A's bitlines and the replica pair | the extraction's, 18 fF to ground and 14.2 fF to the partner | 10 fF to ground |
| a line's load, its partner's coupling included | 66.6 fF | 0.650 of it |
| PRE, PREN, SAE, REL and WDEN | the extraction's, along the 153 um block | one metal2 line across 17 columns at 3.6 um, 61.2 um at 305 aF/um: 18.7 fF |
| coupling between port A's and port B's nets in the block | the extraction's | none |
| dummy bitline | 48.7 fF, 10.1 fF of it the capacitor | its own 38.6 fF |

The metal2 figure is the kit's Magic technology file (`sky130A.tech`, extract section): 17.5
aF/um^2 of area, 37.76 aF/um of fringe a side, and a sidewall of 50 aF/um over (0.14 + 0.3) um to a
neighbour at minimum spacing on each side. The line carries no stub down to its gates, so it is a
floor. With three reading cells the dummy bitline would have to carry 31.6 fF to stay in step with
the lighter lines, less than its own load, so in the floorplan column it reaches the detector's
trip later than the lines' split calls for.

Each lever below is added to those before it, and the change is the ledger's total at tt.

| Lever | What changes | Figure from | Change, pJ |
|---|---|---|---|
| the floorplan's loads | the table above | the extraction, `sky130A.tech` | -0.153 |
| control lines spaced | PRE, PREN, SAE, REL and WDEN at three times metal2's minimum spacing, 217 aF/um, 13.3 fF a line | `sky130A.tech` | -0.070 |
| precharge and equalizer scaled | port A's 34 precharge devices and 17 equalizers at 0.650 of W 1.5 (0.98 um) | the line ratio | -0.090 |
| dummy bitline in step | four reading cells on 42.2 fF, its own 38.9 fF and a 3.3 fF capacitor | the line ratio, the cells' drains | +0.014 |
| stages sized to their fan-out | the drivers of PRE, PREN, SAE and REL, the dummy bitline's pull-up, actb, saen, reln and act at 0.65 to 0.91 of today's width, each with its load beyond its own drains | the ledger's loads | -0.047 |
| amplifier at its tail budget | 21 fC a read in each of the 17 tails on SAE | row sense_tail_charge | -0.133 |

The precharge devices and the equalizer shrink with the line, so each line restores and equalizes
through the same conductance per farad as today, and the kick of PRE's and PREN's edges, which
scales with the devices' overlap, lands on a line lighter in the same ratio. The lines therefore
equalize and creep to their idle level as they do today, which holds the 10 mV equalization row and
the window's top where they stand, and while SAE is high the precharge is off and out of the
window. Port B's lines lose about a sixth of their load and its devices would shrink with them,
which does not touch a read of port A.

Three levers were not taken:

- **The dummy bitline's swing stopped at the detector's trip.** In run ledger_probe the line falls
  through the trip (0.9 V) at 6.5 V/ns. The detector's output crosses VDD / 2 95 ps later, with the
  line at 0.26 V, and kl 137 ps later, with the line at 0.14 V, so nothing driven from the detector
  can stop the line above 0.26 V. A line held above about 0.5 V would leave kl's 7.8 um NMOS on
  against its pull-up (1.3 uA at 0.5 V and 13 uA at 0.6 V, the kit's operating points at tt) for
  the 2.2 ns until it is restored. The most the stop can save is the charge under 0.26 V, 42.2 fF x
  0.26 V x 1.8 V = 0.020 pJ, before the gate that a faster kill of the dummy wordline adds to kl.
  It is counted in the floor only.
- **The keepers** stay at W 0.42 L 8, 0.16 uA each and 0.092 pJ a read for the 32 in the columns.
  Row sae_to_out of the drawn block sets them: without a keeper its held-bitline read took 1.08 to
  1.27 ns at ss, ff and sf against 1.0 ns (doc/failures.md).
- **kl and the detector** keep their sizes, since the wordline's kill at ss sets them
  (doc/failures.md). Their 22.3 fF of gate is more than half of the dummy line's own load, which is
  why the line needs a fourth cell to stay in step.

The floor of a share is its figure with every lever at the limit that a row or a device sets,
the dummy bitline stopped at 0.26 V included.

| Share | Today, pJ | Floorplan, pJ | With levers, pJ | Floor, pJ | What sets the floor |
|---|---|---|---|---|---|
| sense | 1.252 | 1.232 | 1.107 | 1.107 | 21 fC a tail (row sense_tail_charge), the keepers (row sae_to_out of the drawn block), the tail's W 10 drain on t, the sense outputs and the latches' inputs |
| timing | 2.074 | 2.045 | 1.849 | 1.829 | LE's 16 latch inputs (48.4 fF), the 17 tail switches on SAE (the window's floor), kl and the detector (the kill at ss), the dummy bitline stopped no higher than the detector's delay allows |
| bitlines | 0.522 | 0.419 | 0.413 | 0.413 | the split at SAE that the dummy bitline sets for ss (row bitline_split, 120 mV at every corner) |
| latches | 0.716 | 0.716 | 0.716 | 0.716 | DOUT's load in the energy bench (0.35 pJ) and each latch's own LE complement |
| ctrl | 0.264 | 0.264 | 0.264 | 0.264 | the clocks of the 9 kit flip-flops on CLKA (0.135 pJ) |
| bias | 0.104 | 0.104 | 0.104 | 0.104 | both ports' sa_bias at 2.88 uA (rows bias_startup and bias_loop_phase_margin) |
| decoder | 0.357 | 0.357 | 0.357 | 0.357 | the wordline (16 cells and its wire, 30.5 fF) and the predecode lines (15 fF of wire each) |
| total | 5.288 | 5.136 | 4.809 | 4.789 | |

No set of these levers brings the read under 4 pJ at tt on paper. The best figure is 4.81 pJ, and
the floors add up to 4.79 pJ. The latches, ctrl, bias and decoder, which no lever reaches, come to
1.44 pJ and the bitlines to 0.41 pJ, which leaves 2.15 pJ for the sense and timing shares against
their floors of 2.94 pJ. Beyond these levers, the largest figures are LE's 48.4 fF of latch inputs
(0.16 pJ), DOUT's 0.35 pJ, which the bench's load fixes, and the idle port's bias and keepers
(0.05 pJ each).

The projection keeps the swings and SAE's timing of run ledger_probe. Lighter lines make the
pair's gates a larger share of their load, so the high line's sag grows by about a sixth (E11),
about 0.02 pJ more on the bitlines. The stages sized to their fan-out keep their edges, but the
detector then drives about 1 fF less of saen's gates (of 12 fF), which brings SAE a few picoseconds
earlier against the kill at ss, so the redraw's read bench must check it there.
