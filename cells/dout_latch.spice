* dout_latch: one output bit of one port
.subckt dout_latch d le rst_n q vdd vss
* Transparent while le is high, q = 0 while rst_n is low. DOUT's load is a sky130_fd_sc_hd__inv_1
* input and 10 fF of wire, 12 fF.
* Junction areas: ad = as = W * 0.29 um, pd = ps = 2 (W + 0.29) um (single finger).

* leb = !le: minimum; with the transmission gate the latch puts about 2.5 fF on LE
XMLBN leb le vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLBP leb le vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* transmission gate: minimum N, P 0.84; it charges one NAND2 input and the feedback's drain
* (about 3 fF) in under 50 ps at ss
XMTGN d le x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTGP d leb x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* qn = NAND2(x, rst_n): N 0.84 in series, P 0.64 into the 2 um output inverter and the feedback,
* about FO 2
XMQN1 qn x qs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQN2 qs rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQP1 qn x vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMQP2 qn rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* hold: x = !qn while le is low (minimum devices at L 0.3, weaker than the transmission gate and
* the sense inverter behind it); with rst_n low qn = 1 pulls x to 0, so q stays 0 after release
XMFP1 fp qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFP2 x le fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFN2 x leb fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFN1 fn qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q = !qn: N 0.65, P 1.3 into DOUT's 12 fF, about FO 5; twice that size put 1.5 fF more of its
* own drain on DOUT
XMQON q qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMQOP q qn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends dout_latch
