* sense_amp: mirror-loaded lvt pair, series-switched tail, output inverter
* out = 1 when v(inp) > v(inn) while sae is high. inp = BL, inn = BLN.
* rel releases the hold on x from SAE's rise until LE's fall, so SAE can end once the outputs
* have resolved while x keeps its level through the latch's capture.
* Sizes from scripts/gmid.py, scripts/budget_offset.py and scripts/budget_cm.py.
* Junction areas: ad = as = W * 0.29 um, pd = ps = 2 (W + 0.29) um (single finger).
.subckt sense_amp inp inn sae rel vbn out vdd vss
* input pair: W L 2.8 um^2 for 4.6 mV sigma; lvt for the floor at fs, -40 C
XMIP x inp s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIN d inn s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror load: W 6 for x's drain share; at L 0.35 its VSG keeps the pair saturated up to the idle
* level at sf
XMLD d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLX x d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* tail switch above the tail, so a read never moves the tail's gate charge on vbn
XMS s sae t vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* tail: one unit of the sa_bias diode stack, 25 uA at tt
XMT t vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
* keeper: holds s under the lines' idle level between reads, so the tail needn't pull it down
* first; L 8 for 0.16 uA at tt, 5.4 uA of standby in the 34 amplifiers
XMSL s vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold: only has to beat leakage
XMH x rel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter into one dout_latch input
XMOP out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON out x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_amp
