* sa_bias: the static bias VBN of one port's 16 sense amplifier tails. Always on while VDD is up
* (no reset input: reset does not stop it, so a read after RST_N's release meets a charged VBN).
* A kit poly resistor into a diode NMOS a quarter of one tail (ratio 1:4: 9.2 uA here, 44 uA a
* tail at tt, simulated), and a kit MOS capacitor on VBN. No feedback and no self-bias: nothing to
* start or to stabilise. Wait after power-up: about 5 tau = 5 x 4 ns = 20 ns (tau below).
* The tails' gates sit on VBN permanently (sense_amp switches each tail in series), so a read
* draws only the tails' gate-drain overlap charge from VBN.
* Junction areas: ad = as = W * 0.29 um, pd = ps = 2 (W + 0.29) um (single finger).
.subckt sa_bias vbn vdd vss
* resistor: (1.8 V - VBN 0.75 V) / 9.2 uA = 114 kOhm: res_high_po W 0.35, L 115 (simulated
* 9.15 uA at tt, 6.6 uA at ss with the resistor's high corner). L 127 (8.3 uA, tail 40 uA at tt)
* left SAE to out at ss at 1.04 ns; L 97 (10.7 uA) put the tail at 52 uA at tt
XR1 vdd vbn vss sky130_fd_pr__res_high_po w=0.35 l=115
* diode: W 1.5, L 0.15, a quarter of the tail (W 6); the narrow diode has the higher Vt, so the
* tail carries about 4.8 x the resistor's current at tt (44 uA)
XMD vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* decoupling: 2 x W 40 L 1 = 80 um^2, about 0.55 pF at VBN, against coupling from the tails'
* drains and from the supply. Simulated droop of VBN in a read of 16 amplifiers: 0.38% at tt,
* 0.68% at ss (unit bench), recovered within the cycle. Recovery tau = C / (gm_diode + 1/R),
* about 0.55 pF / 140 uS = 4 ns. L 1 keeps the channel's own RC near 0.3 ns
XMC1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMC2 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends sa_bias
