* Two-input NAND
.subckt nand2 A B Y VPWR VDD VSS

* pull-up, drains shared on Y
xpa Y A VPWR VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ps=1.88u ad=0.114p pd=0.38u $ single PMOS as in inv
xpb Y B VPWR VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ps=1.88u ad=0.114p pd=0.38u $ single PMOS as in inv

* stack, A at the output for the late input
xna Y A mid VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.054p ps=0.18u $ stack of two, each twice the inv NMOS
xnb mid B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.054p pd=0.18u as=0.204p ps=1.88u $ as xna
.ends nand2
