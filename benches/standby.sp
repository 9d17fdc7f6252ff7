standby: macro in power-down, supply current from a settled transient

.include ../spice/oraassistram.spice

* supply
vdd vdd 0 {vdd}

* clock stopped low, pins low, PD high, all behind 1 kOhm
vclk clk_source 0 0
rclk clk_source clk 1k
vpins pins_source 0 0
rpins pins_source pins 1k
vpd pd_source 0 pwl(0 0 5n {vdd})
rpd pd_source pd 1k
vassist assist_source 0 0
rassist assist_source assist 1k

* macro and its output loads
xdut clk pins pins pins pins pins pins
+ pins pins pins pins pins pins pins pins pins pins pins pins pins pins pins pins
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ assist assist pd vdd 0 oraassistram
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f

.option method=gear reltol=1e-4
.csparam vdd_value={vdd}

.control
set num_threads=1

* log the settling time
echo "period 3.000000e-08" > standby.log
echo "vdd $&vdd_value" >> standby.log
echo "event settled 1.500000e-06" >> standby.log

* settle for 1.5 us, then average over 0.5 us
save v(vdd) i(vdd) v(xdut.vddp)
tran 1n 2u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata standby.dat v(vdd) i(vdd) v(xdut.vddp)
echo "end" >> standby.log
.endc

.end
