* write_driver: one port's write driver of one column.
* wden high: d = 1 pulls bln low, d = 0 pulls bl low (a 1 is stored as q = 1: BL high, BLN low);
* a cross-coupled PMOS pair under a header that is on only while wden is high pulls the other
* line up to VDD. wden low: both pull-downs and the header are off, and the pull-downs' leakage
* holds the precharged lines under VDD while they idle (below).
* Gate decode (full gate drive on the pull-downs, no series stack on the 50 fF bitline):
*   wdenb = !wden, db = !d, gbl = NOR(wdenb, d) = wden & !d, gbln = NOR(wdenb, db) = wden & d.
* Junction areas: ad = as = W * 0.29 um, pd = ps = 2 (W + 0.29) um (single finger).
.subckt write_driver bl bln d wden vdd vss
* input inverters: minimum devices, each loads one NOR input (about 1.5 fF)
XMIWN wdenb wden vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIWP wdenb wden vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIDN db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIDP db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NOR2 gbl = NOR(wdenb, d): drives one 2 um pull-down gate (about 4 fF); the series PMOS at
* 4 x the NMOS W so the rise through the stack is near the fall through one NMOS
XMNB1 gbl wdenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB2 gbl d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB1 nb1 wdenb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPB2 gbl d nb1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* NOR2 gbln = NOR(wdenb, db): same sizes
XMNC1 gbln wdenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC2 gbln db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC1 nc1 wdenb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPC2 gbln db nc1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* bitline pull-downs: 50 fF from the precharge level (0.8 V at fs, -40 C) to under 0.1 V in about
* 0.1 ns needs near 400 uA; W 2 um gives 830 uA at fs, -40 C, 1.62 V, Vds 0.8 V (op), and holds the
* line within 30 mV of VSS while it sinks the cell's and the other port's bitline current (under
* 100 uA).
* lvt, for their leakage: an idle line charges through the precharge NMOS in subthreshold, and
* with regular-Vt pull-downs it settled at 1.95 V at ff (1.98 V, 85 C), where the sense pair's
* common source held x above the output inverter's trip. The lvt pull-downs sink about 3.2 nA a
* line there and hold it at 1.71 V; below 25 C they leak under 0.1 nA.
XMDB bl gbl vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDC bln gbln vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* header: on only during wden. The pair lifts the high line from the precharge level (it takes
* the cell's new 1 node off the bitline's load). L 0.25: at L 0.15 its leakage lifted idle lines
* to 1.97 V at fs, 1.98 V, 85 C, past the pull-downs' (1.71 V at L 0.25). W 1.26 keeps about the
* current of a W 0.84, L 0.15 header, whose fight with the pull-down at the start of a write
* costs it little.
XMH h wdenb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* cross-coupled pair: the line that stays high turns its partner's device off
XMXB bl bln h vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMXC bln bl h vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends write_driver
