* Inverter, four times
.subckt inv_x4 A Y VPWR VDD VSS
xp Y A VPWR VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ four times inv, two fingers
xn Y A VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 $ four times inv, two fingers
.ends inv_x4
