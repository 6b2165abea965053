* jiaport_e: top level of jiaport on `array`.
* GENERATED FILE, not hand-written: typed out by scripts/gen_array.py (python3 scripts/gen_array.py).
* The netlist of jiaport with each block's VDD on a pin of its own (vdd_ctrl ctrl, vdd_tim timing, vdd_dec decoder, vdd_bias bias, vdd_col columns, vdd_lat latches),
* for the energy bench's shares; the replica column's periphery is in the timing share.
* Needs jiaport_ctrl (build/ctrl/jiaport_ctrl.spice, made by the Makefile), col_periph and
* the leaf cells. LE's wire: 10.0 fF (PRE, PREN, SAE, REL and WDEN are drawn in col_periph); address and data wires 8.0 fF.
.subckt jiaport_e
+ vdd_ctrl vdd_tim vdd_dec vdd_bias vdd_col vdd_lat vddar vss rst_n clka ena wea
+ addra0 addra1 addra2 addra3 dina0 dina1 dina2 dina3 dina4 dina5 dina6 dina7
+ dina8 dina9 dina10 dina11 dina12 dina13 dina14 dina15 douta0 douta1 douta2 douta3
+ douta4 douta5 douta6 douta7 douta8 douta9 douta10 douta11 douta12 douta13 douta14 douta15
+ clkb enb web addrb0 addrb1 addrb2 addrb3 dinb0 dinb1 dinb2 dinb3 dinb4
+ dinb5 dinb6 dinb7 dinb8 dinb9 dinb10 dinb11 dinb12 dinb13 dinb14 dinb15 doutb0
+ doutb1 doutb2 doutb3 doutb4 doutb5 doutb6 doutb7 doutb8 doutb9 doutb10 doutb11 doutb12
+ doutb13 doutb14 doutb15
XCTRL
+ rst_n clka ena wea addra0 addra1 addra2 addra3 dina0 dina1 dina2 dina3
+ dina4 dina5 dina6 dina7 dina8 dina9 dina10 dina11 dina12 dina13 dina14 dina15
+ starta wea_q addra_q0 addra_q1 addra_q2 addra_q3 dina_q0 dina_q1 dina_q2 dina_q3 dina_q4 dina_q5
+ dina_q6 dina_q7 dina_q8 dina_q9 dina_q10 dina_q11 dina_q12 dina_q13 dina_q14 dina_q15 rsta_n clkb
+ enb web addrb0 addrb1 addrb2 addrb3 dinb0 dinb1 dinb2 dinb3 dinb4 dinb5
+ dinb6 dinb7 dinb8 dinb9 dinb10 dinb11 dinb12 dinb13 dinb14 dinb15 startb web_q
+ addrb_q0 addrb_q1 addrb_q2 addrb_q3 dinb_q0 dinb_q1 dinb_q2 dinb_q3 dinb_q4 dinb_q5 dinb_q6 dinb_q7
+ dinb_q8 dinb_q9 dinb_q10 dinb_q11 dinb_q12 dinb_q13 dinb_q14 dinb_q15 rstb_n vdd_ctrl vss
+ jiaport_ctrl
* port A
XTIMA starta rsta_n wea_q routa prea prena wlena rwla kla dbla
+ saea rela lea wdena vdd_tim vss timing
XDECA addra_q0 addra_q1 addra_q2 addra_q3 wlena kla
+ wla0 wla1 wla2 wla3 wla4 wla5 wla6 wla7 wla8 wla9 wla10 wla11 wla12 wla13 wla14 wla15 vdd_dec vss row_decoder
XBIASA vbna vdd_bias vss sa_bias
XLATA0 souta0 lea rsta_n douta0 vdd_lat vss dout_latch
XLATA1 souta1 lea rsta_n douta1 vdd_lat vss dout_latch
XLATA2 souta2 lea rsta_n douta2 vdd_lat vss dout_latch
XLATA3 souta3 lea rsta_n douta3 vdd_lat vss dout_latch
XLATA4 souta4 lea rsta_n douta4 vdd_lat vss dout_latch
XLATA5 souta5 lea rsta_n douta5 vdd_lat vss dout_latch
XLATA6 souta6 lea rsta_n douta6 vdd_lat vss dout_latch
XLATA7 souta7 lea rsta_n douta7 vdd_lat vss dout_latch
XLATA8 souta8 lea rsta_n douta8 vdd_lat vss dout_latch
XLATA9 souta9 lea rsta_n douta9 vdd_lat vss dout_latch
XLATA10 souta10 lea rsta_n douta10 vdd_lat vss dout_latch
XLATA11 souta11 lea rsta_n douta11 vdd_lat vss dout_latch
XLATA12 souta12 lea rsta_n douta12 vdd_lat vss dout_latch
XLATA13 souta13 lea rsta_n douta13 vdd_lat vss dout_latch
XLATA14 souta14 lea rsta_n douta14 vdd_lat vss dout_latch
XLATA15 souta15 lea rsta_n douta15 vdd_lat vss dout_latch
Cw_lea lea vss 10.0f
Cw_dina0 dina_q0 vss 8.0f
Cw_dina1 dina_q1 vss 8.0f
Cw_dina2 dina_q2 vss 8.0f
Cw_dina3 dina_q3 vss 8.0f
Cw_dina4 dina_q4 vss 8.0f
Cw_dina5 dina_q5 vss 8.0f
Cw_dina6 dina_q6 vss 8.0f
Cw_dina7 dina_q7 vss 8.0f
Cw_dina8 dina_q8 vss 8.0f
Cw_dina9 dina_q9 vss 8.0f
Cw_dina10 dina_q10 vss 8.0f
Cw_dina11 dina_q11 vss 8.0f
Cw_dina12 dina_q12 vss 8.0f
Cw_dina13 dina_q13 vss 8.0f
Cw_dina14 dina_q14 vss 8.0f
Cw_dina15 dina_q15 vss 8.0f
Cw_addra0 addra_q0 vss 8.0f
Cw_addra1 addra_q1 vss 8.0f
Cw_addra2 addra_q2 vss 8.0f
Cw_addra3 addra_q3 vss 8.0f
* port B
XTIMB startb rstb_n web_q routb preb prenb wlenb rwlb klb dblb
+ saeb relb leb wdenb vdd_tim vss timing
XDECB addrb_q0 addrb_q1 addrb_q2 addrb_q3 wlenb klb
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd_dec vss row_decoder
XBIASB vbnb vdd_bias vss sa_bias
XLATB0 soutb0 leb rstb_n doutb0 vdd_lat vss dout_latch
XLATB1 soutb1 leb rstb_n doutb1 vdd_lat vss dout_latch
XLATB2 soutb2 leb rstb_n doutb2 vdd_lat vss dout_latch
XLATB3 soutb3 leb rstb_n doutb3 vdd_lat vss dout_latch
XLATB4 soutb4 leb rstb_n doutb4 vdd_lat vss dout_latch
XLATB5 soutb5 leb rstb_n doutb5 vdd_lat vss dout_latch
XLATB6 soutb6 leb rstb_n doutb6 vdd_lat vss dout_latch
XLATB7 soutb7 leb rstb_n doutb7 vdd_lat vss dout_latch
XLATB8 soutb8 leb rstb_n doutb8 vdd_lat vss dout_latch
XLATB9 soutb9 leb rstb_n doutb9 vdd_lat vss dout_latch
XLATB10 soutb10 leb rstb_n doutb10 vdd_lat vss dout_latch
XLATB11 soutb11 leb rstb_n doutb11 vdd_lat vss dout_latch
XLATB12 soutb12 leb rstb_n doutb12 vdd_lat vss dout_latch
XLATB13 soutb13 leb rstb_n doutb13 vdd_lat vss dout_latch
XLATB14 soutb14 leb rstb_n doutb14 vdd_lat vss dout_latch
XLATB15 soutb15 leb rstb_n doutb15 vdd_lat vss dout_latch
Cw_leb leb vss 10.0f
Cw_dinb0 dinb_q0 vss 8.0f
Cw_dinb1 dinb_q1 vss 8.0f
Cw_dinb2 dinb_q2 vss 8.0f
Cw_dinb3 dinb_q3 vss 8.0f
Cw_dinb4 dinb_q4 vss 8.0f
Cw_dinb5 dinb_q5 vss 8.0f
Cw_dinb6 dinb_q6 vss 8.0f
Cw_dinb7 dinb_q7 vss 8.0f
Cw_dinb8 dinb_q8 vss 8.0f
Cw_dinb9 dinb_q9 vss 8.0f
Cw_dinb10 dinb_q10 vss 8.0f
Cw_dinb11 dinb_q11 vss 8.0f
Cw_dinb12 dinb_q12 vss 8.0f
Cw_dinb13 dinb_q13 vss 8.0f
Cw_dinb14 dinb_q14 vss 8.0f
Cw_dinb15 dinb_q15 vss 8.0f
Cw_addrb0 addrb_q0 vss 8.0f
Cw_addrb1 addrb_q1 vss 8.0f
Cw_addrb2 addrb_q2 vss 8.0f
Cw_addrb3 addrb_q3 vss 8.0f
* columns
XCOL0 bla0 blan0 blb0 blbn0 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q0 dinb_q0 souta0 soutb0 vdd_col vddar vss col_periph
XCOL1 bla1 blan1 blb1 blbn1 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q1 dinb_q1 souta1 soutb1 vdd_col vddar vss col_periph
XCOL2 bla2 blan2 blb2 blbn2 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q2 dinb_q2 souta2 soutb2 vdd_col vddar vss col_periph
XCOL3 bla3 blan3 blb3 blbn3 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q3 dinb_q3 souta3 soutb3 vdd_col vddar vss col_periph
XCOL4 bla4 blan4 blb4 blbn4 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q4 dinb_q4 souta4 soutb4 vdd_col vddar vss col_periph
XCOL5 bla5 blan5 blb5 blbn5 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q5 dinb_q5 souta5 soutb5 vdd_col vddar vss col_periph
XCOL6 bla6 blan6 blb6 blbn6 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q6 dinb_q6 souta6 soutb6 vdd_col vddar vss col_periph
XCOL7 bla7 blan7 blb7 blbn7 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q7 dinb_q7 souta7 soutb7 vdd_col vddar vss col_periph
XCOL8 bla8 blan8 blb8 blbn8 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q8 dinb_q8 souta8 soutb8 vdd_col vddar vss col_periph
XCOL9 bla9 blan9 blb9 blbn9 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q9 dinb_q9 souta9 soutb9 vdd_col vddar vss col_periph
XCOL10 bla10 blan10 blb10 blbn10 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q10 dinb_q10 souta10 soutb10 vdd_col vddar vss col_periph
XCOL11 bla11 blan11 blb11 blbn11 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q11 dinb_q11 souta11 soutb11 vdd_col vddar vss col_periph
XCOL12 bla12 blan12 blb12 blbn12 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q12 dinb_q12 souta12 soutb12 vdd_col vddar vss col_periph
XCOL13 bla13 blan13 blb13 blbn13 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q13 dinb_q13 souta13 soutb13 vdd_col vddar vss col_periph
XCOL14 bla14 blan14 blb14 blbn14 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q14 dinb_q14 souta14 soutb14 vdd_col vddar vss col_periph
XCOL15 bla15 blan15 blb15 blbn15 prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb dina_q15 dinb_q15 souta15 soutb15 vdd_col vddar vss col_periph
* replica column: the same periphery on the replica bitlines; its sense outputs end each
* port's sensing in the timing block. Its write drivers swing the replica pair on each of
* the port's writes, so the replica amplifier starts a read after a write from the same
* state as the real ones (common source lifted by the written line's full swing). Data 1:
* the addressed replica cell holds RBLAN (RBLBN) low, so the driver lifts RBLA (RBLB) to VDD
* unopposed (with data 0 the cell held the line the driver had to lift)
XCOLR rbla rblan rblb rblbn prea prena preb prenb saea saeb rela relb vbna vbnb
+ wdena wdenb vdd_tim vdd_tim routa routb vdd_tim vddar vss col_periph
XARR
+ bla0 bla1 bla2 bla3 bla4 bla5 bla6 bla7 bla8 bla9 bla10 bla11
+ bla12 bla13 bla14 bla15 blan0 blan1 blan2 blan3 blan4 blan5 blan6 blan7
+ blan8 blan9 blan10 blan11 blan12 blan13 blan14 blan15 blb0 blb1 blb2 blb3
+ blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blbn0 blbn1 blbn2 blbn3 blbn4 blbn5 blbn6 blbn7 blbn8 blbn9 blbn10 blbn11
+ blbn12 blbn13 blbn14 blbn15 wla0 wla1 wla2 wla3 wla4 wla5 wla6 wla7
+ wla8 wla9 wla10 wla11 wla12 wla13 wla14 wla15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ rwla rwlb dbla dblb rbla rblan rblb rblbn vddar vss
+ array
.ends jiaport_e
