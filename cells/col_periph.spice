* col_periph: one column's read and write periphery for both ports: precharge and equalizer,
* sense amplifier and write driver of port A on BLA/BLAN and of port B on BLB/BLBN.
* The block to be drawn (common-centroid input pairs); until then its leaf cells are simulated as
* schematics with the wire loads that the top-level netlist adds.
.subckt col_periph bla blan blb blbn prea prena preb prenb saea saeb rela relb vbna vbnb wdena wdenb da db
+ souta soutb vdd vddar vss
XPA bla blan prea prena vddar vss precharge_eq
XPB blb blbn preb prenb vddar vss precharge_eq
XSA bla blan saea rela vbna souta vdd vss sense_amp
XSB blb blbn saeb relb vbnb soutb vdd vss sense_amp
XWA bla blan da wdena vdd vss write_driver
XWB blb blbn db wdenb vdd vss write_driver
.ends col_periph
