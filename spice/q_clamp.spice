* Q clamp
.subckt q_clamp Q READYB VSS
xclamp Q READYB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
