* Three-input NOR
.subckt nor3 A B C Y VPWR VDD VSS

* stack, A at the output for the late input
xpa Y A mid1 VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.306p pd=2.48u as=0.081p ps=0.18u $ stack of three, 1.5 times the inv PMOS to keep the input load low
xpb mid1 B mid2 VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.081p pd=0.18u as=0.081p ps=0.18u $ as xpa
xpc mid2 C VPWR VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.081p pd=0.18u as=0.306p ps=2.48u $ as xpa

* pull-down, drains shared on Y
xna Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p pd=0.38u as=0.102p ps=1.28u $ single NMOS as in inv
xnb Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p pd=0.38u as=0.102p ps=1.28u $ single NMOS as in inv
xnc Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.102p ps=1.28u $ single NMOS as in inv
.ends nor3
