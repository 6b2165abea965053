# Energy ledger

The energy bench prints each block's share of a read, one share a supply pin of `jiaport_e`. The
ledger takes the same read apart net by net. For every net that moves on a read of port A at tt
(1.8 V, 25 C) it gives the net's capacitance, its swing, its rising edges a read, the energy its
supply pays and the block that supply belongs to, and it adds the currents that flow whatever the
nets do. Its sum by block stands beside the bench's shares, so that a lever is chosen on the nets
that carry the energy rather than on a block's total.

## Running it

The ledger reads the extracted column periphery, so extract it first, then give the ledger an
energy bench run (or its shares):

    signoff extract signoff/col_periph.toml col_periph
    signoff sim signoff/jiaport.toml energy --corner tt --out FOLDER
    python3 scripts/energy_ledger.py --run FOLDER
    python3 scripts/energy_ledger.py --measured sense=2.010,timing=2.465,bitlines=0.688,latches=0.808,ctrl=0.275,bias=0.104,decoder=0.418

`make ledger RUN=FOLDER` does the extraction and the last step. With `FLOORPLAN=1` (or
`--floorplan`) it takes the loads of each port's periphery at its own end of the array. Without a
run the ledger prints its own figures alone. A first run takes about 30 s of one CPU (three ngspice
runs on the kit). The devices' charges are kept in `build/ledger/charges.json`, so later runs take
about 15 s and simulate only new device states. The ledger reads every size from the netlists, so
after a size change you rerun it. It exits with 1 when its sum misses the bench's total by more
than 15%, and with 2 when a netlist, the run's log or a share cannot be read.

## How each figure is made

| Figure | Source |
|---|---|
| Nets | `benches/gen/dut_e.spice` flattened through `jiaport_e`, the array, the cells, ctrl's kit cells (their SPICE) and `build/extracted/col_periph.spice` |
| Device capacitance | the kit's models at tt, 1.8 V, 25 C (the sections `scripts/gmid.py` includes, one thread a run): for each device on a net, the charge into its terminal between the state just before the net rises and the state just after, from the BSIM4 terminal charges at the two ends and the overlap and junction capacitances integrated over five operating points |
| Wire capacitance | the extraction's capacitors in the column periphery, and the `Cw_*`, array metal and coupling capacitors that `scripts/gen_array.py` places, a coupling capacitor counted whole on each of its nets |
| Swing | full rail for logic nets, and from run energy_probe (below) for the bitlines, the replica pair, s, x, d, t and partial stack nodes |
| Rising edges a read | the table `TRANSITIONS` in the script, from the read pattern, with ctrl's cells following their pins |
| Supply | the nearest supply over channel paths, or the table `PAID_BY` where two meet |
| Tail | its current at the operating point with SAE high and the inputs at the read's levels, raised by its gm times VBN's mean lift while SAE is high, times SAE's mean high time |
| Keepers, bias, leakage | operating points of the blocks between reads, over the 10 ns cycle |
| Crowbar | each slow stage alone on the kit, with its input's edges from run energy_probe and its output's load from the ledger: the integral of the lesser of the channel currents from the supply and into ground |

A device's state before and after a rise follows static CMOS. Where the net drives a gate, the
device's drain switches with it, so the Miller charge is the driving net's. Where the net is a
drain, the stage's input has already switched. Nets that stay put take their level from a
switch-level evaluation of the netlist, and a node in a flop's loop sits at VDD / 2.

The two lines of a bitline pair are restored together through the equalizer and the precharge, so
the capacitance between them moves no charge from VDDAR and is listed at 0 (19.7 fF a line today).
Counted whole it would put the bitlines at 1.07 pJ against 0.69 measured.

An amplifier's s, x and d discharge through its tail while SAE is high and are charged back from
VDD after SAE falls. Their charge is therefore part of the tail's, and the ledger prints it in
parentheses without adding it again. The three come to 1.23 pJ against the tails' 1.24 pJ: the
amplifiers spend nearly all their tail charge slewing their own nodes.

ctrl's cells are flattened from the kit's SPICE, which is what the energy bench simulates. The
kit's Liberty is characterised on the laid-out cells: it gives 0.040 pJ a cycle of clock energy for
a sky130_fd_sc_hd__dfxtp_1, where its SPICE took 0.017 pJ (the cell alone in plain ngspice at tt,
clocked at 100 MHz through 1 kOhm with D held).

The bench drives port A's pins through 1 kOhm with 100 ps ramps, which are slow against each pin's
RC, so a source takes back on the fall nearly all it gave on the rise. The ledger charges a pin's
source with the resistor's loss, 2 (RC / ramp) C V^2 a cycle (0.012 pJ for CLKA), not C V VDD.

### Run energy_probe

Swings, SAE's high time (1.728 ns, the mean of four reads), VBN's lift while SAE is high (4.3 mV),
the crowbar stages' edges and the partial levels of stack nodes come from run energy_probe: the
deck that `signoff sim signoff/jiaport.toml energy --corner tt` wrote on commit 192cfb7, run in
plain ngspice with 243 nets saved (4.6 CPU-minutes). Its shares equal that run's to the last
digit. A bitline's low level is taken at PRE's rise, once the amplifier's kick has come back,
and s, d and t at SAE's fall. These figures are typed into the script with the run named, and a
change that moves them needs the run again.

| Net | Between reads, V | A read of 1 | A read of 0 |
|---|---|---|---|
| BLA, at PRE's rise | 1.209 | 1.022 (sags) | 0.857 (falls) |
| BLAN, at PRE's rise | 1.209 | 0.824 (falls) | 1.095 (sags) |
| s, at SAE's fall | 0.706 | 0.207 | 0.403 |
| x, least | 1.798 | 0.22 | 1.757 |
| d, least | 1.51 | 1.445 | 1.218 |
| t, at SAE's fall | 0 | 0.10 | 0.25 |
| dummy bitline, least | 1.80 | 0.00 | 0.00 |

## Today's ledger

Run energy_tt is `signoff sim signoff/jiaport.toml energy --corner tt` on commit 192cfb7 (4.5
CPU-minutes), e_read_pj 6.768. The ledger below is `python3 scripts/energy_ledger.py --run FOLDER`
with that run's folder, on the netlists of the same commit. Rows of one kind are summed over the
block's instances, and the script prints every net.

| Block | Nets and currents | C a net, fF | Swing, V | Rises a read | pJ |
|---|---|---|---|---|---|
| sense | tail, 24.9 uA while SAE is high 1.728 ns, 16 amplifiers | | | | 1.240 |
| | (s, x and d inside the tail: 38.6, 21.0 and 55.8 fF) | | | | (1.234) |
| | sense outputs and the latches' x through their transmission gates | 7.1, 4.6 | 1.8 | 0.5 | 0.303 |
| | 32 common-source keepers, 0.31 uA | | | | 0.180 |
| | tail drains t, drained after SAE falls | 19.7 | 0.175 | 1 | 0.099 |
| | crowbar of the output inverters as x slews | | | | 0.090 |
| timing | SAE | 104.5 | 1.8 | 1 | 0.339 |
| | dummy bitline | 81.1 | 1.8 | 1 | 0.263 |
| | LE | 64.3 | 1.8 | 1 | 0.208 |
| | PRE | 63.0 | 1.8 | 1 | 0.204 |
| | PREN | 57.5 | 1.8 | 1 | 0.186 |
| | kl | 38.6 | 1.8 | 1 | 0.125 |
| | WLEN | 34.3 | 1.8 | 1 | 0.111 |
| | RWL, the dummy wordline | 21.9 | 1.8 | 1 | 0.071 |
| | 41 nets of its own stages (act 26.9 fF, and actrn, saen, donern, actd and len near 17 fF) | | | | 0.814 |
| | replica amplifier: tail, keepers, t, output | | | | 0.119 |
| | crowbar, most of it in kl on the dummy bitline and the replica's output | | | | 0.046 |
| bitlines | 16 pairs on VDDAR | 46.3, 48.7 | 0.270, 0.250 | 1 | 0.711 |
| | replica pair | 47.1, 48.4 | 0.177, 0.375 | 1 | 0.048 |
| latches | DOUT with its load (sky130_fd_sc_hd__inv_1 and 10 fF) | 14.1 | 1.8 | 0.5 | 0.365 |
| | qn | 7.5 | 1.8 | 0.5 | 0.195 |
| | LE's complement in each latch | 2.9 | 1.8 | 1 | 0.151 |
| | the rest and crowbar | | | | 0.082 |
| ctrl | clock buffers of the 9 cells on CLKA (two nets each) | 3.0, 1.7 | 1.8 | 1 | 0.135 |
| | ADDR_Q0, START | 24.9, 17.2 | 1.8 | 0.5 | 0.068 |
| | other nodes of the address and toggle flops and the XOR | | | | 0.064 |
| | CLKA and ADDRA0 through 1 kOhm | 13.6, 1.1 | 1.8 | 1, 0.5 | 0.012 |
| bias | two sa_bias references, 2.88 uA | | | | 0.104 |
| decoder | predecode lines p0n, p1n | 32.1 | 1.8 | 0.5 each | 0.104 |
| | wordlines 0 and 1 | 30.5 | 1.8 | 0.5 each | 0.099 |
| | kill footer kx | 29.4 | 0.69 | 1 | 0.036 |
| | a0n, x, y, stack nodes and crowbar | | | | 0.142 |

Leakage between reads comes to under 0.005 pJ in all (0.011 uA a column periphery beyond its
keepers, 7 nA a timing block, 11 nA a decoder).

| Block | Ledger, pJ | Run energy_tt, pJ | Ledger / run |
|---|---|---|---|
| sense | 1.915 | 2.010 | 0.953 |
| timing | 2.487 | 2.465 | 1.009 |
| bitlines | 0.759 | 0.688 | 1.103 |
| latches | 0.794 | 0.808 | 0.982 |
| ctrl | 0.280 | 0.275 | 1.019 |
| bias | 0.104 | 0.104 | 1.000 |
| decoder | 0.381 | 0.418 | 0.912 |
| total | 6.720 | 6.768 | 0.993 |

The sum agrees with the bench within 1%, and every block within 10%. What is left:

- The bitlines read 10% high. After PRE rises, s keeps rising for about 3 ns (from 0.35 to
  0.66 V in a read of 1) and pushes charge into the lines through the input pair's gates and the
  drawn block's coupling, so part of the restoration is paid from the columns' VDD while the ledger
  charges the whole drop to VDDAR. The same charge is missing from the sense share, which reads 5%
  low.
- The decoder reads 9% (0.037 pJ) low, which is not explained. Every net that moves in it is in the
  ledger, and the crowbar of the stages that are not simulated (only the row's middle inverter is)
  is the likeliest rest.
- Nets that move only by coupling, with no path of their own to a supply (the write drivers'
  headers, port B's lines and amplifiers, stored nodes disturbed by a read, the unused predecoders'
  stack nodes, all under 0.2 V) are left out.

## With the coming floorplan's loads

`--floorplan` replaces today's drawn wiring with the loads of each port's periphery at its own end
of the array, and keeps every size, swing and time of today's netlist:

| Load | Today | With the floorplan |
|---|---|---|
| drawn wiring on each of port A's bitlines and the replica pair | the extraction's | 10 fF to ground |
| dummy bitline's share of that wiring | 33.6 fF | 10 fF |
| PRE, PREN, SAE, WDEN | the extraction's, along the 160 um block | one metal2 line across 17 columns at 3.6 um, 61.2 um at 305 aF/um: 18.7 fF |
| coupling between port A's and port B's nets in the block | the extraction's | none |

The metal2 figure is the kit's Magic technology file (`sky130A.tech`, extract section, nominal):
17.5 aF/um^2 of area and 37.76 aF/um of fringe a side to substrate, and a sidewall of
50 aF/um / (0.14 um + 0.3 um) to a neighbour at minimum spacing on each side. The line carries no
stub down to its gates, so it is a floor.

| Block | Run energy_tt, pJ | Ledger today, pJ | Ledger with the floorplan, pJ |
|---|---|---|---|
| sense | 2.010 | 1.915 | 1.888 |
| timing | 2.465 | 2.487 | 2.269 |
| bitlines | 0.688 | 0.759 | 0.608 |
| latches | 0.808 | 0.794 | 0.794 |
| ctrl | 0.275 | 0.280 | 0.280 |
| bias | 0.104 | 0.104 | 0.104 |
| decoder | 0.418 | 0.381 | 0.381 |
| total | 6.768 | 6.720 | 6.324 |

The floorplan's wiring alone takes 0.40 pJ off, mostly SAE (104.5 to 62.0 fF), the dummy bitline
(81.1 to 57.5 fF) and the bitlines (46 and 49 fF to 38 fF a line). A line a fifth lighter falls
further in the same wordline time, and those moves are not in this floor: the swings, SAE's high
time and the tail current are today's. The other levers (SAE's high time, the mirror's node d and
x, the timing block's own stages, the keepers) are read off the same table.
