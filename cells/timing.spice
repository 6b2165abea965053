* timing: one port's self-timed access control, started by either edge of START.
* START is the output of a toggle flop clocked with the port's address registers, so an access
* begins on each of its edges. A latch T copies START when the access is done; the access runs
* while START differs from T and rst_n is high:
*   actrn = XNOR(START, T) (one AOI22 from START, T and their complements) falls ->
*     WLEN = NOR2(actrn, kl) and RWL = NOR2(actrn, kl) rise (two stages from START's rising
*     edge, three from its falling one); the real wordline follows WLEN through the decoder's
*     four stages; act = NOR2(actrn, rstb) -> PRE falls, PREN rises, the dummy bitline's PMOS
*     lets go of DBL (and WDEN rises on a write);
*   DBL falls:
*     read : det = !DBL trips -> SAE = det & rdok & donern rises (two stages); kl, a complex gate
*            on DBL itself, trips with the detector and kills the risen wordline at the
*            decoder's row stage (its x_i low, so the wordline falls two stages after kl, close
*            to SAE's rise), and pulls WLEN and RWL down; the replica column's sense output rout
*            rises once its amplifier has resolved, and two inverters later LE rises and stays
*            up for the latch's capture time; the end of the LE pulse (donern) is 'done' and
*            drops LE and SAE together;
*     write: after a write margin (six slow inverters, about 0.9 ns at fs) kl rises and WLEN
*            falls; two slow inverters later is 'done' (WDEN falls with act);
*   done opens T, T = START, actrn rises: act falls -> WDEN falls, PRE returns, DBL is pulled up.
* rst_n low forces act, WLEN, RWL, SAE, LE and WDEN low and PRE on at once, and clears T.
* Delays quoted are from scripts/delay_table.py and the unit bench (one real column with the real
* precharge_eq, sense_amp, sa_bias, write_driver and dout_latch, 15 more columns' periphery):
* unit inverter (N 0.5, P 1.0) FO1 26 ps at tt, 39 ps at ss; slow inverter 'invL' (N 0.42, P 0.84,
* L 0.5) FO1 126 ps at tt, 180 ps at ss, 149 ps at fs.
* Junction areas: ad = as = W * 0.29 um, pd = ps = 2 (W + 0.29) um (single finger).
.subckt timing start rst_n we rout pre pren wlen rwl kl dbl sae rel le wden vdd vss
* ---- START complement: 2 x unit inverter into one AOI22 input (6 um of gate, FO 2)
XMSTIN startn start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSTIP startn start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- rstb = !rst_n for the act NOR2: unit inverter (rst_n is static during an access)
XMRSIN rstb rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRSIP rstb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- latch T: transparent while done is high (D = START), holds while done is low, cleared by
* rst_n. Minimum transmission gate (it charges one NAND2 input); the feedback is a minimum
* clocked inverter at L 0.3, weaker than the transmission gate so the latch always takes START.
XMTGN start done x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTGP start doneb x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* tn = NAND2(x, rst_n): unit NAND2 (N 1.0 in series, P 1.0) into the t inverter and one AOI22 input
XMTN1 tn x tns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN2 tns rst_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP1 tn x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP2 tn rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feedback x = !tn while done is low: minimum devices, L 0.3
XMFP1 fp tn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFP2 x done fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFN2 x doneb fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFN1 fn tn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* T = !tn: 2 x unit inverter into one AOI22 input (6 um, FO 2)
XMTIN t tn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTIP t tn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- actrn = XNOR(START, T) = AOI22(START & !T, !START & T): the access runs while it is low.
* 2 x unit AOI22 (N 2.0 in series pairs, P 4.0 in series pairs): it drives the WLEN and RWL
* NOR2 inputs (2 x 8 um) and the act NOR2 (5 um), 21 um of gate, FO 3.5 of its own input.
* START's rising edge reaches it directly through the (START, !T) pull-down pair
XMXN1 actrn start xn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXN2 xn1 tn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXN3 actrn startn xn3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXN4 xn3 t vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXP1 xp start vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXP2 xp tn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXP3 actrn startn xp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXP4 actrn t xp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- act = NOR2(actrn, rstb): drives the PRE driver (9 um), the PREN pre-driver, the DBL PMOS,
* rdokn and the WDEN NAND2, about 18 um of gate: P 4.0 in series (as strong as a P 2.0
* inverter, FO 6), N 1.0. Two stages from actrn to PRE against five to the wordline
XMACP1 acp rstb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMACP2 act actrn acp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMACN1 act actrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMACN2 act rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- PRE = !act: 16 precharge_eq, two NMOS gates W 1 L 0.15 each, with wire about 70 fF:
* P 6.0, N 3.0 so PRE falls within about 60 ps of act
XMPRN pre act vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPRP pre act vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ---- PREN = act, through a unit inverter and a driver: 17 equalizer PMOS gates and wire,
* about 50 fF: P 3.0, N 1.5 (PREN from actd, two stages later, did not keep PRE's fall from
* parting the lines on the drawn periphery: 12 mV at ss against 11.5 mV)
XMQBN actb act vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQBP actb act vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPQN pren actb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPQP pren actb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ---- dummy bitline hold: PMOS from VDD while act is low. 1 um: about 300 uA at tt, so the
* dummy bitline returns from 0 to VDD in under 0.4 ns, well inside the idle time of a cycle
XMDBL dbl act vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- detector: det = !DBL, N 1.0 against P 1.5: its trip point with k, the dummy cells'
* count, sets the bitline split at SAE. Unit bench, k = 4: P 1.5 gave 246-267 mV at fs and
* 280-316 mV at ss; P 2.0 gave 118-141 mV at fs and 169-206 mV at ss (sense amplifier input load
* of that day); the 180 mV aim at ss and fs lies between, to be retuned once the sense
* amplifier's input load is final. It drives
* the SAE NAND3 and the write NAND2 (about 8 um of gate)
XMDTN det dbl vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMDTP det dbl vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ---- wen = !we: unit inverter
XMWIN wen we vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMWIP wen we vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- rdok = act & wen (a read is running), set long before DBL falls: rdokn = NAND2(act, wen)
* (unit) and a unit inverter
XMRKN1 rdokn act rks vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRKN2 rks wen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRKP1 rdokn act vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRKP2 rdokn wen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRKIN rdok rdokn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRKIP rdok rdokn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- saen = NAND3(det, rdok, d1a): SAE rises with the detector and falls once the replica
* amplifier has resolved (d1a, one stage after rout), so the tails stop while the on devices are
* still saturated; det is next to the output since it arrives last
XMSN1 saen det ss1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSN2 ss1 rdok ss2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSN3 ss2 d1a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSP1 saen det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP2 saen rdok vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP3 saen d1a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* SAE = !saen: 17 tail switches and their wire
XMSAN sae saen vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSAP sae saen vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ---- reln = NAND3(det, rdok, donern): REL, the release of the amplifiers' x holds, rises with
* SAE and falls with LE, so x keeps its level through the capture
XMRLN1 reln det rl1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRLN2 rl1 rdok rl2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRLN3 rl2 donern vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRLP1 reln det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRLP2 reln rdok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRLP3 reln donern vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* REL = !reln: 17 hold gates of W 0.42 and their wire
XMRLDN rel reln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRLDP rel reln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- write end: wdetn = NAND2(det, we), unit; then six slow inverters (invL; 149 ps each at fs,
* 180 at ss) give the write margin, about 0.9 ns at fs: the write's wordline stays up about 1 ns
* longer than a read's (write budget 2 ns at fs, -40 C)
XMWD1 wdetn det wds vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWD2 wds we vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWD3 wdetn det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWD4 wdetn we vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW1N w1 wdetn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW1P w1 wdetn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW2N w2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW2P w2 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW3N w3 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW3P w3 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW4N w4 w3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW4P w4 w3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW5N w5 w4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW5P w5 w4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW6N wendn w5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW6P wendn w5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- kl: the wordline's kill. kl = !((DBL | we) & rst_n & wendn), one complex gate with DBL on
* its gate: on a read it rises as DBL falls past the detector's level, and the decoder's kill
* devices take every row's NOR output low, so the wordline falls three stages after DBL's trip,
* one after SAE; on a write DBL is ignored and wendn ends the wordline; rst_n low kills at once.
* It also drives WLEN and RWL low. Sizes: P 6.0 in series (as a P 3.0 inverter), N 7.8 in a stack
* of three (as an N 2.6): the ratio of the detector (P 1.5 to N 1.3), so both trip at one DBL
* level. Its 13.8 um of gate is part of DBL's load, with which k and the detector set the split
* at SAE (at half these sizes the split at ss fell from 148 to 116 mV). Load: the decoder's kill
* footer (N 4.0) and two NOR2 inputs, about 30 fF
XMKN1 kl dbl kn1 vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18
XMKN2 kl we kn1 vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18
XMKN3 kn1 rst_n kn2 vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18
XMKN4 kn2 wendn vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18
XMKP1 kp1 dbl vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMKP2 kl we kp1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMKP3 kl rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMKP4 kl wendn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ---- actd = actrn through two inverters (unit, then 2 x unit into 12 um) for WLEN and RWL: the
* address predecode (ctrl's flops, inverter, NAND2 with its 15 fF line) must have settled before
* WLEN arrives, or the wordline comes late against RWL; without these two stages the split at SAE
* at ss fell to 37 mV where the row's upper address bits changed and START rose
XMADIN ad1 actrn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMADIP ad1 actrn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAD2N actd ad1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAD2P actd ad1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- WLEN = NOR2(actd, kl): four decoder NAND3 inputs (5 um of gate each) and wire, about
* 40 fF: P 6.0 in series (as strong as a P 3.0 inverter), N 2.0
XMWLP1 wlp kl vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMWLP2 wlen actd wlp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMWLN1 wlen actd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWLN2 wlen kl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- RWL = NOR2(actd, kl) and two inverters: it rises two stages after WLEN, two decoder stages
* ahead of the real wordline, a lead that pays for the detector's stage and part of SAE's. With
* RWL beside WLEN (four stages ahead) DBL tripped before the wordline had risen at tt and ss, and
* the split at SAE was 106 and 49 mV. The dummy wordline carries 32 cell gates and 10 fF like a
* real one. NOR2: P 3.0 in series, N 1.0; then N 1.0 / P 2.0, and the driver N 2.0 / P 4.0
XMRWP1 rwp kl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRWP2 rw1 actd rwp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRWN1 rw1 actd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRWN2 rw1 kl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRW2N rw2 rw1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRW2P rw2 rw1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRW3N rwl rw2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRW3P rwl rw2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- end of sensing: rout is the replica column's sense output (cells/gen: XCOLR, a col_periph
* on the replica bitlines, whose cell on the addressed row reads with the real ones). rout rises
* once the replica amplifier has resolved, in the slow direction (x falling); two unit inverters
* to saed, then len and the LE driver, are the margin for the real amplifiers' offsets
XMD1AN d1a rout vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1AP d1a rout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1BN saed d1a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1BP saed d1a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- LE width: donern = !saed delayed by two invL and a unit inverter (the latch's
* transparent time; it also ends SAE). Shorter pulses failed: with one invL the pulse was 250 ps
* wide at ss and LE, 75 fF behind a P 4.0 driver, peaked at 1.22 V, so a latch holding 1 did not
* take a 0; with an invL and two unit inverters LE never rose in one read at ss (len fell only
* to 0.75 V), and at ff LE opened before the last sense output had settled
XMLB1N lb1 saed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLB1P lb1 saed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLB2N lb2 lb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLB2P lb2 lb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLB3N donern lb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLB3P donern lb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* len = NAND3(saed, donern, rst_n): N 3.0 in a stack of three, P 1.5, into the 9 um LE driver
XMLEN1 len saed le1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLEN2 le1 donern le2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLEN3 le2 rst_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLEP1 len saed vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEP2 len donern vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEP3 len rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* LE = !len: 16 latches at about 2.5 fF each and wire, 50 fF: P 6.0, N 3.0 for a short pulse
XMLEDN le len vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLEDP le len vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ---- wdonen = wendn delayed by two slow inverters (about 0.25 ns at tt): the write's end is
* taken after the wordline has fallen, so WDEN, which falls with act, outlasts the wordline
XMWE1N we1 wendn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWE1P we1 wendn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWE2N wdonen we1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWE2P wdonen we1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- done = NAND2(donern, wdonen): the read's LE pulse has ended, or the write's margin has
* run out; unit NAND2, then doneb for the latch's PMOS (unit inverter)
XMDN1 done donern dns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN2 dns wdonen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP1 done donern vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP2 done wdonen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDBN doneb done vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDBP doneb done vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- WDEN = we & act, with WLEN; it falls with act, after the wordline is down.
* wdenn = NAND2(act, we): 2 x unit into the 9 um driver
XMWEN1 wdenn act wes vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWEN2 wes we vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWEP1 wdenn act vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWEP2 wdenn we vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* WDEN = !wdenn: 16 write drivers at about 3 fF each and wire, 60 fF: P 6.0, N 3.0
XMWDDN wden wdenn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMWDDP wden wdenn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends timing
