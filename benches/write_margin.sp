Write trip margin
.include ../spice/column.spice

* Decode the assist code
.param kicka_on = {min(assist, 1)}
.param kickb_on = {min(max(assist - 1, 0), 1)}
.param kickc_on = {max(assist - 2, 0)}
.param period = 30n
.param ramp = {5n*vdd}

* Supplies
vvdd vdd 0 {vdd}

* Column under test
xdut wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ preb din wen clamp kicka kickb kickc qen qout vdd vdd 0 column

* Output load with a q_clamp drain
cqout qout 0 10f
xqclamp qout 0 0 0 sg13_lv_nmos w=0.3u l=0.13u

* Stimulus
* Row k is written in cycle k. Its wordline stays low until the kick has landed and then
* rises at 0.2 V/ns, so the flip shows the wordline voltage that the assisted cell needs.
vpreb preb_drv 0 pulse(0 {vdd} 0.2n 100p 100p 16.2n {period})
vwen wen_drv 0 pulse(0 {vdd} 0.5n 100p 100p 14.6n {period})
vdin din_drv 0 pulse({vdd} 0 20n 100p 100p 30n {2*period})
vclamp clamp_drv 0 pulse({vdd} 0 3.5n 100p 100p 12n {period})
vkicka kicka_drv 0 pulse({vdd} {vdd*(1-kicka_on)} 4n 100p 100p 12n {period})
vkickb kickb_drv 0 pulse({vdd} {vdd*(1-kickb_on)} 4n 100p 100p 12n {period})
vkickc kickc_drv 0 pulse({vdd} {vdd*(1-kickc_on)} 4n 100p 100p 12n {period})
vqen qen_drv 0 0
vwwl0 wwl0_drv 0 pwl(0 0 {0*period+4.5n} 0 {0*period+4.5n+ramp} {vdd} {0*period+14n} {vdd} {0*period+14.1n} 0)
vwwl1 wwl1_drv 0 pwl(0 0 {1*period+4.5n} 0 {1*period+4.5n+ramp} {vdd} {1*period+14n} {vdd} {1*period+14.1n} 0)
vwwl2 wwl2_drv 0 pwl(0 0 {2*period+4.5n} 0 {2*period+4.5n+ramp} {vdd} {2*period+14n} {vdd} {2*period+14.1n} 0)
vwwl3 wwl3_drv 0 pwl(0 0 {3*period+4.5n} 0 {3*period+4.5n+ramp} {vdd} {3*period+14n} {vdd} {3*period+14.1n} 0)
vwwl4 wwl4_drv 0 pwl(0 0 {4*period+4.5n} 0 {4*period+4.5n+ramp} {vdd} {4*period+14n} {vdd} {4*period+14.1n} 0)
vwwl5 wwl5_drv 0 pwl(0 0 {5*period+4.5n} 0 {5*period+4.5n+ramp} {vdd} {5*period+14n} {vdd} {5*period+14.1n} 0)
vwwl6 wwl6_drv 0 pwl(0 0 {6*period+4.5n} 0 {6*period+4.5n+ramp} {vdd} {6*period+14n} {vdd} {6*period+14.1n} 0)
vwwl7 wwl7_drv 0 pwl(0 0 {7*period+4.5n} 0 {7*period+4.5n+ramp} {vdd} {7*period+14n} {vdd} {7*period+14.1n} 0)
vwwl8 wwl8_drv 0 pwl(0 0 {8*period+4.5n} 0 {8*period+4.5n+ramp} {vdd} {8*period+14n} {vdd} {8*period+14.1n} 0)
vwwl9 wwl9_drv 0 pwl(0 0 {9*period+4.5n} 0 {9*period+4.5n+ramp} {vdd} {9*period+14n} {vdd} {9*period+14.1n} 0)
vwwl10 wwl10_drv 0 pwl(0 0 {10*period+4.5n} 0 {10*period+4.5n+ramp} {vdd} {10*period+14n} {vdd} {10*period+14.1n} 0)
vwwl11 wwl11_drv 0 pwl(0 0 {11*period+4.5n} 0 {11*period+4.5n+ramp} {vdd} {11*period+14n} {vdd} {11*period+14.1n} 0)
vwwl12 wwl12_drv 0 pwl(0 0 {12*period+4.5n} 0 {12*period+4.5n+ramp} {vdd} {12*period+14n} {vdd} {12*period+14.1n} 0)
vwwl13 wwl13_drv 0 pwl(0 0 {13*period+4.5n} 0 {13*period+4.5n+ramp} {vdd} {13*period+14n} {vdd} {13*period+14.1n} 0)
vwwl14 wwl14_drv 0 pwl(0 0 {14*period+4.5n} 0 {14*period+4.5n+ramp} {vdd} {14*period+14n} {vdd} {14*period+14.1n} 0)
vwwl15 wwl15_drv 0 pwl(0 0 {15*period+4.5n} 0 {15*period+4.5n+ramp} {vdd} {15*period+14n} {vdd} {15*period+14.1n} 0)
vidle idle 0 0
* End of stimulus

* Drive through 1 kOhm onto 13 fF of wire
rpreb preb_drv preb 1k
cpreb preb 0 13f
rwen wen_drv wen 1k
cwen wen 0 13f
rdin din_drv din 1k
cdin din 0 13f
rclamp clamp_drv clamp 1k
cclamp clamp 0 13f
rkicka kicka_drv kicka 1k
ckicka kicka 0 13f
rkickb kickb_drv kickb 1k
ckickb kickb 0 13f
rkickc kickc_drv kickc 1k
ckickc kickc 0 13f
rqen qen_drv qen 1k
cqen qen 0 13f
rwwl0 wwl0_drv wwl0 1k
cwwl0 wwl0 0 13f
rwwl1 wwl1_drv wwl1 1k
cwwl1 wwl1 0 13f
rwwl2 wwl2_drv wwl2 1k
cwwl2 wwl2 0 13f
rwwl3 wwl3_drv wwl3 1k
cwwl3 wwl3 0 13f
rwwl4 wwl4_drv wwl4 1k
cwwl4 wwl4 0 13f
rwwl5 wwl5_drv wwl5 1k
cwwl5 wwl5 0 13f
rwwl6 wwl6_drv wwl6 1k
cwwl6 wwl6 0 13f
rwwl7 wwl7_drv wwl7 1k
cwwl7 wwl7 0 13f
rwwl8 wwl8_drv wwl8 1k
cwwl8 wwl8 0 13f
rwwl9 wwl9_drv wwl9 1k
cwwl9 wwl9 0 13f
rwwl10 wwl10_drv wwl10 1k
cwwl10 wwl10 0 13f
rwwl11 wwl11_drv wwl11 1k
cwwl11 wwl11 0 13f
rwwl12 wwl12_drv wwl12 1k
cwwl12 wwl12 0 13f
rwwl13 wwl13_drv wwl13 1k
cwwl13 wwl13 0 13f
rwwl14 wwl14_drv wwl14 1k
cwwl14 wwl14 0 13f
rwwl15 wwl15_drv wwl15 1k
cwwl15 wwl15 0 13f
rrwl0 idle rwl0 1k
crwl0 rwl0 0 13f
rrwl1 idle rwl1 1k
crwl1 rwl1 0 13f
rrwl2 idle rwl2 1k
crwl2 rwl2 0 13f
rrwl3 idle rwl3 1k
crwl3 rwl3 0 13f
rrwl4 idle rwl4 1k
crwl4 rwl4 0 13f
rrwl5 idle rwl5 1k
crwl5 rwl5 0 13f
rrwl6 idle rwl6 1k
crwl6 rwl6 0 13f
rrwl7 idle rwl7 1k
crwl7 rwl7 0 13f
rrwl8 idle rwl8 1k
crwl8 rwl8 0 13f
rrwl9 idle rwl9 1k
crwl9 rwl9 0 13f
rrwl10 idle rwl10 1k
crwl10 rwl10 0 13f
rrwl11 idle rwl11 1k
crwl11 rwl11 0 13f
rrwl12 idle rwl12 1k
crwl12 rwl12 0 13f
rrwl13 idle rwl13 1k
crwl13 rwl13 0 13f
rrwl14 idle rwl14 1k
crwl14 rwl14 0 13f
rrwl15 idle rwl15 1k
crwl15 rwl15 0 13f

* Preload the pattern
* Even rows hold 0 and are written 1, odd rows hold 1 and are written 0.
.ic v(xdut.xcell0.q)=0 v(xdut.xcell0.qb)={vdd} v(xdut.xcell1.q)={vdd} v(xdut.xcell1.qb)=0
.ic v(xdut.xcell2.q)=0 v(xdut.xcell2.qb)={vdd} v(xdut.xcell3.q)={vdd} v(xdut.xcell3.qb)=0
.ic v(xdut.xcell4.q)=0 v(xdut.xcell4.qb)={vdd} v(xdut.xcell5.q)={vdd} v(xdut.xcell5.qb)=0
.ic v(xdut.xcell6.q)=0 v(xdut.xcell6.qb)={vdd} v(xdut.xcell7.q)={vdd} v(xdut.xcell7.qb)=0
.ic v(xdut.xcell8.q)=0 v(xdut.xcell8.qb)={vdd} v(xdut.xcell9.q)={vdd} v(xdut.xcell9.qb)=0
.ic v(xdut.xcell10.q)=0 v(xdut.xcell10.qb)={vdd} v(xdut.xcell11.q)={vdd} v(xdut.xcell11.qb)=0
.ic v(xdut.xcell12.q)=0 v(xdut.xcell12.qb)={vdd} v(xdut.xcell13.q)={vdd} v(xdut.xcell13.qb)=0
.ic v(xdut.xcell14.q)=0 v(xdut.xcell14.qb)={vdd} v(xdut.xcell15.q)={vdd} v(xdut.xcell15.qb)=0

.csparam supply_value={vdd}

.control
set num_threads=1
save v(vdd) v(xdut.xwd.nbl) v(xdut.wbl) v(xdut.wblb) v(kicka) v(kickb) v(kickc)
save v(wwl0) v(xdut.xcell0.q) v(xdut.xcell0.qb) v(wwl1) v(xdut.xcell1.q) v(xdut.xcell1.qb)
save v(wwl2) v(xdut.xcell2.q) v(xdut.xcell2.qb) v(wwl3) v(xdut.xcell3.q) v(xdut.xcell3.qb)
save v(wwl4) v(xdut.xcell4.q) v(xdut.xcell4.qb) v(wwl5) v(xdut.xcell5.q) v(xdut.xcell5.qb)
save v(wwl6) v(xdut.xcell6.q) v(xdut.xcell6.qb) v(wwl7) v(xdut.xcell7.q) v(xdut.xcell7.qb)
save v(wwl8) v(xdut.xcell8.q) v(xdut.xcell8.qb) v(wwl9) v(xdut.xcell9.q) v(xdut.xcell9.qb)
save v(wwl10) v(xdut.xcell10.q) v(xdut.xcell10.qb) v(wwl11) v(xdut.xcell11.q) v(xdut.xcell11.qb)
save v(wwl12) v(xdut.xcell12.q) v(xdut.xcell12.qb) v(wwl13) v(xdut.xcell13.q) v(xdut.xcell13.qb)
save v(wwl14) v(xdut.xcell14.q) v(xdut.xcell14.qb) v(wwl15) v(xdut.xcell15.q) v(xdut.xcell15.qb)
* Cap the step at 50 ps (10 mV of wordline ramp). Without a cap ngspice steps at most 20 ps, the
* print step, which gives figures within 1 % of these at one and a half times the CPU time.
tran 20p 480n 0 0.05n

* Write the data file
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata write_margin.dat v(vdd) v(xdut.xwd.nbl) v(xdut.wbl) v(xdut.wblb) v(kicka) v(kickb) v(kickc)
+ v(wwl0) v(xdut.xcell0.q) v(xdut.xcell0.qb) v(wwl1) v(xdut.xcell1.q) v(xdut.xcell1.qb)
+ v(wwl2) v(xdut.xcell2.q) v(xdut.xcell2.qb) v(wwl3) v(xdut.xcell3.q) v(xdut.xcell3.qb)
+ v(wwl4) v(xdut.xcell4.q) v(xdut.xcell4.qb) v(wwl5) v(xdut.xcell5.q) v(xdut.xcell5.qb)
+ v(wwl6) v(xdut.xcell6.q) v(xdut.xcell6.qb) v(wwl7) v(xdut.xcell7.q) v(xdut.xcell7.qb)
+ v(wwl8) v(xdut.xcell8.q) v(xdut.xcell8.qb) v(wwl9) v(xdut.xcell9.q) v(xdut.xcell9.qb)
+ v(wwl10) v(xdut.xcell10.q) v(xdut.xcell10.qb) v(wwl11) v(xdut.xcell11.q) v(xdut.xcell11.qb)
+ v(wwl12) v(xdut.xcell12.q) v(xdut.xcell12.qb) v(wwl13) v(xdut.xcell13.q) v(xdut.xcell13.qb)
+ v(wwl14) v(xdut.xcell14.q) v(xdut.xcell14.qb) v(wwl15) v(xdut.xcell15.q) v(xdut.xcell15.qb)

* Log the writes for the margin measurement
echo "period 3.000000e-08" > write_margin.log
echo "vdd $&supply_value" >> write_margin.log
echo "write 0 0001 0.000000e+00" >> write_margin.log
echo "write 1 0000 3.000000e-08" >> write_margin.log
echo "write 2 0001 6.000000e-08" >> write_margin.log
echo "write 3 0000 9.000000e-08" >> write_margin.log
echo "write 4 0001 1.200000e-07" >> write_margin.log
echo "write 5 0000 1.500000e-07" >> write_margin.log
echo "write 6 0001 1.800000e-07" >> write_margin.log
echo "write 7 0000 2.100000e-07" >> write_margin.log
echo "write 8 0001 2.400000e-07" >> write_margin.log
echo "write 9 0000 2.700000e-07" >> write_margin.log
echo "write 10 0001 3.000000e-07" >> write_margin.log
echo "write 11 0000 3.300000e-07" >> write_margin.log
echo "write 12 0001 3.600000e-07" >> write_margin.log
echo "write 13 0000 3.900000e-07" >> write_margin.log
echo "write 14 0001 4.200000e-07" >> write_margin.log
echo "write 15 0000 4.500000e-07" >> write_margin.log
echo "end" >> write_margin.log
.endc
.end
