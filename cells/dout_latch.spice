* dout_latch: one output bit of one port. Transparent while le is high, holds while le is low,
* q = 0 while rst_n is low (asynchronous). d is the sense amplifier's inverter output; q drives
* DOUT: a sky130_fd_sc_hd__inv_1 input (N 0.65, P 1.0 hvt) and about 10 fF of wire, 12 fF.
*   x  = d through a transmission gate while le is high, else held by a clocked inverter
*   qn = NAND2(x, rst_n);  q = !qn
* LE opens after the sense amplifier has steered, so q moves once per read.
* Junction areas: ad = as = W * 0.29 um, pd = ps = 2 (W + 0.29) um (single finger).
.subckt dout_latch d le rst_n q vdd vss
* leb = !le: minimum inverter; with the transmission gate the latch puts about 2 fF on LE
XMLBN leb le vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLBP leb le vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* transmission gate: minimum N, P 0.84; it charges one NAND2 input and the feedback's drain
* (about 3 fF) in under 50 ps at ss
XMTGN d le x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTGP d leb x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* qn = NAND2(x, rst_n): unit NAND2 (N 1.0 in series, P 1.0) into the 1.5 um output inverter
XMQN1 qn x qs vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN2 qs rst_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP1 qn x vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP2 qn rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold: x = !qn while le is low (minimum devices at L 0.3, weaker than the transmission gate and
* the sense inverter behind it); with rst_n low qn = 1 pulls x to 0, so q stays 0 after release
XMFP1 fp qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFP2 x le fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFN2 x leb fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFN1 fn qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q = !qn: 12 fF of DOUT load; N 1.0, P 2.0 gives about 60 ps at ss (delay table: unit
* inverter into 8 unit loads, about 12 fF, 119 ps at ss; this is twice the unit)
XMQON q qn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQOP q qn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dout_latch
