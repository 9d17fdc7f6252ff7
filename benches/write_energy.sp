write_energy: word writes that flip every bit, alternating between two words
* Typed out by benches/generate.py; edit the generator, not this file.

.include ../spice/oraassistram.spice

* supply
vdd vdd 0 {vdd}

* clock and pins behind 1000 Ohm, 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 30.0000n 100p 100p 14.9000n 30.0000n)
rclk clk_source clk 1000
vce ce_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd})
rce ce_source ce 1000
vwe we_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd})
rwe we_source we 1000
va0 a0_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 142.5000n {vdd} 142.6000n 0 172.5000n 0 172.6000n {vdd} 202.5000n {vdd} 202.6000n 0)
ra0 a0_source a0 1000
va1 a1_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 142.5000n {vdd} 142.6000n 0 172.5000n 0 172.6000n {vdd} 202.5000n {vdd} 202.6000n 0)
ra1 a1_source a1 1000
va2 a2_source 0 pwl(0.0000n 0 82.5000n 0 82.6000n {vdd} 112.5000n {vdd} 112.6000n 0 142.5000n 0 142.6000n {vdd} 172.5000n {vdd} 172.6000n 0 202.5000n 0 202.6000n {vdd})
ra2 a2_source a2 1000
va3 a3_source 0 pwl(0.0000n 0)
ra3 a3_source a3 1000
vd0 d0_source 0 pwl(0.0000n 0 82.5000n 0 82.6000n {vdd} 142.5000n {vdd} 142.6000n 0 202.5000n 0 202.6000n {vdd})
rd0 d0_source d0 1000
vd1 d1_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 142.5000n 0 142.6000n {vdd} 202.5000n {vdd} 202.6000n 0)
rd1 d1_source d1 1000
vd2 d2_source 0 pwl(0.0000n 0 82.5000n 0 82.6000n {vdd} 142.5000n {vdd} 142.6000n 0 202.5000n 0 202.6000n {vdd})
rd2 d2_source d2 1000
vd3 d3_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 142.5000n 0 142.6000n {vdd} 202.5000n {vdd} 202.6000n 0)
rd3 d3_source d3 1000
vd4 d4_source 0 pwl(0.0000n 0 82.5000n 0 82.6000n {vdd} 142.5000n {vdd} 142.6000n 0 202.5000n 0 202.6000n {vdd})
rd4 d4_source d4 1000
vd5 d5_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 142.5000n 0 142.6000n {vdd} 202.5000n {vdd} 202.6000n 0)
rd5 d5_source d5 1000
vd6 d6_source 0 pwl(0.0000n 0 82.5000n 0 82.6000n {vdd} 142.5000n {vdd} 142.6000n 0 202.5000n 0 202.6000n {vdd})
rd6 d6_source d6 1000
vd7 d7_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 142.5000n 0 142.6000n {vdd} 202.5000n {vdd} 202.6000n 0)
rd7 d7_source d7 1000
vd8 d8_source 0 pwl(0.0000n 0 82.5000n 0 82.6000n {vdd} 142.5000n {vdd} 142.6000n 0 202.5000n 0 202.6000n {vdd})
rd8 d8_source d8 1000
vd9 d9_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 142.5000n 0 142.6000n {vdd} 202.5000n {vdd} 202.6000n 0)
rd9 d9_source d9 1000
vd10 d10_source 0 pwl(0.0000n 0 82.5000n 0 82.6000n {vdd} 142.5000n {vdd} 142.6000n 0 202.5000n 0 202.6000n {vdd})
rd10 d10_source d10 1000
vd11 d11_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 142.5000n 0 142.6000n {vdd} 202.5000n {vdd} 202.6000n 0)
rd11 d11_source d11 1000
vd12 d12_source 0 pwl(0.0000n 0 82.5000n 0 82.6000n {vdd} 142.5000n {vdd} 142.6000n 0 202.5000n 0 202.6000n {vdd})
rd12 d12_source d12 1000
vd13 d13_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 142.5000n 0 142.6000n {vdd} 202.5000n {vdd} 202.6000n 0)
rd13 d13_source d13 1000
vd14 d14_source 0 pwl(0.0000n 0 82.5000n 0 82.6000n {vdd} 142.5000n {vdd} 142.6000n 0 202.5000n 0 202.6000n {vdd})
rd14 d14_source d14 1000
vd15 d15_source 0 pwl(0.0000n 0 52.5000n 0 52.6000n {vdd} 82.5000n {vdd} 82.6000n 0 142.5000n 0 142.6000n {vdd} 202.5000n {vdd} 202.6000n 0)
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
.ic v(xdut.xcol0.xcell0_q)=0 v(xdut.xcol0.xcell0_qb)={vdd} v(xdut.xcol1.xcell0_q)=0 v(xdut.xcol1.xcell0_qb)={vdd} v(xdut.xcol2.xcell0_q)=0 v(xdut.xcol2.xcell0_qb)={vdd} v(xdut.xcol3.xcell0_q)=0 v(xdut.xcol3.xcell0_qb)={vdd} v(xdut.xcol4.xcell0_q)=0 v(xdut.xcol4.xcell0_qb)={vdd} v(xdut.xcol5.xcell0_q)=0 v(xdut.xcol5.xcell0_qb)={vdd} v(xdut.xcol6.xcell0_q)=0 v(xdut.xcol6.xcell0_qb)={vdd} v(xdut.xcol7.xcell0_q)=0 v(xdut.xcol7.xcell0_qb)={vdd} v(xdut.xcol8.xcell0_q)=0 v(xdut.xcol8.xcell0_qb)={vdd} v(xdut.xcol9.xcell0_q)=0 v(xdut.xcol9.xcell0_qb)={vdd} v(xdut.xcol10.xcell0_q)=0 v(xdut.xcol10.xcell0_qb)={vdd} v(xdut.xcol11.xcell0_q)=0 v(xdut.xcol11.xcell0_qb)={vdd} v(xdut.xcol12.xcell0_q)=0 v(xdut.xcol12.xcell0_qb)={vdd} v(xdut.xcol13.xcell0_q)=0 v(xdut.xcol13.xcell0_qb)={vdd} v(xdut.xcol14.xcell0_q)=0 v(xdut.xcol14.xcell0_qb)={vdd} v(xdut.xcol15.xcell0_q)=0 v(xdut.xcol15.xcell0_qb)={vdd}
.ic v(xdut.xcol0.xcell1_q)=0 v(xdut.xcol0.xcell1_qb)={vdd} v(xdut.xcol1.xcell1_q)=0 v(xdut.xcol1.xcell1_qb)={vdd} v(xdut.xcol2.xcell1_q)=0 v(xdut.xcol2.xcell1_qb)={vdd} v(xdut.xcol3.xcell1_q)=0 v(xdut.xcol3.xcell1_qb)={vdd} v(xdut.xcol4.xcell1_q)=0 v(xdut.xcol4.xcell1_qb)={vdd} v(xdut.xcol5.xcell1_q)=0 v(xdut.xcol5.xcell1_qb)={vdd} v(xdut.xcol6.xcell1_q)=0 v(xdut.xcol6.xcell1_qb)={vdd} v(xdut.xcol7.xcell1_q)=0 v(xdut.xcol7.xcell1_qb)={vdd} v(xdut.xcol8.xcell1_q)=0 v(xdut.xcol8.xcell1_qb)={vdd} v(xdut.xcol9.xcell1_q)=0 v(xdut.xcol9.xcell1_qb)={vdd} v(xdut.xcol10.xcell1_q)=0 v(xdut.xcol10.xcell1_qb)={vdd} v(xdut.xcol11.xcell1_q)=0 v(xdut.xcol11.xcell1_qb)={vdd} v(xdut.xcol12.xcell1_q)=0 v(xdut.xcol12.xcell1_qb)={vdd} v(xdut.xcol13.xcell1_q)=0 v(xdut.xcol13.xcell1_qb)={vdd} v(xdut.xcol14.xcell1_q)=0 v(xdut.xcol14.xcell1_qb)={vdd} v(xdut.xcol15.xcell1_q)=0 v(xdut.xcol15.xcell1_qb)={vdd}
.ic v(xdut.xcol0.xcell2_q)=0 v(xdut.xcol0.xcell2_qb)={vdd} v(xdut.xcol1.xcell2_q)=0 v(xdut.xcol1.xcell2_qb)={vdd} v(xdut.xcol2.xcell2_q)=0 v(xdut.xcol2.xcell2_qb)={vdd} v(xdut.xcol3.xcell2_q)=0 v(xdut.xcol3.xcell2_qb)={vdd} v(xdut.xcol4.xcell2_q)=0 v(xdut.xcol4.xcell2_qb)={vdd} v(xdut.xcol5.xcell2_q)=0 v(xdut.xcol5.xcell2_qb)={vdd} v(xdut.xcol6.xcell2_q)=0 v(xdut.xcol6.xcell2_qb)={vdd} v(xdut.xcol7.xcell2_q)=0 v(xdut.xcol7.xcell2_qb)={vdd} v(xdut.xcol8.xcell2_q)=0 v(xdut.xcol8.xcell2_qb)={vdd} v(xdut.xcol9.xcell2_q)=0 v(xdut.xcol9.xcell2_qb)={vdd} v(xdut.xcol10.xcell2_q)=0 v(xdut.xcol10.xcell2_qb)={vdd} v(xdut.xcol11.xcell2_q)=0 v(xdut.xcol11.xcell2_qb)={vdd} v(xdut.xcol12.xcell2_q)=0 v(xdut.xcol12.xcell2_qb)={vdd} v(xdut.xcol13.xcell2_q)=0 v(xdut.xcol13.xcell2_qb)={vdd} v(xdut.xcol14.xcell2_q)=0 v(xdut.xcol14.xcell2_qb)={vdd} v(xdut.xcol15.xcell2_q)=0 v(xdut.xcol15.xcell2_qb)={vdd}
.ic v(xdut.xcol0.xcell3_q)={vdd} v(xdut.xcol0.xcell3_qb)=0 v(xdut.xcol1.xcell3_q)=0 v(xdut.xcol1.xcell3_qb)={vdd} v(xdut.xcol2.xcell3_q)={vdd} v(xdut.xcol2.xcell3_qb)=0 v(xdut.xcol3.xcell3_q)=0 v(xdut.xcol3.xcell3_qb)={vdd} v(xdut.xcol4.xcell3_q)={vdd} v(xdut.xcol4.xcell3_qb)=0 v(xdut.xcol5.xcell3_q)=0 v(xdut.xcol5.xcell3_qb)={vdd} v(xdut.xcol6.xcell3_q)={vdd} v(xdut.xcol6.xcell3_qb)=0 v(xdut.xcol7.xcell3_q)=0 v(xdut.xcol7.xcell3_qb)={vdd} v(xdut.xcol8.xcell3_q)={vdd} v(xdut.xcol8.xcell3_qb)=0 v(xdut.xcol9.xcell3_q)=0 v(xdut.xcol9.xcell3_qb)={vdd} v(xdut.xcol10.xcell3_q)={vdd} v(xdut.xcol10.xcell3_qb)=0 v(xdut.xcol11.xcell3_q)=0 v(xdut.xcol11.xcell3_qb)={vdd} v(xdut.xcol12.xcell3_q)={vdd} v(xdut.xcol12.xcell3_qb)=0 v(xdut.xcol13.xcell3_q)=0 v(xdut.xcol13.xcell3_qb)={vdd} v(xdut.xcol14.xcell3_q)={vdd} v(xdut.xcol14.xcell3_qb)=0 v(xdut.xcol15.xcell3_q)=0 v(xdut.xcol15.xcell3_qb)={vdd}
.ic v(xdut.xcol0.xcell4_q)=0 v(xdut.xcol0.xcell4_qb)={vdd} v(xdut.xcol1.xcell4_q)={vdd} v(xdut.xcol1.xcell4_qb)=0 v(xdut.xcol2.xcell4_q)=0 v(xdut.xcol2.xcell4_qb)={vdd} v(xdut.xcol3.xcell4_q)={vdd} v(xdut.xcol3.xcell4_qb)=0 v(xdut.xcol4.xcell4_q)=0 v(xdut.xcol4.xcell4_qb)={vdd} v(xdut.xcol5.xcell4_q)={vdd} v(xdut.xcol5.xcell4_qb)=0 v(xdut.xcol6.xcell4_q)=0 v(xdut.xcol6.xcell4_qb)={vdd} v(xdut.xcol7.xcell4_q)={vdd} v(xdut.xcol7.xcell4_qb)=0 v(xdut.xcol8.xcell4_q)=0 v(xdut.xcol8.xcell4_qb)={vdd} v(xdut.xcol9.xcell4_q)={vdd} v(xdut.xcol9.xcell4_qb)=0 v(xdut.xcol10.xcell4_q)=0 v(xdut.xcol10.xcell4_qb)={vdd} v(xdut.xcol11.xcell4_q)={vdd} v(xdut.xcol11.xcell4_qb)=0 v(xdut.xcol12.xcell4_q)=0 v(xdut.xcol12.xcell4_qb)={vdd} v(xdut.xcol13.xcell4_q)={vdd} v(xdut.xcol13.xcell4_qb)=0 v(xdut.xcol14.xcell4_q)=0 v(xdut.xcol14.xcell4_qb)={vdd} v(xdut.xcol15.xcell4_q)={vdd} v(xdut.xcol15.xcell4_qb)=0
.ic v(xdut.xcol0.xcell5_q)=0 v(xdut.xcol0.xcell5_qb)={vdd} v(xdut.xcol1.xcell5_q)=0 v(xdut.xcol1.xcell5_qb)={vdd} v(xdut.xcol2.xcell5_q)=0 v(xdut.xcol2.xcell5_qb)={vdd} v(xdut.xcol3.xcell5_q)=0 v(xdut.xcol3.xcell5_qb)={vdd} v(xdut.xcol4.xcell5_q)=0 v(xdut.xcol4.xcell5_qb)={vdd} v(xdut.xcol5.xcell5_q)=0 v(xdut.xcol5.xcell5_qb)={vdd} v(xdut.xcol6.xcell5_q)=0 v(xdut.xcol6.xcell5_qb)={vdd} v(xdut.xcol7.xcell5_q)=0 v(xdut.xcol7.xcell5_qb)={vdd} v(xdut.xcol8.xcell5_q)=0 v(xdut.xcol8.xcell5_qb)={vdd} v(xdut.xcol9.xcell5_q)=0 v(xdut.xcol9.xcell5_qb)={vdd} v(xdut.xcol10.xcell5_q)=0 v(xdut.xcol10.xcell5_qb)={vdd} v(xdut.xcol11.xcell5_q)=0 v(xdut.xcol11.xcell5_qb)={vdd} v(xdut.xcol12.xcell5_q)=0 v(xdut.xcol12.xcell5_qb)={vdd} v(xdut.xcol13.xcell5_q)=0 v(xdut.xcol13.xcell5_qb)={vdd} v(xdut.xcol14.xcell5_q)=0 v(xdut.xcol14.xcell5_qb)={vdd} v(xdut.xcol15.xcell5_q)=0 v(xdut.xcol15.xcell5_qb)={vdd}
.ic v(xdut.xcol0.xcell6_q)=0 v(xdut.xcol0.xcell6_qb)={vdd} v(xdut.xcol1.xcell6_q)=0 v(xdut.xcol1.xcell6_qb)={vdd} v(xdut.xcol2.xcell6_q)=0 v(xdut.xcol2.xcell6_qb)={vdd} v(xdut.xcol3.xcell6_q)=0 v(xdut.xcol3.xcell6_qb)={vdd} v(xdut.xcol4.xcell6_q)=0 v(xdut.xcol4.xcell6_qb)={vdd} v(xdut.xcol5.xcell6_q)=0 v(xdut.xcol5.xcell6_qb)={vdd} v(xdut.xcol6.xcell6_q)=0 v(xdut.xcol6.xcell6_qb)={vdd} v(xdut.xcol7.xcell6_q)=0 v(xdut.xcol7.xcell6_qb)={vdd} v(xdut.xcol8.xcell6_q)=0 v(xdut.xcol8.xcell6_qb)={vdd} v(xdut.xcol9.xcell6_q)=0 v(xdut.xcol9.xcell6_qb)={vdd} v(xdut.xcol10.xcell6_q)=0 v(xdut.xcol10.xcell6_qb)={vdd} v(xdut.xcol11.xcell6_q)=0 v(xdut.xcol11.xcell6_qb)={vdd} v(xdut.xcol12.xcell6_q)=0 v(xdut.xcol12.xcell6_qb)={vdd} v(xdut.xcol13.xcell6_q)=0 v(xdut.xcol13.xcell6_qb)={vdd} v(xdut.xcol14.xcell6_q)=0 v(xdut.xcol14.xcell6_qb)={vdd} v(xdut.xcol15.xcell6_q)=0 v(xdut.xcol15.xcell6_qb)={vdd}
.ic v(xdut.xcol0.xcell7_q)=0 v(xdut.xcol0.xcell7_qb)={vdd} v(xdut.xcol1.xcell7_q)=0 v(xdut.xcol1.xcell7_qb)={vdd} v(xdut.xcol2.xcell7_q)=0 v(xdut.xcol2.xcell7_qb)={vdd} v(xdut.xcol3.xcell7_q)=0 v(xdut.xcol3.xcell7_qb)={vdd} v(xdut.xcol4.xcell7_q)=0 v(xdut.xcol4.xcell7_qb)={vdd} v(xdut.xcol5.xcell7_q)=0 v(xdut.xcol5.xcell7_qb)={vdd} v(xdut.xcol6.xcell7_q)=0 v(xdut.xcol6.xcell7_qb)={vdd} v(xdut.xcol7.xcell7_q)=0 v(xdut.xcol7.xcell7_qb)={vdd} v(xdut.xcol8.xcell7_q)=0 v(xdut.xcol8.xcell7_qb)={vdd} v(xdut.xcol9.xcell7_q)=0 v(xdut.xcol9.xcell7_qb)={vdd} v(xdut.xcol10.xcell7_q)=0 v(xdut.xcol10.xcell7_qb)={vdd} v(xdut.xcol11.xcell7_q)=0 v(xdut.xcol11.xcell7_qb)={vdd} v(xdut.xcol12.xcell7_q)=0 v(xdut.xcol12.xcell7_qb)={vdd} v(xdut.xcol13.xcell7_q)=0 v(xdut.xcol13.xcell7_qb)={vdd} v(xdut.xcol14.xcell7_q)=0 v(xdut.xcol14.xcell7_qb)={vdd} v(xdut.xcol15.xcell7_q)=0 v(xdut.xcol15.xcell7_qb)={vdd}
.ic v(xdut.xcol0.xcell8_q)=0 v(xdut.xcol0.xcell8_qb)={vdd} v(xdut.xcol1.xcell8_q)=0 v(xdut.xcol1.xcell8_qb)={vdd} v(xdut.xcol2.xcell8_q)=0 v(xdut.xcol2.xcell8_qb)={vdd} v(xdut.xcol3.xcell8_q)=0 v(xdut.xcol3.xcell8_qb)={vdd} v(xdut.xcol4.xcell8_q)=0 v(xdut.xcol4.xcell8_qb)={vdd} v(xdut.xcol5.xcell8_q)=0 v(xdut.xcol5.xcell8_qb)={vdd} v(xdut.xcol6.xcell8_q)=0 v(xdut.xcol6.xcell8_qb)={vdd} v(xdut.xcol7.xcell8_q)=0 v(xdut.xcol7.xcell8_qb)={vdd} v(xdut.xcol8.xcell8_q)=0 v(xdut.xcol8.xcell8_qb)={vdd} v(xdut.xcol9.xcell8_q)=0 v(xdut.xcol9.xcell8_qb)={vdd} v(xdut.xcol10.xcell8_q)=0 v(xdut.xcol10.xcell8_qb)={vdd} v(xdut.xcol11.xcell8_q)=0 v(xdut.xcol11.xcell8_qb)={vdd} v(xdut.xcol12.xcell8_q)=0 v(xdut.xcol12.xcell8_qb)={vdd} v(xdut.xcol13.xcell8_q)=0 v(xdut.xcol13.xcell8_qb)={vdd} v(xdut.xcol14.xcell8_q)=0 v(xdut.xcol14.xcell8_qb)={vdd} v(xdut.xcol15.xcell8_q)=0 v(xdut.xcol15.xcell8_qb)={vdd}
.ic v(xdut.xcol0.xcell9_q)=0 v(xdut.xcol0.xcell9_qb)={vdd} v(xdut.xcol1.xcell9_q)=0 v(xdut.xcol1.xcell9_qb)={vdd} v(xdut.xcol2.xcell9_q)=0 v(xdut.xcol2.xcell9_qb)={vdd} v(xdut.xcol3.xcell9_q)=0 v(xdut.xcol3.xcell9_qb)={vdd} v(xdut.xcol4.xcell9_q)=0 v(xdut.xcol4.xcell9_qb)={vdd} v(xdut.xcol5.xcell9_q)=0 v(xdut.xcol5.xcell9_qb)={vdd} v(xdut.xcol6.xcell9_q)=0 v(xdut.xcol6.xcell9_qb)={vdd} v(xdut.xcol7.xcell9_q)=0 v(xdut.xcol7.xcell9_qb)={vdd} v(xdut.xcol8.xcell9_q)=0 v(xdut.xcol8.xcell9_qb)={vdd} v(xdut.xcol9.xcell9_q)=0 v(xdut.xcol9.xcell9_qb)={vdd} v(xdut.xcol10.xcell9_q)=0 v(xdut.xcol10.xcell9_qb)={vdd} v(xdut.xcol11.xcell9_q)=0 v(xdut.xcol11.xcell9_qb)={vdd} v(xdut.xcol12.xcell9_q)=0 v(xdut.xcol12.xcell9_qb)={vdd} v(xdut.xcol13.xcell9_q)=0 v(xdut.xcol13.xcell9_qb)={vdd} v(xdut.xcol14.xcell9_q)=0 v(xdut.xcol14.xcell9_qb)={vdd} v(xdut.xcol15.xcell9_q)=0 v(xdut.xcol15.xcell9_qb)={vdd}
.ic v(xdut.xcol0.xcell10_q)=0 v(xdut.xcol0.xcell10_qb)={vdd} v(xdut.xcol1.xcell10_q)=0 v(xdut.xcol1.xcell10_qb)={vdd} v(xdut.xcol2.xcell10_q)=0 v(xdut.xcol2.xcell10_qb)={vdd} v(xdut.xcol3.xcell10_q)=0 v(xdut.xcol3.xcell10_qb)={vdd} v(xdut.xcol4.xcell10_q)=0 v(xdut.xcol4.xcell10_qb)={vdd} v(xdut.xcol5.xcell10_q)=0 v(xdut.xcol5.xcell10_qb)={vdd} v(xdut.xcol6.xcell10_q)=0 v(xdut.xcol6.xcell10_qb)={vdd} v(xdut.xcol7.xcell10_q)=0 v(xdut.xcol7.xcell10_qb)={vdd} v(xdut.xcol8.xcell10_q)=0 v(xdut.xcol8.xcell10_qb)={vdd} v(xdut.xcol9.xcell10_q)=0 v(xdut.xcol9.xcell10_qb)={vdd} v(xdut.xcol10.xcell10_q)=0 v(xdut.xcol10.xcell10_qb)={vdd} v(xdut.xcol11.xcell10_q)=0 v(xdut.xcol11.xcell10_qb)={vdd} v(xdut.xcol12.xcell10_q)=0 v(xdut.xcol12.xcell10_qb)={vdd} v(xdut.xcol13.xcell10_q)=0 v(xdut.xcol13.xcell10_qb)={vdd} v(xdut.xcol14.xcell10_q)=0 v(xdut.xcol14.xcell10_qb)={vdd} v(xdut.xcol15.xcell10_q)=0 v(xdut.xcol15.xcell10_qb)={vdd}
.ic v(xdut.xcol0.xcell11_q)=0 v(xdut.xcol0.xcell11_qb)={vdd} v(xdut.xcol1.xcell11_q)=0 v(xdut.xcol1.xcell11_qb)={vdd} v(xdut.xcol2.xcell11_q)=0 v(xdut.xcol2.xcell11_qb)={vdd} v(xdut.xcol3.xcell11_q)=0 v(xdut.xcol3.xcell11_qb)={vdd} v(xdut.xcol4.xcell11_q)=0 v(xdut.xcol4.xcell11_qb)={vdd} v(xdut.xcol5.xcell11_q)=0 v(xdut.xcol5.xcell11_qb)={vdd} v(xdut.xcol6.xcell11_q)=0 v(xdut.xcol6.xcell11_qb)={vdd} v(xdut.xcol7.xcell11_q)=0 v(xdut.xcol7.xcell11_qb)={vdd} v(xdut.xcol8.xcell11_q)=0 v(xdut.xcol8.xcell11_qb)={vdd} v(xdut.xcol9.xcell11_q)=0 v(xdut.xcol9.xcell11_qb)={vdd} v(xdut.xcol10.xcell11_q)=0 v(xdut.xcol10.xcell11_qb)={vdd} v(xdut.xcol11.xcell11_q)=0 v(xdut.xcol11.xcell11_qb)={vdd} v(xdut.xcol12.xcell11_q)=0 v(xdut.xcol12.xcell11_qb)={vdd} v(xdut.xcol13.xcell11_q)=0 v(xdut.xcol13.xcell11_qb)={vdd} v(xdut.xcol14.xcell11_q)=0 v(xdut.xcol14.xcell11_qb)={vdd} v(xdut.xcol15.xcell11_q)=0 v(xdut.xcol15.xcell11_qb)={vdd}
.ic v(xdut.xcol0.xcell12_q)=0 v(xdut.xcol0.xcell12_qb)={vdd} v(xdut.xcol1.xcell12_q)=0 v(xdut.xcol1.xcell12_qb)={vdd} v(xdut.xcol2.xcell12_q)=0 v(xdut.xcol2.xcell12_qb)={vdd} v(xdut.xcol3.xcell12_q)=0 v(xdut.xcol3.xcell12_qb)={vdd} v(xdut.xcol4.xcell12_q)=0 v(xdut.xcol4.xcell12_qb)={vdd} v(xdut.xcol5.xcell12_q)=0 v(xdut.xcol5.xcell12_qb)={vdd} v(xdut.xcol6.xcell12_q)=0 v(xdut.xcol6.xcell12_qb)={vdd} v(xdut.xcol7.xcell12_q)=0 v(xdut.xcol7.xcell12_qb)={vdd} v(xdut.xcol8.xcell12_q)=0 v(xdut.xcol8.xcell12_qb)={vdd} v(xdut.xcol9.xcell12_q)=0 v(xdut.xcol9.xcell12_qb)={vdd} v(xdut.xcol10.xcell12_q)=0 v(xdut.xcol10.xcell12_qb)={vdd} v(xdut.xcol11.xcell12_q)=0 v(xdut.xcol11.xcell12_qb)={vdd} v(xdut.xcol12.xcell12_q)=0 v(xdut.xcol12.xcell12_qb)={vdd} v(xdut.xcol13.xcell12_q)=0 v(xdut.xcol13.xcell12_qb)={vdd} v(xdut.xcol14.xcell12_q)=0 v(xdut.xcol14.xcell12_qb)={vdd} v(xdut.xcol15.xcell12_q)=0 v(xdut.xcol15.xcell12_qb)={vdd}
.ic v(xdut.xcol0.xcell13_q)=0 v(xdut.xcol0.xcell13_qb)={vdd} v(xdut.xcol1.xcell13_q)=0 v(xdut.xcol1.xcell13_qb)={vdd} v(xdut.xcol2.xcell13_q)=0 v(xdut.xcol2.xcell13_qb)={vdd} v(xdut.xcol3.xcell13_q)=0 v(xdut.xcol3.xcell13_qb)={vdd} v(xdut.xcol4.xcell13_q)=0 v(xdut.xcol4.xcell13_qb)={vdd} v(xdut.xcol5.xcell13_q)=0 v(xdut.xcol5.xcell13_qb)={vdd} v(xdut.xcol6.xcell13_q)=0 v(xdut.xcol6.xcell13_qb)={vdd} v(xdut.xcol7.xcell13_q)=0 v(xdut.xcol7.xcell13_qb)={vdd} v(xdut.xcol8.xcell13_q)=0 v(xdut.xcol8.xcell13_qb)={vdd} v(xdut.xcol9.xcell13_q)=0 v(xdut.xcol9.xcell13_qb)={vdd} v(xdut.xcol10.xcell13_q)=0 v(xdut.xcol10.xcell13_qb)={vdd} v(xdut.xcol11.xcell13_q)=0 v(xdut.xcol11.xcell13_qb)={vdd} v(xdut.xcol12.xcell13_q)=0 v(xdut.xcol12.xcell13_qb)={vdd} v(xdut.xcol13.xcell13_q)=0 v(xdut.xcol13.xcell13_qb)={vdd} v(xdut.xcol14.xcell13_q)=0 v(xdut.xcol14.xcell13_qb)={vdd} v(xdut.xcol15.xcell13_q)=0 v(xdut.xcol15.xcell13_qb)={vdd}
.ic v(xdut.xcol0.xcell14_q)=0 v(xdut.xcol0.xcell14_qb)={vdd} v(xdut.xcol1.xcell14_q)=0 v(xdut.xcol1.xcell14_qb)={vdd} v(xdut.xcol2.xcell14_q)=0 v(xdut.xcol2.xcell14_qb)={vdd} v(xdut.xcol3.xcell14_q)=0 v(xdut.xcol3.xcell14_qb)={vdd} v(xdut.xcol4.xcell14_q)=0 v(xdut.xcol4.xcell14_qb)={vdd} v(xdut.xcol5.xcell14_q)=0 v(xdut.xcol5.xcell14_qb)={vdd} v(xdut.xcol6.xcell14_q)=0 v(xdut.xcol6.xcell14_qb)={vdd} v(xdut.xcol7.xcell14_q)=0 v(xdut.xcol7.xcell14_qb)={vdd} v(xdut.xcol8.xcell14_q)=0 v(xdut.xcol8.xcell14_qb)={vdd} v(xdut.xcol9.xcell14_q)=0 v(xdut.xcol9.xcell14_qb)={vdd} v(xdut.xcol10.xcell14_q)=0 v(xdut.xcol10.xcell14_qb)={vdd} v(xdut.xcol11.xcell14_q)=0 v(xdut.xcol11.xcell14_qb)={vdd} v(xdut.xcol12.xcell14_q)=0 v(xdut.xcol12.xcell14_qb)={vdd} v(xdut.xcol13.xcell14_q)=0 v(xdut.xcol13.xcell14_qb)={vdd} v(xdut.xcol14.xcell14_q)=0 v(xdut.xcol14.xcell14_qb)={vdd} v(xdut.xcol15.xcell14_q)=0 v(xdut.xcol15.xcell14_qb)={vdd}
.ic v(xdut.xcol0.xcell15_q)=0 v(xdut.xcol0.xcell15_qb)={vdd} v(xdut.xcol1.xcell15_q)=0 v(xdut.xcol1.xcell15_qb)={vdd} v(xdut.xcol2.xcell15_q)=0 v(xdut.xcol2.xcell15_qb)={vdd} v(xdut.xcol3.xcell15_q)=0 v(xdut.xcol3.xcell15_qb)={vdd} v(xdut.xcol4.xcell15_q)=0 v(xdut.xcol4.xcell15_qb)={vdd} v(xdut.xcol5.xcell15_q)=0 v(xdut.xcol5.xcell15_qb)={vdd} v(xdut.xcol6.xcell15_q)=0 v(xdut.xcol6.xcell15_qb)={vdd} v(xdut.xcol7.xcell15_q)=0 v(xdut.xcol7.xcell15_qb)={vdd} v(xdut.xcol8.xcell15_q)=0 v(xdut.xcol8.xcell15_qb)={vdd} v(xdut.xcol9.xcell15_q)=0 v(xdut.xcol9.xcell15_qb)={vdd} v(xdut.xcol10.xcell15_q)=0 v(xdut.xcol10.xcell15_qb)={vdd} v(xdut.xcol11.xcell15_q)=0 v(xdut.xcol11.xcell15_qb)={vdd} v(xdut.xcol12.xcell15_q)=0 v(xdut.xcol12.xcell15_qb)={vdd} v(xdut.xcol13.xcell15_q)=0 v(xdut.xcol13.xcell15_qb)={vdd} v(xdut.xcol14.xcell15_q)=0 v(xdut.xcol14.xcell15_qb)={vdd} v(xdut.xcol15.xcell15_q)=0 v(xdut.xcol15.xcell15_qb)={vdd}

* start as just after a power-up, with the ready delay running
.ic v(xdut.xpower.delay)={vdd}

.csparam vdd_value={vdd}

.control
set num_threads=1

* log the schedule
echo "period 3.000000e-08" > write_energy.log
echo "vdd $&vdd_value" >> write_energy.log
echo "write 3 aaaa 6.000000e-08" >> write_energy.log
echo "write 4 5555 9.000000e-08" >> write_energy.log
echo "write 3 5555 1.200000e-07" >> write_energy.log
echo "write 4 aaaa 1.500000e-07" >> write_energy.log
echo "write 3 aaaa 1.800000e-07" >> write_energy.log
echo "write 4 5555 2.100000e-07" >> write_energy.log
echo "event counted_from 6.000000e-08" >> write_energy.log

* run and write the measured nodes
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd) i(vdd)
tran 20p 240.0000n 0 0.3n uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata write_energy.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd) i(vdd)
echo "end" >> write_energy.log
.endc

.end
