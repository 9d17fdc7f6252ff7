* Inverter
.subckt inv A Y VPWR VDD VSS
xp Y A VPWR VDD sg13_lv_pmos w=0.6u l=0.13u $ 2:1 P/N for equal edges
xn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum channel
.ends inv
