* Bitline precharge
.subckt precharge WBL WBLB RBL PREB VDDP VDD
xpwbl WBL PREB VDDP VDD sg13_lv_pmos w=0.5u l=0.13u $ low bitline back to VDDP in about 1 ns at ss
xpwblb WBLB PREB VDDP VDD sg13_lv_pmos w=0.5u l=0.13u $ same
xprbl RBL PREB VDDP VDD sg13_lv_pmos w=0.5u l=0.13u $ same
.ends
