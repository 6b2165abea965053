* sa_loop: loop gain of the sense bias's reference, opened at the follower's gate
* sa_bias_open is sa_bias with x (the drains of M1 and MP2) and xg (the follower's gate) apart.
* VI and II inject in series and in shunt at that point, each in its own AC run, and the return
* ratio is combined from the two (Tian's method), so both sides keep their loading. VBN carries
* the 16 sense amplifiers of a port with SAE low, as in use between reads.
* benches/sa_loop_post.py prints phase_margin_deg: the least 180 + phase of T wherever |T| >= 1.
.include ../cells/sense_amp.spice
VDD vdd 0 {vdd}
XB vbn vdd 0 x xg sa_bias_open
VI xg x dc 0 ac 0
II 0 x dc 0 ac 0

* 16 amplifiers, SAE low, inputs at VDD
XSA0 vdd vdd 0 0 vbn out0 vdd 0 sense_amp
XSA1 vdd vdd 0 0 vbn out1 vdd 0 sense_amp
XSA2 vdd vdd 0 0 vbn out2 vdd 0 sense_amp
XSA3 vdd vdd 0 0 vbn out3 vdd 0 sense_amp
XSA4 vdd vdd 0 0 vbn out4 vdd 0 sense_amp
XSA5 vdd vdd 0 0 vbn out5 vdd 0 sense_amp
XSA6 vdd vdd 0 0 vbn out6 vdd 0 sense_amp
XSA7 vdd vdd 0 0 vbn out7 vdd 0 sense_amp
XSA8 vdd vdd 0 0 vbn out8 vdd 0 sense_amp
XSA9 vdd vdd 0 0 vbn out9 vdd 0 sense_amp
XSA10 vdd vdd 0 0 vbn out10 vdd 0 sense_amp
XSA11 vdd vdd 0 0 vbn out11 vdd 0 sense_amp
XSA12 vdd vdd 0 0 vbn out12 vdd 0 sense_amp
XSA13 vdd vdd 0 0 vbn out13 vdd 0 sense_amp
XSA14 vdd vdd 0 0 vbn out14 vdd 0 sense_amp
XSA15 vdd vdd 0 0 vbn out15 vdd 0 sense_amp
.control
op
echo "vbn_v = $&v(vbn)"
* series injection, then shunt injection
alter VI acmag=1
ac dec 40 1k 10g
alter VI acmag=0
alter II acmag=1
ac dec 40 1k 10g
let tv = -ac1.v(x) / ac1.v(xg)
let ti = -1 / ac2.i(vi) - 1
let tl = (tv * ti - 1) / (tv + ti + 2)
let t_re = real(tl)
let t_im = imag(tl)
set wr_singlescale
set wr_vecnames
wrdata sa_loop.txt t_re t_im
.endc
.end
