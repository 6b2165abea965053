* sa_startup: power-up of one port's sense bias, from VDD's 90% to VBN settled within 1%
* sa_bias alone on its own supply, VBN loaded by the 16 sense amplifiers of a port with SAE low
* (as in reset: their tails' gates and the keepers). Every node starts at 0 V (uic) and VDD rises
* linearly from 0 to its level in 100 ns, about the edge of an on-chip power switch. Slower edges
* settle sooner after the 90% point, since the bias follows the supply while it rises.
* benches/sa_startup_post.py prints t_settle_ns; a bias left in its zero-current state, or still
* moving at the end of the run, gives no figure.
.include ../cells/sense_amp.spice
VDD vdd 0 pwl 0 0 100n {vdd}
VDDA vdda 0 pwl 0 0 100n {vdd}
XB vbn vdd 0 sa_bias

* 16 amplifiers, SAE low through 1 kOhm, inputs on the amplifiers' supply through 1 kOhm
VSAE saes 0 0
XSA0 in in sae0 sae0 vbn out0 vdda 0 sense_amp
XSA1 in in sae1 sae1 vbn out1 vdda 0 sense_amp
XSA2 in in sae2 sae2 vbn out2 vdda 0 sense_amp
XSA3 in in sae3 sae3 vbn out3 vdda 0 sense_amp
XSA4 in in sae4 sae4 vbn out4 vdda 0 sense_amp
XSA5 in in sae5 sae5 vbn out5 vdda 0 sense_amp
XSA6 in in sae6 sae6 vbn out6 vdda 0 sense_amp
XSA7 in in sae7 sae7 vbn out7 vdda 0 sense_amp
XSA8 in in sae8 sae8 vbn out8 vdda 0 sense_amp
XSA9 in in sae9 sae9 vbn out9 vdda 0 sense_amp
XSA10 in in sae10 sae10 vbn out10 vdda 0 sense_amp
XSA11 in in sae11 sae11 vbn out11 vdda 0 sense_amp
XSA12 in in sae12 sae12 vbn out12 vdda 0 sense_amp
XSA13 in in sae13 sae13 vbn out13 vdda 0 sense_amp
XSA14 in in sae14 sae14 vbn out14 vdda 0 sense_amp
XSA15 in in sae15 sae15 vbn out15 vdda 0 sense_amp
RIN vdda in 1k
RS0 saes sae0 1k
RS1 saes sae1 1k
RS2 saes sae2 1k
RS3 saes sae3 1k
RS4 saes sae4 1k
RS5 saes sae5 1k
RS6 saes sae6 1k
RS7 saes sae7 1k
RS8 saes sae8 1k
RS9 saes sae9 1k
RS10 saes sae10 1k
RS11 saes sae11 1k
RS12 saes sae12 1k
RS13 saes sae13 1k
RS14 saes sae14 1k
RS15 saes sae15 1k
CO0 out0 0 3f
CO1 out1 0 3f
CO2 out2 0 3f
CO3 out3 0 3f
CO4 out4 0 3f
CO5 out5 0 3f
CO6 out6 0 3f
CO7 out7 0 3f
CO8 out8 0 3f
CO9 out9 0 3f
CO10 out10 0 3f
CO11 out11 0 3f
CO12 out12 0 3f
CO13 out13 0 3f
CO14 out14 0 3f
CO15 out15 0 3f

* run 3 us: about six times the slowest settling, so VBN is still at the end
.tran 1n 3u uic
.control
save v(vdd) v(vbn) i(vdd)
run
let ibias = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata sa_startup.txt v(vdd) v(vbn) ibias
.endc
.end
