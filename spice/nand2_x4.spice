* Two-input NAND, four times
.subckt nand2_x4 A B Y VPWR VDD VSS

* pull-up, two fingers each
xpa Y A VPWR VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ a little under four times nand2, two fingers
xpb Y B VPWR VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ as xpa

* stack, A at the output for the late input
xna Y A mid VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.456p pd=3.16u as=0.216p ps=0.36u $ four times nand2, two fingers
xnb mid B VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.216p pd=0.36u as=0.816p ps=6.16u $ as xna
.ends nand2_x4
