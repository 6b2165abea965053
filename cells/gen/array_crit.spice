* array: jiaport cell array, 16 x 16 bitcell, dummy bitlines DBLA/DBLB, wire capacitors.
* GENERATED FILE, not hand-written: typed out by scripts/gen_array.py
* (python3 scripts/gen_array.py); edit the script and run it again, not this file.
* Needs bitcell and bitcell_half (cells/bitcell.spice, cells/bitcell_half.spice).
* Dummy bitlines: k = 3 reading cells each (stored 0, gates on rwla / rwlb), 13 holding 1 with their access terminals on vddar and gates on vss.
* Wire capacitance, from the kit's Magic technology file sky130A.tech, extract section,
* nominal values (area aF/um^2 to substrate, fringe and sidewall aF/um; sidewall C * L /
* (spacing + offset)):
*   metal2 area 17.5, fringe 37.76, sidewall 50.0 offset 0.3 um
*   metal1 area 25.78, fringe 40.57
* Bitline: metal2, 48 um (16 cells at 3.0 um), 0.14 um wide at 0.14 um spacing,
*   2 segments: to ground 3.743 fF, to each neighbour 5.455 fF (a line has two neighbours)
* Wordline: metal1, 61.2 um (17 cells at 3.6 um, an estimate), 0.14 um wide: 5.187 fF to ground
* Track order in a column: BLA BLAN VSS BLB BLBN VSS(shield); a VSS shield at the left edge.
* Replica column (far end of the wordlines): every row's cell stores 1 on rail-tied halves, so
* the addressed row's replica cell pulls RBLAN (RBLBN) exactly as a real cell on that wordline.
* array_crit: full cells in columns 14 and 15 only; the others hold bitcell_load
* (access devices on rail-tied storage, checkerboard).
.subckt array_crit
+ bla0 bla1 bla2 bla3 bla4 bla5 bla6 bla7 bla8 bla9 bla10 bla11
+ bla12 bla13 bla14 bla15 blan0 blan1 blan2 blan3 blan4 blan5 blan6 blan7
+ blan8 blan9 blan10 blan11 blan12 blan13 blan14 blan15 blb0 blb1 blb2 blb3
+ blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blbn0 blbn1 blbn2 blbn3 blbn4 blbn5 blbn6 blbn7 blbn8 blbn9 blbn10 blbn11
+ blbn12 blbn13 blbn14 blbn15 wla0 wla1 wla2 wla3 wla4 wla5 wla6 wla7
+ wla8 wla9 wla10 wla11 wla12 wla13 wla14 wla15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ rwla rwlb dbla dblb rbla rblan rblb rblbn vddar vss
* cells: row r on wla<r>/wlb<r>, column c on bla<c> blan<c> blb<c> blbn<c>
x_r0_c0 bla0 blan0 blb0 blbn0 wla0 wlb0 vss vddar vss bitcell_load
x_r0_c1 bla1 blan1 blb1 blbn1 wla0 wlb0 vddar vss vss bitcell_load
x_r0_c2 bla2 blan2 blb2 blbn2 wla0 wlb0 vss vddar vss bitcell_load
x_r0_c3 bla3 blan3 blb3 blbn3 wla0 wlb0 vddar vss vss bitcell_load
x_r0_c4 bla4 blan4 blb4 blbn4 wla0 wlb0 vss vddar vss bitcell_load
x_r0_c5 bla5 blan5 blb5 blbn5 wla0 wlb0 vddar vss vss bitcell_load
x_r0_c6 bla6 blan6 blb6 blbn6 wla0 wlb0 vss vddar vss bitcell_load
x_r0_c7 bla7 blan7 blb7 blbn7 wla0 wlb0 vddar vss vss bitcell_load
x_r0_c8 bla8 blan8 blb8 blbn8 wla0 wlb0 vss vddar vss bitcell_load
x_r0_c9 bla9 blan9 blb9 blbn9 wla0 wlb0 vddar vss vss bitcell_load
x_r0_c10 bla10 blan10 blb10 blbn10 wla0 wlb0 vss vddar vss bitcell_load
x_r0_c11 bla11 blan11 blb11 blbn11 wla0 wlb0 vddar vss vss bitcell_load
x_r0_c12 bla12 blan12 blb12 blbn12 wla0 wlb0 vss vddar vss bitcell_load
x_r0_c13 bla13 blan13 blb13 blbn13 wla0 wlb0 vddar vss vss bitcell_load
x_r0_c14 bla14 blan14 blb14 blbn14 wla0 wlb0 vddar vss bitcell
x_r0_c15 bla15 blan15 blb15 blbn15 wla0 wlb0 vddar vss bitcell
x_r1_c0 bla0 blan0 blb0 blbn0 wla1 wlb1 vddar vss vss bitcell_load
x_r1_c1 bla1 blan1 blb1 blbn1 wla1 wlb1 vss vddar vss bitcell_load
x_r1_c2 bla2 blan2 blb2 blbn2 wla1 wlb1 vddar vss vss bitcell_load
x_r1_c3 bla3 blan3 blb3 blbn3 wla1 wlb1 vss vddar vss bitcell_load
x_r1_c4 bla4 blan4 blb4 blbn4 wla1 wlb1 vddar vss vss bitcell_load
x_r1_c5 bla5 blan5 blb5 blbn5 wla1 wlb1 vss vddar vss bitcell_load
x_r1_c6 bla6 blan6 blb6 blbn6 wla1 wlb1 vddar vss vss bitcell_load
x_r1_c7 bla7 blan7 blb7 blbn7 wla1 wlb1 vss vddar vss bitcell_load
x_r1_c8 bla8 blan8 blb8 blbn8 wla1 wlb1 vddar vss vss bitcell_load
x_r1_c9 bla9 blan9 blb9 blbn9 wla1 wlb1 vss vddar vss bitcell_load
x_r1_c10 bla10 blan10 blb10 blbn10 wla1 wlb1 vddar vss vss bitcell_load
x_r1_c11 bla11 blan11 blb11 blbn11 wla1 wlb1 vss vddar vss bitcell_load
x_r1_c12 bla12 blan12 blb12 blbn12 wla1 wlb1 vddar vss vss bitcell_load
x_r1_c13 bla13 blan13 blb13 blbn13 wla1 wlb1 vss vddar vss bitcell_load
x_r1_c14 bla14 blan14 blb14 blbn14 wla1 wlb1 vddar vss bitcell
x_r1_c15 bla15 blan15 blb15 blbn15 wla1 wlb1 vddar vss bitcell
x_r2_c0 bla0 blan0 blb0 blbn0 wla2 wlb2 vss vddar vss bitcell_load
x_r2_c1 bla1 blan1 blb1 blbn1 wla2 wlb2 vddar vss vss bitcell_load
x_r2_c2 bla2 blan2 blb2 blbn2 wla2 wlb2 vss vddar vss bitcell_load
x_r2_c3 bla3 blan3 blb3 blbn3 wla2 wlb2 vddar vss vss bitcell_load
x_r2_c4 bla4 blan4 blb4 blbn4 wla2 wlb2 vss vddar vss bitcell_load
x_r2_c5 bla5 blan5 blb5 blbn5 wla2 wlb2 vddar vss vss bitcell_load
x_r2_c6 bla6 blan6 blb6 blbn6 wla2 wlb2 vss vddar vss bitcell_load
x_r2_c7 bla7 blan7 blb7 blbn7 wla2 wlb2 vddar vss vss bitcell_load
x_r2_c8 bla8 blan8 blb8 blbn8 wla2 wlb2 vss vddar vss bitcell_load
x_r2_c9 bla9 blan9 blb9 blbn9 wla2 wlb2 vddar vss vss bitcell_load
x_r2_c10 bla10 blan10 blb10 blbn10 wla2 wlb2 vss vddar vss bitcell_load
x_r2_c11 bla11 blan11 blb11 blbn11 wla2 wlb2 vddar vss vss bitcell_load
x_r2_c12 bla12 blan12 blb12 blbn12 wla2 wlb2 vss vddar vss bitcell_load
x_r2_c13 bla13 blan13 blb13 blbn13 wla2 wlb2 vddar vss vss bitcell_load
x_r2_c14 bla14 blan14 blb14 blbn14 wla2 wlb2 vddar vss bitcell
x_r2_c15 bla15 blan15 blb15 blbn15 wla2 wlb2 vddar vss bitcell
x_r3_c0 bla0 blan0 blb0 blbn0 wla3 wlb3 vddar vss vss bitcell_load
x_r3_c1 bla1 blan1 blb1 blbn1 wla3 wlb3 vss vddar vss bitcell_load
x_r3_c2 bla2 blan2 blb2 blbn2 wla3 wlb3 vddar vss vss bitcell_load
x_r3_c3 bla3 blan3 blb3 blbn3 wla3 wlb3 vss vddar vss bitcell_load
x_r3_c4 bla4 blan4 blb4 blbn4 wla3 wlb3 vddar vss vss bitcell_load
x_r3_c5 bla5 blan5 blb5 blbn5 wla3 wlb3 vss vddar vss bitcell_load
x_r3_c6 bla6 blan6 blb6 blbn6 wla3 wlb3 vddar vss vss bitcell_load
x_r3_c7 bla7 blan7 blb7 blbn7 wla3 wlb3 vss vddar vss bitcell_load
x_r3_c8 bla8 blan8 blb8 blbn8 wla3 wlb3 vddar vss vss bitcell_load
x_r3_c9 bla9 blan9 blb9 blbn9 wla3 wlb3 vss vddar vss bitcell_load
x_r3_c10 bla10 blan10 blb10 blbn10 wla3 wlb3 vddar vss vss bitcell_load
x_r3_c11 bla11 blan11 blb11 blbn11 wla3 wlb3 vss vddar vss bitcell_load
x_r3_c12 bla12 blan12 blb12 blbn12 wla3 wlb3 vddar vss vss bitcell_load
x_r3_c13 bla13 blan13 blb13 blbn13 wla3 wlb3 vss vddar vss bitcell_load
x_r3_c14 bla14 blan14 blb14 blbn14 wla3 wlb3 vddar vss bitcell
x_r3_c15 bla15 blan15 blb15 blbn15 wla3 wlb3 vddar vss bitcell
x_r4_c0 bla0 blan0 blb0 blbn0 wla4 wlb4 vss vddar vss bitcell_load
x_r4_c1 bla1 blan1 blb1 blbn1 wla4 wlb4 vddar vss vss bitcell_load
x_r4_c2 bla2 blan2 blb2 blbn2 wla4 wlb4 vss vddar vss bitcell_load
x_r4_c3 bla3 blan3 blb3 blbn3 wla4 wlb4 vddar vss vss bitcell_load
x_r4_c4 bla4 blan4 blb4 blbn4 wla4 wlb4 vss vddar vss bitcell_load
x_r4_c5 bla5 blan5 blb5 blbn5 wla4 wlb4 vddar vss vss bitcell_load
x_r4_c6 bla6 blan6 blb6 blbn6 wla4 wlb4 vss vddar vss bitcell_load
x_r4_c7 bla7 blan7 blb7 blbn7 wla4 wlb4 vddar vss vss bitcell_load
x_r4_c8 bla8 blan8 blb8 blbn8 wla4 wlb4 vss vddar vss bitcell_load
x_r4_c9 bla9 blan9 blb9 blbn9 wla4 wlb4 vddar vss vss bitcell_load
x_r4_c10 bla10 blan10 blb10 blbn10 wla4 wlb4 vss vddar vss bitcell_load
x_r4_c11 bla11 blan11 blb11 blbn11 wla4 wlb4 vddar vss vss bitcell_load
x_r4_c12 bla12 blan12 blb12 blbn12 wla4 wlb4 vss vddar vss bitcell_load
x_r4_c13 bla13 blan13 blb13 blbn13 wla4 wlb4 vddar vss vss bitcell_load
x_r4_c14 bla14 blan14 blb14 blbn14 wla4 wlb4 vddar vss bitcell
x_r4_c15 bla15 blan15 blb15 blbn15 wla4 wlb4 vddar vss bitcell
x_r5_c0 bla0 blan0 blb0 blbn0 wla5 wlb5 vddar vss vss bitcell_load
x_r5_c1 bla1 blan1 blb1 blbn1 wla5 wlb5 vss vddar vss bitcell_load
x_r5_c2 bla2 blan2 blb2 blbn2 wla5 wlb5 vddar vss vss bitcell_load
x_r5_c3 bla3 blan3 blb3 blbn3 wla5 wlb5 vss vddar vss bitcell_load
x_r5_c4 bla4 blan4 blb4 blbn4 wla5 wlb5 vddar vss vss bitcell_load
x_r5_c5 bla5 blan5 blb5 blbn5 wla5 wlb5 vss vddar vss bitcell_load
x_r5_c6 bla6 blan6 blb6 blbn6 wla5 wlb5 vddar vss vss bitcell_load
x_r5_c7 bla7 blan7 blb7 blbn7 wla5 wlb5 vss vddar vss bitcell_load
x_r5_c8 bla8 blan8 blb8 blbn8 wla5 wlb5 vddar vss vss bitcell_load
x_r5_c9 bla9 blan9 blb9 blbn9 wla5 wlb5 vss vddar vss bitcell_load
x_r5_c10 bla10 blan10 blb10 blbn10 wla5 wlb5 vddar vss vss bitcell_load
x_r5_c11 bla11 blan11 blb11 blbn11 wla5 wlb5 vss vddar vss bitcell_load
x_r5_c12 bla12 blan12 blb12 blbn12 wla5 wlb5 vddar vss vss bitcell_load
x_r5_c13 bla13 blan13 blb13 blbn13 wla5 wlb5 vss vddar vss bitcell_load
x_r5_c14 bla14 blan14 blb14 blbn14 wla5 wlb5 vddar vss bitcell
x_r5_c15 bla15 blan15 blb15 blbn15 wla5 wlb5 vddar vss bitcell
x_r6_c0 bla0 blan0 blb0 blbn0 wla6 wlb6 vss vddar vss bitcell_load
x_r6_c1 bla1 blan1 blb1 blbn1 wla6 wlb6 vddar vss vss bitcell_load
x_r6_c2 bla2 blan2 blb2 blbn2 wla6 wlb6 vss vddar vss bitcell_load
x_r6_c3 bla3 blan3 blb3 blbn3 wla6 wlb6 vddar vss vss bitcell_load
x_r6_c4 bla4 blan4 blb4 blbn4 wla6 wlb6 vss vddar vss bitcell_load
x_r6_c5 bla5 blan5 blb5 blbn5 wla6 wlb6 vddar vss vss bitcell_load
x_r6_c6 bla6 blan6 blb6 blbn6 wla6 wlb6 vss vddar vss bitcell_load
x_r6_c7 bla7 blan7 blb7 blbn7 wla6 wlb6 vddar vss vss bitcell_load
x_r6_c8 bla8 blan8 blb8 blbn8 wla6 wlb6 vss vddar vss bitcell_load
x_r6_c9 bla9 blan9 blb9 blbn9 wla6 wlb6 vddar vss vss bitcell_load
x_r6_c10 bla10 blan10 blb10 blbn10 wla6 wlb6 vss vddar vss bitcell_load
x_r6_c11 bla11 blan11 blb11 blbn11 wla6 wlb6 vddar vss vss bitcell_load
x_r6_c12 bla12 blan12 blb12 blbn12 wla6 wlb6 vss vddar vss bitcell_load
x_r6_c13 bla13 blan13 blb13 blbn13 wla6 wlb6 vddar vss vss bitcell_load
x_r6_c14 bla14 blan14 blb14 blbn14 wla6 wlb6 vddar vss bitcell
x_r6_c15 bla15 blan15 blb15 blbn15 wla6 wlb6 vddar vss bitcell
x_r7_c0 bla0 blan0 blb0 blbn0 wla7 wlb7 vddar vss vss bitcell_load
x_r7_c1 bla1 blan1 blb1 blbn1 wla7 wlb7 vss vddar vss bitcell_load
x_r7_c2 bla2 blan2 blb2 blbn2 wla7 wlb7 vddar vss vss bitcell_load
x_r7_c3 bla3 blan3 blb3 blbn3 wla7 wlb7 vss vddar vss bitcell_load
x_r7_c4 bla4 blan4 blb4 blbn4 wla7 wlb7 vddar vss vss bitcell_load
x_r7_c5 bla5 blan5 blb5 blbn5 wla7 wlb7 vss vddar vss bitcell_load
x_r7_c6 bla6 blan6 blb6 blbn6 wla7 wlb7 vddar vss vss bitcell_load
x_r7_c7 bla7 blan7 blb7 blbn7 wla7 wlb7 vss vddar vss bitcell_load
x_r7_c8 bla8 blan8 blb8 blbn8 wla7 wlb7 vddar vss vss bitcell_load
x_r7_c9 bla9 blan9 blb9 blbn9 wla7 wlb7 vss vddar vss bitcell_load
x_r7_c10 bla10 blan10 blb10 blbn10 wla7 wlb7 vddar vss vss bitcell_load
x_r7_c11 bla11 blan11 blb11 blbn11 wla7 wlb7 vss vddar vss bitcell_load
x_r7_c12 bla12 blan12 blb12 blbn12 wla7 wlb7 vddar vss vss bitcell_load
x_r7_c13 bla13 blan13 blb13 blbn13 wla7 wlb7 vss vddar vss bitcell_load
x_r7_c14 bla14 blan14 blb14 blbn14 wla7 wlb7 vddar vss bitcell
x_r7_c15 bla15 blan15 blb15 blbn15 wla7 wlb7 vddar vss bitcell
x_r8_c0 bla0 blan0 blb0 blbn0 wla8 wlb8 vss vddar vss bitcell_load
x_r8_c1 bla1 blan1 blb1 blbn1 wla8 wlb8 vddar vss vss bitcell_load
x_r8_c2 bla2 blan2 blb2 blbn2 wla8 wlb8 vss vddar vss bitcell_load
x_r8_c3 bla3 blan3 blb3 blbn3 wla8 wlb8 vddar vss vss bitcell_load
x_r8_c4 bla4 blan4 blb4 blbn4 wla8 wlb8 vss vddar vss bitcell_load
x_r8_c5 bla5 blan5 blb5 blbn5 wla8 wlb8 vddar vss vss bitcell_load
x_r8_c6 bla6 blan6 blb6 blbn6 wla8 wlb8 vss vddar vss bitcell_load
x_r8_c7 bla7 blan7 blb7 blbn7 wla8 wlb8 vddar vss vss bitcell_load
x_r8_c8 bla8 blan8 blb8 blbn8 wla8 wlb8 vss vddar vss bitcell_load
x_r8_c9 bla9 blan9 blb9 blbn9 wla8 wlb8 vddar vss vss bitcell_load
x_r8_c10 bla10 blan10 blb10 blbn10 wla8 wlb8 vss vddar vss bitcell_load
x_r8_c11 bla11 blan11 blb11 blbn11 wla8 wlb8 vddar vss vss bitcell_load
x_r8_c12 bla12 blan12 blb12 blbn12 wla8 wlb8 vss vddar vss bitcell_load
x_r8_c13 bla13 blan13 blb13 blbn13 wla8 wlb8 vddar vss vss bitcell_load
x_r8_c14 bla14 blan14 blb14 blbn14 wla8 wlb8 vddar vss bitcell
x_r8_c15 bla15 blan15 blb15 blbn15 wla8 wlb8 vddar vss bitcell
x_r9_c0 bla0 blan0 blb0 blbn0 wla9 wlb9 vddar vss vss bitcell_load
x_r9_c1 bla1 blan1 blb1 blbn1 wla9 wlb9 vss vddar vss bitcell_load
x_r9_c2 bla2 blan2 blb2 blbn2 wla9 wlb9 vddar vss vss bitcell_load
x_r9_c3 bla3 blan3 blb3 blbn3 wla9 wlb9 vss vddar vss bitcell_load
x_r9_c4 bla4 blan4 blb4 blbn4 wla9 wlb9 vddar vss vss bitcell_load
x_r9_c5 bla5 blan5 blb5 blbn5 wla9 wlb9 vss vddar vss bitcell_load
x_r9_c6 bla6 blan6 blb6 blbn6 wla9 wlb9 vddar vss vss bitcell_load
x_r9_c7 bla7 blan7 blb7 blbn7 wla9 wlb9 vss vddar vss bitcell_load
x_r9_c8 bla8 blan8 blb8 blbn8 wla9 wlb9 vddar vss vss bitcell_load
x_r9_c9 bla9 blan9 blb9 blbn9 wla9 wlb9 vss vddar vss bitcell_load
x_r9_c10 bla10 blan10 blb10 blbn10 wla9 wlb9 vddar vss vss bitcell_load
x_r9_c11 bla11 blan11 blb11 blbn11 wla9 wlb9 vss vddar vss bitcell_load
x_r9_c12 bla12 blan12 blb12 blbn12 wla9 wlb9 vddar vss vss bitcell_load
x_r9_c13 bla13 blan13 blb13 blbn13 wla9 wlb9 vss vddar vss bitcell_load
x_r9_c14 bla14 blan14 blb14 blbn14 wla9 wlb9 vddar vss bitcell
x_r9_c15 bla15 blan15 blb15 blbn15 wla9 wlb9 vddar vss bitcell
x_r10_c0 bla0 blan0 blb0 blbn0 wla10 wlb10 vss vddar vss bitcell_load
x_r10_c1 bla1 blan1 blb1 blbn1 wla10 wlb10 vddar vss vss bitcell_load
x_r10_c2 bla2 blan2 blb2 blbn2 wla10 wlb10 vss vddar vss bitcell_load
x_r10_c3 bla3 blan3 blb3 blbn3 wla10 wlb10 vddar vss vss bitcell_load
x_r10_c4 bla4 blan4 blb4 blbn4 wla10 wlb10 vss vddar vss bitcell_load
x_r10_c5 bla5 blan5 blb5 blbn5 wla10 wlb10 vddar vss vss bitcell_load
x_r10_c6 bla6 blan6 blb6 blbn6 wla10 wlb10 vss vddar vss bitcell_load
x_r10_c7 bla7 blan7 blb7 blbn7 wla10 wlb10 vddar vss vss bitcell_load
x_r10_c8 bla8 blan8 blb8 blbn8 wla10 wlb10 vss vddar vss bitcell_load
x_r10_c9 bla9 blan9 blb9 blbn9 wla10 wlb10 vddar vss vss bitcell_load
x_r10_c10 bla10 blan10 blb10 blbn10 wla10 wlb10 vss vddar vss bitcell_load
x_r10_c11 bla11 blan11 blb11 blbn11 wla10 wlb10 vddar vss vss bitcell_load
x_r10_c12 bla12 blan12 blb12 blbn12 wla10 wlb10 vss vddar vss bitcell_load
x_r10_c13 bla13 blan13 blb13 blbn13 wla10 wlb10 vddar vss vss bitcell_load
x_r10_c14 bla14 blan14 blb14 blbn14 wla10 wlb10 vddar vss bitcell
x_r10_c15 bla15 blan15 blb15 blbn15 wla10 wlb10 vddar vss bitcell
x_r11_c0 bla0 blan0 blb0 blbn0 wla11 wlb11 vddar vss vss bitcell_load
x_r11_c1 bla1 blan1 blb1 blbn1 wla11 wlb11 vss vddar vss bitcell_load
x_r11_c2 bla2 blan2 blb2 blbn2 wla11 wlb11 vddar vss vss bitcell_load
x_r11_c3 bla3 blan3 blb3 blbn3 wla11 wlb11 vss vddar vss bitcell_load
x_r11_c4 bla4 blan4 blb4 blbn4 wla11 wlb11 vddar vss vss bitcell_load
x_r11_c5 bla5 blan5 blb5 blbn5 wla11 wlb11 vss vddar vss bitcell_load
x_r11_c6 bla6 blan6 blb6 blbn6 wla11 wlb11 vddar vss vss bitcell_load
x_r11_c7 bla7 blan7 blb7 blbn7 wla11 wlb11 vss vddar vss bitcell_load
x_r11_c8 bla8 blan8 blb8 blbn8 wla11 wlb11 vddar vss vss bitcell_load
x_r11_c9 bla9 blan9 blb9 blbn9 wla11 wlb11 vss vddar vss bitcell_load
x_r11_c10 bla10 blan10 blb10 blbn10 wla11 wlb11 vddar vss vss bitcell_load
x_r11_c11 bla11 blan11 blb11 blbn11 wla11 wlb11 vss vddar vss bitcell_load
x_r11_c12 bla12 blan12 blb12 blbn12 wla11 wlb11 vddar vss vss bitcell_load
x_r11_c13 bla13 blan13 blb13 blbn13 wla11 wlb11 vss vddar vss bitcell_load
x_r11_c14 bla14 blan14 blb14 blbn14 wla11 wlb11 vddar vss bitcell
x_r11_c15 bla15 blan15 blb15 blbn15 wla11 wlb11 vddar vss bitcell
x_r12_c0 bla0 blan0 blb0 blbn0 wla12 wlb12 vss vddar vss bitcell_load
x_r12_c1 bla1 blan1 blb1 blbn1 wla12 wlb12 vddar vss vss bitcell_load
x_r12_c2 bla2 blan2 blb2 blbn2 wla12 wlb12 vss vddar vss bitcell_load
x_r12_c3 bla3 blan3 blb3 blbn3 wla12 wlb12 vddar vss vss bitcell_load
x_r12_c4 bla4 blan4 blb4 blbn4 wla12 wlb12 vss vddar vss bitcell_load
x_r12_c5 bla5 blan5 blb5 blbn5 wla12 wlb12 vddar vss vss bitcell_load
x_r12_c6 bla6 blan6 blb6 blbn6 wla12 wlb12 vss vddar vss bitcell_load
x_r12_c7 bla7 blan7 blb7 blbn7 wla12 wlb12 vddar vss vss bitcell_load
x_r12_c8 bla8 blan8 blb8 blbn8 wla12 wlb12 vss vddar vss bitcell_load
x_r12_c9 bla9 blan9 blb9 blbn9 wla12 wlb12 vddar vss vss bitcell_load
x_r12_c10 bla10 blan10 blb10 blbn10 wla12 wlb12 vss vddar vss bitcell_load
x_r12_c11 bla11 blan11 blb11 blbn11 wla12 wlb12 vddar vss vss bitcell_load
x_r12_c12 bla12 blan12 blb12 blbn12 wla12 wlb12 vss vddar vss bitcell_load
x_r12_c13 bla13 blan13 blb13 blbn13 wla12 wlb12 vddar vss vss bitcell_load
x_r12_c14 bla14 blan14 blb14 blbn14 wla12 wlb12 vddar vss bitcell
x_r12_c15 bla15 blan15 blb15 blbn15 wla12 wlb12 vddar vss bitcell
x_r13_c0 bla0 blan0 blb0 blbn0 wla13 wlb13 vddar vss vss bitcell_load
x_r13_c1 bla1 blan1 blb1 blbn1 wla13 wlb13 vss vddar vss bitcell_load
x_r13_c2 bla2 blan2 blb2 blbn2 wla13 wlb13 vddar vss vss bitcell_load
x_r13_c3 bla3 blan3 blb3 blbn3 wla13 wlb13 vss vddar vss bitcell_load
x_r13_c4 bla4 blan4 blb4 blbn4 wla13 wlb13 vddar vss vss bitcell_load
x_r13_c5 bla5 blan5 blb5 blbn5 wla13 wlb13 vss vddar vss bitcell_load
x_r13_c6 bla6 blan6 blb6 blbn6 wla13 wlb13 vddar vss vss bitcell_load
x_r13_c7 bla7 blan7 blb7 blbn7 wla13 wlb13 vss vddar vss bitcell_load
x_r13_c8 bla8 blan8 blb8 blbn8 wla13 wlb13 vddar vss vss bitcell_load
x_r13_c9 bla9 blan9 blb9 blbn9 wla13 wlb13 vss vddar vss bitcell_load
x_r13_c10 bla10 blan10 blb10 blbn10 wla13 wlb13 vddar vss vss bitcell_load
x_r13_c11 bla11 blan11 blb11 blbn11 wla13 wlb13 vss vddar vss bitcell_load
x_r13_c12 bla12 blan12 blb12 blbn12 wla13 wlb13 vddar vss vss bitcell_load
x_r13_c13 bla13 blan13 blb13 blbn13 wla13 wlb13 vss vddar vss bitcell_load
x_r13_c14 bla14 blan14 blb14 blbn14 wla13 wlb13 vddar vss bitcell
x_r13_c15 bla15 blan15 blb15 blbn15 wla13 wlb13 vddar vss bitcell
x_r14_c0 bla0 blan0 blb0 blbn0 wla14 wlb14 vss vddar vss bitcell_load
x_r14_c1 bla1 blan1 blb1 blbn1 wla14 wlb14 vddar vss vss bitcell_load
x_r14_c2 bla2 blan2 blb2 blbn2 wla14 wlb14 vss vddar vss bitcell_load
x_r14_c3 bla3 blan3 blb3 blbn3 wla14 wlb14 vddar vss vss bitcell_load
x_r14_c4 bla4 blan4 blb4 blbn4 wla14 wlb14 vss vddar vss bitcell_load
x_r14_c5 bla5 blan5 blb5 blbn5 wla14 wlb14 vddar vss vss bitcell_load
x_r14_c6 bla6 blan6 blb6 blbn6 wla14 wlb14 vss vddar vss bitcell_load
x_r14_c7 bla7 blan7 blb7 blbn7 wla14 wlb14 vddar vss vss bitcell_load
x_r14_c8 bla8 blan8 blb8 blbn8 wla14 wlb14 vss vddar vss bitcell_load
x_r14_c9 bla9 blan9 blb9 blbn9 wla14 wlb14 vddar vss vss bitcell_load
x_r14_c10 bla10 blan10 blb10 blbn10 wla14 wlb14 vss vddar vss bitcell_load
x_r14_c11 bla11 blan11 blb11 blbn11 wla14 wlb14 vddar vss vss bitcell_load
x_r14_c12 bla12 blan12 blb12 blbn12 wla14 wlb14 vss vddar vss bitcell_load
x_r14_c13 bla13 blan13 blb13 blbn13 wla14 wlb14 vddar vss vss bitcell_load
x_r14_c14 bla14 blan14 blb14 blbn14 wla14 wlb14 vddar vss bitcell
x_r14_c15 bla15 blan15 blb15 blbn15 wla14 wlb14 vddar vss bitcell
x_r15_c0 bla0 blan0 blb0 blbn0 wla15 wlb15 vddar vss vss bitcell_load
x_r15_c1 bla1 blan1 blb1 blbn1 wla15 wlb15 vss vddar vss bitcell_load
x_r15_c2 bla2 blan2 blb2 blbn2 wla15 wlb15 vddar vss vss bitcell_load
x_r15_c3 bla3 blan3 blb3 blbn3 wla15 wlb15 vss vddar vss bitcell_load
x_r15_c4 bla4 blan4 blb4 blbn4 wla15 wlb15 vddar vss vss bitcell_load
x_r15_c5 bla5 blan5 blb5 blbn5 wla15 wlb15 vss vddar vss bitcell_load
x_r15_c6 bla6 blan6 blb6 blbn6 wla15 wlb15 vddar vss vss bitcell_load
x_r15_c7 bla7 blan7 blb7 blbn7 wla15 wlb15 vss vddar vss bitcell_load
x_r15_c8 bla8 blan8 blb8 blbn8 wla15 wlb15 vddar vss vss bitcell_load
x_r15_c9 bla9 blan9 blb9 blbn9 wla15 wlb15 vss vddar vss bitcell_load
x_r15_c10 bla10 blan10 blb10 blbn10 wla15 wlb15 vddar vss vss bitcell_load
x_r15_c11 bla11 blan11 blb11 blbn11 wla15 wlb15 vss vddar vss bitcell_load
x_r15_c12 bla12 blan12 blb12 blbn12 wla15 wlb15 vddar vss vss bitcell_load
x_r15_c13 bla13 blan13 blb13 blbn13 wla15 wlb15 vss vddar vss bitcell_load
x_r15_c14 bla14 blan14 blb14 blbn14 wla15 wlb15 vddar vss bitcell
x_r15_c15 bla15 blan15 blb15 blbn15 wla15 wlb15 vddar vss bitcell
* dummy column: 16 cells (two halves each); the first k cells' stored-0 half (input at
* vddar) has its access drains on dbla / dblb and its gates on rwla / rwlb, and reads 0 on
* every access; every other half holds 1 with its access terminals on vddar and its gates
* on vss (a half storing 1 on dbl would hold it near 0.57 V and slow the detector)
x_dum0a dq0 vddar dbla dblb rwla rwlb vddar vss bitcell_half
x_dum0b dqb0 vss vddar vddar vss vss vddar vss bitcell_half
x_dum1a dq1 vddar dbla dblb rwla rwlb vddar vss bitcell_half
x_dum1b dqb1 vss vddar vddar vss vss vddar vss bitcell_half
x_dum2a dq2 vddar dbla dblb rwla rwlb vddar vss bitcell_half
x_dum2b dqb2 vss vddar vddar vss vss vddar vss bitcell_half
x_dum3a dq3 vss vddar vddar vss vss vddar vss bitcell_half
x_dum3b dqb3 vss vddar vddar vss vss vddar vss bitcell_half
x_dum4a dq4 vss vddar vddar vss vss vddar vss bitcell_half
x_dum4b dqb4 vss vddar vddar vss vss vddar vss bitcell_half
x_dum5a dq5 vss vddar vddar vss vss vddar vss bitcell_half
x_dum5b dqb5 vss vddar vddar vss vss vddar vss bitcell_half
x_dum6a dq6 vss vddar vddar vss vss vddar vss bitcell_half
x_dum6b dqb6 vss vddar vddar vss vss vddar vss bitcell_half
x_dum7a dq7 vss vddar vddar vss vss vddar vss bitcell_half
x_dum7b dqb7 vss vddar vddar vss vss vddar vss bitcell_half
x_dum8a dq8 vss vddar vddar vss vss vddar vss bitcell_half
x_dum8b dqb8 vss vddar vddar vss vss vddar vss bitcell_half
x_dum9a dq9 vss vddar vddar vss vss vddar vss bitcell_half
x_dum9b dqb9 vss vddar vddar vss vss vddar vss bitcell_half
x_dum10a dq10 vss vddar vddar vss vss vddar vss bitcell_half
x_dum10b dqb10 vss vddar vddar vss vss vddar vss bitcell_half
x_dum11a dq11 vss vddar vddar vss vss vddar vss bitcell_half
x_dum11b dqb11 vss vddar vddar vss vss vddar vss bitcell_half
x_dum12a dq12 vss vddar vddar vss vss vddar vss bitcell_half
x_dum12b dqb12 vss vddar vddar vss vss vddar vss bitcell_half
x_dum13a dq13 vss vddar vddar vss vss vddar vss bitcell_half
x_dum13b dqb13 vss vddar vddar vss vss vddar vss bitcell_half
x_dum14a dq14 vss vddar vddar vss vss vddar vss bitcell_half
x_dum14b dqb14 vss vddar vddar vss vss vddar vss bitcell_half
x_dum15a dq15 vss vddar vddar vss vss vddar vss bitcell_half
x_dum15b dqb15 vss vddar vddar vss vss vddar vss bitcell_half
* dummy bitlines: the capacitor that sets their load per reading cell
cdbla_eq dbla vss 10.10f
cdblb_eq dblb vss 0.80f
* replica column: on each row a 1 held by rail-tied halves (the 0 half pulls rblan, rblbn)
x_rep0a rq0 vss rbla rblb wla0 wlb0 vddar vss bitcell_half
x_rep0b rqb0 vddar rblan rblbn wla0 wlb0 vddar vss bitcell_half
x_rep1a rq1 vss rbla rblb wla1 wlb1 vddar vss bitcell_half
x_rep1b rqb1 vddar rblan rblbn wla1 wlb1 vddar vss bitcell_half
x_rep2a rq2 vss rbla rblb wla2 wlb2 vddar vss bitcell_half
x_rep2b rqb2 vddar rblan rblbn wla2 wlb2 vddar vss bitcell_half
x_rep3a rq3 vss rbla rblb wla3 wlb3 vddar vss bitcell_half
x_rep3b rqb3 vddar rblan rblbn wla3 wlb3 vddar vss bitcell_half
x_rep4a rq4 vss rbla rblb wla4 wlb4 vddar vss bitcell_half
x_rep4b rqb4 vddar rblan rblbn wla4 wlb4 vddar vss bitcell_half
x_rep5a rq5 vss rbla rblb wla5 wlb5 vddar vss bitcell_half
x_rep5b rqb5 vddar rblan rblbn wla5 wlb5 vddar vss bitcell_half
x_rep6a rq6 vss rbla rblb wla6 wlb6 vddar vss bitcell_half
x_rep6b rqb6 vddar rblan rblbn wla6 wlb6 vddar vss bitcell_half
x_rep7a rq7 vss rbla rblb wla7 wlb7 vddar vss bitcell_half
x_rep7b rqb7 vddar rblan rblbn wla7 wlb7 vddar vss bitcell_half
x_rep8a rq8 vss rbla rblb wla8 wlb8 vddar vss bitcell_half
x_rep8b rqb8 vddar rblan rblbn wla8 wlb8 vddar vss bitcell_half
x_rep9a rq9 vss rbla rblb wla9 wlb9 vddar vss bitcell_half
x_rep9b rqb9 vddar rblan rblbn wla9 wlb9 vddar vss bitcell_half
x_rep10a rq10 vss rbla rblb wla10 wlb10 vddar vss bitcell_half
x_rep10b rqb10 vddar rblan rblbn wla10 wlb10 vddar vss bitcell_half
x_rep11a rq11 vss rbla rblb wla11 wlb11 vddar vss bitcell_half
x_rep11b rqb11 vddar rblan rblbn wla11 wlb11 vddar vss bitcell_half
x_rep12a rq12 vss rbla rblb wla12 wlb12 vddar vss bitcell_half
x_rep12b rqb12 vddar rblan rblbn wla12 wlb12 vddar vss bitcell_half
x_rep13a rq13 vss rbla rblb wla13 wlb13 vddar vss bitcell_half
x_rep13b rqb13 vddar rblan rblbn wla13 wlb13 vddar vss bitcell_half
x_rep14a rq14 vss rbla rblb wla14 wlb14 vddar vss bitcell_half
x_rep14b rqb14 vddar rblan rblbn wla14 wlb14 vddar vss bitcell_half
x_rep15a rq15 vss rbla rblb wla15 wlb15 vddar vss bitcell_half
x_rep15b rqb15 vddar rblan rblbn wla15 wlb15 vddar vss bitcell_half
* bitline metal: every column, left edge shield first, then the replica column
cc0g_bla0_s0 bla0 vss 1.8713f
cc0g_blan0_s0 blan0 vss 1.8713f
cc0g_blb0_s0 blb0 vss 1.8713f
cc0g_blbn0_s0 blbn0 vss 1.8713f
cc0c_vss_bla0_s0 vss bla0 2.7273f
cc0c_bla0_blan0_s0 bla0 blan0 2.7273f
cc0c_blan0_vss_s0 blan0 vss 2.7273f
cc0c_vss_blb0_s0 vss blb0 2.7273f
cc0c_blb0_blbn0_s0 blb0 blbn0 2.7273f
cc0c_blbn0_vss_s0 blbn0 vss 2.7273f
cc0g_bla0_s1 bla0 vss 1.8713f
cc0g_blan0_s1 blan0 vss 1.8713f
cc0g_blb0_s1 blb0 vss 1.8713f
cc0g_blbn0_s1 blbn0 vss 1.8713f
cc0c_vss_bla0_s1 vss bla0 2.7273f
cc0c_bla0_blan0_s1 bla0 blan0 2.7273f
cc0c_blan0_vss_s1 blan0 vss 2.7273f
cc0c_vss_blb0_s1 vss blb0 2.7273f
cc0c_blb0_blbn0_s1 blb0 blbn0 2.7273f
cc0c_blbn0_vss_s1 blbn0 vss 2.7273f
cc1g_bla1_s0 bla1 vss 1.8713f
cc1g_blan1_s0 blan1 vss 1.8713f
cc1g_blb1_s0 blb1 vss 1.8713f
cc1g_blbn1_s0 blbn1 vss 1.8713f
cc1c_vss_bla1_s0 vss bla1 2.7273f
cc1c_bla1_blan1_s0 bla1 blan1 2.7273f
cc1c_blan1_vss_s0 blan1 vss 2.7273f
cc1c_vss_blb1_s0 vss blb1 2.7273f
cc1c_blb1_blbn1_s0 blb1 blbn1 2.7273f
cc1c_blbn1_vss_s0 blbn1 vss 2.7273f
cc1g_bla1_s1 bla1 vss 1.8713f
cc1g_blan1_s1 blan1 vss 1.8713f
cc1g_blb1_s1 blb1 vss 1.8713f
cc1g_blbn1_s1 blbn1 vss 1.8713f
cc1c_vss_bla1_s1 vss bla1 2.7273f
cc1c_bla1_blan1_s1 bla1 blan1 2.7273f
cc1c_blan1_vss_s1 blan1 vss 2.7273f
cc1c_vss_blb1_s1 vss blb1 2.7273f
cc1c_blb1_blbn1_s1 blb1 blbn1 2.7273f
cc1c_blbn1_vss_s1 blbn1 vss 2.7273f
cc2g_bla2_s0 bla2 vss 1.8713f
cc2g_blan2_s0 blan2 vss 1.8713f
cc2g_blb2_s0 blb2 vss 1.8713f
cc2g_blbn2_s0 blbn2 vss 1.8713f
cc2c_vss_bla2_s0 vss bla2 2.7273f
cc2c_bla2_blan2_s0 bla2 blan2 2.7273f
cc2c_blan2_vss_s0 blan2 vss 2.7273f
cc2c_vss_blb2_s0 vss blb2 2.7273f
cc2c_blb2_blbn2_s0 blb2 blbn2 2.7273f
cc2c_blbn2_vss_s0 blbn2 vss 2.7273f
cc2g_bla2_s1 bla2 vss 1.8713f
cc2g_blan2_s1 blan2 vss 1.8713f
cc2g_blb2_s1 blb2 vss 1.8713f
cc2g_blbn2_s1 blbn2 vss 1.8713f
cc2c_vss_bla2_s1 vss bla2 2.7273f
cc2c_bla2_blan2_s1 bla2 blan2 2.7273f
cc2c_blan2_vss_s1 blan2 vss 2.7273f
cc2c_vss_blb2_s1 vss blb2 2.7273f
cc2c_blb2_blbn2_s1 blb2 blbn2 2.7273f
cc2c_blbn2_vss_s1 blbn2 vss 2.7273f
cc3g_bla3_s0 bla3 vss 1.8713f
cc3g_blan3_s0 blan3 vss 1.8713f
cc3g_blb3_s0 blb3 vss 1.8713f
cc3g_blbn3_s0 blbn3 vss 1.8713f
cc3c_vss_bla3_s0 vss bla3 2.7273f
cc3c_bla3_blan3_s0 bla3 blan3 2.7273f
cc3c_blan3_vss_s0 blan3 vss 2.7273f
cc3c_vss_blb3_s0 vss blb3 2.7273f
cc3c_blb3_blbn3_s0 blb3 blbn3 2.7273f
cc3c_blbn3_vss_s0 blbn3 vss 2.7273f
cc3g_bla3_s1 bla3 vss 1.8713f
cc3g_blan3_s1 blan3 vss 1.8713f
cc3g_blb3_s1 blb3 vss 1.8713f
cc3g_blbn3_s1 blbn3 vss 1.8713f
cc3c_vss_bla3_s1 vss bla3 2.7273f
cc3c_bla3_blan3_s1 bla3 blan3 2.7273f
cc3c_blan3_vss_s1 blan3 vss 2.7273f
cc3c_vss_blb3_s1 vss blb3 2.7273f
cc3c_blb3_blbn3_s1 blb3 blbn3 2.7273f
cc3c_blbn3_vss_s1 blbn3 vss 2.7273f
cc4g_bla4_s0 bla4 vss 1.8713f
cc4g_blan4_s0 blan4 vss 1.8713f
cc4g_blb4_s0 blb4 vss 1.8713f
cc4g_blbn4_s0 blbn4 vss 1.8713f
cc4c_vss_bla4_s0 vss bla4 2.7273f
cc4c_bla4_blan4_s0 bla4 blan4 2.7273f
cc4c_blan4_vss_s0 blan4 vss 2.7273f
cc4c_vss_blb4_s0 vss blb4 2.7273f
cc4c_blb4_blbn4_s0 blb4 blbn4 2.7273f
cc4c_blbn4_vss_s0 blbn4 vss 2.7273f
cc4g_bla4_s1 bla4 vss 1.8713f
cc4g_blan4_s1 blan4 vss 1.8713f
cc4g_blb4_s1 blb4 vss 1.8713f
cc4g_blbn4_s1 blbn4 vss 1.8713f
cc4c_vss_bla4_s1 vss bla4 2.7273f
cc4c_bla4_blan4_s1 bla4 blan4 2.7273f
cc4c_blan4_vss_s1 blan4 vss 2.7273f
cc4c_vss_blb4_s1 vss blb4 2.7273f
cc4c_blb4_blbn4_s1 blb4 blbn4 2.7273f
cc4c_blbn4_vss_s1 blbn4 vss 2.7273f
cc5g_bla5_s0 bla5 vss 1.8713f
cc5g_blan5_s0 blan5 vss 1.8713f
cc5g_blb5_s0 blb5 vss 1.8713f
cc5g_blbn5_s0 blbn5 vss 1.8713f
cc5c_vss_bla5_s0 vss bla5 2.7273f
cc5c_bla5_blan5_s0 bla5 blan5 2.7273f
cc5c_blan5_vss_s0 blan5 vss 2.7273f
cc5c_vss_blb5_s0 vss blb5 2.7273f
cc5c_blb5_blbn5_s0 blb5 blbn5 2.7273f
cc5c_blbn5_vss_s0 blbn5 vss 2.7273f
cc5g_bla5_s1 bla5 vss 1.8713f
cc5g_blan5_s1 blan5 vss 1.8713f
cc5g_blb5_s1 blb5 vss 1.8713f
cc5g_blbn5_s1 blbn5 vss 1.8713f
cc5c_vss_bla5_s1 vss bla5 2.7273f
cc5c_bla5_blan5_s1 bla5 blan5 2.7273f
cc5c_blan5_vss_s1 blan5 vss 2.7273f
cc5c_vss_blb5_s1 vss blb5 2.7273f
cc5c_blb5_blbn5_s1 blb5 blbn5 2.7273f
cc5c_blbn5_vss_s1 blbn5 vss 2.7273f
cc6g_bla6_s0 bla6 vss 1.8713f
cc6g_blan6_s0 blan6 vss 1.8713f
cc6g_blb6_s0 blb6 vss 1.8713f
cc6g_blbn6_s0 blbn6 vss 1.8713f
cc6c_vss_bla6_s0 vss bla6 2.7273f
cc6c_bla6_blan6_s0 bla6 blan6 2.7273f
cc6c_blan6_vss_s0 blan6 vss 2.7273f
cc6c_vss_blb6_s0 vss blb6 2.7273f
cc6c_blb6_blbn6_s0 blb6 blbn6 2.7273f
cc6c_blbn6_vss_s0 blbn6 vss 2.7273f
cc6g_bla6_s1 bla6 vss 1.8713f
cc6g_blan6_s1 blan6 vss 1.8713f
cc6g_blb6_s1 blb6 vss 1.8713f
cc6g_blbn6_s1 blbn6 vss 1.8713f
cc6c_vss_bla6_s1 vss bla6 2.7273f
cc6c_bla6_blan6_s1 bla6 blan6 2.7273f
cc6c_blan6_vss_s1 blan6 vss 2.7273f
cc6c_vss_blb6_s1 vss blb6 2.7273f
cc6c_blb6_blbn6_s1 blb6 blbn6 2.7273f
cc6c_blbn6_vss_s1 blbn6 vss 2.7273f
cc7g_bla7_s0 bla7 vss 1.8713f
cc7g_blan7_s0 blan7 vss 1.8713f
cc7g_blb7_s0 blb7 vss 1.8713f
cc7g_blbn7_s0 blbn7 vss 1.8713f
cc7c_vss_bla7_s0 vss bla7 2.7273f
cc7c_bla7_blan7_s0 bla7 blan7 2.7273f
cc7c_blan7_vss_s0 blan7 vss 2.7273f
cc7c_vss_blb7_s0 vss blb7 2.7273f
cc7c_blb7_blbn7_s0 blb7 blbn7 2.7273f
cc7c_blbn7_vss_s0 blbn7 vss 2.7273f
cc7g_bla7_s1 bla7 vss 1.8713f
cc7g_blan7_s1 blan7 vss 1.8713f
cc7g_blb7_s1 blb7 vss 1.8713f
cc7g_blbn7_s1 blbn7 vss 1.8713f
cc7c_vss_bla7_s1 vss bla7 2.7273f
cc7c_bla7_blan7_s1 bla7 blan7 2.7273f
cc7c_blan7_vss_s1 blan7 vss 2.7273f
cc7c_vss_blb7_s1 vss blb7 2.7273f
cc7c_blb7_blbn7_s1 blb7 blbn7 2.7273f
cc7c_blbn7_vss_s1 blbn7 vss 2.7273f
cc8g_bla8_s0 bla8 vss 1.8713f
cc8g_blan8_s0 blan8 vss 1.8713f
cc8g_blb8_s0 blb8 vss 1.8713f
cc8g_blbn8_s0 blbn8 vss 1.8713f
cc8c_vss_bla8_s0 vss bla8 2.7273f
cc8c_bla8_blan8_s0 bla8 blan8 2.7273f
cc8c_blan8_vss_s0 blan8 vss 2.7273f
cc8c_vss_blb8_s0 vss blb8 2.7273f
cc8c_blb8_blbn8_s0 blb8 blbn8 2.7273f
cc8c_blbn8_vss_s0 blbn8 vss 2.7273f
cc8g_bla8_s1 bla8 vss 1.8713f
cc8g_blan8_s1 blan8 vss 1.8713f
cc8g_blb8_s1 blb8 vss 1.8713f
cc8g_blbn8_s1 blbn8 vss 1.8713f
cc8c_vss_bla8_s1 vss bla8 2.7273f
cc8c_bla8_blan8_s1 bla8 blan8 2.7273f
cc8c_blan8_vss_s1 blan8 vss 2.7273f
cc8c_vss_blb8_s1 vss blb8 2.7273f
cc8c_blb8_blbn8_s1 blb8 blbn8 2.7273f
cc8c_blbn8_vss_s1 blbn8 vss 2.7273f
cc9g_bla9_s0 bla9 vss 1.8713f
cc9g_blan9_s0 blan9 vss 1.8713f
cc9g_blb9_s0 blb9 vss 1.8713f
cc9g_blbn9_s0 blbn9 vss 1.8713f
cc9c_vss_bla9_s0 vss bla9 2.7273f
cc9c_bla9_blan9_s0 bla9 blan9 2.7273f
cc9c_blan9_vss_s0 blan9 vss 2.7273f
cc9c_vss_blb9_s0 vss blb9 2.7273f
cc9c_blb9_blbn9_s0 blb9 blbn9 2.7273f
cc9c_blbn9_vss_s0 blbn9 vss 2.7273f
cc9g_bla9_s1 bla9 vss 1.8713f
cc9g_blan9_s1 blan9 vss 1.8713f
cc9g_blb9_s1 blb9 vss 1.8713f
cc9g_blbn9_s1 blbn9 vss 1.8713f
cc9c_vss_bla9_s1 vss bla9 2.7273f
cc9c_bla9_blan9_s1 bla9 blan9 2.7273f
cc9c_blan9_vss_s1 blan9 vss 2.7273f
cc9c_vss_blb9_s1 vss blb9 2.7273f
cc9c_blb9_blbn9_s1 blb9 blbn9 2.7273f
cc9c_blbn9_vss_s1 blbn9 vss 2.7273f
cc10g_bla10_s0 bla10 vss 1.8713f
cc10g_blan10_s0 blan10 vss 1.8713f
cc10g_blb10_s0 blb10 vss 1.8713f
cc10g_blbn10_s0 blbn10 vss 1.8713f
cc10c_vss_bla10_s0 vss bla10 2.7273f
cc10c_bla10_blan10_s0 bla10 blan10 2.7273f
cc10c_blan10_vss_s0 blan10 vss 2.7273f
cc10c_vss_blb10_s0 vss blb10 2.7273f
cc10c_blb10_blbn10_s0 blb10 blbn10 2.7273f
cc10c_blbn10_vss_s0 blbn10 vss 2.7273f
cc10g_bla10_s1 bla10 vss 1.8713f
cc10g_blan10_s1 blan10 vss 1.8713f
cc10g_blb10_s1 blb10 vss 1.8713f
cc10g_blbn10_s1 blbn10 vss 1.8713f
cc10c_vss_bla10_s1 vss bla10 2.7273f
cc10c_bla10_blan10_s1 bla10 blan10 2.7273f
cc10c_blan10_vss_s1 blan10 vss 2.7273f
cc10c_vss_blb10_s1 vss blb10 2.7273f
cc10c_blb10_blbn10_s1 blb10 blbn10 2.7273f
cc10c_blbn10_vss_s1 blbn10 vss 2.7273f
cc11g_bla11_s0 bla11 vss 1.8713f
cc11g_blan11_s0 blan11 vss 1.8713f
cc11g_blb11_s0 blb11 vss 1.8713f
cc11g_blbn11_s0 blbn11 vss 1.8713f
cc11c_vss_bla11_s0 vss bla11 2.7273f
cc11c_bla11_blan11_s0 bla11 blan11 2.7273f
cc11c_blan11_vss_s0 blan11 vss 2.7273f
cc11c_vss_blb11_s0 vss blb11 2.7273f
cc11c_blb11_blbn11_s0 blb11 blbn11 2.7273f
cc11c_blbn11_vss_s0 blbn11 vss 2.7273f
cc11g_bla11_s1 bla11 vss 1.8713f
cc11g_blan11_s1 blan11 vss 1.8713f
cc11g_blb11_s1 blb11 vss 1.8713f
cc11g_blbn11_s1 blbn11 vss 1.8713f
cc11c_vss_bla11_s1 vss bla11 2.7273f
cc11c_bla11_blan11_s1 bla11 blan11 2.7273f
cc11c_blan11_vss_s1 blan11 vss 2.7273f
cc11c_vss_blb11_s1 vss blb11 2.7273f
cc11c_blb11_blbn11_s1 blb11 blbn11 2.7273f
cc11c_blbn11_vss_s1 blbn11 vss 2.7273f
cc12g_bla12_s0 bla12 vss 1.8713f
cc12g_blan12_s0 blan12 vss 1.8713f
cc12g_blb12_s0 blb12 vss 1.8713f
cc12g_blbn12_s0 blbn12 vss 1.8713f
cc12c_vss_bla12_s0 vss bla12 2.7273f
cc12c_bla12_blan12_s0 bla12 blan12 2.7273f
cc12c_blan12_vss_s0 blan12 vss 2.7273f
cc12c_vss_blb12_s0 vss blb12 2.7273f
cc12c_blb12_blbn12_s0 blb12 blbn12 2.7273f
cc12c_blbn12_vss_s0 blbn12 vss 2.7273f
cc12g_bla12_s1 bla12 vss 1.8713f
cc12g_blan12_s1 blan12 vss 1.8713f
cc12g_blb12_s1 blb12 vss 1.8713f
cc12g_blbn12_s1 blbn12 vss 1.8713f
cc12c_vss_bla12_s1 vss bla12 2.7273f
cc12c_bla12_blan12_s1 bla12 blan12 2.7273f
cc12c_blan12_vss_s1 blan12 vss 2.7273f
cc12c_vss_blb12_s1 vss blb12 2.7273f
cc12c_blb12_blbn12_s1 blb12 blbn12 2.7273f
cc12c_blbn12_vss_s1 blbn12 vss 2.7273f
cc13g_bla13_s0 bla13 vss 1.8713f
cc13g_blan13_s0 blan13 vss 1.8713f
cc13g_blb13_s0 blb13 vss 1.8713f
cc13g_blbn13_s0 blbn13 vss 1.8713f
cc13c_vss_bla13_s0 vss bla13 2.7273f
cc13c_bla13_blan13_s0 bla13 blan13 2.7273f
cc13c_blan13_vss_s0 blan13 vss 2.7273f
cc13c_vss_blb13_s0 vss blb13 2.7273f
cc13c_blb13_blbn13_s0 blb13 blbn13 2.7273f
cc13c_blbn13_vss_s0 blbn13 vss 2.7273f
cc13g_bla13_s1 bla13 vss 1.8713f
cc13g_blan13_s1 blan13 vss 1.8713f
cc13g_blb13_s1 blb13 vss 1.8713f
cc13g_blbn13_s1 blbn13 vss 1.8713f
cc13c_vss_bla13_s1 vss bla13 2.7273f
cc13c_bla13_blan13_s1 bla13 blan13 2.7273f
cc13c_blan13_vss_s1 blan13 vss 2.7273f
cc13c_vss_blb13_s1 vss blb13 2.7273f
cc13c_blb13_blbn13_s1 blb13 blbn13 2.7273f
cc13c_blbn13_vss_s1 blbn13 vss 2.7273f
cc14g_bla14_s0 bla14 vss 1.8713f
cc14g_blan14_s0 blan14 vss 1.8713f
cc14g_blb14_s0 blb14 vss 1.8713f
cc14g_blbn14_s0 blbn14 vss 1.8713f
cc14c_vss_bla14_s0 vss bla14 2.7273f
cc14c_bla14_blan14_s0 bla14 blan14 2.7273f
cc14c_blan14_vss_s0 blan14 vss 2.7273f
cc14c_vss_blb14_s0 vss blb14 2.7273f
cc14c_blb14_blbn14_s0 blb14 blbn14 2.7273f
cc14c_blbn14_vss_s0 blbn14 vss 2.7273f
cc14g_bla14_s1 bla14 vss 1.8713f
cc14g_blan14_s1 blan14 vss 1.8713f
cc14g_blb14_s1 blb14 vss 1.8713f
cc14g_blbn14_s1 blbn14 vss 1.8713f
cc14c_vss_bla14_s1 vss bla14 2.7273f
cc14c_bla14_blan14_s1 bla14 blan14 2.7273f
cc14c_blan14_vss_s1 blan14 vss 2.7273f
cc14c_vss_blb14_s1 vss blb14 2.7273f
cc14c_blb14_blbn14_s1 blb14 blbn14 2.7273f
cc14c_blbn14_vss_s1 blbn14 vss 2.7273f
cc15g_bla15_s0 bla15 vss 1.8713f
cc15g_blan15_s0 blan15 vss 1.8713f
cc15g_blb15_s0 blb15 vss 1.8713f
cc15g_blbn15_s0 blbn15 vss 1.8713f
cc15c_vss_bla15_s0 vss bla15 2.7273f
cc15c_bla15_blan15_s0 bla15 blan15 2.7273f
cc15c_blan15_vss_s0 blan15 vss 2.7273f
cc15c_vss_blb15_s0 vss blb15 2.7273f
cc15c_blb15_blbn15_s0 blb15 blbn15 2.7273f
cc15c_blbn15_vss_s0 blbn15 vss 2.7273f
cc15g_bla15_s1 bla15 vss 1.8713f
cc15g_blan15_s1 blan15 vss 1.8713f
cc15g_blb15_s1 blb15 vss 1.8713f
cc15g_blbn15_s1 blbn15 vss 1.8713f
cc15c_vss_bla15_s1 vss bla15 2.7273f
cc15c_bla15_blan15_s1 bla15 blan15 2.7273f
cc15c_blan15_vss_s1 blan15 vss 2.7273f
cc15c_vss_blb15_s1 vss blb15 2.7273f
cc15c_blb15_blbn15_s1 blb15 blbn15 2.7273f
cc15c_blbn15_vss_s1 blbn15 vss 2.7273f
ccrg_rbla_s0 rbla vss 1.8713f
ccrg_rblan_s0 rblan vss 1.8713f
ccrg_rblb_s0 rblb vss 1.8713f
ccrg_rblbn_s0 rblbn vss 1.8713f
ccrc_vss_rbla_s0 vss rbla 2.7273f
ccrc_rbla_rblan_s0 rbla rblan 2.7273f
ccrc_rblan_vss_s0 rblan vss 2.7273f
ccrc_vss_rblb_s0 vss rblb 2.7273f
ccrc_rblb_rblbn_s0 rblb rblbn 2.7273f
ccrc_rblbn_vss_s0 rblbn vss 2.7273f
ccrg_rbla_s1 rbla vss 1.8713f
ccrg_rblan_s1 rblan vss 1.8713f
ccrg_rblb_s1 rblb vss 1.8713f
ccrg_rblbn_s1 rblbn vss 1.8713f
ccrc_vss_rbla_s1 vss rbla 2.7273f
ccrc_rbla_rblan_s1 rbla rblan 2.7273f
ccrc_rblan_vss_s1 rblan vss 2.7273f
ccrc_vss_rblb_s1 vss rblb 2.7273f
ccrc_rblb_rblbn_s1 rblb rblbn 2.7273f
ccrc_rblbn_vss_s1 rblbn vss 2.7273f
* dummy bitlines: same metal, a VSS track on each side
cdg_dbla_s0 dbla vss 1.8713f
cdg_dblb_s0 dblb vss 1.8713f
cdc_vss_dbla_s0 vss dbla 2.7273f
cdc_dbla_vss_s0 dbla vss 2.7273f
cdc_vss_dblb_s0 vss dblb 2.7273f
cdc_dblb_vss_s0 dblb vss 2.7273f
cdg_dbla_s1 dbla vss 1.8713f
cdg_dblb_s1 dblb vss 1.8713f
cdc_vss_dbla_s1 vss dbla 2.7273f
cdc_dbla_vss_s1 dbla vss 2.7273f
cdc_vss_dblb_s1 vss dblb 2.7273f
cdc_dblb_vss_s1 dblb vss 2.7273f
* wordline metal
cw_wla0_s0 wla0 vss 2.5933f
cw_wla0_s1 wla0 vss 2.5933f
cw_wla1_s0 wla1 vss 2.5933f
cw_wla1_s1 wla1 vss 2.5933f
cw_wla2_s0 wla2 vss 2.5933f
cw_wla2_s1 wla2 vss 2.5933f
cw_wla3_s0 wla3 vss 2.5933f
cw_wla3_s1 wla3 vss 2.5933f
cw_wla4_s0 wla4 vss 2.5933f
cw_wla4_s1 wla4 vss 2.5933f
cw_wla5_s0 wla5 vss 2.5933f
cw_wla5_s1 wla5 vss 2.5933f
cw_wla6_s0 wla6 vss 2.5933f
cw_wla6_s1 wla6 vss 2.5933f
cw_wla7_s0 wla7 vss 2.5933f
cw_wla7_s1 wla7 vss 2.5933f
cw_wla8_s0 wla8 vss 2.5933f
cw_wla8_s1 wla8 vss 2.5933f
cw_wla9_s0 wla9 vss 2.5933f
cw_wla9_s1 wla9 vss 2.5933f
cw_wla10_s0 wla10 vss 2.5933f
cw_wla10_s1 wla10 vss 2.5933f
cw_wla11_s0 wla11 vss 2.5933f
cw_wla11_s1 wla11 vss 2.5933f
cw_wla12_s0 wla12 vss 2.5933f
cw_wla12_s1 wla12 vss 2.5933f
cw_wla13_s0 wla13 vss 2.5933f
cw_wla13_s1 wla13 vss 2.5933f
cw_wla14_s0 wla14 vss 2.5933f
cw_wla14_s1 wla14 vss 2.5933f
cw_wla15_s0 wla15 vss 2.5933f
cw_wla15_s1 wla15 vss 2.5933f
cw_wlb0_s0 wlb0 vss 2.5933f
cw_wlb0_s1 wlb0 vss 2.5933f
cw_wlb1_s0 wlb1 vss 2.5933f
cw_wlb1_s1 wlb1 vss 2.5933f
cw_wlb2_s0 wlb2 vss 2.5933f
cw_wlb2_s1 wlb2 vss 2.5933f
cw_wlb3_s0 wlb3 vss 2.5933f
cw_wlb3_s1 wlb3 vss 2.5933f
cw_wlb4_s0 wlb4 vss 2.5933f
cw_wlb4_s1 wlb4 vss 2.5933f
cw_wlb5_s0 wlb5 vss 2.5933f
cw_wlb5_s1 wlb5 vss 2.5933f
cw_wlb6_s0 wlb6 vss 2.5933f
cw_wlb6_s1 wlb6 vss 2.5933f
cw_wlb7_s0 wlb7 vss 2.5933f
cw_wlb7_s1 wlb7 vss 2.5933f
cw_wlb8_s0 wlb8 vss 2.5933f
cw_wlb8_s1 wlb8 vss 2.5933f
cw_wlb9_s0 wlb9 vss 2.5933f
cw_wlb9_s1 wlb9 vss 2.5933f
cw_wlb10_s0 wlb10 vss 2.5933f
cw_wlb10_s1 wlb10 vss 2.5933f
cw_wlb11_s0 wlb11 vss 2.5933f
cw_wlb11_s1 wlb11 vss 2.5933f
cw_wlb12_s0 wlb12 vss 2.5933f
cw_wlb12_s1 wlb12 vss 2.5933f
cw_wlb13_s0 wlb13 vss 2.5933f
cw_wlb13_s1 wlb13 vss 2.5933f
cw_wlb14_s0 wlb14 vss 2.5933f
cw_wlb14_s1 wlb14 vss 2.5933f
cw_wlb15_s0 wlb15 vss 2.5933f
cw_wlb15_s1 wlb15 vss 2.5933f
cw_rwla_s0 rwla vss 2.5933f
cw_rwla_s1 rwla vss 2.5933f
cw_rwlb_s0 rwlb vss 2.5933f
cw_rwlb_s1 rwlb vss 2.5933f
.ends array_crit
