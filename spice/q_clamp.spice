* Q clamp
.subckt q_clamp Q READYB VSS
xclamp Q READYB VSS VSS sg13_lv_nmos w=2u l=0.13u $ holds Q under 6 % against the 0.6u output pull-up
.ends
