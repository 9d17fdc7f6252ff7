Column write with half-select
.include ../spice/column.spice

* Assist bits
.param kick1_on = {assist - 2*floor(assist/2)}
.param kick2_on = {floor(assist/2)}
.param period = 30n

* Supplies
vvdd vdd 0 {vdd}

* Column under test
xdut wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ preb din wen clamp kick1 kick2 qen qout vdd vdd 0 column

* Output load with a q_clamp drain
cqout qout 0 10f
xqclamp qout 0 0 0 sg13_lv_nmos w=0.3u l=0.13u

* Stimulus
* Row 5 is written four times with alternating data, every other line is idle.
vpreb preb_drv 0 pulse(0 {vdd} 0.2n 100p 100p 16.2n {period})
vwen wen_drv 0 pulse(0 {vdd} 0.5n 100p 100p 14.6n {period})
vdin din_drv 0 pulse({vdd} 0 20n 100p 100p 30n {2*period})
vclamp clamp_drv 0 pulse({vdd} 0 3.5n 100p 100p 12n {period})
vkick1 kick1_drv 0 pulse({vdd} {vdd*(1-kick1_on)} 4n 100p 100p 12n {period})
vkick2 kick2_drv 0 pulse({vdd} {vdd*(1-kick2_on)} 4n 100p 100p 12n {period})
vqen qen_drv 0 0
vwwl5 wwl5_drv 0 pulse(0 {vdd} 1n 100p 100p 13.9n {period})
vidle idle 0 0
* End of stimulus

* Bench drivers and global wires
rpreb preb_drv preb 1k
cpreb preb 0 13f
rwen wen_drv wen 1k
cwen wen 0 13f
rdin din_drv din 1k
cdin din 0 13f
rclamp clamp_drv clamp 1k
cclamp clamp 0 13f
rkick1 kick1_drv kick1 1k
ckick1 kick1 0 13f
rkick2 kick2_drv kick2 1k
ckick2 kick2 0 13f
rqen qen_drv qen 1k
cqen qen 0 13f
rwwl0 idle wwl0 1k
cwwl0 wwl0 0 13f
rwwl1 idle wwl1 1k
cwwl1 wwl1 0 13f
rwwl2 idle wwl2 1k
cwwl2 wwl2 0 13f
rwwl3 idle wwl3 1k
cwwl3 wwl3 0 13f
rwwl4 idle wwl4 1k
cwwl4 wwl4 0 13f
rwwl5 wwl5_drv wwl5 1k
cwwl5 wwl5 0 13f
rwwl6 idle wwl6 1k
cwwl6 wwl6 0 13f
rwwl7 idle wwl7 1k
cwwl7 wwl7 0 13f
rwwl8 idle wwl8 1k
cwwl8 wwl8 0 13f
rwwl9 idle wwl9 1k
cwwl9 wwl9 0 13f
rwwl10 idle wwl10 1k
cwwl10 wwl10 0 13f
rwwl11 idle wwl11 1k
cwwl11 wwl11 0 13f
rwwl12 idle wwl12 1k
cwwl12 wwl12 0 13f
rwwl13 idle wwl13 1k
cwwl13 wwl13 0 13f
rwwl14 idle wwl14 1k
cwwl14 wwl14 0 13f
rwwl15 idle wwl15 1k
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

* Stored pattern
* Even rows hold 0 and odd rows hold 1, so every write finds half of the unselected cells
* with a 1 on the bitline that is pulled below ground. Row 5 starts at 0, so every write flips it.
.ic v(xdut.xcell0.q)=0 v(xdut.xcell0.qb)={vdd} v(xdut.xcell1.q)={vdd} v(xdut.xcell1.qb)=0
.ic v(xdut.xcell2.q)=0 v(xdut.xcell2.qb)={vdd} v(xdut.xcell3.q)={vdd} v(xdut.xcell3.qb)=0
.ic v(xdut.xcell4.q)=0 v(xdut.xcell4.qb)={vdd} v(xdut.xcell5.q)=0 v(xdut.xcell5.qb)={vdd}
.ic v(xdut.xcell6.q)=0 v(xdut.xcell6.qb)={vdd} v(xdut.xcell7.q)={vdd} v(xdut.xcell7.qb)=0
.ic v(xdut.xcell8.q)=0 v(xdut.xcell8.qb)={vdd} v(xdut.xcell9.q)={vdd} v(xdut.xcell9.qb)=0
.ic v(xdut.xcell10.q)=0 v(xdut.xcell10.qb)={vdd} v(xdut.xcell11.q)={vdd} v(xdut.xcell11.qb)=0
.ic v(xdut.xcell12.q)=0 v(xdut.xcell12.qb)={vdd} v(xdut.xcell13.q)={vdd} v(xdut.xcell13.qb)=0
.ic v(xdut.xcell14.q)=0 v(xdut.xcell14.qb)={vdd} v(xdut.xcell15.q)={vdd} v(xdut.xcell15.qb)=0

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(xdut.wbl) v(xdut.wblb) v(xdut.xwd.nbl) v(clamp) v(kick1) v(kick2)
save v(xdut.xcell0.q) v(xdut.xcell0.qb) v(xdut.xcell1.q) v(xdut.xcell1.qb) v(xdut.xcell2.q) v(xdut.xcell2.qb) v(xdut.xcell3.q) v(xdut.xcell3.qb)
save v(xdut.xcell4.q) v(xdut.xcell4.qb) v(xdut.xcell5.q) v(xdut.xcell5.qb) v(xdut.xcell6.q) v(xdut.xcell6.qb) v(xdut.xcell7.q) v(xdut.xcell7.qb)
save v(xdut.xcell8.q) v(xdut.xcell8.qb) v(xdut.xcell9.q) v(xdut.xcell9.qb) v(xdut.xcell10.q) v(xdut.xcell10.qb) v(xdut.xcell11.q) v(xdut.xcell11.qb)
save v(xdut.xcell12.q) v(xdut.xcell12.qb) v(xdut.xcell13.q) v(xdut.xcell13.qb) v(xdut.xcell14.q) v(xdut.xcell14.qb) v(xdut.xcell15.q) v(xdut.xcell15.qb)
tran 20p 120n

* Write the data file
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column_write.dat v(vdd) v(xdut.wbl) v(xdut.wblb) v(xdut.xwd.nbl) v(clamp) v(kick1) v(kick2)
+ v(xdut.xcell0.q) v(xdut.xcell0.qb) v(xdut.xcell1.q) v(xdut.xcell1.qb) v(xdut.xcell2.q) v(xdut.xcell2.qb) v(xdut.xcell3.q) v(xdut.xcell3.qb)
+ v(xdut.xcell4.q) v(xdut.xcell4.qb) v(xdut.xcell5.q) v(xdut.xcell5.qb) v(xdut.xcell6.q) v(xdut.xcell6.qb) v(xdut.xcell7.q) v(xdut.xcell7.qb)
+ v(xdut.xcell8.q) v(xdut.xcell8.qb) v(xdut.xcell9.q) v(xdut.xcell9.qb) v(xdut.xcell10.q) v(xdut.xcell10.qb) v(xdut.xcell11.q) v(xdut.xcell11.qb)
+ v(xdut.xcell12.q) v(xdut.xcell12.qb) v(xdut.xcell13.q) v(xdut.xcell13.qb) v(xdut.xcell14.q) v(xdut.xcell14.qb) v(xdut.xcell15.q) v(xdut.xcell15.qb)

* Bitline floor
let low_bitline = (v(xdut.wbl) + v(xdut.wblb) - abs(v(xdut.wbl) - v(xdut.wblb)))/2
meas tran bitline_min_v min low_bitline from=0.1n

* Low bitline and kick degree in each write
let bitline_at_kick_mv = -1e3
let kick_pct = 0
let write = 0
while write < 4
  let t_clamp = write*30e-9 + 3.5e-9
  let t_kick = write*30e-9 + 4e-9
  let t_settle = write*30e-9 + 6e-9
  meas tran low_at_kick find low_bitline at=$&t_kick
  meas tran nbl_clamped find v(xdut.xwd.nbl) at=$&t_clamp
  meas tran nbl_kicked min v(xdut.xwd.nbl) from=$&t_kick to=$&t_settle
  let bitline_at_kick_mv = (bitline_at_kick_mv + 1e3*low_at_kick + abs(bitline_at_kick_mv - 1e3*low_at_kick))/2
  let degree = 100*(nbl_clamped - nbl_kicked)/v(vdd)[0]
  let kick_pct = (kick_pct + degree + abs(kick_pct - degree))/2
  let write = write + 1
end

* Half-select disturb and flips
let disturb_mv = 0
let flips = 0
let cell = 0
while cell < 16
  if cell <> 5
    foreach node q qb
      meas tran settled find v(xdut.xcell{$&cell}.$node) at=0.5n
      meas tran highest max v(xdut.xcell{$&cell}.$node) from=0.5n
      meas tran lowest min v(xdut.xcell{$&cell}.$node) from=0.5n
      let excursion = 1e3*((highest - settled + settled - lowest + abs(highest - settled - settled + lowest))/2)
      let disturb_mv = (disturb_mv + excursion + abs(disturb_mv - excursion))/2
    end
    meas tran q_start find v(xdut.xcell{$&cell}.q) at=0.5n
    meas tran q_end find v(xdut.xcell{$&cell}.q) at=119n
    if (q_start - v(vdd)[0]/2)*(q_end - v(vdd)[0]/2) < 0
      let flips = flips + 1
    end
  end
  let cell = cell + 1
end

echo bitline_min_v = "$&bitline_min_v"
echo bitline_at_kick_mv = "$&bitline_at_kick_mv"
echo disturb_mv = "$&disturb_mv"
echo flips = "$&flips"
echo kick_pct = "$&kick_pct"
.endc
.end
