* Power control
.subckt power_control PD CLK PDL READY READYB VDD VSS

* Buffer the clock
xclkbp clkb CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xclkbn clkb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclkp clk clkb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xclkn clk clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Latch PD while CLK is low
xpdinp1 pdinp PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.054p ps=1.88u pd=0.78u
xpdinp2 pdn clk pdinp VDD sg13_lv_pmos w=0.6u l=0.13u as=0.054p ad=0.204p ps=0.78u pd=1.88u
xpdinn2 pdn clkb pdinn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.027p ad=0.102p ps=0.48u pd=1.28u
xpdinn1 pdinn PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.027p ps=1.28u pd=0.48u
xpdqp pdq pdn VDD VDD sg13_lv_pmos w=1u l=0.13u
xpdqn pdq pdn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpdfbp1 pdfbp pdq VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0135p ps=0.98u pd=0.33u
xpdfbp2 pdn clkb pdfbp VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0135p ad=0.051p ps=0.33u pd=0.98u
xpdfbn2 pdn clk pdfbn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0135p ad=0.051p ps=0.33u pd=0.98u
xpdfbn1 pdfbn pdq VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.0135p ps=0.98u pd=0.33u

* Drive the header gate
* Hold PDL low until READYB is high. A PD caught just before CLK rises then leaves the rail up until
* the access that READY has already admitted is over.
xgatep1 gaten pdq VDD VDD sg13_lv_pmos w=2u l=0.13u
xgatep2 gaten READYB VDD VDD sg13_lv_pmos w=2u l=0.13u
xgaten1 gaten pdq gatem VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u
xgaten2 gatem READYB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u
xpdlp PDL gaten VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xpdln PDL gaten VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 ; 1.2 pF of header gate

* Delay the release
* The delay node is pulled up at once in power-down and falls through the resistor after release.
* A PMOS gate is the capacitor because it stays depleted over most of the swing at 0.8 V and cold,
* which makes up for the slow receiver there. Its gate is at VDD in power-down, so it does not leak.
xdelayp delay pdn VDD VDD sg13_lv_pmos w=1u l=0.13u
xdelayn delaybottom pdn VSS VSS sg13_lv_nmos w=2u l=0.13u
xdelayr delay delaybottom VSS rppd w=0.5u l=100u ; 51 kOhm
xdelayc VDD delay VDD VDD sg13_lv_pmos w=10u l=2u ; 20 um2 gate

* Sense the delay node
xrecvp ready_pre delay VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xrecvn ready_pre delay VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Force not ready in power-down
* Take PD straight to the latch input, so READY does not wait for the delay node to recharge.
xgatereadyp1 nready ready_pre VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xgatereadyp2 nready pdn VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xgatereadyn1 nready ready_pre readym VSS sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.204p ps=0.78u pd=1.88u
xgatereadyn2 readym pdn VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.054p ps=1.88u pd=0.78u

* Latch READY while CLK is low
xrdinp1 rdinp nready VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.054p ps=1.88u pd=0.78u
xrdinp2 rdy clk rdinp VDD sg13_lv_pmos w=0.6u l=0.13u as=0.054p ad=0.204p ps=0.78u pd=1.88u
xrdinn2 rdy clkb rdinn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.027p ad=0.102p ps=0.48u pd=1.28u
xrdinn1 rdinn nready VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.027p ps=1.28u pd=0.48u
xrdqp rdyn rdy VDD VDD sg13_lv_pmos w=1u l=0.13u
xrdqn rdyn rdy VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrdfbp1 rdfbp rdyn VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0135p ps=0.98u pd=0.33u
xrdfbp2 rdy clkb rdfbp VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0135p ad=0.051p ps=0.33u pd=0.98u
xrdfbn2 rdy clk rdfbn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0135p ad=0.051p ps=0.33u pd=0.98u
xrdfbn1 rdfbn rdyn VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.0135p ps=0.98u pd=0.33u

* Drive READY and READYB
xreadyp READY rdyn VDD VDD sg13_lv_pmos w=2u l=0.13u
xreadyn READY rdyn VSS VSS sg13_lv_nmos w=1u l=0.13u
xreadybp READYB READY VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; 150 fF of clamps and enables
xreadybn READYB READY VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends
