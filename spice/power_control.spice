* Power control
.subckt power_control PD CLK PDL READY READYB VDD VSS

* Buffer the clock
xclkbp clock_b CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ own clock buffer, 2:1 for equal edges; doubled with the second stage
xclkbn clock_b CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ 2:1 with the PMOS
xclkp clock clock_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives both latches over the strip's length; at 0.6 um its falling edge lagged CLK by 3.5 ns at ss
xclkn clock clock_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ 2:1 with the PMOS; opens the PD latch, so its delay adds to READY's

* Latch PD while CLK is low
xpdinp1 pdinp PD VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.108p ps=3.08u pd=1.38u $ input stage wide so the latch node moves fast at ss; pdn carries the delay switch and about 12 fF of wire
xpdinp2 pdn clock pdinp VDD sg13_lv_pmos w=1.2u l=0.13u as=0.108p ad=0.408p ps=1.38u pd=3.08u $ in series, as xpdinp1
xpdinn2 pdn clock_b pdinn VSS sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.204p ps=0.78u pd=1.88u $ half the PMOS width
xpdinn1 pdinn PD VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.054p ps=1.88u pd=0.78u $ half the PMOS width
xpdqp pdq pdn VDD VDD sg13_lv_pmos w=1u l=0.13u $ latch output, drives the PDL NAND and the delay driver
xpdqn pdq pdn VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ 2:1 with the PMOS
xpdfbp1 pdfbp pdq VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0135p ps=0.98u pd=0.33u $ minimum keeper, only holds the node
xpdfbp2 pdn clock_b pdfbp VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0135p ad=0.051p ps=0.33u pd=0.98u $ minimum keeper
xpdfbn2 pdn clock pdfbn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0135p ad=0.051p ps=0.33u pd=0.98u $ minimum keeper
xpdfbn1 pdfbn pdq VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.0135p ps=0.98u pd=0.33u $ minimum keeper

* Drive the header gate
* Hold PDL low until READYB is high. A PD caught just before CLK rises then leaves the rail up until
* the access that READY has already admitted is over.
xgatep1 gaten pdq VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the 16 um PDL inverter
xgatep2 gaten READYB VDD VDD sg13_lv_pmos w=2u l=0.13u $ as xgatep1
xgaten1 gaten pdq gatem VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u $ stack of two, half the PMOS width each
xgaten2 gatem READYB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u $ as xgaten1
xpdlp PDL gaten VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ turns the header back on, 1.2 pF of gate
xpdln PDL gaten VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 $ 1.2 pF of header gate

* Delay the release
* The delay node is pulled up at once in power-down and falls through the resistor after release.
* A PMOS gate is the capacitor because it stays depleted over most of the swing at 0.8 V and cold,
* which keeps the delay short where the devices are slow. Its gate is at VDD in power-down, so it does not leak.
xdelayp delay pdn VDD VDD sg13_lv_pmos w=1u l=0.13u $ small, so it loads the PD latch little; resets the delay node in power-down
xdelayn delaybottom pdn VSS VSS sg13_lv_nmos w=2u l=0.13u $ passes the discharge through the resistor
xdelayr delay delaybottom VSS rppd w=0.5u l=100u $ 51 kOhm
xdelayc VDD delay VDD VDD sg13_lv_pmos w=10u l=2u $ 20 um2 gate

* Sense the delay node
xrecvp ready_pre delay VDD VDD sg13_lv_pmos w=2.5u l=0.13u $ PMOS-strong, so it trips early on the falling delay node; barely above threshold at ss, where 0.6 um took 6.5 ns
xrecvn ready_pre delay VSS VSS sg13_lv_nmos w=1u l=0.13u $ lowers the threshold at ff, where it conducts, and is off at the ss trip point, so it narrows the spread

* Force not ready in power-down
* Take PD straight to the latch input, so READY does not wait for the delay node to recharge.
xgatereadyp1 nready ready_pre VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND with the PD latch forces not-ready at once
xgatereadyp2 nready pdn VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ as xgatereadyp1
xgatereadyn1 nready ready_pre readym VSS sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.204p ps=0.78u pd=1.88u $ stack of two at the PMOS width
xgatereadyn2 readym pdn VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.054p ps=1.88u pd=0.78u $ as xgatereadyn1

* Latch READY while CLK is low
xrdinp1 rdinp nready VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.108p ps=3.08u pd=1.38u $ READY latch input, sized as the PD latch
xrdinp2 rdy clock rdinp VDD sg13_lv_pmos w=1.2u l=0.13u as=0.108p ad=0.408p ps=1.38u pd=3.08u $ in series, as xrdinp1
xrdinn2 rdy clock_b rdinn VSS sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.204p ps=0.78u pd=1.88u $ half the PMOS width
xrdinn1 rdinn nready VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.054p ps=1.88u pd=0.78u $ half the PMOS width
xrdqp rdyn rdy VDD VDD sg13_lv_pmos w=1u l=0.13u $ latch output, drives the READY buffer
xrdqn rdyn rdy VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ 2:1 with the PMOS
xrdfbp1 rdfbp rdyn VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0135p ps=0.98u pd=0.33u $ minimum keeper
xrdfbp2 rdy clock_b rdfbp VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0135p ad=0.051p ps=0.33u pd=0.98u $ minimum keeper
xrdfbn2 rdy clock rdfbn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0135p ad=0.051p ps=0.33u pd=0.98u $ minimum keeper
xrdfbn1 rdfbn rdyn VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.0135p ps=0.98u pd=0.33u $ minimum keeper

* Drive READY and READYB
xreadyp READY rdyn VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the READYB buffer and the enable gates
xreadyn READY rdyn VSS VSS sg13_lv_nmos w=1u l=0.13u $ 2:1 with the PMOS
xreadybp READYB READY VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ 150 fF of clamps and enables
xreadybn READYB READY VSS VSS sg13_lv_nmos w=2u l=0.13u $ half the PMOS width
.ends
