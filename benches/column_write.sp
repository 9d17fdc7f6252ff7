column_write: writes of one row with the real control and kick drivers
* Typed out by benches/generate.py; edit the generator, not this file.

.include ../spice/column.spice
.include ../spice/control.spice

* supply, which is also the periphery rail here
vdd vdd 0 {vdd}

* clock, pins and READY behind 1000 Ohm, 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 30.0000n 100p 100p 14.9000n 30.0000n)
rclk clk_source clk 1000
vce ce_source 0 pwl(0.0000n {vdd})
rce ce_source ce 1000
vwe we_source 0 pwl(0.0000n {vdd})
rwe we_source we 1000
vd0 d0_source 0 pwl(0.0000n {vdd} 52.5000n {vdd} 52.6000n 0 82.5000n 0 82.6000n {vdd} 112.5000n {vdd} 112.6000n 0 142.5000n 0 142.6000n {vdd} 172.5000n {vdd} 172.6000n 0)
rd0 d0_source d0 1000
vmask mask_source 0 pwl(0.0000n {vdd} 82.5000n {vdd} 82.6000n 0)
rmask mask_source mask 1000
vready ready_source 0 {vdd}
rready ready_source ready 1000
vreadyb readyb_source 0 0
rreadyb readyb_source readyb 1000
vassist0 assist0_source 0 {vdd*(assist-2*floor(assist/2))}
rassist0 assist0_source assist0 1000
vassist1 assist1_source 0 {vdd*floor(assist/2)}
rassist1 assist1_source assist1 1000

* input latches, control and kick drivers of the macro
xlatch_ce ce latch cel celb vdd vdd 0 input_latch
xlatch_we we latch wel welb vdd vdd 0 input_latch
xlatch_d d0 latch din dinb vdd vdd 0 input_latch
xcontrol clk cel wel ready latch preb wen wen_b ren_b qen clamp kick vdd vdd 0 control
xassist assist0 assist1 kick kicka kickb kickc vdd vdd 0 assist_select

* decoded write row 5, masked in the idle writes, the other wordlines held low by their drivers
xselect wen_b mask 0 select vdd vdd 0 nor3
xdriver select wwl5 readyb vdd vdd 0 wl_driver
vidle idle 0 0
ridle_wwl0 idle wwl0 1000
cwire_wwl0 wwl0 0 23f
ridle_wwl1 idle wwl1 1000
cwire_wwl1 wwl1 0 23f
ridle_wwl2 idle wwl2 1000
cwire_wwl2 wwl2 0 23f
ridle_wwl3 idle wwl3 1000
cwire_wwl3 wwl3 0 23f
ridle_wwl4 idle wwl4 1000
cwire_wwl4 wwl4 0 23f
cwire_wwl5 wwl5 0 23f
ridle_wwl6 idle wwl6 1000
cwire_wwl6 wwl6 0 23f
ridle_wwl7 idle wwl7 1000
cwire_wwl7 wwl7 0 23f
ridle_wwl8 idle wwl8 1000
cwire_wwl8 wwl8 0 23f
ridle_wwl9 idle wwl9 1000
cwire_wwl9 wwl9 0 23f
ridle_wwl10 idle wwl10 1000
cwire_wwl10 wwl10 0 23f
ridle_wwl11 idle wwl11 1000
cwire_wwl11 wwl11 0 23f
ridle_wwl12 idle wwl12 1000
cwire_wwl12 wwl12 0 23f
ridle_wwl13 idle wwl13 1000
cwire_wwl13 wwl13 0 23f
ridle_wwl14 idle wwl14 1000
cwire_wwl14 wwl14 0 23f
ridle_wwl15 idle wwl15 1000
cwire_wwl15 wwl15 0 23f
ridle_rwl0 idle rwl0 1000
cwire_rwl0 rwl0 0 23f
ridle_rwl1 idle rwl1 1000
cwire_rwl1 rwl1 0 23f
ridle_rwl2 idle rwl2 1000
cwire_rwl2 rwl2 0 23f
ridle_rwl3 idle rwl3 1000
cwire_rwl3 rwl3 0 23f
ridle_rwl4 idle rwl4 1000
cwire_rwl4 rwl4 0 23f
ridle_rwl5 idle rwl5 1000
cwire_rwl5 rwl5 0 23f
ridle_rwl6 idle rwl6 1000
cwire_rwl6 rwl6 0 23f
ridle_rwl7 idle rwl7 1000
cwire_rwl7 rwl7 0 23f
ridle_rwl8 idle rwl8 1000
cwire_rwl8 rwl8 0 23f
ridle_rwl9 idle rwl9 1000
cwire_rwl9 rwl9 0 23f
ridle_rwl10 idle rwl10 1000
cwire_rwl10 rwl10 0 23f
ridle_rwl11 idle rwl11 1000
cwire_rwl11 rwl11 0 23f
ridle_rwl12 idle rwl12 1000
cwire_rwl12 rwl12 0 23f
ridle_rwl13 idle rwl13 1000
cwire_rwl13 rwl13 0 23f
ridle_rwl14 idle rwl14 1000
cwire_rwl14 rwl14 0 23f
ridle_rwl15 idle rwl15 1000
cwire_rwl15 rwl15 0 23f

* column under test and its output load
xdut wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 preb din wen clamp kicka kickb kickc qen qout vdd vdd 0 column
cq qout 0 10f

* global wires, and the other 15 columns as the gate loads they put on each control line
cwire_wen wen 0 23f
cwire_clamp clamp 0 23f
cwire_preb preb 0 23f
cwire_qen qen 0 23f
cwire_kicka kicka 0 23f
cwire_kickb kickb 0 23f
cwire_kickc kickc 0 23f
cload_wen wen 0 30f
cload_clamp clamp 0 15f
cload_preb preb 0 30f
cload_qen qen 0 15f
cload_wwl5 wwl5 0 15f

* the other 15 columns on the plate lines, written with this one: their MIM units
* on a copy of this column's NBL, their lanes facing NBL on it, the next line and ground
bnbl_others nbl_others 0 v=v(xdut.xwd.nbl)
xkicka_other0 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other1 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other2 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other3 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other4 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other5 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other6 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other7 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other8 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other9 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other10 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other11 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other12 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other13 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other14 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other15 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other16 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other17 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other18 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other19 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other20 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other21 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other22 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other23 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other24 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other25 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other26 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other27 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other28 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other29 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other30 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other31 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other32 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other33 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other34 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other35 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other36 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other37 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other38 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other39 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other40 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other41 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other42 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other43 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other44 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other45 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other46 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other47 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other48 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other49 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other50 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other51 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other52 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other53 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other54 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other55 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other56 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other57 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other58 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkicka_other59 nbl_others kicka cap_cmim w=1.305u l=1.305u
xkickb_other0 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other1 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other2 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other3 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other4 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other5 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other6 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other7 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other8 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other9 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other10 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other11 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other12 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other13 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other14 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other15 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other16 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other17 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other18 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other19 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other20 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other21 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other22 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other23 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other24 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other25 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other26 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other27 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other28 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other29 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other30 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other31 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other32 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other33 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other34 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other35 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other36 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other37 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other38 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other39 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other40 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other41 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other42 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other43 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other44 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other45 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other46 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other47 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other48 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other49 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other50 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other51 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other52 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other53 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other54 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other55 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other56 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other57 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other58 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other59 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other60 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other61 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other62 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other63 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other64 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other65 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other66 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other67 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other68 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other69 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other70 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other71 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other72 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other73 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickb_other74 nbl_others kickb cap_cmim w=1.305u l=1.305u
xkickc_other0 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other1 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other2 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other3 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other4 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other5 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other6 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other7 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other8 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other9 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other10 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other11 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other12 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other13 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other14 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other15 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other16 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other17 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other18 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other19 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other20 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other21 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other22 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other23 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other24 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other25 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other26 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other27 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other28 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other29 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other30 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other31 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other32 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other33 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other34 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other35 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other36 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other37 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other38 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other39 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other40 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other41 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other42 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other43 nbl_others kickc cap_cmim w=1.305u l=1.305u
xkickc_other44 nbl_others kickc cap_cmim w=1.305u l=1.305u
clane_kicka_nbl kicka nbl_others 10.8f
clane_kicka kicka 0 31.3f
clane_kickb_nbl kickb nbl_others 10.2f
clane_kickb kickb 0 32.7f
clane_kickc_nbl kickc nbl_others 6.75f
clane_kickc kickc 0 23.9f
clane_kicka_kickb kicka kickb 3.23f
clane_kickb_kickc kickb kickc 3.23f

* preloaded column, odd rows 1 and even rows 0, the written row 0
.ic v(xdut.xcell0.q)=0 v(xdut.xcell0.qb)={vdd}
.ic v(xdut.xcell1.q)={vdd} v(xdut.xcell1.qb)=0
.ic v(xdut.xcell2.q)=0 v(xdut.xcell2.qb)={vdd}
.ic v(xdut.xcell3.q)={vdd} v(xdut.xcell3.qb)=0
.ic v(xdut.xcell4.q)=0 v(xdut.xcell4.qb)={vdd}
.ic v(xdut.xcell5.q)=0 v(xdut.xcell5.qb)={vdd}
.ic v(xdut.xcell6.q)=0 v(xdut.xcell6.qb)={vdd}
.ic v(xdut.xcell7.q)={vdd} v(xdut.xcell7.qb)=0
.ic v(xdut.xcell8.q)=0 v(xdut.xcell8.qb)={vdd}
.ic v(xdut.xcell9.q)={vdd} v(xdut.xcell9.qb)=0
.ic v(xdut.xcell10.q)=0 v(xdut.xcell10.qb)={vdd}
.ic v(xdut.xcell11.q)={vdd} v(xdut.xcell11.qb)=0
.ic v(xdut.xcell12.q)=0 v(xdut.xcell12.qb)={vdd}
.ic v(xdut.xcell13.q)={vdd} v(xdut.xcell13.qb)=0
.ic v(xdut.xcell14.q)=0 v(xdut.xcell14.qb)={vdd}
.ic v(xdut.xcell15.q)={vdd} v(xdut.xcell15.qb)=0

.csparam vdd_value={vdd}

.control
set num_threads=1

* log the schedule
echo "period 3.000000e-08" > column_write.log
echo "vdd $&vdd_value" >> column_write.log
echo "masked 5 0001 3.000000e-08" >> column_write.log
echo "masked 5 0000 6.000000e-08" >> column_write.log
echo "write 5 0001 9.000000e-08" >> column_write.log
echo "write 5 0000 1.200000e-07" >> column_write.log
echo "write 5 0001 1.500000e-07" >> column_write.log
echo "write 5 0000 1.800000e-07" >> column_write.log
echo "event settled 2.500000e-08" >> column_write.log

* run and write the measured nodes
save v(clk) v(xdut.wbl) v(xdut.wblb) v(xdut.xwd.nbl) v(kicka) v(kickb) v(kickc) v(clamp) v(wwl5) v(xdut.xcell0.q) v(xdut.xcell0.qb) v(xdut.xcell1.q) v(xdut.xcell1.qb) v(xdut.xcell2.q) v(xdut.xcell2.qb) v(xdut.xcell3.q) v(xdut.xcell3.qb) v(xdut.xcell4.q) v(xdut.xcell4.qb) v(xdut.xcell5.q) v(xdut.xcell5.qb) v(xdut.xcell6.q) v(xdut.xcell6.qb) v(xdut.xcell7.q) v(xdut.xcell7.qb) v(xdut.xcell8.q) v(xdut.xcell8.qb) v(xdut.xcell9.q) v(xdut.xcell9.qb) v(xdut.xcell10.q) v(xdut.xcell10.qb) v(xdut.xcell11.q) v(xdut.xcell11.qb) v(xdut.xcell12.q) v(xdut.xcell12.qb) v(xdut.xcell13.q) v(xdut.xcell13.qb) v(xdut.xcell14.q) v(xdut.xcell14.qb) v(xdut.xcell15.q) v(xdut.xcell15.qb)
tran 20p 210.0000n 0 0.3n uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column_write.dat v(clk) v(xdut.wbl) v(xdut.wblb) v(xdut.xwd.nbl) v(kicka) v(kickb) v(kickc) v(clamp) v(wwl5) v(xdut.xcell0.q) v(xdut.xcell0.qb) v(xdut.xcell1.q) v(xdut.xcell1.qb) v(xdut.xcell2.q) v(xdut.xcell2.qb) v(xdut.xcell3.q) v(xdut.xcell3.qb) v(xdut.xcell4.q) v(xdut.xcell4.qb) v(xdut.xcell5.q) v(xdut.xcell5.qb) v(xdut.xcell6.q) v(xdut.xcell6.qb) v(xdut.xcell7.q) v(xdut.xcell7.qb) v(xdut.xcell8.q) v(xdut.xcell8.qb) v(xdut.xcell9.q) v(xdut.xcell9.qb) v(xdut.xcell10.q) v(xdut.xcell10.qb) v(xdut.xcell11.q) v(xdut.xcell11.qb) v(xdut.xcell12.q) v(xdut.xcell12.qb) v(xdut.xcell13.q) v(xdut.xcell13.qb) v(xdut.xcell14.q) v(xdut.xcell14.qb) v(xdut.xcell15.q) v(xdut.xcell15.qb)
echo "end" >> column_write.log
.endc

.end
