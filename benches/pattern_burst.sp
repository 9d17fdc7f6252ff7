pattern_burst: back-to-back accesses across rows and data
* Typed out by benches/generate.py; edit the generator, not this file.

.include ../spice/oraassistram.spice

* supply
vdd vdd 0 {vdd}

* clock and pins behind 1000 Ohm, 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 30.0000n 100p 100p 14.9000n 30.0000n)
rclk clk_source clk 1000
vce ce_source 0 pwl(0.0000n {vdd})
rce ce_source ce 1000
vwe we_source 0 pwl(0.0000n {vdd} 82.5000n {vdd} 82.6000n 0 142.5000n 0 142.6000n {vdd} 172.5000n {vdd} 172.6000n 0 232.5000n 0 232.6000n {vdd} 262.5000n {vdd} 262.6000n 0)
rwe we_source we 1000
va0 a0_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 202.5000n {vdd} 202.6000n 0 292.5000n 0 292.6000n {vdd})
ra0 a0_source a0 1000
va1 a1_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 202.5000n {vdd} 202.6000n 0 292.5000n 0 292.6000n {vdd})
ra1 a1_source a1 1000
va2 a2_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 202.5000n {vdd} 202.6000n 0 292.5000n 0 292.6000n {vdd})
ra2 a2_source a2 1000
va3 a3_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 202.5000n {vdd} 202.6000n 0)
ra3 a3_source a3 1000
vd0 d0_source 0 pwl(0.0000n {vdd} 52.5000n {vdd} 52.6000n 0 82.5000n 0 82.6000n {vdd} 112.5000n {vdd} 112.6000n 0 142.5000n 0 142.6000n {vdd} 232.5000n {vdd} 232.6000n 0 292.5000n 0 292.6000n {vdd})
rd0 d0_source d0 1000
vd1 d1_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 142.5000n {vdd} 142.6000n 0 232.5000n 0 232.6000n {vdd})
rd1 d1_source d1 1000
vd2 d2_source 0 pwl(0.0000n {vdd} 52.5000n {vdd} 52.6000n 0 82.5000n 0 82.6000n {vdd} 112.5000n {vdd} 112.6000n 0 142.5000n 0 142.6000n {vdd} 232.5000n {vdd} 232.6000n 0 292.5000n 0 292.6000n {vdd})
rd2 d2_source d2 1000
vd3 d3_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 142.5000n {vdd} 142.6000n 0 232.5000n 0 232.6000n {vdd})
rd3 d3_source d3 1000
vd4 d4_source 0 pwl(0.0000n {vdd} 52.5000n {vdd} 52.6000n 0 82.5000n 0 82.6000n {vdd} 112.5000n {vdd} 112.6000n 0 142.5000n 0 142.6000n {vdd} 232.5000n {vdd} 232.6000n 0)
rd4 d4_source d4 1000
vd5 d5_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 142.5000n {vdd} 142.6000n 0 232.5000n 0 232.6000n {vdd} 292.5000n {vdd} 292.6000n 0)
rd5 d5_source d5 1000
vd6 d6_source 0 pwl(0.0000n {vdd} 52.5000n {vdd} 52.6000n 0 82.5000n 0 82.6000n {vdd} 112.5000n {vdd} 112.6000n 0 142.5000n 0 142.6000n {vdd} 232.5000n {vdd} 232.6000n 0)
rd6 d6_source d6 1000
vd7 d7_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 142.5000n {vdd} 142.6000n 0 232.5000n 0 232.6000n {vdd} 292.5000n {vdd} 292.6000n 0)
rd7 d7_source d7 1000
vd8 d8_source 0 pwl(0.0000n {vdd} 52.5000n {vdd} 52.6000n 0 82.5000n 0 82.6000n {vdd} 112.5000n {vdd} 112.6000n 0 142.5000n 0 142.6000n {vdd} 232.5000n {vdd} 232.6000n 0 292.5000n 0 292.6000n {vdd})
rd8 d8_source d8 1000
vd9 d9_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 142.5000n {vdd} 142.6000n 0 232.5000n 0 232.6000n {vdd})
rd9 d9_source d9 1000
vd10 d10_source 0 pwl(0.0000n {vdd} 52.5000n {vdd} 52.6000n 0 82.5000n 0 82.6000n {vdd} 112.5000n {vdd} 112.6000n 0 142.5000n 0 142.6000n {vdd} 232.5000n {vdd} 232.6000n 0 292.5000n 0 292.6000n {vdd})
rd10 d10_source d10 1000
vd11 d11_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 142.5000n {vdd} 142.6000n 0 232.5000n 0 232.6000n {vdd})
rd11 d11_source d11 1000
vd12 d12_source 0 pwl(0.0000n {vdd} 52.5000n {vdd} 52.6000n 0 82.5000n 0 82.6000n {vdd} 112.5000n {vdd} 112.6000n 0 142.5000n 0 142.6000n {vdd} 232.5000n {vdd} 232.6000n 0)
rd12 d12_source d12 1000
vd13 d13_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 142.5000n {vdd} 142.6000n 0 232.5000n 0 232.6000n {vdd} 292.5000n {vdd} 292.6000n 0)
rd13 d13_source d13 1000
vd14 d14_source 0 pwl(0.0000n {vdd} 52.5000n {vdd} 52.6000n 0 82.5000n 0 82.6000n {vdd} 112.5000n {vdd} 112.6000n 0 142.5000n 0 142.6000n {vdd} 232.5000n {vdd} 232.6000n 0)
rd14 d14_source d14 1000
vd15 d15_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 142.5000n {vdd} 142.6000n 0 232.5000n 0 232.6000n {vdd} 292.5000n {vdd} 292.6000n 0)
rd15 d15_source d15 1000
vpd pd_source 0 pwl(0.0000n 0)
rpd pd_source pd 1000

* static assist code
vassist0 assist0_source 0 {vdd*(assist-2*floor(assist/2))}
rassist0 assist0_source assist0 1000
vassist1 assist1_source 0 {vdd*floor(assist/2)}
rassist1 assist1_source assist1 1000

* macro and its output loads
xdut clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 assist0 assist1 pd vdd 0 oraassistram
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

* preloaded array
.ic v(xdut.xcol0.xcell0.q)=0 v(xdut.xcol0.xcell0.qb)={vdd} v(xdut.xcol1.xcell0.q)=0 v(xdut.xcol1.xcell0.qb)={vdd} v(xdut.xcol2.xcell0.q)=0 v(xdut.xcol2.xcell0.qb)={vdd} v(xdut.xcol3.xcell0.q)=0 v(xdut.xcol3.xcell0.qb)={vdd} v(xdut.xcol4.xcell0.q)={vdd} v(xdut.xcol4.xcell0.qb)=0 v(xdut.xcol5.xcell0.q)={vdd} v(xdut.xcol5.xcell0.qb)=0 v(xdut.xcol6.xcell0.q)={vdd} v(xdut.xcol6.xcell0.qb)=0 v(xdut.xcol7.xcell0.q)={vdd} v(xdut.xcol7.xcell0.qb)=0 v(xdut.xcol8.xcell0.q)=0 v(xdut.xcol8.xcell0.qb)={vdd} v(xdut.xcol9.xcell0.q)=0 v(xdut.xcol9.xcell0.qb)={vdd} v(xdut.xcol10.xcell0.q)=0 v(xdut.xcol10.xcell0.qb)={vdd} v(xdut.xcol11.xcell0.q)=0 v(xdut.xcol11.xcell0.qb)={vdd} v(xdut.xcol12.xcell0.q)={vdd} v(xdut.xcol12.xcell0.qb)=0 v(xdut.xcol13.xcell0.q)={vdd} v(xdut.xcol13.xcell0.qb)=0 v(xdut.xcol14.xcell0.q)={vdd} v(xdut.xcol14.xcell0.qb)=0 v(xdut.xcol15.xcell0.q)={vdd} v(xdut.xcol15.xcell0.qb)=0
.ic v(xdut.xcol0.xcell1.q)={vdd} v(xdut.xcol0.xcell1.qb)=0 v(xdut.xcol1.xcell1.q)={vdd} v(xdut.xcol1.xcell1.qb)=0 v(xdut.xcol2.xcell1.q)={vdd} v(xdut.xcol2.xcell1.qb)=0 v(xdut.xcol3.xcell1.q)={vdd} v(xdut.xcol3.xcell1.qb)=0 v(xdut.xcol4.xcell1.q)=0 v(xdut.xcol4.xcell1.qb)={vdd} v(xdut.xcol5.xcell1.q)=0 v(xdut.xcol5.xcell1.qb)={vdd} v(xdut.xcol6.xcell1.q)=0 v(xdut.xcol6.xcell1.qb)={vdd} v(xdut.xcol7.xcell1.q)=0 v(xdut.xcol7.xcell1.qb)={vdd} v(xdut.xcol8.xcell1.q)={vdd} v(xdut.xcol8.xcell1.qb)=0 v(xdut.xcol9.xcell1.q)={vdd} v(xdut.xcol9.xcell1.qb)=0 v(xdut.xcol10.xcell1.q)={vdd} v(xdut.xcol10.xcell1.qb)=0 v(xdut.xcol11.xcell1.q)={vdd} v(xdut.xcol11.xcell1.qb)=0 v(xdut.xcol12.xcell1.q)=0 v(xdut.xcol12.xcell1.qb)={vdd} v(xdut.xcol13.xcell1.q)=0 v(xdut.xcol13.xcell1.qb)={vdd} v(xdut.xcol14.xcell1.q)=0 v(xdut.xcol14.xcell1.qb)={vdd} v(xdut.xcol15.xcell1.q)=0 v(xdut.xcol15.xcell1.qb)={vdd}
.ic v(xdut.xcol0.xcell2.q)=0 v(xdut.xcol0.xcell2.qb)={vdd} v(xdut.xcol1.xcell2.q)=0 v(xdut.xcol1.xcell2.qb)={vdd} v(xdut.xcol2.xcell2.q)=0 v(xdut.xcol2.xcell2.qb)={vdd} v(xdut.xcol3.xcell2.q)=0 v(xdut.xcol3.xcell2.qb)={vdd} v(xdut.xcol4.xcell2.q)={vdd} v(xdut.xcol4.xcell2.qb)=0 v(xdut.xcol5.xcell2.q)={vdd} v(xdut.xcol5.xcell2.qb)=0 v(xdut.xcol6.xcell2.q)={vdd} v(xdut.xcol6.xcell2.qb)=0 v(xdut.xcol7.xcell2.q)={vdd} v(xdut.xcol7.xcell2.qb)=0 v(xdut.xcol8.xcell2.q)=0 v(xdut.xcol8.xcell2.qb)={vdd} v(xdut.xcol9.xcell2.q)=0 v(xdut.xcol9.xcell2.qb)={vdd} v(xdut.xcol10.xcell2.q)=0 v(xdut.xcol10.xcell2.qb)={vdd} v(xdut.xcol11.xcell2.q)=0 v(xdut.xcol11.xcell2.qb)={vdd} v(xdut.xcol12.xcell2.q)={vdd} v(xdut.xcol12.xcell2.qb)=0 v(xdut.xcol13.xcell2.q)={vdd} v(xdut.xcol13.xcell2.qb)=0 v(xdut.xcol14.xcell2.q)={vdd} v(xdut.xcol14.xcell2.qb)=0 v(xdut.xcol15.xcell2.q)={vdd} v(xdut.xcol15.xcell2.qb)=0
.ic v(xdut.xcol0.xcell3.q)={vdd} v(xdut.xcol0.xcell3.qb)=0 v(xdut.xcol1.xcell3.q)={vdd} v(xdut.xcol1.xcell3.qb)=0 v(xdut.xcol2.xcell3.q)={vdd} v(xdut.xcol2.xcell3.qb)=0 v(xdut.xcol3.xcell3.q)={vdd} v(xdut.xcol3.xcell3.qb)=0 v(xdut.xcol4.xcell3.q)=0 v(xdut.xcol4.xcell3.qb)={vdd} v(xdut.xcol5.xcell3.q)=0 v(xdut.xcol5.xcell3.qb)={vdd} v(xdut.xcol6.xcell3.q)=0 v(xdut.xcol6.xcell3.qb)={vdd} v(xdut.xcol7.xcell3.q)=0 v(xdut.xcol7.xcell3.qb)={vdd} v(xdut.xcol8.xcell3.q)={vdd} v(xdut.xcol8.xcell3.qb)=0 v(xdut.xcol9.xcell3.q)={vdd} v(xdut.xcol9.xcell3.qb)=0 v(xdut.xcol10.xcell3.q)={vdd} v(xdut.xcol10.xcell3.qb)=0 v(xdut.xcol11.xcell3.q)={vdd} v(xdut.xcol11.xcell3.qb)=0 v(xdut.xcol12.xcell3.q)=0 v(xdut.xcol12.xcell3.qb)={vdd} v(xdut.xcol13.xcell3.q)=0 v(xdut.xcol13.xcell3.qb)={vdd} v(xdut.xcol14.xcell3.q)=0 v(xdut.xcol14.xcell3.qb)={vdd} v(xdut.xcol15.xcell3.q)=0 v(xdut.xcol15.xcell3.qb)={vdd}
.ic v(xdut.xcol0.xcell4.q)=0 v(xdut.xcol0.xcell4.qb)={vdd} v(xdut.xcol1.xcell4.q)=0 v(xdut.xcol1.xcell4.qb)={vdd} v(xdut.xcol2.xcell4.q)=0 v(xdut.xcol2.xcell4.qb)={vdd} v(xdut.xcol3.xcell4.q)=0 v(xdut.xcol3.xcell4.qb)={vdd} v(xdut.xcol4.xcell4.q)={vdd} v(xdut.xcol4.xcell4.qb)=0 v(xdut.xcol5.xcell4.q)={vdd} v(xdut.xcol5.xcell4.qb)=0 v(xdut.xcol6.xcell4.q)={vdd} v(xdut.xcol6.xcell4.qb)=0 v(xdut.xcol7.xcell4.q)={vdd} v(xdut.xcol7.xcell4.qb)=0 v(xdut.xcol8.xcell4.q)=0 v(xdut.xcol8.xcell4.qb)={vdd} v(xdut.xcol9.xcell4.q)=0 v(xdut.xcol9.xcell4.qb)={vdd} v(xdut.xcol10.xcell4.q)=0 v(xdut.xcol10.xcell4.qb)={vdd} v(xdut.xcol11.xcell4.q)=0 v(xdut.xcol11.xcell4.qb)={vdd} v(xdut.xcol12.xcell4.q)={vdd} v(xdut.xcol12.xcell4.qb)=0 v(xdut.xcol13.xcell4.q)={vdd} v(xdut.xcol13.xcell4.qb)=0 v(xdut.xcol14.xcell4.q)={vdd} v(xdut.xcol14.xcell4.qb)=0 v(xdut.xcol15.xcell4.q)={vdd} v(xdut.xcol15.xcell4.qb)=0
.ic v(xdut.xcol0.xcell5.q)={vdd} v(xdut.xcol0.xcell5.qb)=0 v(xdut.xcol1.xcell5.q)={vdd} v(xdut.xcol1.xcell5.qb)=0 v(xdut.xcol2.xcell5.q)={vdd} v(xdut.xcol2.xcell5.qb)=0 v(xdut.xcol3.xcell5.q)={vdd} v(xdut.xcol3.xcell5.qb)=0 v(xdut.xcol4.xcell5.q)=0 v(xdut.xcol4.xcell5.qb)={vdd} v(xdut.xcol5.xcell5.q)=0 v(xdut.xcol5.xcell5.qb)={vdd} v(xdut.xcol6.xcell5.q)=0 v(xdut.xcol6.xcell5.qb)={vdd} v(xdut.xcol7.xcell5.q)=0 v(xdut.xcol7.xcell5.qb)={vdd} v(xdut.xcol8.xcell5.q)={vdd} v(xdut.xcol8.xcell5.qb)=0 v(xdut.xcol9.xcell5.q)={vdd} v(xdut.xcol9.xcell5.qb)=0 v(xdut.xcol10.xcell5.q)={vdd} v(xdut.xcol10.xcell5.qb)=0 v(xdut.xcol11.xcell5.q)={vdd} v(xdut.xcol11.xcell5.qb)=0 v(xdut.xcol12.xcell5.q)=0 v(xdut.xcol12.xcell5.qb)={vdd} v(xdut.xcol13.xcell5.q)=0 v(xdut.xcol13.xcell5.qb)={vdd} v(xdut.xcol14.xcell5.q)=0 v(xdut.xcol14.xcell5.qb)={vdd} v(xdut.xcol15.xcell5.q)=0 v(xdut.xcol15.xcell5.qb)={vdd}
.ic v(xdut.xcol0.xcell6.q)=0 v(xdut.xcol0.xcell6.qb)={vdd} v(xdut.xcol1.xcell6.q)=0 v(xdut.xcol1.xcell6.qb)={vdd} v(xdut.xcol2.xcell6.q)=0 v(xdut.xcol2.xcell6.qb)={vdd} v(xdut.xcol3.xcell6.q)=0 v(xdut.xcol3.xcell6.qb)={vdd} v(xdut.xcol4.xcell6.q)={vdd} v(xdut.xcol4.xcell6.qb)=0 v(xdut.xcol5.xcell6.q)={vdd} v(xdut.xcol5.xcell6.qb)=0 v(xdut.xcol6.xcell6.q)={vdd} v(xdut.xcol6.xcell6.qb)=0 v(xdut.xcol7.xcell6.q)={vdd} v(xdut.xcol7.xcell6.qb)=0 v(xdut.xcol8.xcell6.q)=0 v(xdut.xcol8.xcell6.qb)={vdd} v(xdut.xcol9.xcell6.q)=0 v(xdut.xcol9.xcell6.qb)={vdd} v(xdut.xcol10.xcell6.q)=0 v(xdut.xcol10.xcell6.qb)={vdd} v(xdut.xcol11.xcell6.q)=0 v(xdut.xcol11.xcell6.qb)={vdd} v(xdut.xcol12.xcell6.q)={vdd} v(xdut.xcol12.xcell6.qb)=0 v(xdut.xcol13.xcell6.q)={vdd} v(xdut.xcol13.xcell6.qb)=0 v(xdut.xcol14.xcell6.q)={vdd} v(xdut.xcol14.xcell6.qb)=0 v(xdut.xcol15.xcell6.q)={vdd} v(xdut.xcol15.xcell6.qb)=0
.ic v(xdut.xcol0.xcell7.q)={vdd} v(xdut.xcol0.xcell7.qb)=0 v(xdut.xcol1.xcell7.q)={vdd} v(xdut.xcol1.xcell7.qb)=0 v(xdut.xcol2.xcell7.q)={vdd} v(xdut.xcol2.xcell7.qb)=0 v(xdut.xcol3.xcell7.q)={vdd} v(xdut.xcol3.xcell7.qb)=0 v(xdut.xcol4.xcell7.q)=0 v(xdut.xcol4.xcell7.qb)={vdd} v(xdut.xcol5.xcell7.q)=0 v(xdut.xcol5.xcell7.qb)={vdd} v(xdut.xcol6.xcell7.q)=0 v(xdut.xcol6.xcell7.qb)={vdd} v(xdut.xcol7.xcell7.q)=0 v(xdut.xcol7.xcell7.qb)={vdd} v(xdut.xcol8.xcell7.q)={vdd} v(xdut.xcol8.xcell7.qb)=0 v(xdut.xcol9.xcell7.q)={vdd} v(xdut.xcol9.xcell7.qb)=0 v(xdut.xcol10.xcell7.q)={vdd} v(xdut.xcol10.xcell7.qb)=0 v(xdut.xcol11.xcell7.q)={vdd} v(xdut.xcol11.xcell7.qb)=0 v(xdut.xcol12.xcell7.q)=0 v(xdut.xcol12.xcell7.qb)={vdd} v(xdut.xcol13.xcell7.q)=0 v(xdut.xcol13.xcell7.qb)={vdd} v(xdut.xcol14.xcell7.q)=0 v(xdut.xcol14.xcell7.qb)={vdd} v(xdut.xcol15.xcell7.q)=0 v(xdut.xcol15.xcell7.qb)={vdd}
.ic v(xdut.xcol0.xcell8.q)=0 v(xdut.xcol0.xcell8.qb)={vdd} v(xdut.xcol1.xcell8.q)=0 v(xdut.xcol1.xcell8.qb)={vdd} v(xdut.xcol2.xcell8.q)=0 v(xdut.xcol2.xcell8.qb)={vdd} v(xdut.xcol3.xcell8.q)=0 v(xdut.xcol3.xcell8.qb)={vdd} v(xdut.xcol4.xcell8.q)={vdd} v(xdut.xcol4.xcell8.qb)=0 v(xdut.xcol5.xcell8.q)={vdd} v(xdut.xcol5.xcell8.qb)=0 v(xdut.xcol6.xcell8.q)={vdd} v(xdut.xcol6.xcell8.qb)=0 v(xdut.xcol7.xcell8.q)={vdd} v(xdut.xcol7.xcell8.qb)=0 v(xdut.xcol8.xcell8.q)=0 v(xdut.xcol8.xcell8.qb)={vdd} v(xdut.xcol9.xcell8.q)=0 v(xdut.xcol9.xcell8.qb)={vdd} v(xdut.xcol10.xcell8.q)=0 v(xdut.xcol10.xcell8.qb)={vdd} v(xdut.xcol11.xcell8.q)=0 v(xdut.xcol11.xcell8.qb)={vdd} v(xdut.xcol12.xcell8.q)={vdd} v(xdut.xcol12.xcell8.qb)=0 v(xdut.xcol13.xcell8.q)={vdd} v(xdut.xcol13.xcell8.qb)=0 v(xdut.xcol14.xcell8.q)={vdd} v(xdut.xcol14.xcell8.qb)=0 v(xdut.xcol15.xcell8.q)={vdd} v(xdut.xcol15.xcell8.qb)=0
.ic v(xdut.xcol0.xcell9.q)={vdd} v(xdut.xcol0.xcell9.qb)=0 v(xdut.xcol1.xcell9.q)={vdd} v(xdut.xcol1.xcell9.qb)=0 v(xdut.xcol2.xcell9.q)={vdd} v(xdut.xcol2.xcell9.qb)=0 v(xdut.xcol3.xcell9.q)={vdd} v(xdut.xcol3.xcell9.qb)=0 v(xdut.xcol4.xcell9.q)=0 v(xdut.xcol4.xcell9.qb)={vdd} v(xdut.xcol5.xcell9.q)=0 v(xdut.xcol5.xcell9.qb)={vdd} v(xdut.xcol6.xcell9.q)=0 v(xdut.xcol6.xcell9.qb)={vdd} v(xdut.xcol7.xcell9.q)=0 v(xdut.xcol7.xcell9.qb)={vdd} v(xdut.xcol8.xcell9.q)={vdd} v(xdut.xcol8.xcell9.qb)=0 v(xdut.xcol9.xcell9.q)={vdd} v(xdut.xcol9.xcell9.qb)=0 v(xdut.xcol10.xcell9.q)={vdd} v(xdut.xcol10.xcell9.qb)=0 v(xdut.xcol11.xcell9.q)={vdd} v(xdut.xcol11.xcell9.qb)=0 v(xdut.xcol12.xcell9.q)=0 v(xdut.xcol12.xcell9.qb)={vdd} v(xdut.xcol13.xcell9.q)=0 v(xdut.xcol13.xcell9.qb)={vdd} v(xdut.xcol14.xcell9.q)=0 v(xdut.xcol14.xcell9.qb)={vdd} v(xdut.xcol15.xcell9.q)=0 v(xdut.xcol15.xcell9.qb)={vdd}
.ic v(xdut.xcol0.xcell10.q)=0 v(xdut.xcol0.xcell10.qb)={vdd} v(xdut.xcol1.xcell10.q)=0 v(xdut.xcol1.xcell10.qb)={vdd} v(xdut.xcol2.xcell10.q)=0 v(xdut.xcol2.xcell10.qb)={vdd} v(xdut.xcol3.xcell10.q)=0 v(xdut.xcol3.xcell10.qb)={vdd} v(xdut.xcol4.xcell10.q)={vdd} v(xdut.xcol4.xcell10.qb)=0 v(xdut.xcol5.xcell10.q)={vdd} v(xdut.xcol5.xcell10.qb)=0 v(xdut.xcol6.xcell10.q)={vdd} v(xdut.xcol6.xcell10.qb)=0 v(xdut.xcol7.xcell10.q)={vdd} v(xdut.xcol7.xcell10.qb)=0 v(xdut.xcol8.xcell10.q)=0 v(xdut.xcol8.xcell10.qb)={vdd} v(xdut.xcol9.xcell10.q)=0 v(xdut.xcol9.xcell10.qb)={vdd} v(xdut.xcol10.xcell10.q)=0 v(xdut.xcol10.xcell10.qb)={vdd} v(xdut.xcol11.xcell10.q)=0 v(xdut.xcol11.xcell10.qb)={vdd} v(xdut.xcol12.xcell10.q)={vdd} v(xdut.xcol12.xcell10.qb)=0 v(xdut.xcol13.xcell10.q)={vdd} v(xdut.xcol13.xcell10.qb)=0 v(xdut.xcol14.xcell10.q)={vdd} v(xdut.xcol14.xcell10.qb)=0 v(xdut.xcol15.xcell10.q)={vdd} v(xdut.xcol15.xcell10.qb)=0
.ic v(xdut.xcol0.xcell11.q)={vdd} v(xdut.xcol0.xcell11.qb)=0 v(xdut.xcol1.xcell11.q)={vdd} v(xdut.xcol1.xcell11.qb)=0 v(xdut.xcol2.xcell11.q)={vdd} v(xdut.xcol2.xcell11.qb)=0 v(xdut.xcol3.xcell11.q)={vdd} v(xdut.xcol3.xcell11.qb)=0 v(xdut.xcol4.xcell11.q)=0 v(xdut.xcol4.xcell11.qb)={vdd} v(xdut.xcol5.xcell11.q)=0 v(xdut.xcol5.xcell11.qb)={vdd} v(xdut.xcol6.xcell11.q)=0 v(xdut.xcol6.xcell11.qb)={vdd} v(xdut.xcol7.xcell11.q)=0 v(xdut.xcol7.xcell11.qb)={vdd} v(xdut.xcol8.xcell11.q)={vdd} v(xdut.xcol8.xcell11.qb)=0 v(xdut.xcol9.xcell11.q)={vdd} v(xdut.xcol9.xcell11.qb)=0 v(xdut.xcol10.xcell11.q)={vdd} v(xdut.xcol10.xcell11.qb)=0 v(xdut.xcol11.xcell11.q)={vdd} v(xdut.xcol11.xcell11.qb)=0 v(xdut.xcol12.xcell11.q)=0 v(xdut.xcol12.xcell11.qb)={vdd} v(xdut.xcol13.xcell11.q)=0 v(xdut.xcol13.xcell11.qb)={vdd} v(xdut.xcol14.xcell11.q)=0 v(xdut.xcol14.xcell11.qb)={vdd} v(xdut.xcol15.xcell11.q)=0 v(xdut.xcol15.xcell11.qb)={vdd}
.ic v(xdut.xcol0.xcell12.q)=0 v(xdut.xcol0.xcell12.qb)={vdd} v(xdut.xcol1.xcell12.q)=0 v(xdut.xcol1.xcell12.qb)={vdd} v(xdut.xcol2.xcell12.q)=0 v(xdut.xcol2.xcell12.qb)={vdd} v(xdut.xcol3.xcell12.q)=0 v(xdut.xcol3.xcell12.qb)={vdd} v(xdut.xcol4.xcell12.q)={vdd} v(xdut.xcol4.xcell12.qb)=0 v(xdut.xcol5.xcell12.q)={vdd} v(xdut.xcol5.xcell12.qb)=0 v(xdut.xcol6.xcell12.q)={vdd} v(xdut.xcol6.xcell12.qb)=0 v(xdut.xcol7.xcell12.q)={vdd} v(xdut.xcol7.xcell12.qb)=0 v(xdut.xcol8.xcell12.q)=0 v(xdut.xcol8.xcell12.qb)={vdd} v(xdut.xcol9.xcell12.q)=0 v(xdut.xcol9.xcell12.qb)={vdd} v(xdut.xcol10.xcell12.q)=0 v(xdut.xcol10.xcell12.qb)={vdd} v(xdut.xcol11.xcell12.q)=0 v(xdut.xcol11.xcell12.qb)={vdd} v(xdut.xcol12.xcell12.q)={vdd} v(xdut.xcol12.xcell12.qb)=0 v(xdut.xcol13.xcell12.q)={vdd} v(xdut.xcol13.xcell12.qb)=0 v(xdut.xcol14.xcell12.q)={vdd} v(xdut.xcol14.xcell12.qb)=0 v(xdut.xcol15.xcell12.q)={vdd} v(xdut.xcol15.xcell12.qb)=0
.ic v(xdut.xcol0.xcell13.q)={vdd} v(xdut.xcol0.xcell13.qb)=0 v(xdut.xcol1.xcell13.q)={vdd} v(xdut.xcol1.xcell13.qb)=0 v(xdut.xcol2.xcell13.q)={vdd} v(xdut.xcol2.xcell13.qb)=0 v(xdut.xcol3.xcell13.q)={vdd} v(xdut.xcol3.xcell13.qb)=0 v(xdut.xcol4.xcell13.q)=0 v(xdut.xcol4.xcell13.qb)={vdd} v(xdut.xcol5.xcell13.q)=0 v(xdut.xcol5.xcell13.qb)={vdd} v(xdut.xcol6.xcell13.q)=0 v(xdut.xcol6.xcell13.qb)={vdd} v(xdut.xcol7.xcell13.q)=0 v(xdut.xcol7.xcell13.qb)={vdd} v(xdut.xcol8.xcell13.q)={vdd} v(xdut.xcol8.xcell13.qb)=0 v(xdut.xcol9.xcell13.q)={vdd} v(xdut.xcol9.xcell13.qb)=0 v(xdut.xcol10.xcell13.q)={vdd} v(xdut.xcol10.xcell13.qb)=0 v(xdut.xcol11.xcell13.q)={vdd} v(xdut.xcol11.xcell13.qb)=0 v(xdut.xcol12.xcell13.q)=0 v(xdut.xcol12.xcell13.qb)={vdd} v(xdut.xcol13.xcell13.q)=0 v(xdut.xcol13.xcell13.qb)={vdd} v(xdut.xcol14.xcell13.q)=0 v(xdut.xcol14.xcell13.qb)={vdd} v(xdut.xcol15.xcell13.q)=0 v(xdut.xcol15.xcell13.qb)={vdd}
.ic v(xdut.xcol0.xcell14.q)=0 v(xdut.xcol0.xcell14.qb)={vdd} v(xdut.xcol1.xcell14.q)=0 v(xdut.xcol1.xcell14.qb)={vdd} v(xdut.xcol2.xcell14.q)=0 v(xdut.xcol2.xcell14.qb)={vdd} v(xdut.xcol3.xcell14.q)=0 v(xdut.xcol3.xcell14.qb)={vdd} v(xdut.xcol4.xcell14.q)={vdd} v(xdut.xcol4.xcell14.qb)=0 v(xdut.xcol5.xcell14.q)={vdd} v(xdut.xcol5.xcell14.qb)=0 v(xdut.xcol6.xcell14.q)={vdd} v(xdut.xcol6.xcell14.qb)=0 v(xdut.xcol7.xcell14.q)={vdd} v(xdut.xcol7.xcell14.qb)=0 v(xdut.xcol8.xcell14.q)=0 v(xdut.xcol8.xcell14.qb)={vdd} v(xdut.xcol9.xcell14.q)=0 v(xdut.xcol9.xcell14.qb)={vdd} v(xdut.xcol10.xcell14.q)=0 v(xdut.xcol10.xcell14.qb)={vdd} v(xdut.xcol11.xcell14.q)=0 v(xdut.xcol11.xcell14.qb)={vdd} v(xdut.xcol12.xcell14.q)={vdd} v(xdut.xcol12.xcell14.qb)=0 v(xdut.xcol13.xcell14.q)={vdd} v(xdut.xcol13.xcell14.qb)=0 v(xdut.xcol14.xcell14.q)={vdd} v(xdut.xcol14.xcell14.qb)=0 v(xdut.xcol15.xcell14.q)={vdd} v(xdut.xcol15.xcell14.qb)=0
.ic v(xdut.xcol0.xcell15.q)={vdd} v(xdut.xcol0.xcell15.qb)=0 v(xdut.xcol1.xcell15.q)={vdd} v(xdut.xcol1.xcell15.qb)=0 v(xdut.xcol2.xcell15.q)={vdd} v(xdut.xcol2.xcell15.qb)=0 v(xdut.xcol3.xcell15.q)={vdd} v(xdut.xcol3.xcell15.qb)=0 v(xdut.xcol4.xcell15.q)=0 v(xdut.xcol4.xcell15.qb)={vdd} v(xdut.xcol5.xcell15.q)=0 v(xdut.xcol5.xcell15.qb)={vdd} v(xdut.xcol6.xcell15.q)=0 v(xdut.xcol6.xcell15.qb)={vdd} v(xdut.xcol7.xcell15.q)=0 v(xdut.xcol7.xcell15.qb)={vdd} v(xdut.xcol8.xcell15.q)={vdd} v(xdut.xcol8.xcell15.qb)=0 v(xdut.xcol9.xcell15.q)={vdd} v(xdut.xcol9.xcell15.qb)=0 v(xdut.xcol10.xcell15.q)={vdd} v(xdut.xcol10.xcell15.qb)=0 v(xdut.xcol11.xcell15.q)={vdd} v(xdut.xcol11.xcell15.qb)=0 v(xdut.xcol12.xcell15.q)=0 v(xdut.xcol12.xcell15.qb)={vdd} v(xdut.xcol13.xcell15.q)=0 v(xdut.xcol13.xcell15.qb)={vdd} v(xdut.xcol14.xcell15.q)=0 v(xdut.xcol14.xcell15.qb)={vdd} v(xdut.xcol15.xcell15.q)=0 v(xdut.xcol15.xcell15.qb)={vdd}

* start as just after a power-up, with the ready delay running
.ic v(xdut.xpower.delay)={vdd}

.csparam vdd_value={vdd}

.control
set num_threads=1

* log the schedule
echo "period 3.000000e-08" > pattern_burst.log
echo "vdd $&vdd_value" >> pattern_burst.log
echo "write 0 5555 3.000000e-08" >> pattern_burst.log
echo "write 15 aaaa 6.000000e-08" >> pattern_burst.log
echo "read 0 5555 9.000000e-08" >> pattern_burst.log
echo "read 15 aaaa 1.200000e-07" >> pattern_burst.log
echo "write 15 5555 1.500000e-07" >> pattern_burst.log
echo "read 15 5555 1.800000e-07" >> pattern_burst.log
echo "read 0 5555 2.100000e-07" >> pattern_burst.log
echo "write 0 aaaa 2.400000e-07" >> pattern_burst.log
echo "read 0 aaaa 2.700000e-07" >> pattern_burst.log
echo "read 7 0f0f 3.000000e-07" >> pattern_burst.log

* run and write the measured nodes
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 20p 330.0000n 0 0.3n uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pattern_burst.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
echo "end" >> pattern_burst.log
.endc

.end
