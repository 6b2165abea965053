* leakage: standby current of the array on VDDAR, both ports idle
.include ../cells/precharge_eq.spice
.include ../cells/write_driver.spice
.include ../cells/bitcell.spice
.include ../cells/gen/array.spice
.include gen/leakage.ic.spice

vdd vdd 0 {vdd}
vddar vddar 0 {vdd}

* idle controls of both ports, as the timing block holds them between accesses, through 1 kOhm
* PRE high, PREN low (the equalizers on), WLEN, KL and RWL low; the row address at 0.
vhigh high_s 0 {vdd}
vlow low_s 0 0
rprea high_s prea 1k
rprena low_s prena 1k
rwlena low_s wlena 1k
rkla low_s kla 1k
rrwla low_s rwla 1k
raddra0 low_s addra0 1k
raddra1 low_s addra1 1k
raddra2 low_s addra2 1k
raddra3 low_s addra3 1k
rpreb high_s preb 1k
rprenb low_s prenb 1k
rwlenb low_s wlenb 1k
rklb low_s klb 1k
rrwlb low_s rwlb 1k
raddrb0 low_s addrb0 1k
raddrb1 low_s addrb1 1k
raddrb2 low_s addrb2 1k
raddrb3 low_s addrb3 1k

* array with its dummy bitlines and wire capacitors
xarr
+ bla0 bla1 bla2 bla3 bla4 bla5 bla6 bla7 bla8 bla9 bla10 bla11 bla12 bla13 bla14 bla15
+ blan0 blan1 blan2 blan3 blan4 blan5 blan6 blan7 blan8 blan9 blan10 blan11 blan12 blan13 blan14 blan15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blbn0 blbn1 blbn2 blbn3 blbn4 blbn5 blbn6 blbn7 blbn8 blbn9 blbn10 blbn11 blbn12 blbn13 blbn14 blbn15
+ wla0 wla1 wla2 wla3 wla4 wla5 wla6 wla7 wla8 wla9 wla10 wla11 wla12 wla13 wla14 wla15
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ rwla rwlb dbla dblb rbla rblan rblb rblbn vddar 0
+ array

* both ports' wordline drivers, every wordline held low
xdeca addra0 addra1 addra2 addra3 wlena kla wla0 wla1 wla2 wla3 wla4 wla5 wla6 wla7
+ wla8 wla9 wla10 wla11 wla12 wla13 wla14 wla15 vdd 0 row_decoder
xdecb addrb0 addrb1 addrb2 addrb3 wlenb klb wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7
+ wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd 0 row_decoder

* bitline precharge and equalizers, 16 a port
xprea0 bla0 blan0 prea prena vddar 0 precharge_eq
xprea1 bla1 blan1 prea prena vddar 0 precharge_eq
xprea2 bla2 blan2 prea prena vddar 0 precharge_eq
xprea3 bla3 blan3 prea prena vddar 0 precharge_eq
xprea4 bla4 blan4 prea prena vddar 0 precharge_eq
xprea5 bla5 blan5 prea prena vddar 0 precharge_eq
xprea6 bla6 blan6 prea prena vddar 0 precharge_eq
xprea7 bla7 blan7 prea prena vddar 0 precharge_eq
xprea8 bla8 blan8 prea prena vddar 0 precharge_eq
xprea9 bla9 blan9 prea prena vddar 0 precharge_eq
xprea10 bla10 blan10 prea prena vddar 0 precharge_eq
xprea11 bla11 blan11 prea prena vddar 0 precharge_eq
xprea12 bla12 blan12 prea prena vddar 0 precharge_eq
xprea13 bla13 blan13 prea prena vddar 0 precharge_eq
xprea14 bla14 blan14 prea prena vddar 0 precharge_eq
xprea15 bla15 blan15 prea prena vddar 0 precharge_eq
xprear rbla rblan prea prena vddar 0 precharge_eq
xprebr rblb rblbn preb prenb vddar 0 precharge_eq
xpreb0 blb0 blbn0 preb prenb vddar 0 precharge_eq
xpreb1 blb1 blbn1 preb prenb vddar 0 precharge_eq
xpreb2 blb2 blbn2 preb prenb vddar 0 precharge_eq
xpreb3 blb3 blbn3 preb prenb vddar 0 precharge_eq
xpreb4 blb4 blbn4 preb prenb vddar 0 precharge_eq
xpreb5 blb5 blbn5 preb prenb vddar 0 precharge_eq
xpreb6 blb6 blbn6 preb prenb vddar 0 precharge_eq
xpreb7 blb7 blbn7 preb prenb vddar 0 precharge_eq
xpreb8 blb8 blbn8 preb prenb vddar 0 precharge_eq
xpreb9 blb9 blbn9 preb prenb vddar 0 precharge_eq
xpreb10 blb10 blbn10 preb prenb vddar 0 precharge_eq
xpreb11 blb11 blbn11 preb prenb vddar 0 precharge_eq
xpreb12 blb12 blbn12 preb prenb vddar 0 precharge_eq
xpreb13 blb13 blbn13 preb prenb vddar 0 precharge_eq
xpreb14 blb14 blbn14 preb prenb vddar 0 precharge_eq
xpreb15 blb15 blbn15 preb prenb vddar 0 precharge_eq

* write drivers, 16 a port and the replica column's, WDEN low: their pull-downs' leakage holds
* the idle lines under VDD with the precharge
xwda0 bla0 blan0 0 0 vdd 0 write_driver
xwda1 bla1 blan1 0 0 vdd 0 write_driver
xwda2 bla2 blan2 0 0 vdd 0 write_driver
xwda3 bla3 blan3 0 0 vdd 0 write_driver
xwda4 bla4 blan4 0 0 vdd 0 write_driver
xwda5 bla5 blan5 0 0 vdd 0 write_driver
xwda6 bla6 blan6 0 0 vdd 0 write_driver
xwda7 bla7 blan7 0 0 vdd 0 write_driver
xwda8 bla8 blan8 0 0 vdd 0 write_driver
xwda9 bla9 blan9 0 0 vdd 0 write_driver
xwda10 bla10 blan10 0 0 vdd 0 write_driver
xwda11 bla11 blan11 0 0 vdd 0 write_driver
xwda12 bla12 blan12 0 0 vdd 0 write_driver
xwda13 bla13 blan13 0 0 vdd 0 write_driver
xwda14 bla14 blan14 0 0 vdd 0 write_driver
xwda15 bla15 blan15 0 0 vdd 0 write_driver
xwdar rbla rblan 0 0 vdd 0 write_driver
xwdb0 blb0 blbn0 0 0 vdd 0 write_driver
xwdb1 blb1 blbn1 0 0 vdd 0 write_driver
xwdb2 blb2 blbn2 0 0 vdd 0 write_driver
xwdb3 blb3 blbn3 0 0 vdd 0 write_driver
xwdb4 blb4 blbn4 0 0 vdd 0 write_driver
xwdb5 blb5 blbn5 0 0 vdd 0 write_driver
xwdb6 blb6 blbn6 0 0 vdd 0 write_driver
xwdb7 blb7 blbn7 0 0 vdd 0 write_driver
xwdb8 blb8 blbn8 0 0 vdd 0 write_driver
xwdb9 blb9 blbn9 0 0 vdd 0 write_driver
xwdb10 blb10 blbn10 0 0 vdd 0 write_driver
xwdb11 blb11 blbn11 0 0 vdd 0 write_driver
xwdb12 blb12 blbn12 0 0 vdd 0 write_driver
xwdb13 blb13 blbn13 0 0 vdd 0 write_driver
xwdb14 blb14 blbn14 0 0 vdd 0 write_driver
xwdb15 blb15 blbn15 0 0 vdd 0 write_driver
xwdbr rblb rblbn 0 0 vdd 0 write_driver

* dummy bitline holds: the timing block's PMOS from VDD (W 1, L 0.15), on while idle
xmdbla dbla 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdblb dblb 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The transient starts from the operating point, in which the bitlines sit at their idle level
* (the precharge NMOS's leakage-limited level, which they approach only slowly after an access)
* and the cells hold their checkerboard (.ic). benches/leakage_post.py averages the last 10 ns
* and fails if the current or a bitline still moves there.
.option noinit
.tran 0.5n 20n 0 1n
.control
save i(vddar) i(vdd) v(bla0) v(blan0) v(blb15) v(blbn15) v(dbla) v(dblb)
+ v(xarr.x_r0_c0.q) v(xarr.x_r0_c0.qb) v(xarr.x_r15_c15.q) v(xarr.x_r15_c15.qb)
+ v(xarr.x_r0_c15.q) v(xarr.x_r0_c15.qb) v(xarr.x_r15_c0.q) v(xarr.x_r15_c0.qb)
run
set wr_singlescale
set wr_vecnames
wrdata leakage.txt i(vddar) i(vdd) v(bla0) v(blan0) v(blb15) v(blbn15) v(dbla) v(dblb)
+ v(xarr.x_r0_c0.q) v(xarr.x_r0_c0.qb) v(xarr.x_r15_c15.q) v(xarr.x_r15_c15.qb)
+ v(xarr.x_r0_c15.q) v(xarr.x_r0_c15.qb) v(xarr.x_r15_c0.q) v(xarr.x_r15_c0.qb)
.endc
.end
