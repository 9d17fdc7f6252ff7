* Input latch
.subckt input_latch D G Q QB VPWR VDD VSS

* local gate complement
xpg GB G VPWR VDD sg13_lv_pmos w=0.3u l=0.13u
xng GB G VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* input pass gate, on while G is low
xpt D G X VDD sg13_lv_pmos w=0.3u l=0.13u
xnt D GB X VSS sg13_lv_nmos w=0.3u l=0.13u

* storage inverter
xps QB X VPWR VDD sg13_lv_pmos w=0.6u l=0.13u
xns QB X VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* clocked feedback, on while G is high
xpf1 pf QB VPWR VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.027p pd=0.18u as=0.102p ps=1.28u
xpf2 X GB pf VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.027p ps=0.18u
xnf2 X G nf VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.0135p ps=0.18u
xnf1 nf QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0135p pd=0.18u as=0.051p ps=0.98u

* true output
xpq Q QB VPWR VDD sg13_lv_pmos w=0.6u l=0.13u
xnq Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends input_latch
