Row decoder wordline delay from the phase enables
.include ../spice/row_decoder.spice
.include ../spice/nand2.spice
.include ../spice/nor3.spice
.include ../spice/wl_driver.spice
.include ../spice/inv.spice
.include ../spice/nand2_x4.spice
.include ../spice/bitcell.spice

.param period = 30n
.csparam half = {vdd/2}

* Supplies
vvdd vdd 0 {vdd}

* Decoder under test
xdut a0 a0b a1 a1b a2 a2b a3 a3b wen_b ren_b readyb
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vdd 0 row_decoder

* Address from latch-like inverters on VDDP
* Row 0 is written and read in the first two cycles, row 15 in the next two. The address moves
* in the low phase, after the wordlines are off, as when the input latches reopen.
vaddress address_drv 0 pwl(0 0 {1.5*period} 0 {1.5*period+100p} {vdd})
vaddress_b address_b_drv 0 pwl(0 {vdd} {1.5*period} {vdd} {1.5*period+100p} 0)
raddress address_drv address 1k
raddress_b address_b_drv address_b 1k
xa0 address_b a0 vdd vdd 0 inv
xa0b address a0b vdd vdd 0 inv
xa1 address_b a1 vdd vdd 0 inv
xa1b address a1b vdd vdd 0 inv
xa2 address_b a2 vdd vdd 0 inv
xa2b address a2b vdd vdd 0 inv
xa3 address_b a3 vdd vdd 0 inv
xa3b address a3b vdd vdd 0 inv

* Phase enables from VDD-powered nand2_x4 stages gated by READY, as in the control
vwrite_phase write_phase_drv 0 pwl(0 0 1n 0 1.1n {vdd} 14n {vdd} 14.1n 0 {2*period+1n} 0 {2*period+1.1n} {vdd}
+ {2*period+14n} {vdd} {2*period+14.1n} 0)
vread_phase read_phase_drv 0 pwl(0 0 {period+1n} 0 {period+1.1n} {vdd} {period+14n} {vdd} {period+14.1n} 0
+ {3*period+1n} 0 {3*period+1.1n} {vdd} {3*period+14n} {vdd} {3*period+14.1n} 0)
rwrite_phase write_phase_drv write_phase 1k
rread_phase read_phase_drv read_phase 1k
rready vdd ready 1k
xwen_b write_phase ready wen_b vdd vdd 0 nand2_x4
xren_b read_phase ready ren_b vdd vdd 0 nand2_x4
xreadyb ready readyb vdd vdd 0 inv

* Wordline loads
* The measured rows carry 16 schematic cells with their bitlines held, and 16 columns of the
* extracted column's wire on each wordline (1.676 fF on WWL0, 1.668 fF on WWL15, 1.48 fF on RWL0,
* 1.485 fF on RWL15). The other rows get about the same total, wire and cell gates.
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}
xcell0_0 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell0_1 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell0_2 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell0_3 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell0_4 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell0_5 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell0_6 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell0_7 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell0_8 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell0_9 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell0_10 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell0_11 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell0_12 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell0_13 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell0_14 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell0_15 wbl wblb rbl wwl0 rwl0 vdd 0 bitcell
xcell15_0 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
xcell15_1 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
xcell15_2 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
xcell15_3 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
xcell15_4 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
xcell15_5 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
xcell15_6 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
xcell15_7 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
xcell15_8 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
xcell15_9 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
xcell15_10 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
xcell15_11 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
xcell15_12 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
xcell15_13 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
xcell15_14 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
xcell15_15 wbl wblb rbl wwl15 rwl15 vdd 0 bitcell
cwire_wwl0 wwl0 0 26.8f
cwire_rwl0 rwl0 0 23.7f
cwire_wwl15 wwl15 0 26.7f
cwire_rwl15 rwl15 0 23.8f
cload_wwl1 wwl1 0 35f
cload_rwl1 rwl1 0 35f
cload_wwl2 wwl2 0 35f
cload_rwl2 rwl2 0 35f
cload_wwl3 wwl3 0 35f
cload_rwl3 rwl3 0 35f
cload_wwl4 wwl4 0 35f
cload_rwl4 rwl4 0 35f
cload_wwl5 wwl5 0 35f
cload_rwl5 rwl5 0 35f
cload_wwl6 wwl6 0 35f
cload_rwl6 rwl6 0 35f
cload_wwl7 wwl7 0 35f
cload_rwl7 rwl7 0 35f
cload_wwl8 wwl8 0 35f
cload_rwl8 rwl8 0 35f
cload_wwl9 wwl9 0 35f
cload_rwl9 rwl9 0 35f
cload_wwl10 wwl10 0 35f
cload_rwl10 rwl10 0 35f
cload_wwl11 wwl11 0 35f
cload_rwl11 rwl11 0 35f
cload_wwl12 wwl12 0 35f
cload_rwl12 rwl12 0 35f
cload_wwl13 wwl13 0 35f
cload_rwl13 rwl13 0 35f
cload_wwl14 wwl14 0 35f
cload_rwl14 rwl14 0 35f

.control
set num_threads=1
save v(wen_b) v(ren_b) v(wwl0) v(rwl0) v(wwl15) v(rwl15) v(address) v(xdut.lower3_b) v(xdut.upper3_b)
tran 10p 120n 0 20p

* Measure from each enable at 50 % to its wordline at 50 %
meas tran wwl0_delay trig v(wen_b) val=$&half fall=1 targ v(wwl0) val=$&half rise=1
meas tran rwl0_delay trig v(ren_b) val=$&half fall=1 targ v(rwl0) val=$&half rise=1
meas tran wwl15_delay trig v(wen_b) val=$&half fall=2 targ v(wwl15) val=$&half rise=1
meas tran rwl15_delay trig v(ren_b) val=$&half fall=2 targ v(rwl15) val=$&half rise=1
let wwl0_ns = wwl0_delay * 1e9
let rwl0_ns = rwl0_delay * 1e9
let wwl15_ns = wwl15_delay * 1e9
let rwl15_ns = rwl15_delay * 1e9
compose delays values wwl0_ns rwl0_ns wwl15_ns rwl15_ns
let longest = vecmax(delays)
let shortest = vecmin(delays)
echo "wwl0_delay_ns = $&wwl0_ns"
echo "rwl0_delay_ns = $&rwl0_ns"
echo "wwl15_delay_ns = $&wwl15_ns"
echo "rwl15_delay_ns = $&rwl15_ns"
echo "wl_delay_max_ns = $&longest"
echo "wl_delay_min_ns = $&shortest"

* Report how long the predecoded lines of row 15 take to settle after the address
meas tran lower_settle trig v(address) val=$&half rise=1 targ v(xdut.lower3_b) val=$&half fall=1
meas tran upper_settle trig v(address) val=$&half rise=1 targ v(xdut.upper3_b) val=$&half fall=1
compose settle values lower_settle upper_settle
let predecode_ns = 1e9 * vecmax(settle)
echo "predecode_ns = $&predecode_ns"
.endc
.end
