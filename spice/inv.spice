* Inverter
.subckt inv A Y VPWR VNW VSS
xp Y A VPWR VNW sg13_lv_pmos w=0.3u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
