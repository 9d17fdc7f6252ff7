Latch row clock to output
.include ../spice/latch_row.spice
.include ../spice/nand2.spice
.include ../spice/inv_x4.spice

.param edge = 100p

* Supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}

* Row under test
xdut ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 latch cel celb wel welb
+ a0l a0b a1l a1b a2l a2b a3l a3b d0l d1l d2l d3l d4l d5l d6l d7l d8l d9l d10l d11l d12l d13l d14l
+ d15l q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 readyb vddp vdd 0 latch_row

* Drive LATCH as the control block does
* LATCH closes at 2 ns, opens at 10 ns with the data set up to 1, closes at 20 ns, and opens
* again at 30 ns with the data set up to 0.
vlatchb latchb_source 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0 10n 0 {10n+edge} {vdd} 20n {vdd} {20n+edge} 0 30n 0 {30n+edge} {vdd})
rlatchb latchb_source latchb 1000
xlatchdrv latchb latch vddp vdd 0 inv_x4
cwire_latch latch 0 20f

* Pins behind 1000 Ohm
* Every pin is low while the latches are open at first, rises at 4 ns and falls at 24 ns.
vce ce_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rce ce_source ce 1000
cwire_ce ce 0 4f
vwe we_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rwe we_source we 1000
cwire_we we 0 4f
va0 a0_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
ra0 a0_source a0 1000
cwire_a0 a0 0 4f
va1 a1_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
ra1 a1_source a1 1000
cwire_a1 a1 0 4f
va2 a2_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
ra2 a2_source a2 1000
cwire_a2 a2 0 4f
va3 a3_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
ra3 a3_source a3 1000
cwire_a3 a3 0 4f
vd0 d0_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd0 d0_source d0 1000
cwire_d0 d0 0 4f
vd1 d1_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd1 d1_source d1 1000
cwire_d1 d1 0 4f
vd2 d2_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd2 d2_source d2 1000
cwire_d2 d2 0 4f
vd3 d3_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd3 d3_source d3 1000
cwire_d3 d3 0 4f
vd4 d4_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd4 d4_source d4 1000
cwire_d4 d4 0 4f
vd5 d5_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd5 d5_source d5 1000
cwire_d5 d5 0 4f
vd6 d6_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd6 d6_source d6 1000
cwire_d6 d6 0 4f
vd7 d7_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd7 d7_source d7 1000
cwire_d7 d7 0 4f
vd8 d8_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd8 d8_source d8 1000
cwire_d8 d8 0 4f
vd9 d9_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd9 d9_source d9 1000
cwire_d9 d9 0 4f
vd10 d10_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd10 d10_source d10 1000
cwire_d10 d10 0 4f
vd11 d11_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd11 d11_source d11 1000
cwire_d11 d11 0 4f
vd12 d12_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd12 d12_source d12 1000
cwire_d12 d12 0 4f
vd13 d13_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd13 d13_source d13 1000
cwire_d13 d13 0 4f
vd14 d14_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd14 d14_source d14 1000
cwire_d14 d14 0 4f
vd15 d15_source 0 pwl(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
rd15 d15_source d15 1000
cwire_d15 d15 0 4f

* Ready, clamps off
vreadyb readyb_source 0 0
rreadyb readyb_source readyb 1000

* Load each data output with one write driver's DIN
* The gates are the write driver's data inverter and select input, the extracted column's DIN
* wiring is 2.8 fF, and the wire along the column to its write driver is estimated at 18 fF.
xdinp0 dinb0 d0l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn0 dinb0 d0l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp0 selb0 d0l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln0 selb0 d0l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din0 d0l 0 2.8f
cwire_din0 d0l 0 18f
xdinp1 dinb1 d1l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn1 dinb1 d1l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp1 selb1 d1l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln1 selb1 d1l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din1 d1l 0 2.8f
cwire_din1 d1l 0 18f
xdinp2 dinb2 d2l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn2 dinb2 d2l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp2 selb2 d2l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln2 selb2 d2l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din2 d2l 0 2.8f
cwire_din2 d2l 0 18f
xdinp3 dinb3 d3l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn3 dinb3 d3l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp3 selb3 d3l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln3 selb3 d3l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din3 d3l 0 2.8f
cwire_din3 d3l 0 18f
xdinp4 dinb4 d4l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn4 dinb4 d4l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp4 selb4 d4l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln4 selb4 d4l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din4 d4l 0 2.8f
cwire_din4 d4l 0 18f
xdinp5 dinb5 d5l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn5 dinb5 d5l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp5 selb5 d5l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln5 selb5 d5l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din5 d5l 0 2.8f
cwire_din5 d5l 0 18f
xdinp6 dinb6 d6l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn6 dinb6 d6l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp6 selb6 d6l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln6 selb6 d6l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din6 d6l 0 2.8f
cwire_din6 d6l 0 18f
xdinp7 dinb7 d7l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn7 dinb7 d7l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp7 selb7 d7l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln7 selb7 d7l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din7 d7l 0 2.8f
cwire_din7 d7l 0 18f
xdinp8 dinb8 d8l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn8 dinb8 d8l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp8 selb8 d8l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln8 selb8 d8l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din8 d8l 0 2.8f
cwire_din8 d8l 0 18f
xdinp9 dinb9 d9l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn9 dinb9 d9l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp9 selb9 d9l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln9 selb9 d9l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din9 d9l 0 2.8f
cwire_din9 d9l 0 18f
xdinp10 dinb10 d10l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn10 dinb10 d10l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp10 selb10 d10l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln10 selb10 d10l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din10 d10l 0 2.8f
cwire_din10 d10l 0 18f
xdinp11 dinb11 d11l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn11 dinb11 d11l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp11 selb11 d11l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln11 selb11 d11l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din11 d11l 0 2.8f
cwire_din11 d11l 0 18f
xdinp12 dinb12 d12l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn12 dinb12 d12l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp12 selb12 d12l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln12 selb12 d12l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din12 d12l 0 2.8f
cwire_din12 d12l 0 18f
xdinp13 dinb13 d13l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn13 dinb13 d13l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp13 selb13 d13l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln13 selb13 d13l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din13 d13l 0 2.8f
cwire_din13 d13l 0 18f
xdinp14 dinb14 d14l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn14 dinb14 d14l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp14 selb14 d14l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln14 selb14 d14l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din14 d14l 0 2.8f
cwire_din14 d14l 0 18f
xdinp15 dinb15 d15l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xdinn15 dinb15 d15l 0 0 sg13_lv_nmos w=0.15u l=0.13u
xselp15 selb15 d15l vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xseln15 selb15 d15l 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload_din15 d15l 0 2.8f
cwire_din15 d15l 0 18f

* Load each control and address output with four NAND2 inputs and 10 fF of wire
xnand_cel0 cel vddp nand_cel0 vddp vdd 0 nand2
xnand_cel1 cel vddp nand_cel1 vddp vdd 0 nand2
xnand_cel2 cel vddp nand_cel2 vddp vdd 0 nand2
xnand_cel3 cel vddp nand_cel3 vddp vdd 0 nand2
cwire_cel cel 0 10f
xnand_celb0 celb vddp nand_celb0 vddp vdd 0 nand2
xnand_celb1 celb vddp nand_celb1 vddp vdd 0 nand2
xnand_celb2 celb vddp nand_celb2 vddp vdd 0 nand2
xnand_celb3 celb vddp nand_celb3 vddp vdd 0 nand2
cwire_celb celb 0 10f
xnand_wel0 wel vddp nand_wel0 vddp vdd 0 nand2
xnand_wel1 wel vddp nand_wel1 vddp vdd 0 nand2
xnand_wel2 wel vddp nand_wel2 vddp vdd 0 nand2
xnand_wel3 wel vddp nand_wel3 vddp vdd 0 nand2
cwire_wel wel 0 10f
xnand_welb0 welb vddp nand_welb0 vddp vdd 0 nand2
xnand_welb1 welb vddp nand_welb1 vddp vdd 0 nand2
xnand_welb2 welb vddp nand_welb2 vddp vdd 0 nand2
xnand_welb3 welb vddp nand_welb3 vddp vdd 0 nand2
cwire_welb welb 0 10f
xnand_a0l0 a0l vddp nand_a0l0 vddp vdd 0 nand2
xnand_a0l1 a0l vddp nand_a0l1 vddp vdd 0 nand2
xnand_a0l2 a0l vddp nand_a0l2 vddp vdd 0 nand2
xnand_a0l3 a0l vddp nand_a0l3 vddp vdd 0 nand2
cwire_a0l a0l 0 10f
xnand_a0b0 a0b vddp nand_a0b0 vddp vdd 0 nand2
xnand_a0b1 a0b vddp nand_a0b1 vddp vdd 0 nand2
xnand_a0b2 a0b vddp nand_a0b2 vddp vdd 0 nand2
xnand_a0b3 a0b vddp nand_a0b3 vddp vdd 0 nand2
cwire_a0b a0b 0 10f
xnand_a1l0 a1l vddp nand_a1l0 vddp vdd 0 nand2
xnand_a1l1 a1l vddp nand_a1l1 vddp vdd 0 nand2
xnand_a1l2 a1l vddp nand_a1l2 vddp vdd 0 nand2
xnand_a1l3 a1l vddp nand_a1l3 vddp vdd 0 nand2
cwire_a1l a1l 0 10f
xnand_a1b0 a1b vddp nand_a1b0 vddp vdd 0 nand2
xnand_a1b1 a1b vddp nand_a1b1 vddp vdd 0 nand2
xnand_a1b2 a1b vddp nand_a1b2 vddp vdd 0 nand2
xnand_a1b3 a1b vddp nand_a1b3 vddp vdd 0 nand2
cwire_a1b a1b 0 10f
xnand_a2l0 a2l vddp nand_a2l0 vddp vdd 0 nand2
xnand_a2l1 a2l vddp nand_a2l1 vddp vdd 0 nand2
xnand_a2l2 a2l vddp nand_a2l2 vddp vdd 0 nand2
xnand_a2l3 a2l vddp nand_a2l3 vddp vdd 0 nand2
cwire_a2l a2l 0 10f
xnand_a2b0 a2b vddp nand_a2b0 vddp vdd 0 nand2
xnand_a2b1 a2b vddp nand_a2b1 vddp vdd 0 nand2
xnand_a2b2 a2b vddp nand_a2b2 vddp vdd 0 nand2
xnand_a2b3 a2b vddp nand_a2b3 vddp vdd 0 nand2
cwire_a2b a2b 0 10f
xnand_a3l0 a3l vddp nand_a3l0 vddp vdd 0 nand2
xnand_a3l1 a3l vddp nand_a3l1 vddp vdd 0 nand2
xnand_a3l2 a3l vddp nand_a3l2 vddp vdd 0 nand2
xnand_a3l3 a3l vddp nand_a3l3 vddp vdd 0 nand2
cwire_a3l a3l 0 10f
xnand_a3b0 a3b vddp nand_a3b0 vddp vdd 0 nand2
xnand_a3b1 a3b vddp nand_a3b1 vddp vdd 0 nand2
xnand_a3b2 a3b vddp nand_a3b2 vddp vdd 0 nand2
xnand_a3b3 a3b vddp nand_a3b3 vddp vdd 0 nand2
cwire_a3b a3b 0 10f

* Load each macro output as the benches do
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

.control
set num_threads=1
save v(vdd) v(latch) v(d15l) v(d0l) v(a0l) v(a0b) v(a3l) v(cel)
tran 10p 40n

* Time each output from LATCH falling
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran d15l_open1 trig v(latch) val=$&half fall=1 td=9n targ v(d15l) val=$&half rise=1 td=9n
meas tran d15l_open2 trig v(latch) val=$&half fall=1 td=29n targ v(d15l) val=$&half fall=1 td=29n
meas tran d0l_open1 trig v(latch) val=$&half fall=1 td=9n targ v(d0l) val=$&half rise=1 td=9n
meas tran d0l_open2 trig v(latch) val=$&half fall=1 td=29n targ v(d0l) val=$&half fall=1 td=29n
meas tran a0l_open1 trig v(latch) val=$&half fall=1 td=9n targ v(a0l) val=$&half rise=1 td=9n
meas tran a0l_open2 trig v(latch) val=$&half fall=1 td=29n targ v(a0l) val=$&half fall=1 td=29n
meas tran a0b_open1 trig v(latch) val=$&half fall=1 td=9n targ v(a0b) val=$&half fall=1 td=9n
meas tran a0b_open2 trig v(latch) val=$&half fall=1 td=29n targ v(a0b) val=$&half rise=1 td=29n
meas tran a3l_open1 trig v(latch) val=$&half fall=1 td=9n targ v(a3l) val=$&half rise=1 td=9n
meas tran a3l_open2 trig v(latch) val=$&half fall=1 td=29n targ v(a3l) val=$&half fall=1 td=29n
meas tran cel_open1 trig v(latch) val=$&half fall=1 td=9n targ v(cel) val=$&half rise=1 td=9n
meas tran cel_open2 trig v(latch) val=$&half fall=1 td=29n targ v(cel) val=$&half fall=1 td=29n

* Print the slowest
let worst = max(d15l_open1, d15l_open2)
let worst = max(worst, d0l_open1)
let worst = max(worst, d0l_open2)
let worst = max(worst, a0l_open1)
let worst = max(worst, a0l_open2)
let worst = max(worst, a0b_open1)
let worst = max(worst, a0b_open2)
let worst = max(worst, a3l_open1)
let worst = max(worst, a3l_open2)
let worst = max(worst, cel_open1)
let worst = max(worst, cel_open2)
let clock_to_q_ns = worst * 1e9
let d15_ns = max(d15l_open1, d15l_open2) * 1e9
let a0_ns = max(max(a0l_open1, a0l_open2), max(a0b_open1, a0b_open2)) * 1e9
echo "clock_to_q_ns = $&clock_to_q_ns"
echo "d15_ns = $&d15_ns"
echo "a0_ns = $&a0_ns"
.endc

.end
