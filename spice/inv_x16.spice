* Inverter, sixteen times
.subckt inv_x16 A Y VPWR VDD VSS
xp Y A VPWR VDD sg13_lv_pmos w=9.6u l=0.13u ng=8 $ sixteen times inv, fingers of 1.2 um
xn Y A VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=4 $ sixteen times inv, fingers of 1.2 um
.ends inv_x16
