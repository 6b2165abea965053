* sa_offset: input offset of the sense amplifier with its bias; one sample a run
* The sense_amp and its sa_bias, SAE held high through 1 kOhm, inputs at the tt precharge level
* (VCM below, from sa_icmr's idle level at tt) with the differential input VID split evenly:
* inp = VCM + VID/2, inn = VCM - VID/2. A DC sweep of VID finds where `out` crosses VDD/2, the
* inverter's switching point, so the offset includes the mirror's systematic part.
* offset_mv is signed: the VID (mV) at which out switches; out = 1 above it.
* Loads: `out` drives a dout_latch input, about 3 fF. The 15 other tails on VBN draw no DC current
* and are left out: a DC search does not see them. Mismatch: signoff sets the seed; none here.
.include ../cells/sense_amp.spice
.param vcm = 1.06
VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}
XB vbn vdd 0 sa_bias
VSAE saes 0 {vdd}
RSAE saes sae 1k
VCM cm 0 {vcm}
VID vid 0 0
EP inps cm vid 0 0.5
EN inns cm vid 0 -0.5
RP inps inp 1k
RN inns inn 1k
XSA inp inn sae sae vbn out vdd 0 sense_amp
CO out 0 3f
.control
save v(out) v(half) v(vid) v(vbn)
* coarse: +-80 mV (about 13 sigma of the planned 6.2 mV) in 0.2 mV steps; then the crossing
dc VID -0.08 0.08 0.0002
meas dc vid_sw when v(out)=v(half) cross=1
meas dc vbn_dc find v(vbn) at=0
let offset_mv = vid_sw * 1000
echo "offset_mv = $&offset_mv"
echo "vbn_v = $&vbn_dc"
.endc
.end
