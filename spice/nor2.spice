* Two-input NOR
.subckt nor2 A B Y VPWR VDD VSS

* stack, A at the output for the late input
xpa Y A mid VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p pd=3.08u as=0.108p ps=0.18u $ stack of two, each twice the inv PMOS
xpb mid B VPWR VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.108p pd=0.18u as=0.408p ps=3.08u $ as xpa

* pull-down, drains shared on Y
xna Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p pd=0.38u as=0.102p ps=1.28u $ single NMOS as in inv
xnb Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p pd=0.38u as=0.102p ps=1.28u $ single NMOS as in inv
.ends nor2
