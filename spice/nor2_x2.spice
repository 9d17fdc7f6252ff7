* Two-input NOR, two times
.subckt nor2_x2 A B Y VPWR VDD VSS

* stack, A at the output for the late input
xpa Y A mid VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p pd=3.16u as=0.216p ps=0.36u $ twice nor2, two fingers
xpb mid B VPWR VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.216p pd=0.36u as=0.816p ps=6.16u $ as xpa

* pull-down, drains shared on Y
xna Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p pd=0.38u as=0.204p ps=1.88u $ twice nor2
xnb Y B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p pd=0.38u as=0.204p ps=1.88u $ twice nor2
.ends nor2_x2
